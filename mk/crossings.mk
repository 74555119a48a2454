# ============================================================================
# crossings.mk   block and wake benches at the corner crossings
# ============================================================================
CROSSING_CONFIG  := signoff/crossings/borquad_crossings.toml
CROSSING_CORNERS := ss_hot_low ff_cold_high ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES ?= ota maxdet startup dac wake
CROSSING_JOBS    ?= 3

.PHONY: crossings

# Outside CI; each bench prints its figures and rows at each crossing.
crossings: all
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do \
	        echo "==== $$bench $$corner"; \
	        signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner \
	            --schematic -j $(CROSSING_JOBS) || status=1; \
	    done; \
	done; exit $$status

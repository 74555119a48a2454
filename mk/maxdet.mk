# ============================================================================
# maxdet.mk   MAX detector corner check
# ============================================================================
MAXDET_BUILD   := $(BUILD)/maxdet
MAXDET_RUN     ?= /tmp/maxdet-check
MAXDET_CORNERS := tt ss ff

# corner: model section, temperature, supply
MAXDET_tt := tt 27 1.8
MAXDET_ss := ss -20 1.62
MAXDET_ff := ff 85 1.98

.PHONY: maxdet-check

# ngspice needs the subcircuit lines that xschem writes commented out
$(MAXDET_BUILD)/%.spice: $(BUILD)/xschem/%.spice
	@mkdir -p $(dir $@)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' $< > $@
	@grep -q '^\.subckt ' $@

# The deck runs once a corner in its own folder, from a copy with the corner
# written in and the netlist paths made absolute. A corner fails on ngspice
# errors, on a figure without a value, or on a FAIL line of the deck.
define maxdet_run
$(MAXDET_RUN)/$(1).log: tests/blocks/maxdet_check.sp $(MAXDET_BUILD)/maxdet.spice $(MAXDET_BUILD)/ota_main.spice
	rm -rf $(MAXDET_RUN)/$(1) && mkdir -p $(MAXDET_RUN)/$(1)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(MAXDET_RUN)/$(1)/.spiceinit
	set -- $(MAXDET_$(1)); sed \
	    -e "s/^\.lib \(.*sky130\.lib\.spice\) tt$$$$/.lib \1 $$$$1/" \
	    -e "s/^\.temp 27$$$$/.temp $$$$2/" \
	    -e "s/^\.param vsup = 1\.8$$$$/.param vsup = $$$$3/" \
	    -e "s|\$$$$PDK_ROOT|$(PDK_ROOT)|" \
	    -e "s|\.\./\.\./build/maxdet/|$(abspath $(MAXDET_BUILD))/|" \
	    tests/blocks/maxdet_check.sp > $(MAXDET_RUN)/$(1)/maxdet_check.sp
	cd $(MAXDET_RUN)/$(1) && ngspice -b maxdet_check.sp > ngspice.log 2>&1
	@log=$(MAXDET_RUN)/$(1)/ngspice.log; \
	if grep -Eq '^(Error|Fatal)|[Ee]rror:|aborted|not available|no such|singular|[Tt]imestep too small' $$$$log \
	    || grep -Eq '^[a-z0-9_]+ = *$$$$' $$$$log \
	    || ! grep -Eq '^[a-z0-9_]+ = -?[0-9.]' $$$$log; then \
	    grep -E '^(Error|Fatal)|[Ee]rror:|aborted|not available|no such|singular|[Tt]imestep|^[a-z0-9_]+ = *$$$$' $$$$log | head -20; \
	    echo "maxdet $(1): ngspice run incomplete"; exit 1; fi
	@grep -E '^[a-z0-9_]+ = ' $(MAXDET_RUN)/$(1)/ngspice.log > $$@
	@grep -E '^FAIL ' $(MAXDET_RUN)/$(1)/ngspice.log >> $$@ || true
endef

$(foreach c,$(MAXDET_CORNERS),$(eval $(call maxdet_run,$(c))))

MAXDET_LOGS := $(MAXDET_CORNERS:%=$(MAXDET_RUN)/%.log)

maxdet-check: $(MAXDET_LOGS)
	@status=0; for log in $(MAXDET_LOGS); do \
	    echo "==== $$log"; cat $$log; \
	    if grep -q '^FAIL ' $$log; then status=1; fi; \
	done; exit $$status

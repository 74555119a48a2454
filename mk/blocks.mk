# ============================================================================
# blocks.mk   bias, trimdac and obuf corner checks
# ============================================================================
BLOCKS        := bias trimdac obuf
BLOCK_BUILD   := $(BUILD)/blocks
BLOCK_RUN     ?= $(BUILD)/block-check
BLOCK_CORNERS := tt ss ff

# corner: model section, temperature, supply
BLOCK_tt := tt 27 1.8
BLOCK_ss := ss -20 1.62
BLOCK_ff := ff 85 1.98

.PHONY: block-netlists block-check

block-netlists: $(BLOCKS:%=$(BLOCK_BUILD)/%.spice)

# ngspice needs the subcircuit lines that xschem writes commented out
$(BLOCK_BUILD)/%.spice: $(BUILD)/xschem/%.spice
	@mkdir -p $(dir $@)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' $< > $@
	@grep -q '^\.subckt ' $@

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# Each deck runs once a corner in its own folder, from a copy with the corner
# written in and the netlist path made absolute. A deck fails on ngspice
# errors, on a figure without a value, or on a FAIL line of its own.
define block_run
$(BLOCK_RUN)/$(1)/$(2).log: tests/blocks/$(2)_check.sp block-netlists
	rm -rf $(BLOCK_RUN)/$(1)/$(2) && mkdir -p $(BLOCK_RUN)/$(1)/$(2)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(BLOCK_RUN)/$(1)/$(2)/.spiceinit
	set -- $(BLOCK_$(1)); sed \
	    -e "s/^\.lib \(.*sky130\.lib\.spice\) tt$$$$/.lib \1 $$$$1/" \
	    -e "s/^\.temp 27$$$$/.temp $$$$2/" \
	    -e "s/^\.param vsup = 1\.8$$$$/.param vsup = $$$$3/" \
	    -e "s|\$$$$PDK_ROOT|$(PDK_ROOT)|" \
	    -e "s|\.\./\.\./build/blocks/|$(CURDIR)/$(BLOCK_BUILD)/|" \
	    tests/blocks/$(2)_check.sp > $(BLOCK_RUN)/$(1)/$(2)/$(2)_check.sp
	cd $(BLOCK_RUN)/$(1)/$(2) && ngspice -b $(2)_check.sp > ngspice.log 2>&1
	@log=$(BLOCK_RUN)/$(1)/$(2)/ngspice.log; \
	if grep -Eq '^(Error|Fatal)|[Ee]rror:|aborted|not available|no such|singular|[Tt]imestep too small' $$$$log \
	    || grep -Eq '^[a-z0-9_]+ = *$$$$' $$$$log \
	    || ! grep -Eq '^[a-z0-9_]+ = -?[0-9.]' $$$$log; then \
	    grep -E '^(Error|Fatal)|[Ee]rror:|aborted|not available|no such|singular|[Tt]imestep|^[a-z0-9_]+ = *$$$$' $$$$log | head -20; \
	    echo "$(1) $(2): ngspice run incomplete"; exit 1; fi
	@grep -E '^[a-z0-9_]+ = ' $(BLOCK_RUN)/$(1)/$(2)/ngspice.log > $$@
	@grep -E '^FAIL ' $(BLOCK_RUN)/$(1)/$(2)/ngspice.log >> $$@ || true
endef

$(foreach c,$(BLOCK_CORNERS),$(foreach b,$(BLOCKS),$(eval $(call block_run,$(c),$(b)))))

BLOCK_LOGS := $(foreach c,$(BLOCK_CORNERS),$(BLOCKS:%=$(BLOCK_RUN)/$(c)/%.log))

block-check: $(BLOCK_LOGS)
	@status=0; for log in $(BLOCK_LOGS); do \
	    echo "==== $$log"; cat $$log; \
	    if grep -q '^FAIL ' $$log; then status=1; fi; \
	done; exit $$status

# ============================================================================
# agc.mk   amplitude loop corner check
# ============================================================================
AGC_BUILD   := $(BUILD)/agc
AGC_RUN     ?= $(BUILD)/agc-check
AGC_CORNERS := tt ss ff

# corner: model section, temperature, supply
AGC_tt := tt 27 1.8
AGC_ss := ss -20 1.62
AGC_ff := ff 85 1.98

.PHONY: agc-check

# ngspice needs the subcircuit lines that xschem writes commented out
$(AGC_BUILD)/%.spice: $(BUILD)/xschem/%.spice
	@mkdir -p $(dir $@)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' $< > $@
	@grep -q '^\.subckt ' $@

# The deck runs once a corner in its own folder, from a copy with the corner
# written in and the include paths made absolute. A corner fails on ngspice
# errors, on a figure without a value, or on a FAIL line of the deck.
define agc_run
$(AGC_RUN)/$(1).log: tests/blocks/agc_check.sp spice/core.spice $(AGC_BUILD)/agc.spice $(AGC_BUILD)/ota_damp.spice $(AGC_BUILD)/ota_main.spice
	rm -rf $(AGC_RUN)/$(1) && mkdir -p $(AGC_RUN)/$(1)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(AGC_RUN)/$(1)/.spiceinit
	set -- $(AGC_$(1)); sed \
	    -e "s/^\.lib \(.*sky130\.lib\.spice\) tt$$$$/.lib \1 $$$$1/" \
	    -e "s/^\.temp 27$$$$/.temp $$$$2/" \
	    -e "s/^\.param vsup = 1\.8$$$$/.param vsup = $$$$3/" \
	    -e "s|\$$$$PDK_ROOT|$(PDK_ROOT)|" \
	    -e "s|\.\./\.\./build/agc/|$(abspath $(AGC_BUILD))/|" \
	    -e "s|\.\./\.\./spice/|$(CURDIR)/spice/|" \
	    tests/blocks/agc_check.sp > $(AGC_RUN)/$(1)/agc_check.sp
	cd $(AGC_RUN)/$(1) && ngspice -b agc_check.sp > ngspice.log 2>&1
	@log=$(AGC_RUN)/$(1)/ngspice.log; \
	if grep -Eq '^(Error|Fatal)|[Ee]rror:|aborted|not available|no such|singular|[Tt]imestep too small' $$$$log \
	    || grep -Eq '^[a-z0-9_]+ = *$$$$' $$$$log \
	    || ! grep -Eq '^[a-z0-9_]+ = -?[0-9.]' $$$$log; then \
	    grep -E '^(Error|Fatal)|[Ee]rror:|aborted|not available|no such|singular|[Tt]imestep|^[a-z0-9_]+ = *$$$$' $$$$log | head -20; \
	    echo "agc $(1): ngspice run incomplete"; exit 1; fi
	@grep -E '^[a-z0-9_]+ = ' $(AGC_RUN)/$(1)/ngspice.log > $$@
	@grep -E '^FAIL ' $(AGC_RUN)/$(1)/ngspice.log >> $$@ || true
endef

$(foreach c,$(AGC_CORNERS),$(eval $(call agc_run,$(c))))

AGC_LOGS := $(AGC_CORNERS:%=$(AGC_RUN)/%.log)

agc-check: $(AGC_LOGS)
	@status=0; for log in $(AGC_LOGS); do \
	    echo "==== $$log"; cat $$log; \
	    if grep -q '^FAIL ' $$log; then status=1; fi; \
	done; exit $$status

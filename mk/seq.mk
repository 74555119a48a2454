# ============================================================================
# seq.mk   sequencer netlists, shells and checks
# ============================================================================
SEQ_BUILD   := $(BUILD)/seq
SEQ_KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_VERILOG := $(SEQ_KIT)/verilog
SEQ_RUN     ?= $(BUILD)/seq-check

.PHONY: seq seq-check seq-bench

all: seq

seq: $(SEQ_BUILD)/seq.v $(SEQ_BUILD)/seq.vvp $(SEQ_BUILD)/seq_cells.spice

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
$(SEQ_BUILD)/seq.v: rtl/seq.sv flow/synth.tcl
	@mkdir -p $(dir $@)
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/synth.log -c flow/synth.tcl
	@test -s $@

$(SEQ_BUILD)/seq.vvp: rtl/seq_cosim.v $(SEQ_BUILD)/seq.v
	iverilog -DFUNCTIONAL -DUNIT_DELAY= -s seq_cosim -o $@ $^ \
	    -l $(SEQ_VERILOG)/primitives.v -l $(SEQ_VERILOG)/sky130_fd_sc_hd.v

$(SEQ_BUILD)/seq_cells.spice: flow/cdl.tcl $(SEQ_BUILD)/seq.v
	PDK_ROOT=$(PDK_ROOT) openroad -no_init -no_splash -threads 1 \
	    -log $(SEQ_BUILD)/cdl.log -exit flow/cdl.tcl > /dev/null
	@test -s $@

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# Each deck runs in its own folder with the shell copied in as seq_shell.spice
# and the kit and project paths written into the copies.
SEQ_PATHS := -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' -e 's|\$$ROOT|$(CURDIR)|g'

define seq_deck
	rm -rf $(SEQ_RUN)/$(1) && mkdir -p $(SEQ_RUN)/$(1)
	sed $(SEQ_PATHS) tests/seq/$(2).spice > $(SEQ_RUN)/$(1)/$(2).spice
	sed $(SEQ_PATHS) $(3) > $(SEQ_RUN)/$(1)/seq_shell.spice
	@echo "--- $(1): $(2).spice with $(3)"
	cd $(SEQ_RUN)/$(1) && ngspice -b $(2).spice > ngspice.log 2>&1 \
	    || { grep -E '^(FAIL|[a-z_]+ = )|doAnalyses|aborted' ngspice.log; exit 1; }
	@grep -E '^[a-z_]+ = ' $(SEQ_RUN)/$(1)/ngspice.log
endef

seq-check: seq
	$(call seq_deck,cosim,wake,spice/seq_cosim.spice)
	$(call seq_deck,cells,wake,$(SEQ_BUILD)/seq_cells.spice)
	$(call seq_deck,idle,idle,$(SEQ_BUILD)/seq_cells.spice)

# RTL, then the gate netlist through the same bench
seq-bench: $(SEQ_BUILD)/seq.v
	PDK_ROOT=$(PDK_ROOT) tclsh benches/seq.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh benches/seq.tcl $(SEQ_BUILD)/seq.v
	PDK_ROOT=$(PDK_ROOT) tclsh tests/seq.test

# ============================================================================
# Makefile   borquad build, simulation and checks
# ============================================================================
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build
export TMPDIR := /tmp

# leaf schematics
LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists sim check signoff clean

all: netlists layout

# main job: wake-up at the typical corner
sim: all
	signoff sim signoff/borquad.toml wake --corner tt

# build, tests, drawn core checks, sign-off, open items
check: all test layout signoff

# Every configuration runs at once, each into its own log, so that the
# single-corner ones share the cores with the main run.
signoff: all
	@mkdir -p $(BUILD)/logs; pids=""; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > $(BUILD)/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; \
	    echo "==== signoff run signoff/$${entry#*:}.toml"; cat $(BUILD)/logs/signoff-$${entry#*:}.log; \
	done; \
	echo "==== signoff/pending"; cat signoff/pending; exit $$status

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_subckt 1' \
	    --rcfile $(XSCHEMRC) -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@

clean:
	rm -rf $(BUILD)

# block fragments
include $(sort $(wildcard mk/*.mk))

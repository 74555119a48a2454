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

all: netlists

# main job: wake-up at the typical corner
sim: all
	signoff sim signoff/borquad.toml wake --corner tt

# build, tests, drawn core checks, sign-off, open items
check: all test layout-check signoff

signoff: all
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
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

# ============================================================================
# flow.mk   sequencer through the OpenROAD flow
# ============================================================================
FLOW_HOME  ?= /opt/orfs/flow
FLOW_WORK  := $(abspath $(BUILD)/flow)
FLOW_CORES ?= 1

.PHONY: flow

all: flow

flow: $(FLOW_WORK)/flow.done

# The stock flow tracks neither its settings nor the SDC, so every run starts
# from an empty folder. It runs from that folder to keep its files out of the
# flow's own tree.
$(FLOW_WORK)/flow.done: $(BUILD)/seq/seq.v flow/config.mk flow/seq.sdc flow/corners.tcl
	rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && PDK_ROOT=$(PDK_ROOT) $(MAKE) -f $(FLOW_HOME)/Makefile \
	    FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	    WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) finish \
	    > $(FLOW_WORK)/flow.log 2>&1 \
	    || { tail -40 $(FLOW_WORK)/flow.log; echo "flow failed, log in $(FLOW_WORK)/flow.log"; exit 1; }
	touch $@

# ============================================================================
# layout.mk   drawn core: Magic drawing, DRC, LVS and picture
# ============================================================================
LAYOUT_BUILD := $(BUILD)/layout
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_LYP  := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
KLAYOUT_DRC  := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc

.PHONY: layout layout-check layout-png

layout: $(LAYOUT_BUILD)/core.gds

$(LAYOUT_BUILD)/core.gds: layout/core.tcl
	mkdir -p $(LAYOUT_BUILD) && rm -rf $(LAYOUT_BUILD)/*.mag $(LAYOUT_BUILD)/extract
	cd $(LAYOUT_BUILD) && $(MAGIC) $(CURDIR)/layout/core.tcl > draw.log 2>&1 < /dev/null
	@test -s $@

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# The schematic holds the core and both OTAs, with the subcircuit lines that
# xschem writes commented out restored.
$(LAYOUT_BUILD)/core_schematic.spice: spice/core.spice $(BUILD)/xschem/ota_main.spice $(BUILD)/xschem/ota_damp.spice
	@mkdir -p $(dir $@)
	cat spice/core.spice > $@
	for cell in ota_main ota_damp; do \
	    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' \
	        $(BUILD)/xschem/$$cell.spice >> $@; \
	done

# Dummy capacitors, both plates on vss, are dropped from the extraction
# before the match.
$(LAYOUT_BUILD)/core.spice: $(LAYOUT_BUILD)/core.gds layout/check.tcl
	cd $(LAYOUT_BUILD) && $(MAGIC) $(CURDIR)/layout/check.tcl > check.log 2>&1 < /dev/null
	sed 's/^\.subckt core_flat /.subckt core /' $(LAYOUT_BUILD)/core_extracted.spice \
	    | awk '!($$4 ~ /cap_mim/ && $$2 == $$3)' > $@
	@test -s $@

# the kit's KLayout deck, front and back end and grid, on one thread
$(LAYOUT_BUILD)/klayout_drc.xml: $(LAYOUT_BUILD)/core.gds
	cd $(LAYOUT_BUILD) && klayout -b -rd input=core.gds -rd top_cell=core \
	    -rd report=klayout_drc.xml -rd feol=true -rd beol=true -rd offgrid=true \
	    -rd thr=1 -r $(KLAYOUT_DRC) > klayout_drc.log 2>&1

layout-check: $(LAYOUT_BUILD)/core.spice $(LAYOUT_BUILD)/core_schematic.spice $(LAYOUT_BUILD)/klayout_drc.xml
	cd $(LAYOUT_BUILD) && netgen -batch lvs "core.spice core" \
	    "core_schematic.spice core" $(CURDIR)/layout/netgen_setup.tcl lvs.log > netgen.log 2>&1
	@echo "Magic DRC $$(head -1 $(LAYOUT_BUILD)/core.drc)"
	@echo "KLayout DRC errors $$(grep -c '<item>' $(LAYOUT_BUILD)/klayout_drc.xml)"
	@grep -q '^errors 0$$' $(LAYOUT_BUILD)/core.drc
	@! grep -q '<item>' $(LAYOUT_BUILD)/klayout_drc.xml
	@grep -E 'Netlists match|Netlists do not match|Cells have no pins' $(LAYOUT_BUILD)/lvs.log | tail -2
	@grep -q 'Final result: Circuits match uniquely' $(LAYOUT_BUILD)/lvs.log
	@! grep -q 'Property errors were found' $(LAYOUT_BUILD)/lvs.log

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------
layout-png: doc/core_layout.png

doc/core_layout.png: $(LAYOUT_BUILD)/core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@ $(KLAYOUT_LYP)

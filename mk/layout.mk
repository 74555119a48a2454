# ============================================================================
# layout.mk   drawn core: Magic drawing, LVS schematic and picture
# ============================================================================
LAYOUT_BUILD := $(BUILD)/layout
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_LYP  := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/core.gds $(LAYOUT_BUILD)/core_schematic.spice

$(LAYOUT_BUILD)/core.gds: layout/core.tcl
	mkdir -p $(LAYOUT_BUILD) && rm -rf $(LAYOUT_BUILD)/*.mag
	cd $(LAYOUT_BUILD) && $(MAGIC) $(CURDIR)/layout/core.tcl > draw.log 2>&1 < /dev/null
	@test -s $@

# The core with both OTAs, for signoff/core.toml, with the subcircuit lines
# that xschem writes commented out restored.
$(LAYOUT_BUILD)/core_schematic.spice: spice/core.spice $(BUILD)/xschem/ota_main.spice $(BUILD)/xschem/ota_damp.spice
	@mkdir -p $(dir $@)
	cat spice/core.spice > $@
	for cell in ota_main ota_damp; do \
	    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' \
	        $(BUILD)/xschem/$$cell.spice >> $@; \
	done

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------
layout-png: doc/core_layout.png

doc/core_layout.png: $(LAYOUT_BUILD)/core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@ $(KLAYOUT_LYP)

# ============================================================================
# schematics.mk   schematics written by Tcl scripts
# ============================================================================
DRAWN := ota_main trimdac obuf bias

.PHONY: schematics

# The scripts are the source; the .sch files are committed beside them.
schematics: $(DRAWN:%=xschem/%.sch) xschem/agc.sch xschem/ota_damp.sch

xschem/%.sch: xschem/%.tcl xschem/draw.tcl
	tclsh $<

xschem/agc.sch xschem/ota_damp.sch &: xschem/agc_draw.tcl
	tclsh $<

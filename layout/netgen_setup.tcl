# ============================================================================
# netgen_setup.tcl   kit LVS setup with the resistor name of the schematic
# ============================================================================
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# Magic names a 0.35 um high-resistance poly resistor by its width
equate classes {-circuit1 sky130_fd_pr__res_high_po_0p35} {-circuit2 sky130_fd_pr__res_high_po}
property {-circuit2 sky130_fd_pr__res_high_po} delete w

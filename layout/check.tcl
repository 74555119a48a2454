# ============================================================================
# check.tcl   Magic DRC count and LVS extraction of the core
# ============================================================================

# full rule deck
drc style drc(full)
load core
select top cell
expand
drc check
drc catchup
set count [drc list count total]
if {$count eq ""} { set count 0 }
set f [open core.drc w]
puts $f "errors $count"
foreach {why boxes} [drc listall why] { puts $f "[llength $boxes] $why" }
close $f

# flat netlist for netgen
# Extraction of the resistor's own cell finds no device, so the core is
# flattened first, and flattening drops the port flags.
flatten core_flat
load core_flat
foreach name {o1 o2 v1 v2 vref vtail vdamp vcn vcp cp1 cn1 cp2 cn2 run vdd vss} {
    findlabel $name
    port make
}
extract path extract
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice -p extract -o core_extracted.spice core_flat
quit -noprompt

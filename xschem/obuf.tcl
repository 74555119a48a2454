# ============================================================================
# obuf.tcl   writes the wired obuf schematic
# ============================================================================
# usage: tclsh xschem/obuf.tcl   (from the project root)
source [file join [file dirname [info script]] draw.tcl]
namespace import draw::*

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
set supply_top    -200
set row_follower  -100
set output_rail   -20
set row_sink       80
set gate_rail      160
set supply_bottom  240
set unit_pitch     160

banner -300 -420 obuf.sch "I and Q source-follower output buffers"
text -300 -350 "Written by xschem/obuf.tcl; edit the script, not this file." 0.2

# ----------------------------------------------------------------------------
# ibuf diode
# ----------------------------------------------------------------------------
set diode_x {0 160 320 480}
set drain_x {}
set gate_x {}
foreach name {M1 M2 M3 M4} x $diode_x reason {
    "4 units of Ib/16, W = 4 um, L = 1 um: 1.2 uA/um at 80 uA keeps the sinks saturated at 0.3 V" "" "" ""
} {
    mos nfet $name $x $row_sink 4 1 1 vss $reason
    lassign [pin $name D] xd yd
    wire $xd $yd $xd $output_rail
    lappend drain_x $xd
    lassign [pin $name G] xg yg
    wire $xg $yg $xg $gate_rail
    lappend gate_x $xg
}
mos nfet M5 660 $row_sink 1 0.15 1 vss "pd clamp"
label {*}[pin M5 G] pd left
lassign [pin M5 D] x5 y5
wire $x5 $y5 $x5 $output_rail
capacitor C1 860 $row_sink 31 31 "1.9 pF: holds the shared sink gate against I to Q coupling"
lassign [pin C1 P] xc yc
wire $xc $yc $xc $output_rail

# diode: drains to gates at the left end
set left [expr {[lindex $gate_x 0] - 40}]
hrail $output_rail [concat $left $drain_x $x5 $xc]
vrail $left [list $output_rail $gate_rail]
hrail $gate_rail [concat $left $gate_x]
port ipin [expr {$left - 100}] $output_rail ibuf
wire [expr {$left - 100}] $output_rail $left $output_rail
label [lindex $gate_x end] $gate_rail ibuf right

set bottom_x {}
foreach name {M1 M2 M3 M4 M5} {
    lassign [pin $name S] x y
    wire $x $y $x $supply_bottom
    lappend bottom_x $x
}
lassign [pin C1 M] xm ym
wire $xm $ym $xm $supply_bottom
lappend bottom_x $xm

# ----------------------------------------------------------------------------
# I and Q followers with their sinks
# ----------------------------------------------------------------------------
proc follower {origin follower sinks input output} {
    global supply_top row_follower output_rail row_sink gate_rail supply_bottom unit_pitch bottom_x
    mos nfet $follower $origin $row_follower 5 0.15 1 vss \
        "W = 5 um, L = 0.15 um: output near 0.35 V, 7 fF of input load, 220 MHz into 100 fF at 20 uA"
    lassign [pin $follower D] xd yd
    wire $xd $yd $xd $supply_top
    label $xd $supply_top vdd right
    lassign [pin $follower G] xg yg
    port ipin [expr {$xg - 100}] $yg $input
    wire [expr {$xg - 100}] $yg $xg $yg
    lassign [pin $follower S] xs ys
    set drain_x [list $xs]
    set gate_x {}
    set x [expr {$origin + $unit_pitch}]
    foreach name $sinks {
        set reason [expr {$name eq [lindex $sinks 0] ? "sink: 6 units, 1.5 times ibuf, as on the other side" : ""}]
        mos nfet $name $x $row_sink 4 1 1 vss $reason
        lassign [pin $name D] dx dy
        wire $dx $dy $dx $output_rail
        lappend drain_x $dx
        lassign [pin $name G] gx gy
        wire $gx $gy $gx $gate_rail
        lappend gate_x $gx
        lassign [pin $name S] sx sy
        wire $sx $sy $sx $supply_bottom
        lappend bottom_x $sx
        incr x $unit_pitch
    }
    vrail $xs [list $ys $output_rail]
    set end [expr {$x + 40}]
    hrail $output_rail [concat $drain_x $end]
    port opin $end $output_rail $output
    hrail $gate_rail $gate_x
    label [lindex $gate_x 0] $gate_rail ibuf left
}
follower 1300 M6  {M7 M8 M9 M10 M11 M12}    v1 out_i
follower 2600 M13 {M14 M15 M16 M17 M18 M19} v2 out_q

port iopin -300 $supply_bottom vss
hrail $supply_bottom [concat -300 $bottom_x]
port iopin -300 $supply_top vdd
wire -300 $supply_top -200 $supply_top
label -200 $supply_top vdd right
port ipin 560 [expr {$row_sink + 140}] pd
wire 560 [expr {$row_sink + 140}] 600 [expr {$row_sink + 140}]
label 600 [expr {$row_sink + 140}] pd right

write [file join [file dirname [info script]] obuf.sch] \
    {v1 v2 ibuf out_i out_q pd vdd vss}

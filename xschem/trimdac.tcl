# ============================================================================
# trimdac.tcl   writes the wired trimdac schematic
# ============================================================================
# usage: tclsh xschem/trimdac.tcl   (from the project root)
source [file join [file dirname [info script]] draw.tcl]
namespace import draw::*

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
set supply_top    -900
set row_pmirror   -820
set track_pgate   -760
set track_vcpl    -740
set row_pcasc     -680
set node_lane     -600
set node_rail     -560
set iref_row      -380
set row_ncasc     -300
set track_vcn     -240
set row_nmirror   -160
set track_iref    -100
set supply_bottom -40

set column_clamp -200
set column_in     0
set columns_seg   {260 520 780 1040}
set column_vcpl   1300
set columns_pout  {1560 1820 2080 2340 2600}
set column_copy   2860
set column_pd     3120

banner -300 -1120 trimdac.sch "segmented multiplying trim DAC for the OTA tails"
text -300 -1050 "Written by xschem/trimdac.tcl; edit the script, not this file." 0.2
text -300 -1020 "NMOS unit Ib/68 (W = 0.59 um, L = 0.5 um cascode over W = 2 um, L = 4 um, 1.2 mV sigma). Segment base 39, 50, 64 or 82 units: B0 = 39/68, each segment ends about 1% below the next base." 0.2
text -300 -990 "PMOS unit 1/56 of the base (W = 4 um, L = 4 um under W = 2 um, L = 0.5 um, 1.5 mV sigma), so one LSB is 1.79%. A switched unit keeps its mirror, only its cascode gate is switched." 0.2

# ----------------------------------------------------------------------------
# NMOS input and segments
# ----------------------------------------------------------------------------
mos nfet XM137 $column_clamp $row_ncasc 1 0.15 1 vss "pd clamp"
mos nfet XM1 $column_in $row_ncasc 40.12 0.5 68 vss "iref input, 68 units"
mos nfet XM2 $column_in $row_nmirror 136 4 68 vss "68 mirror units"

set segments {
    XM138 XM139 23.01 78 39 vcn  "segment base, 39 units"
    XM216 XM217 6.49  22 11 cg4  "trim4 adds 11 units"
    XM238 XM239 14.75 50 25 cg5  "trim5 adds 25 units"
    XM288 XM289 4.13  14 7  cg45 "trim4 and trim5 add 7 units"
}
foreach column $columns_seg {cascode mirror wc wm nf gate reason} $segments {
    mos nfet $cascode $column $row_ncasc $wc 0.5 $nf vss $reason
    mos nfet $mirror $column $row_nmirror $wm 4 $nf vss "$nf mirror units"
    path [pin $cascode S] [pin $mirror D]
    if {$gate ne "vcn"} {
        label {*}[pin $cascode G] $gate left
    }
}
path [pin XM1 S] [pin XM2 D]

# iref node, its clamp and the lane down to the mirror gates
lassign [pin XM1 D] x y
port ipin $x [expr {$iref_row - 60}] iref
vrail $x [list [expr {$iref_row - 60}] $iref_row $y]
lassign [pin XM137 D] xc yc
hrail $iref_row [list $xc -60 $x]
wire $xc $yc $xc $iref_row
wire -60 $iref_row -60 $track_iref
label {*}[pin XM137 G] pd left

proc gate_to {name track} {
    lassign [draw::pin $name G] x y
    set lane [expr {$x - 20}]
    draw::path [list $x $y] [list $lane $y] [list $lane $track]
    return $lane
}

set iref_x {-60}
foreach name {XM2 XM139 XM217 XM239 XM289} { lappend iref_x [gate_to $name $track_iref] }

set vcn_x [list -300 [gate_to XM1 $track_vcn] [gate_to XM138 $track_vcn]]
hrail $track_vcn $vcn_x
port ipin -300 $track_vcn vcn

# segment currents meet at pgate
set pgate_x {}
foreach column [lrange $columns_seg 1 end] cascode {XM216 XM238 XM288} {
    lassign [pin $cascode D] x y
    wire $x $y $x $node_rail
    lappend pgate_x $x
}

# ----------------------------------------------------------------------------
# PMOS diode, base copy and LSB sources
# ----------------------------------------------------------------------------
set column [lindex $columns_seg 0]
mos pfet XM314 $column $row_pmirror 224 4 56 vdd "56 units in"
mos pfet XM315 $column $row_pcasc 112 0.5 56 vdd "wide-swing diode: the mirror gate is the cascode drain"
path [pin XM314 D] [pin XM315 S]
lassign [pin XM315 D] x y
vrail $x [list $y $node_lane $node_rail [lindex [pin XM138 D] 1]]
hrail $node_rail [concat $x $pgate_x]
path [list $x $node_lane] [list [expr {$x + 60}] $node_lane] [list [expr {$x + 60}] $track_pgate]
set pgate_lanes [list [expr {$x + 60}] [gate_to XM314 $track_pgate]]
set vcpl_lanes [list [gate_to XM315 $track_vcpl]]

set sources {
    XM426 XM427 224 112 56 vcp_local "base copy, 56 units out"
    XM538 XM539 4   2   1  cgb0      "trim0: 1 unit"
    XM540 XM541 8   4   2  cgb1      "trim1: 2 units"
    XM544 XM545 16  8   4  cgb2      "trim2: 4 units"
    XM552 XM553 32  16  8  cgb3      "trim3: 8 units"
}
set vtail_x {}
foreach column $columns_pout {mirror cascode wm wc nf gate reason} $sources {
    mos pfet $mirror $column $row_pmirror $wm 4 $nf vdd $reason
    mos pfet $cascode $column $row_pcasc $wc 0.5 $nf vdd ""
    path [pin $mirror D] [pin $cascode S]
    lappend pgate_lanes [gate_to $mirror $track_pgate]
    if {$gate eq "vcp_local"} {
        lappend vcpl_lanes [gate_to $cascode $track_vcpl]
    } else {
        label {*}[pin $cascode G] $gate left
    }
    lassign [pin $cascode D] x y
    wire $x $y $x $node_rail
    lappend vtail_x $x
}
hrail $track_pgate $pgate_lanes
label [lindex [lsort -real $pgate_lanes] end] $track_pgate pgate right

# ----------------------------------------------------------------------------
# Local PMOS cascode gate
# ----------------------------------------------------------------------------
mos pfet XM576 $column_vcpl $row_pmirror 1.68 1.5 1 vdd "self-cascode: the long head in triode sets about 0.3 V over the mirrors"
mos pfet XM577 $column_vcpl $row_pcasc 32 0.5 16 vdd ""
mos nfet XM581 $column_vcpl $row_nmirror 32 4 16 vss "16 NMOS units without cascode: Ib/4 slews the 1 pF of cascode gates from vdd in 0.1 us; vcp_local near 0.2 V at ss, 1.62 V"
path [pin XM576 D] [pin XM577 S]
lassign [pin XM577 D] x y
vrail $x [list $y $node_lane [lindex [pin XM581 D] 1]]
path [list $x $node_lane] [list [expr {$x + 60}] $node_lane] [list [expr {$x + 60}] $track_vcpl]
lappend vcpl_lanes [expr {$x + 60}] [gate_to XM576 $track_vcpl] [gate_to XM577 $track_vcpl]
hrail $track_vcpl $vcpl_lanes
label [lindex [lsort -real $vcpl_lanes] end] $track_vcpl vcp_local right
lappend iref_x [gate_to XM581 $track_iref]
hrail $track_iref $iref_x

# ----------------------------------------------------------------------------
# Tail copy, vtail and its clamp
# ----------------------------------------------------------------------------
mos nfet XM585 $column_copy $row_ncasc 64 0.5 8 vss "holds the copy's drain near the OTA tail node"
mos nfet XM586 $column_copy $row_nmirror 120 1 12 vss "copy of the OTA tail, same device form"
mos nfet XM605 $column_pd $row_nmirror 1 0.15 1 vss "pd clamp"
path [pin XM585 S] [pin XM586 D]
label {*}[pin XM585 G] vcn left
label {*}[pin XM605 G] pd left
lassign [pin XM585 D] x y
wire $x $y $x $node_rail
lappend vtail_x $x
lappend vtail_x [gate_to XM586 $node_rail]
lassign [pin XM605 D] x y
wire $x $y $x $node_rail
lappend vtail_x $x [expr {$x + 80}]
hrail $node_rail $vtail_x
port opin [expr {$x + 80}] $node_rail vtail

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
set top_x {}
foreach name {XM314 XM426 XM538 XM540 XM544 XM552 XM576} {
    lassign [pin $name S] x y
    wire $x $y $x $supply_top
    lappend top_x $x
}
port iopin -300 $supply_top vdd
hrail $supply_top [concat -300 $top_x]

set bottom_x {}
foreach name {XM137 XM2 XM139 XM217 XM239 XM289 XM581 XM586 XM605} {
    lassign [pin $name S] x y
    wire $x $y $x $supply_bottom
    lappend bottom_x $x
}
port iopin -300 $supply_bottom vss
hrail $supply_bottom [concat -300 $bottom_x]

# ----------------------------------------------------------------------------
# Code switches
# ----------------------------------------------------------------------------
set switch_top    260
set switch_bottom 410
set switch_low    560
text -300 150 "Code switches: a segment cascode gate goes between vcn and vss, an LSB cascode gate between vcp_local and vdd" 0.3

# inverter with its input on a port or a label and its output on a label
proc inverter {x pname nname input output {port_input 1}} {
    global switch_top switch_bottom
    mos pfet $pname $x $switch_top 0.42 0.15 1 vdd ""
    mos nfet $nname $x $switch_bottom 0.42 0.15 1 vss ""
    label {*}[pin $pname S] vdd right
    label {*}[pin $nname S] vss right
    set middle [expr {($switch_top + $switch_bottom) / 2}]
    lassign [pin $pname D] xd yd
    vrail $xd [list $yd $middle [lindex [pin $nname D] 1]]
    wire $xd $middle [expr {$xd + 60}] $middle
    label [expr {$xd + 60}] $middle $output right
    set lane [expr {$x - 40}]
    path [pin $pname G] [list $lane $switch_top] [list $lane $middle]
    path [pin $nname G] [list $lane $switch_bottom] [list $lane $middle]
    wire $lane $middle [expr {$lane - 60}] $middle
    if {$port_input} {
        port ipin [expr {$lane - 60}] $middle $input
    } else {
        label [expr {$lane - 60}] $middle $input left
    }
}

inverter 0   XM302 XM303 trim4 trim4_b
inverter 300 XM304 XM305 trim5 trim5_b
inverter 600 XM601 XM602 pd pd_b

# segment gates: pass vcn when set, pull to vss when clear
proc segment_switch {x pass clear output on off} {
    global switch_top switch_bottom
    mos nfet $pass $x $switch_top 0.42 0.15 1 vss ""
    mos nfet $clear $x $switch_bottom 0.42 0.15 1 vss ""
    label {*}[pin $pass D] vcn right
    label {*}[pin $clear S] vss right
    label {*}[pin $pass G] $on left
    label {*}[pin $clear G] $off left
    set middle [expr {($switch_top + $switch_bottom) / 2}]
    lassign [pin $pass S] xs ys
    vrail $xs [list $ys $middle [lindex [pin $clear D] 1]]
    wire $xs $middle [expr {$xs + 60}] $middle
    label [expr {$xs + 60}] $middle $output right
}
segment_switch 960  XM306 XM307 cg4 trim4 trim4_b
segment_switch 1200 XM308 XM309 cg5 trim5 trim5_b

# cg45 needs both bits: two pass devices in series, either bit clear pulls it low
mos nfet XM310 1440 $switch_top 0.42 0.15 1 vss ""
mos nfet XM311 1440 $switch_bottom 0.42 0.15 1 vss ""
mos nfet XM312 1440 $switch_low 0.42 0.15 1 vss ""
mos nfet XM313 1640 $switch_low 0.42 0.15 1 vss ""
label {*}[pin XM310 D] vcn right
label {*}[pin XM310 G] trim4 left
label {*}[pin XM311 G] trim5 left
label {*}[pin XM312 G] trim4_b left
label {*}[pin XM313 G] trim5_b left
label {*}[pin XM312 S] vss right
label {*}[pin XM313 S] vss right
path [pin XM310 S] [pin XM311 D]
set joint [expr {($switch_bottom + $switch_low) / 2}]
lassign [pin XM311 S] xs ys
vrail $xs [list $ys $joint [lindex [pin XM312 D] 1]]
lassign [pin XM313 D] x2 y2
path [list $xs $joint] [list $x2 $joint] [list $x2 $y2]
label $x2 $joint cg45 right

# LSB gates: vcp_local when set, vdd when clear
set x 1900
foreach bit {0 1 2 3} pass {XM568 XM570 XM572 XM574} clear {XM569 XM571 XM573 XM575} {
    mos pfet $clear $x $switch_top 0.42 0.15 1 vdd ""
    mos nfet $pass $x $switch_bottom 0.42 0.15 1 vss ""
    label {*}[pin $clear S] vdd right
    label {*}[pin $pass D] vcp_local right
    lassign [pin $clear D] xd yd
    lassign [pin $pass S] xs ys
    set side [expr {$xd + 60}]
    path [list $xd $yd] [list $side $yd] [list $side $ys] [list $xs $ys]
    label $side $yd cgb$bit right
    set middle [expr {($switch_top + $switch_bottom) / 2}]
    set lane [expr {$x - 40}]
    path [pin $clear G] [list $lane $switch_top] [list $lane $middle]
    path [pin $pass G] [list $lane $switch_bottom] [list $lane $middle]
    wire $lane $middle [expr {$lane - 60}] $middle
    port ipin [expr {$lane - 60}] $middle trim$bit
    incr x 300
}

# power-down pull-ups on the PMOS gates
mos pfet XM603 3100 $switch_top 1 0.15 1 vdd "pd pull-ups"
mos pfet XM604 3300 $switch_top 1 0.15 1 vdd ""
foreach name {XM603 XM604} net {pgate vcp_local} {
    label {*}[pin $name S] vdd right
    label {*}[pin $name G] pd_b left
    label {*}[pin $name D] $net right
}

# start kick on pgate: from power-down the diode alone takes 0.3 us at
# ss_cold, 20 uA to pull the PMOS gates down; the kick pulls pgate until one
# PMOS unit carries more than a quarter NMOS unit, a third of its least final
# current, and then stays off
set kick_x 3600
mos pfet XM606 $kick_x $switch_top 4 4 1 vdd "one PMOS unit senses the pgate current"
mos nfet XM607 $kick_x $switch_bottom 0.5 4 1 vss "a quarter NMOS unit, Ib/270: the release point"
mos pfet XM608 [expr {$kick_x + 300}] $switch_top 0.42 0.15 1 vdd "holds the sense high in power-down"
mos nfet XM615 $kick_x $switch_low 0.42 0.15 1 vss "window switch: with the window shut the sense rests at vdd"
path [pin XM607 S] [pin XM615 D]
label {*}[pin XM606 S] vdd right
label {*}[pin XM615 G] kick_window left
label {*}[pin XM615 S] vss right
label {*}[pin XM606 G] pgate left
label {*}[pin XM607 G] iref left
set middle [expr {($switch_top + $switch_bottom) / 2}]
lassign [pin XM606 D] xd yd
vrail $xd [list $yd $middle [lindex [pin XM607 D] 1]]
lassign [pin XM608 D] x8 y8
path [list $xd $middle] [list $x8 $middle] [list $x8 $y8]
label {*}[pin XM608 S] vdd right
label {*}[pin XM608 G] pd_b left
label $x8 $middle kick_sense right
inverter [expr {$kick_x + 600}] XM609 XM610 kick_sense kick_pull 0

# kick window: the sense loop around pgate has a very high gain, and with it
# ngspice's operating point failed at some codes of a mismatch sample. The
# kick and its sense are therefore armed only from power-down until the tail
# has started, so that no DC state contains the loop.
mos nfet XM611 [expr {$kick_x + 900}] $switch_bottom 2 0.15 1 vss "start kick: strong pull on pgate, off once the sense unit conducts"
mos nfet XM612 [expr {$kick_x + 900}] $switch_low 2 0.15 1 vss "window switch, twice the width so that the pair pulls as one W = 1 um device"
path [pin XM611 S] [pin XM612 D]
label {*}[pin XM611 G] kick_pull left
label {*}[pin XM611 D] pgate right
label {*}[pin XM612 G] kick_window left
label {*}[pin XM612 S] vss right

set window_x [expr {$kick_x + 1200}]
mos pfet XM613 $window_x $switch_top 0.42 0.15 1 vdd "opens the window in power-down"
mos nfet XM614 $window_x $switch_low 1 1 1 vss "tail copy at 1/120 of XM586: closes the window once vtail carries current"
capacitor XC1 [expr {$window_x + 300}] $switch_low 6 6 "about 80 fF, shut 0.45 us after vtail rises at ss_cold, 40 uA"
label {*}[pin XM613 S] vdd right
label {*}[pin XM613 G] pd_b left
label {*}[pin XM614 G] vtail left
label {*}[pin XM614 S] vss right
label {*}[pin XC1 M] vss right
lassign [pin XM613 D] xw yw
vrail $xw [list $yw $switch_bottom [lindex [pin XM614 D] 1]]
lassign [pin XC1 P] xc yc
path [list $xw $switch_bottom] [list $xc $switch_bottom] [list $xc $yc]
label $xc $switch_bottom kick_window right

write [file join [file dirname [info script]] trimdac.sch] \
    {iref trim0 trim1 trim2 trim3 trim4 trim5 vtail vcn pd vdd vss}

# ============================================================================
# ota_main.tcl   writes the wired ota_main schematic
# ============================================================================
# usage: tclsh xschem/ota_main.tcl   (from the project root)
source [file join [file dirname [info script]] draw.tcl]
namespace import draw::*

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
set supply_top   -700
set row_pmirror  -620
set track_d1     -560
set track_d2     -540
set track_pc     -510
set row_pcasc    -460
set node_row     -380
set row_pair     -300
set tail_row     -240
set row_ncasc    -140
set track_nc     -80
set track_n1     -60
set track_n2     -40
set row_nmirror  20
set track_vtail  70
set supply_bottom 100

set column_bias    0
set column_d1      260
set column_d2      520
set column_tail    390
set column_out     780
set column_cp      1040
set column_cn      1300
set column_n1      1560
set column_n2      1820
set column_ncbias  2080

banner -160 -900 ota_main.sch "integrator OTA with both output copies"
text -160 -830 "Written by xschem/ota_main.tcl; edit the script, not this file." 0.2
text -160 -800 "vcn and vcp are not used: both cascode gates are biased here from the tail." 0.2

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
set P {12 0.3 2}
set Q {32 0.3 4}
set N {4 0.3 1}
set K {16 1 2}
set mirror_p  "L = 0.3 for matching; W for d1 headroom at ss, 1.62 V"
set cascode_p "wide: low Vdsat keeps the copies to vdd - 0.4 V"
set mirror_n  "L = 0.3 for matching; small gate load on n1, n2"
set cascode_n "long: output resistance for the copy DC"

# local cascode bias legs, 1/4 of the tail: enough current to slew the
# 0.7 pF of cascode gates on pc and nc before run rises at 20 uA; three
# fingers of the earlier 1/12 legs, so that narrow-width effects leave pc
# and nc where they were (one wide finger put the copy DC at 1.11% of Ib
# at ff_hot, 80 uA)
mos nfet XBS $column_bias $row_nmirror 30 1 3 vss "three tail fingers: 1/4 of the tail current"
mos pfet XBP $column_bias $row_pmirror 3 1 3 vdd "weak diode of three 1 um fingers: pc sits about 0.35 V under the mirror gates"
mos pfet XBM $column_ncbias $row_pmirror 3 1 3 vdd "copy of the pc leg current, as XBP"
mos nfet XBN $column_ncbias $row_nmirror 1.5 1 3 vss "weak diode of three 0.5 um fingers: nc sits about 0.2 V over the mirror gates"

# tail and input pair
mos nfet XMT $column_tail $row_nmirror 120 1 12 vss "one device, Vdsat 0.08 V at 124 uA, ss -20 C; the DAC copies it"
mos nfet XM1 $column_d1 $row_pair 16 0.15 4 vss "gm/Id 17 at 20 uA; sets gm/C"
mos nfet XM2 $column_d2 $row_pair 16 0.15 4 vss "matched to XM1"

# PMOS diodes and outputs
foreach {name column row size reason} [list \
        XP1  $column_d1 $row_pmirror $P $mirror_p  XQ1  $column_d1 $row_pcasc $Q $cascode_p \
        XP2  $column_d2 $row_pmirror $P "as XP1"   XQ2  $column_d2 $row_pcasc $Q "as XQ1" \
        XP1O $column_out $row_pmirror $P "main output, sources Id1" XQ1O $column_out $row_pcasc $Q "as XQ1" \
        XP1C $column_cp $row_pmirror $P "plus copy, sources Id1"    XQ1C $column_cp $row_pcasc $Q "as XQ1" \
        XP2C $column_cn $row_pmirror $P "minus copy, sources Id2"   XQ2C $column_cn $row_pcasc $Q "as XQ1" \
        XP1N $column_n1 $row_pmirror $P "Id1 into the n1 diode"     XQ1N $column_n1 $row_pcasc $Q "as XQ1" \
        XP2N $column_n2 $row_pmirror $P "Id2 into the n2 diode"     XQ2N $column_n2 $row_pcasc $Q "as XQ1"] {
    lassign $size w l nf
    mos pfet $name $column $row $w $l $nf vdd $reason
}

# NMOS diodes and outputs
foreach {name column row size reason} [list \
        XK2O $column_out $row_ncasc $K $cascode_n  XN2O $column_out $row_nmirror $N "main output, sinks Id2" \
        XK2C $column_cp $row_ncasc $K "as XK2O"    XN2C $column_cp $row_nmirror $N "plus copy, sinks Id2" \
        XK1C $column_cn $row_ncasc $K "as XK2O"    XN1C $column_cn $row_nmirror $N "minus copy, sinks Id1" \
        XK1  $column_n1 $row_ncasc $K "as XK2O"    XN1  $column_n1 $row_nmirror $N $mirror_n \
        XK2  $column_n2 $row_ncasc $K "as XK2O"    XN2  $column_n2 $row_nmirror $N "as XN1"] {
    lassign $size w l nf
    mos nfet $name $column $row $w $l $nf vss $reason
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
set top_x {}
foreach name {XBP XP1 XP2 XP1O XP1C XP2C XP1N XP2N XBM} {
    lassign [pin $name S] x y
    wire $x $y $x $supply_top
    lappend top_x $x
}
port iopin -160 $supply_top vdd
hrail $supply_top [concat -160 $top_x]

set bottom_x {}
foreach name {XBS XMT XN2O XN2C XN1C XN1 XN2 XBN} {
    lassign [pin $name S] x y
    wire $x $y $x $supply_bottom
    lappend bottom_x $x
}
port iopin -160 $supply_bottom vss
hrail $supply_bottom [concat -160 $bottom_x]

# ----------------------------------------------------------------------------
# Columns: mirror, cascode and the node below
# ----------------------------------------------------------------------------
foreach {mirror cascode} {XP1 XQ1 XP2 XQ2 XP1O XQ1O XP1C XQ1C XP2C XQ2C XP1N XQ1N XP2N XQ2N} {
    path [pin $mirror D] [pin $cascode S]
}
foreach {cascode mirror} {XK2O XN2O XK2C XN2C XK1C XN1C XK1 XN1 XK2 XN2} {
    path [pin $cascode S] [pin $mirror D]
}

# diode columns: cascode drain, pair drain and the lane up to the gate track
foreach {cascode pair track net} [list XQ1 XM1 $track_d1 d1 XQ2 XM2 $track_d2 d2] {
    lassign [pin $cascode D] x y
    vrail $x [list $y $node_row [lindex [pin $pair D] 1]]
    path [list $x $node_row] [list [expr {$x + 60}] $node_row] [list [expr {$x + 60}] $track]
}

# output columns meet their port at the pair row
foreach {cascode_p cascode_n net} {XQ1O XK2O out XQ1C XK2C cp XQ2C XK1C cn} {
    lassign [pin $cascode_p D] x y
    vrail $x [list $y $row_pair [lindex [pin $cascode_n D] 1]]
    wire $x $row_pair [expr {$x + 80}] $row_pair
    port opin [expr {$x + 80}] $row_pair $net
}

# n1 and n2 diode columns
foreach {cascode_p cascode_n track} [list XQ1N XK1 $track_n1 XQ2N XK2 $track_n2] {
    lassign [pin $cascode_p D] x y
    vrail $x [list $y $row_pair [lindex [pin $cascode_n D] 1]]
    path [list $x $row_pair] [list [expr {$x + 60}] $row_pair] [list [expr {$x + 60}] $track]
}

# ----------------------------------------------------------------------------
# Pair and tail
# ----------------------------------------------------------------------------
lassign [pin XM1 S] x1 y1
lassign [pin XM2 S] x2 y2
lassign [pin XMT D] xt yt
path [pin XM1 S] [list $x1 $tail_row]
path [pin XM2 S] [list $x2 $tail_row]
hrail $tail_row [list $x1 $xt $x2]
wire $xt $tail_row $xt $yt

lassign [pin XM1 G] x y
wire $x $y [expr {$x - 80}] $y
port ipin [expr {$x - 80}] $y inp
lassign [pin XM2 G] x y
wire $x $y [expr {$x - 80}] $y
port ipin [expr {$x - 80}] $y inn

# ----------------------------------------------------------------------------
# Gate tracks
# ----------------------------------------------------------------------------
# Each gate leaves 20 to the left, then runs up or down its lane to a track.
proc gate_to {name track} {
    lassign [draw::pin $name G] x y
    set lane [expr {$x - 20}]
    draw::path [list $x $y] [list $lane $y] [list $lane $track]
    return $lane
}

# d1 and d2
set d1_x [list [expr {[lindex [pin XQ1 D] 0] + 60}]]
foreach name {XP1 XP1O XP1C XP1N} { lappend d1_x [gate_to $name $track_d1] }
hrail $track_d1 $d1_x
label [lindex [lsort -real $d1_x] end] $track_d1 d1 right

set d2_x [list [expr {[lindex [pin XQ2 D] 0] + 60}]]
foreach name {XP2 XP2C XP2N} { lappend d2_x [gate_to $name $track_d2] }
hrail $track_d2 $d2_x
label [lindex [lsort -real $d2_x] end] $track_d2 d2 right

# pc: the bias diode drain runs down its column to the sink
lassign [pin XBP D] xb yb
lassign [pin XBS D] xs ys
vrail $xb [list $yb $track_pc $ys]
set pc_x [list $xb [gate_to XBP $track_pc] [gate_to XBM $track_pc]]
foreach name {XQ1 XQ2 XQ1O XQ1C XQ2C XQ1N XQ2N} { lappend pc_x [gate_to $name $track_pc] }
hrail $track_pc $pc_x
label $xb $track_pc pc right

# nc: the copy leg drain runs down its column to the NMOS diode
lassign [pin XBM D] xb yb
lassign [pin XBN D] xs ys
vrail $xb [list $yb $track_nc $ys]
set nc_x [list $xb [gate_to XBN $track_nc]]
foreach name {XK2O XK2C XK1C XK1 XK2} { lappend nc_x [gate_to $name $track_nc] }
hrail $track_nc $nc_x
label [lindex [lsort -real $nc_x] 0] $track_nc nc left

# n1 and n2
set n1_x [list [expr {[lindex [pin XQ1N D] 0] + 60}]]
foreach name {XN1C XN1} { lappend n1_x [gate_to $name $track_n1] }
hrail $track_n1 $n1_x
label [lindex [lsort -real $n1_x] end] $track_n1 n1 right

set n2_x [list [expr {[lindex [pin XQ2N D] 0] + 60}]]
foreach name {XN2O XN2C XN2} { lappend n2_x [gate_to $name $track_n2] }
hrail $track_n2 $n2_x
label [lindex [lsort -real $n2_x] end] $track_n2 n2 right

# vtail to the tail and the bias sink
set vtail_x [list -160 [gate_to XBS $track_vtail] [gate_to XMT $track_vtail]]
hrail $track_vtail $vtail_x
port ipin -160 $track_vtail vtail

# cascode gate inputs of the first cut, kept as ports
port ipin -160 -760 vcn
port ipin -160 -730 vcp

write [file join [file dirname [info script]] ota_main.sch] \
    {inp inn out cp cn vtail vcn vcp vdd vss}

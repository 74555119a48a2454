# ============================================================================
# core.tcl   drawn core of the oscillator, kit devices and explicit wires
# ============================================================================
# Coordinates are Magic internal units of 5 nm throughout.

snap internal

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
               [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# ----------------------------------------------------------------------------
# Vias, centred at a point
# ----------------------------------------------------------------------------
proc via1 {x y} {
    rect via1   [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via2   [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect metal4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via3   [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}
proc via4 {x y} {
    rect metal4 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
    rect metal5 [expr {$x - 180}] [expr {$y - 180}] [expr {$x + 180}] [expr {$y + 180}]
    rect via4   [expr {$x - 118}] [expr {$y - 118}] [expr {$x + 118}] [expr {$y + 118}]
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# Each device is drawn once by the kit's generator into a cell of its own,
# saved, and its first-metal shapes read back from the .mag file: the
# source and drain strips, and the gate pads above or below them.

# rectangles of one layer in a .mag file
proc mag_rects {file layer} {
    set rects {}
    set in 0
    set f [open $file]
    foreach line [split [read $f] \n] {
        if {[string match "<< *" $line]} { set in [string equal $line "<< $layer >>"] ; continue }
        if {$in && [lindex $line 0] eq "rect"} { lappend rects [lrange $line 1 4] }
    }
    close $f
    return $rects
}

# bounding box of one layer in a .mag file
proc mag_box {file layer} {
    set box {}
    foreach r [mag_rects $file $layer] {
        lassign $r x1 y1 x2 y2
        if {$box eq ""} { set box $r ; continue }
        lassign $box a b c d
        set box [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
    }
    return $box
}

proc metal1_groups {file} {
    set groups {}
    foreach r [mag_rects $file metal1] {
        set merged {}
        set rest {}
        set box $r
        foreach g $groups {
            lassign $g a b c d
            lassign $box x1 y1 x2 y2
            if {$a <= $x2 && $x1 <= $c && $b <= $y2 && $y1 <= $d} {
                set box [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
            } else { lappend rest $g }
        }
        set groups [linsert $rest end $box]
    }
    return $groups
}

set devcells {}
proc device {model params} {
    global devcells
    set cell [string map {. p} [regsub {^sky130_fd_pr__([a-z]+).*} $model {\1}]]
    foreach key {w l nf} { if {[dict exists $params $key]} { append cell _$key[string map {. p} [dict get $params $key]] } }
    if {[dict exists $devcells $cell]} { return [dict get $devcells $cell] }
    load $cell -quiet
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
    save $cell
    set strips {} ; set top {} ; set bottom {}
    foreach g [metal1_groups $cell.mag] {
        lassign $g x1 y1 x2 y2
        if {$y1 > 0 && [string match *fet* $model]} { lappend top $g } \
        elseif {$y2 < 0 && [string match *fet* $model]} { lappend bottom $g } \
        else { lappend strips $g }
    }
    if {[string match *res* $model]} {
        # resistor heads: the top one plays the drain, the bottom one the source
        set strips [lsort -real -decreasing -index 1 $strips]
    } else {
        set strips [lsort -integer -index 0 $strips]
    }
    set info [dict create cell $cell strips $strips top $top bottom $bottom]
    dict set devcells $cell $info
    return $info
}

# ----------------------------------------------------------------------------
# Device wiring in the device's own frame
# ----------------------------------------------------------------------------
# +y points to the channel, -y to the row's rail. Drains (every other strip)
# rise straight to the channel in metal2; sources join on a metal2 strap
# below and rise on the left; the gate pads join in metal1 and rise on the
# right. A source on the rail drops to it instead.

proc frame {info} {
    set strips [dict get $info strips]
    set xs {}
    foreach s $strips { lappend xs [expr {([lindex $s 0] + [lindex $s 2]) / 2}] }
    set ytop -100000 ; set ybot 100000
    foreach s $strips { set ytop [expr {max($ytop, [lindex $s 3])}] ; set ybot [expr {min($ybot, [lindex $s 1])}] }
    set res [expr {[llength [dict get $info top]] == 0}]
    if {$res} {
        set xs [list [lindex $xs 0] [lindex $xs 0]]
        set atop [lindex $strips 0 3] ; set bbot [lindex $strips 1 1]
    } else { set atop $ytop ; set bbot $ybot }
    set xb [expr {[lindex $xs 0] - 160}]
    set xg [expr {[lindex $xs end] + 160}]
    set gtop $ytop
    foreach p [dict get $info top] { set gtop [expr {max($gtop, [lindex $p 1] + 64)}] }
    set gbot $ybot
    foreach p [dict get $info bottom] { set gbot [expr {min($gbot, [lindex $p 3] - 64)}] }
    set lbot [expr {min($gbot, $bbot - 150)}]
    return [dict create xs $xs atop $atop bbot $bbot xb $xb xg $xg \
        top $gtop bot $lbot left [expr {$xb - 80}] right [expr {$xg + 80}] res $res]
}

# transform of the placed device
proc T {x y} {
    upvar X0 X0 Y0 Y0 sx sx sy sy
    return [list [expr {$X0 + $sx * $x}] [expr {$Y0 + $sy * $y}]]
}
proc trect {layer x1 y1 x2 y2} {
    uplevel [list rect $layer {*}[uplevel [list T $x1 $y1]] {*}[uplevel [list T $x2 $y2]]]
}
proc tvia1 {x y} { uplevel [list via1 {*}[uplevel [list T $x $y]]] }

# Place one device; returns its channel pins as {x y net} in the parent.
proc place_device {info fr X0 Y0 sx sy drain gate source rail railnear} {
    set orient [dict get {1,1 0 -1,1 h 1,-1 v -1,-1 180} $sx,$sy]
    getcell [dict get $info cell] $orient child 0 0 parent $X0 $Y0
    set strips [dict get $info strips]
    set xs [dict get $fr xs]
    set pins {}
    if {$drain eq $rail} { lassign [list $source $drain] drain source }
    set atop [dict get $fr atop] ; set bbot [dict get $fr bbot]
    set top [dict get $fr top]

    # drains
    for {set i 0} {$i < [llength $xs]} {incr i 2} {
        set x [lindex $xs $i]
        set y [expr {$atop - 32}]
        tvia1 $x $y
        trect metal2 [expr {$x - 26}] $y [expr {$x + 26}] $top
        lappend pins [list {*}[T $x $top] $drain]
    }

    # sources
    set sxs {}
    for {set i 1} {$i < [llength $xs]} {incr i 2} { lappend sxs [lindex $xs $i] }
    set ys [expr {$bbot - 150}]
    foreach x $sxs {
        set y [expr {$bbot + 32}]
        tvia1 $x $y
        if {$source eq $rail} {
            trect metal2 [expr {$x - 26}] $y [expr {$x + 26}] [expr {$railnear - 32}]
            tvia1 $x [expr {$railnear - 32}]
        } else {
            trect metal2 [expr {$x - 26}] $y [expr {$x + 26}] $ys
        }
    }
    if {$source ne $rail} {
        set xb [dict get $fr xb]
        trect metal2 [expr {$xb - 26}] $ys [expr {[lindex $sxs end] + 26}] [expr {$ys + 60}]
        trect metal2 [expr {$xb - 26}] $ys [expr {$xb + 26}] $top
        lappend pins [list {*}[T $xb $top] $source]
    }

    # gate
    if {![dict get $fr res]} {
        set xg [dict get $fr xg]
        set tp [dict get $info top]
        set y1 [lindex $tp 0 1]
        set x1 [lindex [lsort -integer -index 0 $tp] 0 0]
        trect metal1 $x1 $y1 [expr {$xg + 32}] [expr {$y1 + 64}]
        tvia1 $xg [expr {$y1 + 32}]
        trect metal2 [expr {$xg - 26}] [expr {$y1 + 32}] [expr {$xg + 26}] $top
        set bp [dict get $info bottom]
        if {[llength $bp]} {
            set y2 [lindex $bp 0 3]
            set x1 [lindex [lsort -integer -index 0 $bp] 0 0]
            trect metal1 $x1 $y2 [expr {$xg + 26}] [expr {$y2 - 64}]
            trect metal1 [expr {$xg - 26}] [expr {$y2 - 64}] [expr {$xg + 26}] [expr {$y1 + 64}]
        }
        lappend pins [list {*}[T $xg $top] $gate]
    }
    return $pins
}

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------
# Each device: name model total_width length fingers drain gate source.
# The fingers are the layout's own; only their total width matters to LVS.
# Input pairs are split in halves in ABBA order, the tail's halves flank
# its mirror, and the pmos bias mirror alternates finger by finger.

set n sky130_fd_pr__nfet_01v8
set p sky130_fd_pr__pfet_01v8
set r sky130_fd_pr__res_high_po_0p35

set ota_main_n {
    bn  n 1.5 1    3  nc    nc    vss
    n1  n 4   0.3  1  net11 n1    vss
    k1  n 16  1    2  n1    nc    net11
    n1c n 4   0.3  1  net10 n1    vss
    k1c n 16  1    2  cn    nc    net10
    m1a n 8   0.15 2  d1    inp   net13
    m2a n 8   0.15 2  d2    inn   net13
    mta n 60  1    6  net13 vtail vss
    bs  n 30  1    3  pc    vtail vss
    mtb n 60  1    6  net13 vtail vss
    m2b n 8   0.15 2  d2    inn   net13
    m1b n 8   0.15 2  d1    inp   net13
    n2o n 4   0.3  1  net8  n2    vss
    k2o n 16  1    2  out   nc    net8
    n2c n 4   0.3  1  net9  n2    vss
    k2c n 16  1    2  cp    nc    net9
    k2  n 16  1    2  n2    nc    net12
    n2  n 4   0.3  1  net12 n2    vss
}
set ota_main_p {
    bp  p 1   1    1  pc    pc    vdd
    bm  p 1   1    1  nc    pc    vdd
    bp  p 1   1    1  pc    pc    vdd
    bm  p 1   1    1  nc    pc    vdd
    bp  p 1   1    1  pc    pc    vdd
    bm  p 1   1    1  nc    pc    vdd
    q1n p 32  0.3  4  n1    pc    net6
    p1n p 12  0.3  2  net6  d1    vdd
    q2c p 32  0.3  4  cn    pc    net5
    p2c p 12  0.3  2  net5  d2    vdd
    q1  p 32  0.3  4  d1    pc    net1
    p1  p 12  0.3  2  net1  d1    vdd
    p2  p 12  0.3  2  net2  d2    vdd
    q2  p 32  0.3  4  d2    pc    net2
    p1o p 12  0.3  2  net3  d1    vdd
    q1o p 32  0.3  4  out   pc    net3
    p1c p 12  0.3  2  net4  d1    vdd
    q1c p 32  0.3  4  cp    pc    net4
    p2n p 12  0.3  2  net7  d2    vdd
    q2n p 32  0.3  4  n2    pc    net7
}
set ota_damp_n {
    mt1  n 15  1    3  net2  vdamp vss
    mt2  n 24  0.5  4  net1  vcn   net2
    m1a  n 6   1    1  net5  inp   net1
    m2a  n 6   1    1  net6  inn   net1
    m2b  n 6   1    1  net6  inn   net1
    m1b  n 6   1    1  net5  inp   net1
    mn2  n 3   0.15 1  net10 net9  vss
    mk2  n 3   0.15 1  net9  vcn   net10
    mk2o n 3   0.15 1  out   vcn   net11
    mn2o n 3   0.15 1  net11 net9  vss
}
set ota_damp_p {
    mq1  p 6   0.15 1  net5  vcp   net3
    mp1  p 6   0.15 1  net3  net5  vdd
    mp2  p 6   0.15 1  net4  net6  vdd
    mq2  p 6   0.15 1  net6  vcp   net4
    mq1o p 6   0.15 1  out   vcp   net7
    mp1o p 6   0.15 1  net7  net5  vdd
    mp2n p 6   0.15 1  net8  net6  vdd
    mq2n p 6   0.15 1  net9  vcp   net8
}
set hold_n {
    xi2 n 0.5  0.15 1  runb  run   vss
    xh1 n 25   1    5  hs    vtail vss
    xh2 n 2    0.15 1  vhold runb  hs
    xs1 n 6    0.15 1  v1    runb  vref
    xs3 n 6    0.15 1  v2    runb  vhold
    xhr r 0.35 2    1  vref  -     vhold
}
set hold_p {
    xi1 p 1    0.15 1  runb  run   vdd
    xs2 p 6    0.15 1  v1    run   vref
    xs4 p 6    0.15 1  v2    run   vhold
}

# instance: prefix, devices, port map, direction (-1 mirrors)
set blocks [list \
    [list ota3 ota_damp [dict create inp vref inn v1 out v1 vdamp vdamp vcn vcn vcp vcp]  1] \
    [list ota1 ota_main [dict create inp v2 inn vref out o1 cp cp1 cn cn1 vtail vtail vcn vcn vcp vcp] 1] \
    [list hold hold     {} 1] \
    [list ota2 ota_main [dict create inp vref inn v1 out o2 cp cp2 cn cn2 vtail vtail vcn vcn vcp vcp] -1] \
    [list ota4 ota_damp [dict create inp vref inn v2 out v2 vdamp vdamp vcn vcn vcp vcp] -1]]
set ports {v1 v2 vref vtail vdamp vcn vcp o1 o2 cp1 cn1 cp2 cn2 run}
set globals [concat $ports vdd vss]

proc devinfo {model w l nf} {
    global n p r
    set model [set $model]
    if {[string match *res* $model]} {
        return [device $model [dict create l $l guard 0]]
    }
    set wf [expr {$w / double($nf)}]
    return [device $model [dict create w $wf l $l nf $nf guard 0 topc 1 botc 0]]
}

proc netname {inst portmap net} {
    global globals
    if {[dict exists $portmap $net]} { return [dict get $portmap $net] }
    if {$net in $globals} { return $net }
    return ${inst}_$net
}

# ----------------------------------------------------------------------------
# Footprints
# ----------------------------------------------------------------------------
load core -quiet
foreach b $blocks {
    lassign $b inst kind portmap dir
    foreach row {n p} {
        set width 0
        foreach {name model w l nf d g s} [set ${kind}_$row] {
            set fr [frame [devinfo $model $w $l $nf]]
            incr width [expr {[dict get $fr right] - [dict get $fr left]}]
        }
        set rowwidth($inst,$row) $width
    }
    set blockwidth($inst) [expr {max($rowwidth($inst,n), $rowwidth($inst,p))}]
}

# row depth, channel side to rail side
proc depth {insts row} {
    global blocks
    set depth 0
    foreach b $blocks {
        lassign $b inst kind
        if {$inst ni $insts} continue
        global ${kind}_$row
        foreach {name model w l nf d g s} [set ${kind}_$row] {
            set fr [frame [devinfo $model $w $l $nf]]
            set depth [expr {max($depth, [dict get $fr top] - [dict get $fr bot])}]
        }
    }
    return [expr {$depth + 100}]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# OTA1, the hold switches and OTA2 share the main rows and channel. The
# MIM array hangs under their vss rail on the axis, with OTA3 and OTA4 on
# either side of it in rows of their own, turned upside down so that their
# nmos rows share the same rail.
set gap 400
set x 0
set blockx {}
foreach inst {ota1 hold ota2} {
    dict set blockx $inst [list $x [expr {$x + $blockwidth($inst)}]]
    incr x [expr {$blockwidth($inst) + $gap}]
}
lassign [dict get $blockx hold] hx1 hx2
set axis [expr {($hx1 + $hx2) / 2}]
set arrayhalf [expr {5 * 2320 / 2 + 1156}]
set x3 [expr {$axis - $arrayhalf - 1000}]
dict set blockx ota3 [list [expr {$x3 - $blockwidth(ota3)}] $x3]
dict set blockx ota4 [list [expr {2 * $axis - $x3}] [expr {2 * $axis - $x3 + $blockwidth(ota4)}]]
set main {ota1 hold ota2}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
proc place_row {insts row Yedge sy rail railnear_global} {
    global blocks blockx
    set pins {}
    foreach b $blocks {
        lassign $b inst kind portmap dir
        if {$inst ni $insts} continue
        global ${kind}_$row
        lassign [dict get $blockx $inst] bx1 bx2
        set cursor [expr {$dir > 0 ? $bx1 : $bx2}]
        foreach {name model w l nf d g s} [set ${kind}_$row] {
            set info [devinfo $model $w $l $nf]
            set fr [frame $info]
            set left [dict get $fr left] ; set right [dict get $fr right]
            if {$dir > 0} {
                set X0 [expr {$cursor - $left}]
                incr cursor [expr {$right - $left}]
            } else {
                set X0 [expr {$cursor + $left}]
                incr cursor [expr {$left - $right}]
            }
            set Y0 [expr {$Yedge - $sy * [dict get $fr top]}]
            set railnear [expr {($railnear_global - $Y0) * $sy}]
            foreach {net var} [list $d d $g g $s s] {
                set $var [netname $inst $portmap $net]
            }
            lappend pins {*}[place_device $info $fr $X0 $Y0 $dir $sy $d $g $s $rail $railnear]
        }
    }
    return $pins
}

# pmos pins drawn in a scratch cell first, for their places only
proc pmos_pins {insts s} {
    load scratch
    set pins [place_row $insts p 0 [expr {-$s}] vdd [expr {10000 * $s}]]
    load core
    cellname delete scratch
    return $pins
}

proc rail {y1 y2 x1 x2 tap tapc} {
    rect metal1 $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2}]
    rect $tap   $x1 [expr {$yc - 60}] $x2 [expr {$yc + 60}]
    rect $tapc  [expr {$x1 + 40}] [expr {$yc - 17}] [expr {$x2 - 40}] [expr {$yc + 17}]
    rect locali [expr {$x1 + 20}] [expr {$yc - 17}] [expr {$x2 - 20}] [expr {$yc + 17}]
    rect viali  [expr {$x1 + 40}] [expr {$yc - 17}] [expr {$x2 - 40}] [expr {$yc + 17}]
}

# ----------------------------------------------------------------------------
# Rows and channel of one group
# ----------------------------------------------------------------------------
# s = 1 puts the channel over the nmos row, -1 under it. Yn is the nmos
# row's channel-side edge, railn the channel-side edge of its vss rail.
# Each net spans its own pins only. The nets in reserved take the tracks
# next to the nmos row in that order ("-" leaves one empty), so that risers
# from the far side cross only the pmos drops of these nets. The others
# take the lowest free track, left edge first. In the main channel v2 sits
# highest, and the empty tracks beside v1 and v2 keep the two outputs of
# the resonator apart, since their coupling upsets the quadrature. Extra
# pins are risers from elsewhere, as {x net}.
proc group {insts Yn railn s main reserved extra} {
    global ports
    upvar #0 track_$main track m4used_$main m4used
    set pinsn [place_row $insts n $Yn $s vss $railn]
    set pinsp [pmos_pins $insts $s]

    set span {}
    if {$main eq "main"} {
        global axis
        set span [dict create v1 [list [expr {$axis - 3000}] [expr {$axis + 3000}]] \
                              v2 [list [expr {$axis - 3000}] [expr {$axis + 3000}]]]
    }
    foreach pin [concat $pinsn $pinsp $extra] {
        set x [lindex $pin 0] ; set net [lindex $pin end]
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else { dict set span $net [list $x $x] }
    }
    set order {}
    dict for {net ab} $span {
        if {$net ni $reserved && ($main ne "main" || $net ne "v2")} { lappend order [list $net {*}$ab] }
    }
    set track {}
    set first [llength $reserved]
    set top 0
    foreach net $reserved t [lsearch -all $reserved *] {
        if {[dict exists $span $net]} { dict set track $net $t ; set top $t }
    }
    foreach item [lsort -integer -index 1 $order] {
        lassign $item net a b
        for {set t $first} {1} {incr t} {
            if {![info exists trackend($t)] || $trackend($t) + 260 < $a} break
        }
        dict set track $net $t
        set trackend($t) $b
        set top [expr {max($top, $t)}]
    }
    if {$main eq "main"} { dict set track v2 [expr {$top + 2}] ; incr top 2 }
    set yT [expr {$Yn + $s * (140 + $top * 160)}]
    set Yp [expr {$yT + $s * 400}]
    set ypad [expr {$yT + $s * 200}]

    # track wires, ports of the main channel labelled at their left ends
    dict for {net ab} $span {
        lassign $ab a b
        set y [trackY $Yn $s [dict get $track $net]]
        rect metal3 [expr {$a - 80}] [expr {$y - 40}] [expr {$b + 80}] [expr {$y + 40}]
        if {$main eq "main" && $net in $ports} {
            box values [expr {$a - 80}] [expr {$y - 40}] $a [expr {$y + 40}]
            label $net c metal3
            port make
        }
    }

    # nmos drops
    foreach pin $pinsn {
        lassign $pin x y net
        set yc [trackY $Yn $s [dict get $track $net]]
        rect metal2 [expr {$x - 26}] $y [expr {$x + 26}] $yc
        via2 $x $yc
    }

    # pmos drops: metal2 to a pad beyond the tracks, metal4 on to the track
    set m4used {}
    foreach pin $pinsp {
        lassign $pin x y net
        set yc [trackY $Yn $s [dict get $track $net]]
        rect metal2 [expr {$x - 26}] $Yp [expr {$x + 26}] $ypad
        via2 $x $ypad
        via3 $x $ypad
        rect metal3 [expr {$x - 40}] [expr {$yT + $s * 100}] [expr {$x + 40}] [expr {$yT + $s * 240}]
        rect metal4 [expr {$x - 40}] $ypad [expr {$x + 40}] $yc
        via3 $x $yc
        lappend m4used [list $x $yc]
    }

    # pmos row, vdd rail and well
    set railp [expr {$Yp + $s * [depth $insts p]}]
    place_row $insts p $Yp [expr {-$s}] vdd $railp
    set xs {}
    foreach pin [concat $pinsn $pinsp] { lappend xs [lindex $pin 0] }
    set xl [expr {[tcl::mathfunc::min {*}$xs] - 400}]
    set xr [expr {[tcl::mathfunc::max {*}$xs] + 400}]
    rail $railp [expr {$railp + $s * 200}] $xl $xr nsubdiff nsubdiffcont
    rect nwell [expr {$xl - 100}] [expr {$Yp - $s * 100}] [expr {$xr + 100}] [expr {$railp + $s * 300}]
    return [dict create railp $railp xl $xl xr $xr pinsp $pinsp span $span]
}
proc trackY {Yn s t} { return [expr {$Yn + $s * (140 + $t * 160)}] }

# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------
set Yn 0
set railn [expr {$Yn - [depth $main n]}]
set Ylow [expr {$railn - 200 - [depth {ota3 ota4} n]}]

# risers of OTA3 and OTA4 to the main channel in metal4, clear of the
# pmos drops of the reserved nets in both channels and inside their blocks
set damped {vref vdamp vcn vcp}
set reserve_main [list v1 - {*}$damped]
set pinsp [concat [pmos_pins $main 1] [pmos_pins {ota3 ota4} -1]]
set taken {}
proc clear {x} {
    global pinsp taken reserve_main
    foreach pin $pinsp {
        if {[lindex $pin 2] in [concat $reserve_main v2] && abs([lindex $pin 0] - $x) < 200} { return 0 }
    }
    foreach t $taken { if {abs($t - $x) < 200} { return 0 } }
    return 1
}
foreach inst {ota3 ota4} step {20 -20} {
    lassign [dict get $blockx $inst] bx1 bx2
    set x [expr {$step > 0 ? $bx1 + 400 : $bx2 - 400}]
    foreach net $damped {
        while {![clear $x]} { incr x $step }
        if {$x < $bx1 + 400 || $x > $bx2 - 400} { error "no room for the risers of $inst" }
        lappend taken $x
        lappend damp($inst) [list $x $net]
    }
}

set low3 [group ota3 $Ylow [expr {$railn - 200}] -1 low3 [list v1 - {*}$damped] $damp(ota3)]
set low4 [group ota4 $Ylow [expr {$railn - 200}] -1 low4 [list v2 - {*}$damped] $damp(ota4)]
set mainrows [group $main $Yn $railn 1 main $reserve_main [concat $damp(ota3) $damp(ota4)]]
set m4used $m4used_main

foreach inst {ota3 ota4} low [list low3 low4] {
    foreach riser $damp($inst) {
        lassign $riser x net
        set y1 [trackY $Ylow -1 [dict get [set track_$low] $net]]
        set y2 [trackY $Yn 1 [dict get $track_main $net]]
        via3 $x $y1
        via3 $x $y2
        rect metal4 [expr {$x - 40}] $y1 [expr {$x + 40}] $y2
        lappend m4used [list $x $y2]
    }
}

# vss rail across everything, vdd of the lower rows up in metal5 at both ends
set xl [expr {min([dict get $mainrows xl], [dict get $low3 xl])}]
set xr [expr {max([dict get $mainrows xr], [dict get $low4 xr])}]
rail [expr {$railn - 200}] $railn $xl $xr psubdiff psubdiffcont
set railp [dict get $mainrows railp]
foreach low [list $low3 $low4] x [list [expr {$xl - 400}] [expr {$xr + 400}]] {
    set yl [expr {[dict get $low railp] - 100}]
    set yh [expr {$railp + 100}]
    rect metal1 $x [expr {$yh - 100}] [expr {$x < $axis ? [dict get $mainrows xl] : [dict get $mainrows xr]}] [expr {$yh + 100}]
    rect metal1 $x [expr {$yl - 100}] [expr {$x < $axis ? [dict get $low xl] : [dict get $low xr]}] [expr {$yl + 100}]
    foreach y [list $yl $yh] {
        rect metal3 [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
        via1 $x $y
        via2 $x $y
        via3 $x $y
        via4 $x $y
    }
    rect metal5 [expr {$x - 180}] $yl [expr {$x + 180}] $yh
}
box values $xl [expr {$railn - 200}] [expr {$xl + 200}] $railn
label vss c metal1
port make
box values [dict get $mainrows xl] $railp [expr {[dict get $mainrows xl] + 200}] [expr {$railp + 200}]
label vdd c metal1
port make

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Six by four units under the vss rail: the eight of C1 (a) and C2 (b) in
# ABBA order in both middle rows, dummies around them with both plates on
# vss. The bottom plates share one metal3 plane. Each column holds one
# capacitor only, so that a riser crosses no plate of the other one.
set pattern {
    d d d d d d
    d a b b a d
    d a b b a d
    d d d d d d
}
set capcell [dict get [device sky130_fd_pr__cap_mim_m3_1 {w 8.4 l 8.4}] cell]
load core

# top plate contact and bottom plate via3 column of the unit, from its cell
lassign [mag_box $capcell.mag mimcapcontact] - - plate_right plate_top
lassign [mag_box $capcell.mag via3] bottom_via_left
set pitchx 2320
set pitchy 2320
set arraytop [expr {$railn - 1800}]
set cx0 [expr {$axis - 5 * $pitchx / 2}]
set cy0 [expr {$arraytop - 1010 - 3 * $pitchy}]
rect metal3 [expr {$cx0 - 1156}] [expr {$cy0 - 1010}] [expr {$cx0 + 5 * $pitchx + 1156}] $arraytop
set risers {a {} b {}}
set k 0
foreach kind $pattern {
    set col [expr {$k % 6}]
    set row [expr {3 - $k / 6}]
    set x [expr {$cx0 + $col * $pitchx}]
    set y [expr {$cy0 + $row * $pitchy}]
    getcell $capcell child 0 0 parent $x $y
    if {$kind eq "d"} {
        rect metal4 [expr {$x + $plate_right - 4}] [expr {$y - 200}] [expr {$x + $bottom_via_left - 12}] [expr {$y + 200}]
    } else {
        # via4 may not sit on the MIM contact, so it goes in the gap above
        set xv [expr {$x + 450}]
        set yv [expr {$y + 1141}]
        rect metal4 [expr {$xv - 150}] [expr {$y + $plate_top - 30}] [expr {$xv + 150}] $yv
        via4 $xv $yv
        dict lappend risers $kind [list $xv $yv]
    }
    incr k
}

# risers: C1 onto a metal4 bus, C2 onto a metal5 bus above it
set ya [expr {$arraytop + 300}]
set yb [expr {$arraytop + 1100}]
foreach {kind ybus} [list a $ya b $yb] {
    set xs {}
    foreach pt [dict get $risers $kind] {
        lassign $pt x y
        rect metal5 [expr {$x - 160}] $y [expr {$x + 160}] $ybus
        lappend xs $x
    }
    set bus($kind) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
foreach pt [dict get $risers a] { via4 [lindex $pt 0] $ya }
lassign $bus(a) a b
rect metal4 $a [expr {$ya - 150}] $b [expr {$ya + 150}]
lassign $bus(b) a b
rect metal5 [expr {$a - 160}] [expr {$yb - 160}] [expr {$b + 160}] [expr {$yb + 160}]

# bottom plates up to the vss rail
for {set col 0} {$col < 6} {incr col} {
    set x [expr {$cx0 + $col * $pitchx}]
    rect metal3 [expr {$x - 100}] $arraytop [expr {$x + 100}] [expr {$railn - 120}]
    via2 $x [expr {$railn - 160}]
    via1 $x [expr {$railn - 160}]
}

# risers into the channel, clear of the pmos drops in metal4
proc freex {x0 clear ymax} {
    global m4used
    for {set d 0} {$d < 20000} {incr d 20} {
        foreach x [list [expr {$x0 + $d}] [expr {$x0 - $d}]] {
            set ok 1
            foreach m $m4used {
                lassign $m mx my
                if {$my <= $ymax && abs($mx - $x) < $clear} { set ok 0 ; break }
            }
            if {$ok} { return $x }
        }
    }
    error "no free place for a riser"
}
set y1 [trackY $Yn 1 [dict get $track_main v1]]
set y2 [trackY $Yn 1 [dict get $track_main v2]]
lassign $bus(a) a b
set xa [freex [expr {($a + $b) / 2 - 600}] 200 [expr {$y1 + 300}]]
rect metal4 [expr {$xa - 40}] [expr {$ya - 150}] [expr {$xa + 40}] $y1
rect metal4 [expr {min($xa, $a) - 40}] [expr {$ya - 150}] [expr {max($xa, $b) + 40}] [expr {$ya + 150}]
via3 $xa $y1
lappend m4used [list $xa $y1]
lassign $bus(b) a b
set xb [freex [expr {($a + $b) / 2 + 600}] 320 [expr {$y2 + 400}]]
rect metal5 [expr {$xb - 160}] [expr {$yb - 160}] [expr {$xb + 160}] $y2
rect metal5 [expr {min($xb, $a) - 160}] [expr {$yb - 160}] [expr {max($xb, $b) + 160}] [expr {$yb + 160}]
via4 $xb $y2
via3 $xb $y2

# C1 out to OTA3 and C2 out to OTA4 in metal5, down to track 0 of their rows
foreach low {low3 low4} inst {ota3 ota4} net {v1 v2} ybus [list $ya $yb] end [list [lindex $bus(a) 0] [lindex $bus(b) 1]] {
    lassign [dict get $blockx $inst] bx1 bx2
    set yt [trackY $Ylow -1 0]
    set x [expr {$inst eq "ota3" ? $bx2 - 400 : $bx1 + 400}]
    set step [expr {$inst eq "ota3" ? -20 : 20}]
    while 1 {
        set ok 1
        foreach m [set m4used_$low] {
            lassign $m mx my
            if {$my >= [trackY $Ylow -1 2] && abs($mx - $x) < 260} { set ok 0 }
        }
        foreach t $taken { if {abs($t - $x) < 260} { set ok 0 } }
        if {$ok} break
        incr x $step
    }
    rect metal5 [expr {min($x, $end) - 180}] [expr {$ybus - 160}] [expr {max($x, $end) + 180}] [expr {$ybus + 160}]
    rect metal5 [expr {$x - 180}] $yt [expr {$x + 180}] $ybus
    via4 $x $yt
    via3 $x $yt
    lassign [dict get [set $low] span $net] a b
    rect metal3 [expr {min($x, $a)}] [expr {$yt - 40}] [expr {max($x, $b)}] [expr {$yt + 40}]
}

select top cell
puts "core bbox [box values]"
# the startup cell is never drawn in, but Magic would try to write it
cellname delete (UNNAMED)
writeall force
gds write core
quit -noprompt

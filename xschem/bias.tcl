# ============================================================================
# bias.tcl   writes the wired bias schematic
# ============================================================================
# usage: tclsh xschem/bias.tcl   (from the project root)
source [file join [file dirname [info script]] draw.tcl]
namespace import draw::*

# gate, drain or source of a device to a label beside it
proc tag {name terminal net} {
    lassign [pin $name $terminal] x y
    label $x $y $net [expr {$terminal eq "G" ? "left" : "right"}]
}

# drain or source of one device straight to the next one below it
proc series {upper upper_terminal lower lower_terminal} {
    path [pin $upper $upper_terminal] [pin $lower $lower_terminal]
}

# vertical drops from pins onto a horizontal run at y
proc bus {y pins} {
    set xs {}
    foreach point $pins {
        lassign $point x py
        wire $x $py $x $y
        lappend xs $x
    }
    hrail $y $xs
    return [lsort -real $xs]
}

# gate to its own drain, through a lane left of the gate
proc diode {name} {
    lassign [pin $name G] xg yg
    lassign [pin $name D] xd yd
    set lane [expr {$xg - 20}]
    path [list $xg $yg] [list $lane $yg] [list $lane $yd] [list $xd $yd]
}

banner -300 -1000 bias.sch "bias currents, cascode gates and vref"
text -300 -930 "Written by xschem/bias.tcl; edit the script, not this file." 0.2

# ----------------------------------------------------------------------------
# Ib input
# ----------------------------------------------------------------------------
# The switch sits above the wide-swing diode, so the pin sees the cascode
# and the diode only while bias_en is high.
text -300 -820 "Ib input and start kick" 0.3
mos nfet M1 0 -700 40 0.15 1 vss "switch: 80 uA at ss, 1.62 V, under 0.1 V"
mos nfet M2 0 -560 40 0.5 10 vss "input cascode, 10 units"
mos nfet M3 0 -420 40 1 10 vss "input diode: 10 units of Ib/10, 1 uA/um at 40 uA"
series M2 S M3 D
tag M1 G bias_en
tag M2 G vcn
lassign [pin M1 S] xs ys
lassign [pin M2 D] xd yd
set ngate_y [expr {($ys + $yd) / 2}]
vrail $xs [list $ys $ngate_y $yd]
lassign [pin M3 G] xg yg
path [list $xs $ngate_y] [list -80 $ngate_y] [list -80 $yg] [list $xg $yg]
label -80 $ngate_y ngate left
lassign [pin M1 D] x y
port ipin $x [expr {$y - 60}] ib
wire $x $y $x [expr {$y - 60}]

mos nfet M22 300 -420 1 0.15 1 vss "pd clamp"
tag M22 D ngate
tag M22 G pd

mos nfet M23 600 -700 4 0.15 1 vss "start kick from vdd while the pin is still high"
mos nfet M24 600 -560 4 0.15 1 vss "lifts vcn, then sits 0.2 V reverse biased"
mos nfet M25 900 -560 4 0.15 1 vss "lifts vref"
tag M23 D vdd
tag M23 G bias_en
series M23 S M24 D
path [pin M24 D] [pin M25 D]
tag M24 G ib
tag M25 G ib
tag M24 S vcn
tag M25 S vref

# ----------------------------------------------------------------------------
# NMOS copies
# ----------------------------------------------------------------------------
mos nfet M26 1300 -560 8 0.5 2 vss "cascode of the reference copy"
mos nfet M27 1300 -420 8 1 2 vss "Ib/5 into the PMOS reference, 2 units"
series M26 S M27 D
tag M26 D pgate
tag M26 G vcn
tag M27 G ngate
mos nfet M30 1600 -420 4 1 1 vss "vcp replica sink Ib/10, no cascode: vcp near 0.2 V at ss, 1.62 V"
tag M30 D vcp
tag M30 G ngate

set bottom_x {}
foreach name {M3 M22 M27 M30} {
    lassign [pin $name S] x y
    wire $x $y $x -300
    lappend bottom_x $x
}
hrail -300 $bottom_x
label [lindex [lsort -real $bottom_x] end] -300 vss right

# ----------------------------------------------------------------------------
# PMOS mirror and outputs
# ----------------------------------------------------------------------------
# Units of Ib/20: W = 4 um, L = 1 um mirrors under W = 4 um, L = 0.5 um
# cascodes, 0.5 uA/um at 40 uA. The reference is a wide-swing diode, so
# pgate is the drain of its cascode.
set row_pmirror  -100
set row_pcasc     40
set track_pgate  -40
set track_vcp     100
text -300 -220 "PMOS mirror and outputs" 0.3

mos pfet M31 0 $row_pmirror 16 1 4 vdd "reference Ib/5, 4 units"
mos pfet M32 0 $row_pcasc 16 0.5 4 vdd ""
series M31 D M32 S
set pgate_x {}
set vcp_x {}
lassign [pin M32 D] xd yd
lassign [pin M31 G] xg yg
set loop_y [expr {$track_vcp + 30}]
path [list $xd $yd] [list $xd $loop_y] [list -80 $loop_y] [list -80 $track_pgate]
label -80 $track_pgate pgate left
lappend pgate_x -80

set outputs {
    M39  M40  80 20 iref "iref = Ib, 20 units"
    M79  M80  16 4  iagc "iagc = Ib/5"
    M87  M88  40 10 imx  "imx = Ib/2"
    M107 M108 20 5  ibuf "ibuf = Ib/4"
    M117 M118 16 4  vcn  "vcn replica feed Ib/5"
    M125 M126 60 15 vref "vref feed 0.75 Ib"
}
set column 400
set top_x {}
foreach {mirror cascode w nf net reason} $outputs {
    mos pfet $mirror $column $row_pmirror $w 1 $nf vdd $reason
    mos pfet $cascode $column $row_pcasc $w 0.5 $nf vdd ""
    series $mirror D $cascode S
    if {$net in {vcn vref}} {
        tag $cascode D $net
    } else {
        lassign [pin $cascode D] x y
        wire $x $y $x [expr {$y + 120}]
        port opin $x [expr {$y + 120}] $net
    }
    incr column 400
}
foreach name {M31 M39 M79 M87 M107 M117 M125} {
    lassign [pin $name G] xg yg
    set lane [expr {$xg - 20}]
    path [list $xg $yg] [list $lane $yg] [list $lane $track_pgate]
    lappend pgate_x $lane
    lassign [pin $name S] x y
    wire $x $y $x -160
    lappend top_x $x
}
hrail $track_pgate $pgate_x
foreach name {M32 M40 M80 M88 M108 M118 M126} {
    lassign [pin $name G] xg yg
    set lane [expr {$xg - 40}]
    path [list $xg $yg] [list $lane $yg] [list $lane $track_vcp]
    lappend vcp_x $lane
}
hrail $track_vcp $vcp_x
label [lindex [lsort -real $vcp_x] end] $track_vcp vcp right
hrail -160 $top_x
label [lindex [lsort -real $top_x] end] -160 vdd right

# power-down clamps
set column 3200
foreach {name kind w net gate rail reason} {
    M155 pfet 1 pgate bias_en vdd "clamp"
    M156 pfet 1 vcp   bias_en vdd "clamp"
    M157 nfet 1 vcn   pd      vss "clamp"
    M158 nfet 4 vref  pd      vss "clamp, wider for the vref decoupling"
} {
    set row [expr {$kind eq "pfet" ? $row_pmirror : $row_pcasc}]
    mos $kind $name $column $row $w 0.15 1 $rail $reason
    tag $name D $net
    tag $name G $gate
    tag $name S $rail
    incr column 300
}

# pgate kick: pulls the gate line (1.5 pF) down until one PMOS unit beats
# an Ib/40 sink
set kick_x 4500
mos pfet M159 $kick_x $row_pmirror 4 1 1 vdd "one unit senses the pgate current"
mos nfet M160 $kick_x $row_pcasc 2 2 1 vss "Ib/40 sink: the release point"
series M159 D M160 D
tag M159 S vdd
tag M159 G pgate
tag M160 G ngate
tag M160 S vss
mos pfet M161 [expr {$kick_x + 300}] $row_pmirror 0.42 0.15 1 vdd "holds the sense high in power-down"
tag M161 S vdd
tag M161 G bias_en
lassign [pin M159 D] x9 y9
lassign [pin M161 D] x1 y1
path [list $x9 $y9] [list $x1 $y9] [list $x1 $y1]
mos pfet M162 [expr {$kick_x + 600}] $row_pmirror 0.42 0.15 1 vdd ""
mos nfet M163 [expr {$kick_x + 600}] $row_pcasc 0.42 0.15 1 vss ""
tag M162 S vdd
tag M163 S vss
lassign [pin M162 G] xa ya
lassign [pin M163 G] xb yb
vrail [expr {$xa - 20}] [list $ya $y9 $yb]
wire $xa $ya [expr {$xa - 20}] $ya
wire $xb $yb [expr {$xb - 20}] $yb
wire $x1 $y9 [expr {$xa - 20}] $y9
mos nfet M164 [expr {$kick_x + 900}] $row_pcasc 0.42 0.15 1 vss "kick pull on pgate"
tag M164 D pgate
tag M164 S vss
lassign [pin M162 D] xo yo
lassign [pin M164 G] xk yk
set kick_y [expr {($yo + [lindex [pin M163 D] 1]) / 2}]
vrail $xo [list $yo $kick_y [lindex [pin M163 D] 1]]
path [list $xo $kick_y] [list [expr {$xk - 20}] $kick_y] [list [expr {$xk - 20}] $yk] [list $xk $yk]

# ----------------------------------------------------------------------------
# PTAT core and its start
# ----------------------------------------------------------------------------
# 1:8 of W = 8 um, L = 1 um near weak inversion; R1 sets n UT ln 8 / R1,
# about 2 uA.
set row_ptop  500
set row_pbot  700
text -300 380 "PTAT core, about 2 uA" 0.3
mos pfet M165 0 $row_ptop 2 2 1 vdd "PMOS diode, long for matching"
mos pfet M166 400 $row_ptop 2 2 1 vdd "mirror of M165"
mos nfet M168 0 $row_pbot 64 1 8 vss "8 units over R1"
mos nfet M167 400 $row_pbot 8 1 1 vss "1 unit, diode"
diode M165
diode M167
series M165 D M168 D
series M166 D M167 D
tag M165 D ptat_p
tag M167 D ptat_n
tag M166 G ptat_p
tag M168 G ptat_n
resistor R1 20 860 0.35 38 vss "sets the PTAT current"
series M168 S R1 P

# start: held high in power-down, discharged by the running core
mos pfet M177 800 $row_ptop 0.42 0.15 1 vdd "holds start high in power-down"
mos nfet M176 800 $row_pbot 8 1 1 vss "discharges start once the core runs"
lassign [pin M177 D] xa ya
lassign [pin M176 D] xb yb
set start_y [expr {($ya + $yb) / 2}]
vrail $xa [list $ya $start_y $yb]
mos nfet M178 1100 [expr {$row_pbot - 100}] 0.42 1 1 vss "start current into ptat_p"
mos nfet M179 1100 [expr {$row_pbot + 40}] 0.42 0.15 1 vss "off in power-down"
series M178 S M179 D
lassign [pin M178 G] xg yg
path [list $xa $start_y] [list $xg $start_y] [list $xg $yg]
tag M177 G bias_en
tag M176 G ptat_n
tag M178 D ptat_p
tag M179 G bias_en
mos pfet M180 1400 $row_ptop 1 0.15 1 vdd "clamp"
mos nfet M181 1400 $row_pbot 1 0.15 1 vss "clamp"
tag M180 D ptat_p
tag M180 G bias_en
tag M181 D ptat_n
tag M181 G pd
mos pfet M182 1700 $row_ptop 10 2 5 vdd "vref feed 5 x I_ptat: vref under 2 kOhm at 20 uA"
tag M182 D vref
tag M182 G ptat_p

set top_x {}
foreach name {M165 M166 M177 M180 M182} {
    lassign [pin $name S] x y
    wire $x $y $x [expr {$row_ptop - 60}]
    lappend top_x $x
}
hrail [expr {$row_ptop - 60}] $top_x
label [lindex $top_x end] [expr {$row_ptop - 60}] vdd right
set bottom_x {}
foreach point [list [pin M167 S] [pin M176 S] [pin M179 S] [pin M181 S] [pin R1 M]] {
    lassign $point x y
    wire $x $y $x 920
    lappend bottom_x $x
}
hrail 920 $bottom_x
label [lindex [lsort -real $bottom_x] end] 920 vss right

# ----------------------------------------------------------------------------
# vref and vcn floors, vcp ceiling
# ----------------------------------------------------------------------------
# Each level is I_ptat x R copied by a flipped voltage follower whose diode
# matches the follower. The vref floor is 0.38 V at 27 C and rises
# 1.2 mV/K against the Vgs of the vref diode; the follower runs at
# 4 x I_ptat so that the floor stays resistive to 100 MHz.
set row_ftop 1100
set row_fmid 1240
set row_fbot 1380
text -300 980 "vref and vcn floors, vcp ceiling" 0.3

proc floor {origin prefix names lengths reasons} {
    global row_ftop row_fmid row_fbot
    lassign $names source diode resistor feed follower sink clamp
    lassign $lengths rlength
    mos pfet $source $origin $row_ftop 2 2 1 vdd [lindex $reasons 0]
    mos nfet $diode $origin $row_fmid 4 1 1 vss [lindex $reasons 1]
    resistor $resistor [expr {$origin + 20}] [expr {$row_fbot + 20}] 0.35 $rlength vss [lindex $reasons 2]
    series $source D $diode D
    diode $diode
    series $diode S $resistor P
    tag $source G ptat_p
    tag $source S vdd
    tag $resistor M vss

    set x [expr {$origin + 500}]
    lassign $feed feed width nf
    mos pfet $feed $x $row_ftop $width 2 $nf vdd [lindex $reasons 3]
    lassign $follower fname fwidth
    mos nfet $fname $x $row_fmid $fwidth 1 1 vss [lindex $reasons 4]
    lassign $sink sname swidth
    mos nfet $sname $x $row_fbot $swidth 0.5 1 vss [lindex $reasons 5]
    series $fname S $sname D
    lassign [pin $feed D] xf yf
    lassign [pin $fname D] xd yd
    set fb_y [expr {($yf + $yd) / 2}]
    vrail $xf [list $yf $fb_y $yd]
    lassign [pin $sname G] xg yg
    set lane [expr {$xg - 40}]
    path [list $xf $fb_y] [list $lane $fb_y] [list $lane $yg] [list $xg $yg]
    lassign [pin $diode D] xs ys
    lassign [pin $fname G] xg yg
    path [list $xs $ys] [list [expr {$xs + 100}] $ys] [list [expr {$xs + 100}] $yg] [list $xg $yg]
    tag $feed G ptat_p
    tag $feed S vdd
    tag $sname S vss
    tag $fname S ${prefix}_floor
    mos nfet $clamp [expr {$x + 300}] $row_fmid 1 0.15 1 vss "clamp"
    tag $clamp D ${prefix}_fb
    tag $clamp G pd
    tag $clamp S vss
    label $xf $fb_y ${prefix}_fb right
}
floor 0 vref {M187 M188 R2 {M189 8 4} {M193 16} {M194 4} M195} 207 {
    "I_ptat" "matches the follower" "0.38 V floor at 27 C"
    "4 x I_ptat" "follower" "follower sink"
}
capacitor C1 120 [expr {$row_fmid + 60}] 6 6 "72 fF filters the I_ptat noise above 6 MHz"
path [list 120 $row_fmid] [pin C1 P]
tag C1 M vss
floor 1400 vcn {M196 M197 R3 {M198 2 1} {M199 4} {M200 1} M201} 160 {
    "I_ptat" "matches the follower" "0.30 V floor at 27 C, 0.25 V at ss, -20 C"
    "I_ptat" "follower" "follower sink"
}

# vcp ceiling, 0.30 V below vdd at 27 C
set origin 2800
resistor R4 [expr {$origin + 20}] [expr {$row_ftop - 20}] 0.35 170 vss "0.30 V ceiling at 27 C"
mos pfet M202 $origin $row_fmid 8 1 1 vdd "matches the follower"
mos nfet M203 $origin $row_fbot 8 1 1 vss "I_ptat"
series R4 M M202 S
series M202 D M203 D
diode M202
tag R4 P vdd
tag M203 G ptat_n
tag M203 S vss
set x [expr {$origin + 500}]
mos pfet M206 $x $row_ftop 2 0.5 1 vdd "follower source"
mos pfet M204 $x $row_fmid 8 1 1 vdd "follower"
mos nfet M205 $x $row_fbot 8 1 1 vss "I_ptat"
series M206 D M204 S
lassign [pin M204 D] xd yd
lassign [pin M205 D] xs ys
set fb_y [expr {($yd + $ys) / 2}]
vrail $xd [list $yd $fb_y $ys]
lassign [pin M206 G] xg yg
set lane [expr {$xg - 40}]
path [list $xd $fb_y] [list $lane $fb_y] [list $lane $yg] [list $xg $yg]
label $xd $fb_y vcp_fb right
lassign [pin M202 D] xs ys
lassign [pin M204 G] xg yg
path [list $xs $ys] [list [expr {$xs + 100}] $ys] [list [expr {$xs + 100}] $yg] [list $xg $yg]
tag M206 S vdd
tag M205 G ptat_n
tag M205 S vss
tag M204 S vcp_ceiling
mos pfet M207 [expr {$x + 300}] $row_ftop 1 0.15 1 vdd "clamp"
tag M207 D vcp_fb
tag M207 G bias_en
tag M207 S vdd

# ----------------------------------------------------------------------------
# Cascode replicas and vref diode
# ----------------------------------------------------------------------------
set row_replica 1700
text -300 1580 "cascode replicas and vref diode" 0.3
mos nfet M208 0 $row_replica 8 0.5 2 vss "vcn: 2 cascode units on the floor"
mos pfet M210 500 $row_replica 8 0.5 2 vdd "vcp: 2 cascode units under the ceiling"
mos nfet M212 1000 $row_replica 120 0.5 12 vss "vref diode, 12 x W = 10 um, weak inversion for gm"
capacitor C2 1400 $row_replica 25 25 "1.25 pF decoupling"
diode M208
diode M210
diode M212
tag M208 S vcn_floor
tag M210 S vcp_ceiling
tag M212 S vref_floor
tag C2 M vss
foreach {name net} {M208 vcn M210 vcp M212 vref} {
    lassign [pin $name D] x y
    set y2 [expr {$name eq "M210" ? $y + 60 : $y - 60}]
    wire $x $y $x $y2
    port opin $x $y2 $net
}
lassign [pin M212 D] x y
lassign [pin C2 P] xc yc
path [list $x [expr {$y - 60}]] [list $xc [expr {$y - 60}]] [list $xc $yc]

# ----------------------------------------------------------------------------
# Supply and control ports
# ----------------------------------------------------------------------------
foreach {kind net y} {ipin bias_en -900 ipin pd -860 iopin vdd -820 iopin vss -780} {
    port $kind 1400 $y $net
    wire 1400 $y 1500 $y
    label 1500 $y $net right
}

write [file join [file dirname [info script]] bias.sch] \
    {ib bias_en iref iagc imx ibuf vref vcn vcp pd vdd vss}

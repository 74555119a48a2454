#!/usr/bin/env tclsh
# ============================================================================
# agc_draw.tcl   writes agc.sch and ota_damp.sch as wired schematics
# ============================================================================
# Usage: tclsh xschem/agc_draw.tcl ?folder?
# Pin offsets are those of the kit's symbols at rotation 0. A flipped MOS
# has its drain, source and body on the left.

namespace eval draw {
    variable lines {}
    variable pins
    variable count 0
    variable taps
}

# ----------------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------------
proc draw::mosprops {name model w l nf} {
    return "name=$name W=$w L=$l nf=$nf mult=1 model=$model spiceprefix=X
ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
}

proc draw::mos {type name x y w l nf note {flip 0}} {
    variable lines
    variable pins
    set s [expr {$flip ? -1 : 1}]
    if {$type eq "n"} {
        set offsets {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    } else {
        set offsets {D {20 30} G {-20 0} S {20 -30} B {20 0}}
    }
    foreach {pin offset} $offsets {
        lassign $offset dx dy
        set pins($name.$pin) [list [expr {$x + $s * $dx}] [expr {$y + $dy}]]
    }
    lappend lines "C {sky130_fd_pr/${type}fet_01v8.sym} $x $y 0 $flip {[mosprops $name ${type}fet_01v8 $w $l $nf]}"
    note [expr {$x + $s * 50 - ($flip ? 10 * [string length $note] : 0)}] [expr {$y - 10}] $note
}

proc draw::res {name x y l note} {
    variable lines
    variable pins
    set pins($name.P) [list $x [expr {$y - 30}]]
    set pins($name.M) [list $x [expr {$y + 30}]]
    set pins($name.B) [list [expr {$x - 20}] $y]
    lappend lines "C {sky130_fd_pr/res_high_po.sym} $x $y 0 0 {name=$name W=0.35 L=$l model=res_high_po spiceprefix=X mult=1}"
    note [expr {$x + 30}] [expr {$y - 10}] $note
}

proc draw::cap {name x y w l note} {
    variable lines
    variable pins
    set pins($name.c0) [list $x [expr {$y - 30}]]
    set pins($name.c1) [list $x [expr {$y + 30}]]
    lappend lines "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name W=$w L=$l MF=1 model=cap_mim_m3_1 spiceprefix=X}"
    note [expr {$x + 40}] [expr {$y - 10}] $note
}

proc draw::note {x y text {size 0.2}} {
    variable lines
    lappend lines "T {$text} $x $y 0 0 $size $size {}"
}

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------
# A point is a pin (XM1.D) or a coordinate pair.
proc draw::at {point} {
    variable pins
    if {[llength $point] == 2} {
        return $point
    }
    if {![info exists pins($point)]} {
        error "no pin $point"
    }
    return $pins($point)
}

# Orthogonal polyline through the points given
proc draw::wire {args} {
    variable lines
    set previous {}
    foreach point $args {
        set here [at $point]
        if {$previous ne {}} {
            lassign $previous x1 y1
            lassign $here x2 y2
            if {$x1 != $x2 && $y1 != $y2} {
                error "diagonal wire from $previous to $here"
            }
            lappend lines "N $x1 $y1 $x2 $y2 {}"
        }
        set previous $here
    }
}

# Label on a pin, text to the left or to the right
proc draw::label {point net {side left}} {
    variable lines
    variable count
    lassign [at $point] x y
    incr count
    set flip [expr {$side eq "right"}]
    lappend lines "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$count sig_type=std_logic lab=$net}"
}

proc draw::port {kind point net {side left}} {
    variable lines
    variable count
    lassign [at $point] x y
    incr count
    set flip [expr {$side eq "right"}]
    lappend lines "C {devices/$kind.sym} $x $y 0 $flip {name=p$count lab=$net}"
}

# Source and body to a rail at height rail
proc draw::rail {device rail} {
    variable taps
    wire $device.B $device.S
    lassign [at $device.S] x y
    wire $device.S [list $x $rail]
    lappend taps($rail) $x
}

# Rail from x0 to x1 at height y, split at every tap so that each joins at
# a wire end
proc draw::rails {x0 x1} {
    variable taps
    foreach y [array names taps] {
        set xs [lsort -integer -unique [concat $x0 $taps($y) $x1]]
        wire {*}[lmap x $xs {list $x $y}]
    }
    array unset taps
}

# Port symbols go first, in the order of the subcircuit line
proc draw::isport {line net} {
    return [expr {[regexp {^C \{devices/i?o?pin\.sym\}} $line]
                  && [string match "* lab=$net\}" $line]}]
}

proc draw::write {path title order} {
    variable lines
    set ports {}
    foreach net $order {
        set index -1
        foreach line $lines {
            incr index
            if {[isport $line $net]} break
        }
        if {![isport [lindex $lines $index] $net]} {
            error "no port $net"
        }
        lappend ports [lindex $lines $index]
        set lines [lreplace $lines $index $index]
    }
    set lines [concat $ports $lines]
    set file [open $path w]
    puts $file "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $file "T {============================================================\n$title\n============================================================} -400 -640 0 0 0.3 0.3 {}"
    puts $file "T {Written by xschem/agc_draw.tcl. Edit the script, not this file.} -400 -520 0 0 0.2 0.2 {}"
    puts $file [join $lines \n]
    close $file
    set lines {}
}

# ============================================================================
# agc
# ============================================================================
proc draw::agc {path} {
    set vdd -320
    set vss  420
    wire {-120 -320} {-40 -320}
    wire {-120 420} {-40 420}
    port iopin {-120 -320} vdd
    port iopin {-120 420} vss

    # reference: Ib/5 in, Ib/10 onto CA
    mos n XMG1A -200 320 1 2 1 "iagc diode, two units"
    mos n XMG1B 0 320 1 2 1 "W = 1, L = 2 for matching"
    rail XMG1A $vss
    rail XMG1B $vss
    wire XMG1B.G {-20 260} {20 260} XMG1B.D
    wire XMG1A.D {-180 260} {-20 260}
    wire {-300 260} {-180 260}
    port ipin {-300 260} iagc
    mos n XMG2 200 320 2 2 2 "two units, Ib/5: pa within 5 mV 0.17 us after bias_en (tt, 20 uA)"
    rail XMG2 $vss
    mos p XMG3 200 -220 32 2 2 "Ib/5 diode, wide for headroom at ss"
    rail XMG3 $vdd
    wire XMG3.G {180 -160} {220 -160}
    wire XMG3.D {220 -160} XMG2.D
    label {220 -160} pa right
    mos p XMG4 800 -220 16 2 1 "Ib/10 onto CA, half of XMG3"
    rail XMG4 $vdd

    # iagc and pa gate lines
    wire XMG1A.G {-220 380} {-20 380}
    wire XMG1B.G {-20 380} {180 380}
    wire XMG2.G {180 380}
    wire XMG3.G {180 -280} {380 -280} {780 -280} {940 -280}
    wire XMG4.G {780 -280}

    # preset: vcl from an undegenerated replica of XMGT at 3.5 Ib/10 per unit
    # of XMGT width, two units wide. 7 Ib/10 lets CA reach it within the
    # 0.4 us hold at ss, -20 C, 20 uA (1.75 Ib/10 charged CA at 0.07 V per
    # 0.1 us); at four units wide the final CA level lay 0.08 to 0.10 V above
    # the preset at tt, ss_cold and ff_hot, 20 and 80 uA, and a preset that
    # low let mismatch samples settle at a DC point with the integrator
    # winding the wrong way (Design failures, section 21)
    # XRD then cuts XMGT's share more at high Ib, so the preset damping grows
    # faster than Ib, as the damping needed does (tails near 0.36 Ib at
    # 20 uA and 0.45 Ib at 80 uA by a DC run of the pair at tt).
    mos p XMCP 400 -220 112 2 4 "7 Ib/10 into the replica"
    rail XMCP $vdd
    wire XMCP.G {380 -280}
    mos n XMC1 400 120 4 2 2 "two replicas of XMGT, no degeneration"
    rail XMC1 $vss
    wire XMC1.G {380 60} {420 60} XMC1.D
    wire XMCP.D {420 -120} {420 60}

    # hold switch: CA to vcl while run is low
    mos p XMC4 600 -60 4 0.15 1 "hold switch: with XMC3 near 5 kOhm, 27 ns with CA"
    mos n XMC3 600 60 4 0.15 1 "hold switch, as XMC4"
    label XMC4.G run
    label XMC3.G runb
    label XMC4.B vdd right
    label XMC3.B vss right
    wire XMC4.S {620 -120} {420 -120}
    wire XMC3.S {420 90}
    wire XMC4.D {620 0} XMC3.D
    wire {620 0} {820 0}

    # integrator on imaxm: Ib/10 in, 0.5 M out
    wire XMG4.D {820 -140} {820 0} {820 100} {820 210}
    cap XCA 820 240 52 52 "CA, 5.4 pF: integral zero near 1/4 of the crossover"
    wire XCA.c1 {820 420}
    wire {740 -140} {820 -140}
    port ipin {740 -140} imaxm

    # The clamp holds CA near the level where XMGT turns off, so a large
    # amplitude cannot wind the integrator down past it.
    mos n XMAW 700 120 2 0.5 1 "wind-up clamp from vcn"
    label XMAW.D vdd
    label XMAW.G vcn
    label XMAW.S imaxm
    label XMAW.B vss

    # transconductor: a rising CA voltage takes current from the tails
    # Half of the bound source follows Ib through a low-pass of about 0.15 us,
    # so that an Ib step adds about the damping that the new Ib needs rather
    # than twice that. The low-pass is shorted while run is low.
    mos p XMK 1000 -220 18 2 1 "slow half of the bound, 1.125 Ib/10"
    rail XMK $vdd
    mos p XMKD 1100 -220 18 2 1 "fast half of the bound, 1.125 Ib/10"
    rail XMKD $vdd
    label XMKD.G pa
    label XMKD.D vdamp right
    res XRK 940 -210 450 "with the XMK gate, about 0.15 us"
    wire XRK.P {940 -280}
    wire XRK.M {940 -180} {970 -180} {970 -220} XMK.G
    label XRK.B vss
    mos p XMKS 1100 -420 1 0.15 1 "filter bypass, minimum size"
    mos n XMKN 1300 -420 1 0.15 1 "filter bypass, minimum size"
    label XMKS.G run
    label XMKN.G runb
    label XMKS.B vdd right
    label XMKN.B vss right
    label XMKS.S pa right
    label XMKS.D gk right
    label XMKN.D pa right
    label XMKN.S gk right
    label {970 -180} gk right
    mos n XMGT 1000 100 2 2 1 "integral transconductor, CA at 0.6 V or more"
    label XMGT.B vss right
    wire {820 100} XMGT.G
    res XRD 1020 220 15 "degeneration, about 15 kOhm"
    wire XMGT.S XRD.P
    wire XRD.M {1020 420}
    label XRD.B vss
    wire XMK.D {1020 -100} XMGT.D

    # damping tail diode, 1:3 with the OTA3 and OTA4 tails
    mos n XMD2 1200 200 8 0.5 1 "cascode, a third of the ota_damp cascode"
    port ipin XMD2.G vcn
    label XMD2.B vss right
    mos n XMD1 1200 320 5 1 1 "tail diode, a third of the ota_damp tail"
    rail XMD1 $vss
    wire XMD2.S XMD1.D
    wire XMD1.G {1140 320} {1140 -100}
    wire XMD2.D {1220 -100}
    wire {1020 -100} {1140 -100} {1220 -100} {1420 -100} {1500 -100}
    port opin {1500 -100} vdamp right

    # proportional path: M/3 into vdamp
    # At 5/3 of XMX1 an Ib step from 20 uA overshot by up to 62% and one
    # from 40 uA at ff_hot by 45%, so the gain is doubled (AGC step
    # overshoot attempts, section 2).
    mos p XMX2 1400 -220 6.6 0.2 1 "10/3 of XMX1, a third of the gain for 3:1 tails, doubled"
    rail XMX2 $vdd
    wire XMX2.D {1420 -100}
    mos p XMX1 1600 -220 2 0.2 1 "imax diode, short: imax above 0.6 V at ss"
    rail XMX1 $vdd
    wire XMX1.G {1580 -160} {1620 -160}
    wire XMX1.D {1620 -160} {1700 -160}
    port iopin {1700 -160} imax right
    wire XMX2.G {1380 -280} {1580 -280} XMX1.G

    # run and pd inverters
    foreach {name x in out} {I1 1900 pd pdb I3 2200 run runb} {
        mos p XM${name} $x -100 1 0.15 1 "$in inverter, minimum size"
        mos n XM[string map {1 2 3 4} $name] $x 60 0.5 0.15 1 "half the PMOS width"
    }
    foreach {p n x in out} {XMI1 XMI2 1900 pd pdb XMI3 XMI4 2200 run runb} {
        wire $p.G [list [expr {$x - 20}] -20] $n.G
        wire $p.D [list [expr {$x + 20}] -20] $n.D
        wire [list [expr {$x - 20}] -20] [list [expr {$x - 60}] -20]
        port ipin [list [expr {$x - 60}] -20] $in
        wire [list [expr {$x + 20}] -20] [list [expr {$x + 60}] -20]
        label [list [expr {$x + 60}] -20] $out right
        wire $p.B $p.S
        label $p.S vdd right
        wire $n.B $n.S
        label $n.S vss right
    }

    # power-down switches
    foreach {type name x net gate} {
        n XMS1 1900 iagc  pd
        n XMS2 2200 vdamp pd
        p XMS3 1900 pa    pdb
        p XMS5 2200 imax  pdb
    } {
        set y [expr {$type eq "n" ? 320 : -220}]
        mos $type $name $x $y 1 0.15 1 "power-down, minimum size"
        label $name.D $net right
        label $name.G $gate
        wire $name.B $name.S
        label $name.S [expr {$type eq "n" ? "vss" : "vdd"}] right
    }

    rails -240 1660
    write $path "agc.sch   PI amplitude control and damping tail bias" \
        {imax imaxm iagc run vdamp vcn pd vdd vss}
}

# ============================================================================
# ota_damp
# ============================================================================
proc draw::ota_damp {path} {
    set vdd -320
    set vss  420
    wire {-40 -320} {40 -320}
    wire {-40 420} {40 420}
    port iopin {-40 -320} vdd
    port iopin {-40 420} vss

    # pair and tail
    mos n XM1 300 80 12 1 1 "pair: damping range for the drawn core's excess phase"
    mos n XM2 700 80 12 1 1 "as XM1" 1
    label XM1.B vss right
    label XM2.B vss
    wire {200 80} XM1.G
    port ipin {200 80} inp
    wire XM2.G {800 80}
    port ipin {800 80} inn right
    mos n XMT2 500 200 24 0.5 1 "cascode, three times the agc one"
    port ipin XMT2.G vcn
    label XMT2.B vss right
    mos n XMT1 500 320 15 1 1 "tail, 3:1 with the agc diode for gm3 up to 0.3 gm1"
    rail XMT1 $vss
    wire {440 320} XMT1.G
    port ipin {440 320} vdamp
    wire XM1.S {320 140} {520 140} {680 140} XM2.S
    wire XMT2.D {520 140}
    wire XMT2.S XMT1.D

    # cascoded loads
    mos p XMP1 300 -200 6 0.15 1 "load, scaled with the tail"
    mos p XMQ1 300 -60 6 0.15 1 "load cascode"
    mos p XMP2 700 -200 6 0.15 1 "as XMP1" 1
    mos p XMQ2 700 -60 6 0.15 1 "as XMQ1" 1
    foreach side {1 2} {
        rail XMP$side $vdd
        wire XMP$side.D XMQ$side.S
    }
    port ipin XMQ1.G vcp
    label XMQ2.G vcp right
    label XMQ1.B vdd right
    label XMQ2.B vdd
    wire XMQ1.D {320 20} XM1.D
    wire XMQ2.D {680 20} XM2.D
    wire {320 20} {240 20} {240 -200} XMP1.G
    wire {680 20} {760 20} {760 -200} XMP2.G

    # side 1 copy to out
    mos p XMP1O 100 -200 6 0.15 1 "copy of side 1" 1
    mos p XMQ1O 100 -60 6 0.15 1 "as XMQ1" 1
    rail XMP1O $vdd
    wire XMP1O.D XMQ1O.S
    label XMQ1O.G vcp right
    label XMQ1O.B vdd
    wire {240 -200} XMP1O.G

    # side 2 copy, turned by the NMOS mirror
    mos p XMP2N 900 -200 6 0.15 1 "copy of side 2"
    mos p XMQ2N 900 -60 6 0.15 1 "as XMQ2"
    rail XMP2N $vdd
    wire XMP2N.D XMQ2N.S
    label XMQ2N.G vcp
    label XMQ2N.B vdd right
    wire {760 -200} XMP2N.G
    mos n XMK2 900 80 3 0.15 1 "mirror cascode"
    mos n XMN2 900 200 3 0.15 1 "mirror"
    label XMK2.G vcn
    label XMK2.B vss right
    rail XMN2 $vss
    wire XMQ2N.D {920 10} XMK2.D
    wire XMK2.S XMN2.D
    wire {920 10} {860 10} {860 200} XMN2.G
    mos n XMK2O 1100 80 3 0.15 1 "as XMK2"
    mos n XMN2O 1100 200 3 0.15 1 "mirror output"
    label XMK2O.G vcn
    label XMK2O.B vss right
    rail XMN2O $vss
    wire XMK2O.S XMN2O.D
    wire {860 200} {860 260} {1060 260} {1060 200} XMN2O.G

    # output
    wire XMQ1O.D {80 0} {1120 0} XMK2O.D
    wire {1120 0} {1200 0}
    port opin {1200 0} out right

    rails 40 1160
    write $path "ota_damp.sch   damping OTA across an integrating capacitor" \
        {inp inn out vdamp vcn vcp vdd vss}
}

# ============================================================================
# Main
# ============================================================================
set folder [expr {$argc > 0 ? [lindex $argv 0] : [file dirname [info script]]}]
draw::agc [file join $folder agc.sch]
draw::ota_damp [file join $folder ota_damp.sch]

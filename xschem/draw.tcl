# ============================================================================
# draw.tcl   helpers that write wired xschem schematics
# ============================================================================
# Every wire is written from end point to end point. A junction is always an
# end point of each wire that meets there, so no connection depends on a
# point landing in the middle of a wire.

namespace eval draw {
    namespace export banner text mos pin resistor capacitor wire path hrail vrail label port write
    variable body {}
    variable ports [dict create]
    variable pins [dict create]
    variable count 0
}

# kit expressions for junction areas and perimeters
set draw::junctions [join {
    {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"}
    {as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
    {nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
} "\n"]

proc draw::emit {line} {
    variable body
    append body $line "\n"
}

proc draw::banner {x y file description} {
    set rule [string repeat = 60]
    emit "T {$rule\n$file   $description\n$rule} $x $y 0 0 0.3 0.3 {}"
}

proc draw::text {x y words {size 0.2}} {
    if {$words eq ""} return
    emit "T {$words} $x $y 0 0 $size $size {}"
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# A MOS at rotation 0: gate on the left, drain and source on the right.
# nfet: drain up; pfet: source up. The bulk gets a supply label.
proc draw::mos {kind name x y w l nf bulk reason} {
    variable pins
    variable junctions
    emit "C {sky130_fd_pr/${kind}_01v8.sym} $x $y 0 0 {name=$name W=$w L=$l nf=$nf mult=1 model=${kind}_01v8 spiceprefix=X\n$junctions}"
    set top    [list [expr {$x + 20}] [expr {$y - 30}]]
    set bottom [list [expr {$x + 20}] [expr {$y + 30}]]
    if {$kind eq "nfet"} {
        dict set pins $name D $top
        dict set pins $name S $bottom
    } else {
        dict set pins $name S $top
        dict set pins $name D $bottom
    }
    dict set pins $name G [list [expr {$x - 20}] $y]
    label [expr {$x + 20}] $y $bulk right
    text [expr {$x + 45}] [expr {$y + 6}] $reason 0.18
}

proc draw::pin {name terminal} {
    variable pins
    return [dict get $pins $name $terminal]
}

proc draw::resistor {name x y w l bulk reason} {
    variable pins
    emit "C {sky130_fd_pr/res_high_po.sym} $x $y 0 0 {name=$name W=$w L=$l model=res_high_po spiceprefix=X mult=1}"
    dict set pins $name P [list $x [expr {$y - 30}]]
    dict set pins $name M [list $x [expr {$y + 30}]]
    label [expr {$x - 20}] $y $bulk left
    text [expr {$x + 25}] [expr {$y + 6}] $reason 0.18
}

proc draw::capacitor {name x y w l reason} {
    variable pins
    emit "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X}"
    dict set pins $name P [list $x [expr {$y - 30}]]
    dict set pins $name M [list $x [expr {$y + 30}]]
    text [expr {$x + 25}] [expr {$y + 6}] $reason 0.18
}

# ----------------------------------------------------------------------------
# Wires, labels and ports
# ----------------------------------------------------------------------------
proc draw::wire {x1 y1 x2 y2} {
    if {$x1 == $x2 && $y1 == $y2} return
    emit "N $x1 $y1 $x2 $y2 {}"
}

# polyline through a list of points
proc draw::path {args} {
    set points [concat {*}$args]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        wire $x1 $y1 $x2 $y2
    }
}

# horizontal run at y, split at every x that meets it
proc draw::hrail {y xs} {
    set xs [lsort -real -unique $xs]
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        wire $x1 $y $x2 $y
    }
}

# vertical run at x, split at every y that meets it
proc draw::vrail {x ys} {
    set ys [lsort -real -unique $ys]
    foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        wire $x $y1 $x $y2
    }
}

proc draw::label {x y net {side left}} {
    variable count
    incr count
    set flip [expr {$side eq "right" ? 1 : 0}]
    emit "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$count sig_type=std_logic lab=$net}"
}

# Ports are written first, in the order given to write, because xschem
# takes the subcircuit's pin order from the order of the pin instances.
proc draw::port {kind x y net} {
    variable ports
    dict set ports $net "C {devices/$kind.sym} $x $y 0 0 {name=NAME lab=$net}"
}

proc draw::write {path order} {
    variable body
    variable ports
    if {[lsort $order] ne [lsort [dict keys $ports]]} {
        error "ports drawn: [dict keys $ports]; ports ordered: $order"
    }
    set channel [open $path w]
    puts $channel "v {xschem version=3.4.5 file_version=1.2}"
    puts $channel "G {}\nK {}\nV {}\nS {}\nE {}"
    set index 0
    foreach net $order {
        puts $channel [string map [list NAME p[incr index]] [dict get $ports $net]]
    }
    puts -nonewline $channel $body
    close $channel
}

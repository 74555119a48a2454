#!/usr/bin/env tclsh
# ============================================================================
# quad_post.tcl   quadrature error at 50 and 100 MHz
# ============================================================================
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval quad {
    variable final_span 0.5e-6
    variable min_record 1e-6
}

proc quad::measure_file {path} {
    variable final_span
    variable min_record

    set data  [measure::load $path {time outi outq}]
    set times [dict get $data time]
    set end   [lindex $times end]
    set length [expr {$end - [lindex $times 0]}]
    if {$length < $min_record} {
        error "[file tail $path]: record is [format %.3g [expr {$length * 1e6}]] us, at least [expr {$min_record * 1e6}] us needed"
    }
    set from [expr {$end - $final_span}]

    set outi  [dict get $data outi]
    set phase [measure::quadrature_phase $times $outi [dict get $data outq] $from $end]
    set period [measure::period $times $outi $from $end outi]
    return [list [measure::quadrature_error $phase] [expr {1e-6 / $period}]]
}

proc quad::figures {dir} {
    lassign [measure_file [file join $dir quad50.dat]]  err50  f50
    lassign [measure_file [file join $dir quad100.dat]] err100 f100
    return [list \
        err50_deg  $err50 \
        err100_deg $err100 \
        f50_mhz    $f50 \
        f100_mhz   $f100]
}

measure::main quad_post {
    measure::report [quad::figures [measure::run_dir]]
}

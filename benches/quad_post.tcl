#!/usr/bin/env tclsh
# ============================================================================
# quad_post.tcl   quadrature error at 50 and 100 MHz
# ============================================================================
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval quad {
    variable final_span 0.5e-6
    variable min_record 1e-6
    variable amp_band   0.1
    variable freq_band  0.05
}

# Returns the quadrature error and the frequency of one record; a record
# away from its target frequency, or still moving, fails.
proc quad::measure_file {path target_mhz} {
    variable final_span
    variable min_record
    variable amp_band
    variable freq_band

    set name  [file tail $path]
    set data  [measure::load $path {time outi outq}]
    set times [dict get $data time]
    set end   [lindex $times end]
    set length [expr {$end - [lindex $times 0]}]
    if {$length < $min_record} {
        error "$name: record is [format %.3g [expr {$length * 1e6}]] us, at least [expr {$min_record * 1e6}] us needed"
    }
    set from [expr {$end - $final_span}]

    # settled window at the target frequency
    set outi [dict get $data outi]
    foreach column {outi outq} {
        set cycles [measure::signal_cycles $times [dict get $data $column] $from $end $column]
        measure::flat_peak $cycles $from $end $amp_band "$column in $name"
    }
    set frequency [expr {1e-6 / [measure::period $times $outi $from $end outi]}]
    if {abs($frequency - $target_mhz) > $freq_band * $target_mhz} {
        error [format "%s: %.4g MHz, more than %g%% from its target of %g MHz" \
                   $name $frequency [expr {100 * $freq_band}] $target_mhz]
    }

    set phase [measure::quadrature_phase $times $outi [dict get $data outq] $from $end]
    return [list [measure::quadrature_error $phase] $frequency]
}

proc quad::figures {dir} {
    lassign [measure_file [file join $dir quad50.dat]  50.0]  err50  f50
    lassign [measure_file [file join $dir quad100.dat] 100.0] err100 f100
    return [list \
        err50_deg  $err50 \
        err100_deg $err100 \
        f50_mhz    $f50 \
        f100_mhz   $f100]
}

measure::main quad_post {
    measure::report [quad::figures [measure::run_dir]]
}

#!/usr/bin/env tclsh
# ============================================================================
# wake_post.tcl   wake-up bench figures from wake.dat
# ============================================================================
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval wake {
    variable final_span    1.0e-6
    variable unit_share    0.222
    variable ready_cycles  5
    variable amp_band      0.1
    variable freq_band     0.01
    variable longest_share 1.5
    variable columns       {time en ready io1 io2 icp1 icn1 icp2 icn2 v1 vref outi outq iib}
}

proc wake::figures {dir} {
    variable final_span
    variable unit_share
    variable ready_cycles
    variable amp_band
    variable freq_band
    variable longest_share
    variable columns

    set data  [measure::load [file join $dir wake.dat] $columns]
    set times [dict get $data time]
    set end   [lindex $times end]
    set from  [expr {$end - $final_span}]

    # edges
    set t_en [measure::logic_edge $times [dict get $data en] en]
    if {$t_en >= $from} {
        error "record ends less than [expr {$final_span * 1e6}] us after en rises"
    }
    set t_ready [measure::logic_edge $times [dict get $data ready] ready $t_en]

    # bias
    set ib [expr {abs([measure::mean $times [dict get $data iib] $from $end])}]
    if {$ib <= 0} {
        error "no current into ib in the final window"
    }
    set unit [expr {$unit_share * $ib}]

    # current cycles; the main outputs must have settled
    foreach name {io1 io2 icp1 icn1 icp2 icn2} {
        set cycles($name) [measure::signal_cycles $times [dict get $data $name] $from $end $name]
    }
    foreach name {io1 io2} {
        set final($name) [measure::flat_peak $cycles($name) $from $end $amp_band $name]
    }
    foreach name {icp1 icn1 icp2 icn2} {
        set final($name) [measure::mean_peak $cycles($name) $from $end $name]
    }

    # frequency, settled in the same window
    set v1 [dict get $data v1]
    set period [measure::flat_period $times $v1 $from $end $freq_band v1]
    set longest [expr {$longest_share * $period}]

    # peak when ready rises
    set ready_peaks {}
    foreach name {io1 io2} {
        set after {}
        foreach cycle $cycles($name) {
            if {[lindex $cycle 0] >= $t_ready} {
                lappend after $cycle
            }
        }
        measure::require_cycles $after $ready_cycles "$name after ready rises"
        lappend ready_peaks {*}[measure::peaks [lrange $after 0 $ready_cycles-1]]
    }
    set ready_ratio [expr {[measure::average $ready_peaks] / $unit}]

    # amplitude settling
    set t_amp -Inf
    foreach name {io1 io2} {
        set after [measure::cycles_ending_after $cycles($name) $t_en]
        set settled [measure::settling $after $final($name) $amp_band $longest]
        set t_amp [expr {max($t_amp, $settled)}]
    }
    set t_amp_us [expr {($t_amp - $t_en) * 1e6}]

    # frequency settling
    set v1_cycles [measure::signal_cycles $times $v1 $from $end v1]
    set items [measure::period_items [measure::cycles_ending_after $v1_cycles $t_en]]
    set t_freq_us [expr {([measure::settling $items $period $freq_band] - $t_en) * 1e6}]

    # v1 excursion from vref
    set deviation 0.0
    foreach time $times value $v1 reference [dict get $data vref] {
        if {$time >= $t_en} {
            set deviation [expr {max($deviation, abs($value - $reference))}]
        }
    }

    set phase [measure::quadrature_phase $times [dict get $data outi] [dict get $data outq] $from $end]
    set ready_us [expr {($t_ready - $t_en) * 1e6}]

    set figures [list \
        ready_us        $ready_us \
        ready_ratio     $ready_ratio \
        ipk_ratio       [expr {$final(io1) / $unit}] \
        ipk_ratio       [expr {$final(io2) / $unit}]]
    foreach name {icp1 icn1 icp2 icn2} {
        lappend figures copy_ratio [expr {$final($name) / $unit}]
    }
    lappend figures \
        t_amp_us        $t_amp_us \
        t_freq_us       $t_freq_us \
        freq_mhz        [expr {1e-6 / $period}] \
        quad_deg        [measure::quadrature_error $phase] \
        v1_dev_mv       [expr {$deviation * 1e3}] \
        ready_margin_us [expr {$ready_us - max($t_amp_us, $t_freq_us)}] \
        out_dc_v        [measure::mean $times [dict get $data outi] $from $end]
    return $figures
}

measure::main wake_post {
    measure::report [wake::figures [measure::run_dir]]
}

#!/usr/bin/env tclsh
# ============================================================================
# step_post.tcl   AGC settling and overshoot after an Ib step
# ============================================================================
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval step {
    variable final_span    0.5e-6
    variable initial_share 0.1
    variable band          0.1
    variable min_before    3
}

proc step::figures {dir} {
    variable final_span
    variable initial_share
    variable band
    variable min_before

    set data  [measure::load [file join $dir step.dat] {time io1 io2 iib}]
    set times [dict get $data time]
    set start [lindex $times 0]
    set end   [lindex $times end]
    set from  [expr {$end - $final_span}]

    # step time
    set bias [measure::magnitudes [dict get $data iib]]
    set bias_initial [measure::mean $times $bias $start [expr {$start + $initial_share * ($end - $start)}]]
    set bias_final   [measure::mean $times $bias $from $end]
    if {abs($bias_final - $bias_initial) < 0.1 * max($bias_initial, $bias_final)} {
        error "no step in |iib|: [format %.4g $bias_initial] A at the start, [format %.4g $bias_final] A at the end"
    }
    set middle [expr {0.5 * ($bias_initial + $bias_final)}]
    set direction [expr {$bias_final > $bias_initial ? "rising" : "falling"}]
    set edges [measure::crossings $times $bias $middle 0.0 $direction]
    if {[llength $edges] == 0} {
        error "|iib| never crosses [format %.4g $middle] A"
    }
    set t_step [lindex $edges 0]
    if {$t_step >= $from} {
        error "record ends less than [expr {$final_span * 1e6}] us after the step"
    }

    # worst of the two outputs
    set settle    -Inf
    set overshoot -Inf
    foreach name {io1 io2} {
        set cycles [measure::signal_cycles $times [dict get $data $name] $from $end $name]
        set before [measure::cycles_ending_before $cycles $t_step]
        measure::require_cycles $before $min_before "$name before the step"
        set initial [measure::average [measure::peaks $before]]
        set final   [measure::mean_peak $cycles $from $end $name]
        if {$final <= $initial} {
            error "$name amplitude does not rise with the step: [format %.4g $initial] A before, [format %.4g $final] A after"
        }
        set after [measure::cycles_ending_after $cycles $t_step]
        set settled [measure::settling $after $final $band]
        set largest [measure::maximum [measure::peaks $after]]
        set settle    [expr {max($settle, ($settled - $t_step) * 1e6)}]
        set overshoot [expr {max($overshoot, 100.0 * max(0.0, $largest - $final) / ($final - $initial))}]
    }

    return [list \
        settle_us     $settle \
        overshoot_pct $overshoot]
}

measure::main step_post {
    measure::report [step::figures [measure::run_dir]]
}

#!/usr/bin/env tclsh
# ============================================================================
# step_post.tcl   AGC settling and overshoot after an Ib step
# ============================================================================
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval step {
    variable final_span    1.0e-6
    variable before_span   0.6e-6
    variable initial_share 0.1
    variable band          0.1
    variable longest_share 1.5
}

proc step::figures {dir} {
    variable final_span
    variable before_span
    variable initial_share
    variable band
    variable longest_share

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
    # the last crossing: the pin current of a bias enabled from power-down
    # jumps through the middle level at the enable, before the step
    set t_step [lindex $edges end]
    if {$t_step >= $from} {
        error "record ends less than [expr {$final_span * 1e6}] us after the step"
    }
    set before_from [expr {$t_step - $before_span}]
    if {$before_from < $start} {
        error "the step comes less than [expr {$before_span * 1e6}] us after the record starts"
    }

    # worst of the two outputs
    set settle    -Inf
    set overshoot -Inf
    foreach name {io1 io2} {
        set cycles [measure::signal_cycles $times [dict get $data $name] $from $end $name]
        set initial [measure::flat_peak $cycles $before_from $t_step $band "$name before the step"]
        set final   [measure::flat_peak $cycles $from $end $band $name]
        set longest [expr {$longest_share * [measure::average [measure::periods \
                               [measure::cycles_within $cycles $from $end]]]}]
        if {$final <= $initial} {
            error "$name amplitude does not rise with the step: [format %.4g $initial] A before, [format %.4g $final] A after"
        }
        set after [measure::cycles_ending_after $cycles $t_step]
        set settled [measure::settling $after $final $band $longest]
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

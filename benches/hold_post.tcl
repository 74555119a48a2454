#!/usr/bin/env tclsh
# ============================================================================
# hold_post.tcl   hold offset of C2 against C1 from hold.dat
# ============================================================================
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval hold {
    variable final_span 0.4e-6
    variable band       0.1
}

# v2 - v1 and v1 - vref over the final window, once the offset is flat.
proc hold::figures {dir} {
    variable final_span
    variable band

    set data  [measure::load [file join $dir hold.dat] {time v1 v2 vref}]
    set times [dict get $data time]
    set end   [lindex $times end]
    set from  [expr {$end - $final_span}]
    if {$from <= [lindex $times 0]} {
        error "record shorter than the final window of [expr {$final_span * 1e6}] us"
    }

    set offset {}
    set clamp  {}
    foreach v1 [dict get $data v1] v2 [dict get $data v2] vref [dict get $data vref] {
        lappend offset [expr {$v2 - $v1}]
        lappend clamp  [expr {$v1 - $vref}]
    }

    # flat final window
    set middle [expr {0.5 * ($from + $end)}]
    set first  [measure::mean $times $offset $from $middle]
    set second [measure::mean $times $offset $middle $end]
    measure::require_flat $first $second $band "the hold offset" $from $end

    return [list \
        hold_mv  [expr {1e3 * [measure::mean $times $offset $from $end]}] \
        clamp_mv [expr {1e3 * [measure::mean $times $clamp $from $end]}]]
}

measure::main hold_post {
    measure::report [hold::figures [measure::run_dir]]
}

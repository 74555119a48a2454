#!/usr/bin/env tclsh
# ============================================================================
# dac_post.tcl   trim DAC span and step figures
# ============================================================================
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval dac {
    variable codes     64
    variable untrimmed 35
}

proc dac::options {arguments} {
    variable codes
    variable untrimmed
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --untrimmed {
                if {[llength $arguments] == 0} {
                    error "--untrimmed needs a code"
                }
                set arguments [lassign $arguments value]
                if {![string is integer -strict $value] || $value < 0 || $value >= $codes} {
                    error "--untrimmed takes a code 0..[expr {$codes - 1}], not $value"
                }
                set untrimmed [expr {int($value)}]
            }
            default {
                error "unknown option $option (usage: dac_post.tcl ?--untrimmed N?)"
            }
        }
    }
}

proc dac::table {path} {
    variable codes
    set data [measure::load $path {code gm}]
    set count [llength [dict get $data code]]
    if {$count != $codes} {
        error "[file tail $path]: $count rows, expected $codes codes"
    }
    foreach value [dict get $data code] gm [dict get $data gm] {
        set code [expr {round($value)}]
        if {abs($value - $code) > 1e-6 || $code < 0 || $code >= $codes} {
            error "[file tail $path]: code [format %.6g $value] is not a whole number 0..[expr {$codes - 1}]"
        }
        if {[info exists table($code)]} {
            error "[file tail $path]: code $code appears twice"
        }
        if {$gm <= 0} {
            error "[file tail $path]: gm at code $code is $gm, must be positive"
        }
        set table($code) $gm
    }
    return [array get table]
}

proc dac::figures {dir} {
    variable codes
    variable untrimmed
    array set gm [table [file join $dir dac.dat]]

    set steps {}
    for {set code 0} {$code < $codes - 1} {incr code} {
        lappend steps [expr {100.0 * ($gm([expr {$code + 1}]) / $gm($code) - 1.0)}]
    }
    set last [expr {$codes - 1}]
    return [list \
        span_up_pct   [expr {100.0 * ($gm($last) / $gm($untrimmed) - 1.0)}] \
        span_down_pct [expr {100.0 * (1.0 - $gm(0) / $gm($untrimmed))}] \
        step_max_pct  [measure::maximum $steps] \
        step_min_pct  [measure::minimum $steps]]
}

measure::main dac_post {
    dac::options $::argv
    measure::report [dac::figures [measure::run_dir]]
}

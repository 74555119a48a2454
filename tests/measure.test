# ============================================================================
# measure.test   unit tests of the waveform measurements
# ============================================================================
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]

# ============================================================================
# Helpers
# ============================================================================
proc within {value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        return "$value is not within $tolerance of $expected"
    }
    return ok
}

proc all_within {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values, expected [llength $expected]: $values"
    }
    foreach value $values target $expected {
        set verdict [within $value $target $tolerance]
        if {$verdict ne "ok"} {
            return $verdict
        }
    }
    return ok
}

# Samples of an expression of t, with alternating steps so the grid is not
# uniform, ending on the stop time.
proc sampled {stop step body} {
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time < $stop - 0.5 * $step} {
        lappend times $time
        lappend values [apply [list t $body] $time]
        set time [expr {$time + (($index % 2) ? 1.25 : 0.75) * $step}]
        incr index
    }
    lappend times $stop
    lappend values [apply [list t $body] $stop]
    return [list $times $values]
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

set pi [expr {acos(-1.0)}]

# ============================================================================
# Data files
# ============================================================================
test load-1 {columns are found by name whatever their order} -body {
    set data [measure::load [file join $cases columns_ok.dat] {time a b}]
    list [dict get $data time] [dict get $data a] [dict get $data b]
} -result {{0.0 1.0e-9 2.5e-9 4e-9} {-1.5 2.0 .5 3e-3} {10 20 30 40}}

test load-2 {a repeated time column keeps the first} -body {
    set data [measure::load [file join $cases columns_ok.dat] {b time}]
    dict keys $data
} -result {b time}

test load-3 {missing file fails} -body {
    error_of {measure::load [file join $cases no_such.dat] {time}}
} -match glob -result {no_such.dat: no such file*}

test load-4 {missing column fails} -body {
    error_of {measure::load [file join $cases columns_ok.dat] {time c}}
} -match glob -result {columns_ok.dat: missing column c*}

test load-5 {a non-number in a row fails} -body {
    error_of {measure::load [file join $cases columns_garbled.dat] {time a}}
} -result {columns_garbled.dat: line 3: "2.0x" is not a number}

test load-6 {a short row fails} -body {
    error_of {measure::load [file join $cases columns_short.dat] {time a}}
} -result {columns_short.dat: line 4 has 3 fields, expected 4}

test load-7 {NaN fails} -body {
    error_of {measure::load [file join $cases columns_nan.dat] {time a}}
} -result {columns_nan.dat: line 2: "nan" is not a number}

test load-8 {time going backwards fails} -body {
    error_of {measure::load [file join $cases columns_backwards.dat] {time a}}
} -result {columns_backwards.dat: time goes backwards at data row 3}

test load-9 {a file without a header fails} -body {
    error_of {measure::load [file join $cases columns_no_header.dat] {time a}}
} -match glob -result {*first line holds numbers*}

test load-10 {a leading zero is read as decimal, not octal} -body {
    dict get [measure::load [file join $cases columns_octal.dat] {time a}] a
} -result {10.0 2}

test load-11 {hex and infinity fail} -body {
    list [error_of {measure::load [file join $cases columns_hex.dat] {time a}}] \
         [error_of {measure::load [file join $cases columns_inf.dat] {time a}}]
} -result {{columns_hex.dat: line 2: "0x1F" is not a number} {columns_inf.dat: line 3: "-inf" is not a number}}

# ============================================================================
# Windows and means
# ============================================================================
test mean-1 {mean is time-weighted on a non-uniform step} -body {
    # the plain sample average of these points is 3.6
    measure::mean {0 1 3 4 10} {0 1 3 4 10} 0 10
} -result 5.0

test mean-2 {window ends are interpolated} -body {
    list [measure::window {0 1 3 4 10} {0 10 30 40 100} 2 7] \
         [measure::mean {0 1 3 4 10} {0 1 3 4 10} 2 4] \
         [measure::value_at {0 3} {0 10} 1]
} -result {{{2 3 4 7} {20.0 30 40 70.0}} 3.0 3.3333333333333335}

test mean-3 {window outside the record fails} -body {
    error_of {measure::mean {0 1 2} {0 1 2} 0.5 3}
} -match glob -result {window * lies outside the record*}

test mean-4 {mean of a sine with offset over whole cycles} -body {
    lassign [sampled 3e-6 0.2e-9 {expr {0.7 + 0.3 * sin(2 * acos(-1) * 50e6 * $t)}}] times values
    within [measure::mean $times $values 1e-6 2e-6] 0.7 1e-5
} -result ok

test threshold-1 {level is the mean, hysteresis a quarter of the half swing} -body {
    lassign [sampled 2e-6 0.1e-9 {expr {0.5 + 0.2 * sin(2 * acos(-1) * 10e6 * $t)}}] times values
    lassign [measure::threshold $times $values 1e-6 2e-6] level hysteresis
    list [within $level 0.5 1e-6] [within $hysteresis 0.05 1e-5]
} -result {ok ok}

# ============================================================================
# Crossings
# ============================================================================
test crossings-1 {rising and falling crossings are interpolated} -body {
    set times  {0 1 2 3 4 5 6}
    set values {0 2 4 2 0 2 4}
    list [measure::crossings $times $values 3 0.5 rising] \
         [measure::crossings $times $values 3 0.5 falling]
} -result {{1.5 5.5} 2.5}

test crossings-2 {hysteresis ignores ripple at the level} -body {
    lassign [sampled 1e-6 0.1e-9 {
        expr {sin(2 * acos(-1) * 10e6 * $t) + 0.05 * sin(2 * acos(-1) * 400e6 * $t)}
    }] times values
    list [llength [measure::crossings $times $values 0 0.25 rising]] \
         [expr {[llength [measure::crossings $times $values 0 0 rising]] > 10}]
} -result {9 1}

test crossings-3 {a dip short of the hysteresis does not arm} -body {
    measure::crossings {0 1 2 3 4 5 6} {0 2 0.8 2 0 2 0} 1 0.5 rising
} -result {0.5 4.5}

test crossings-4 {sine crossings land on the known times} -body {
    lassign [sampled 1e-6 0.2e-9 {expr {sin(2 * acos(-1) * 10e6 * $t)}}] times values
    set rising  [measure::crossings $times $values 0 0.25 rising]
    set falling [measure::crossings $times $values 0 0.25 falling]
    list [all_within [lrange $rising 0 2] {100e-9 200e-9 300e-9} 1e-12] \
         [all_within [lrange $falling 0 2] {50e-9 150e-9 250e-9} 1e-12]
} -result {ok ok}

test edge-1 {logic edge at half the maximum} -body {
    set times  {0 1 2 3 4 5}
    set values {0 0 1.8 1.8 0 1.8}
    list [measure::logic_edge $times $values en] [measure::logic_edge $times $values en 2]
} -result {1.5 4.5}

test edge-2 {a signal that never rises fails} -body {
    error_of {measure::logic_edge {0 1 2} {0 0 0} en}
} -result {en never rises}

# ============================================================================
# Cycles and periods
# ============================================================================
test cycles-1 {per-cycle peak ignores a DC offset} -body {
    lassign [sampled 1e-6 0.1e-9 {expr {-3.0 + 2.0 * sin(2 * acos(-1) * 20e6 * $t)}}] times values
    set cycles [measure::signal_cycles $times $values 0.5e-6 1e-6]
    list [llength $cycles] \
         [all_within [measure::peaks $cycles] [lrepeat 18 2.0] 1e-3] \
         [within [lindex $cycles 0 1] 100e-9 1e-12]
} -result {18 ok ok}

test cycles-2 {period of a sine with offset} -body {
    lassign [sampled 2e-6 0.2e-9 {expr {1.2 + 0.1 * sin(2 * acos(-1) * 37e6 * $t)}}] times values
    within [measure::period $times $values 1e-6 2e-6 v1] [expr {1 / 37e6}] 1e-15
} -result ok

test cycles-3 {too few cycles in the window fails} -body {
    lassign [sampled 2e-6 0.2e-9 {expr {sin(2 * acos(-1) * 3e6 * $t)}}] times values
    error_of {measure::period $times $values 1.5e-6 2e-6 v1}
} -match glob -result {too few cycles of v1 *}

test cycles-4 {a flat signal fails} -body {
    error_of {measure::signal_cycles {0 1 2 3} {1 1 1 1} 1 3 io1}
} -match glob -result {io1 does not swing*}

# ============================================================================
# Settling
# ============================================================================
test settling-1 {end of the last cycle outside the band} -body {
    set items {{0 1 0.5} {1 2 0.8} {2 3 1.15} {3 4 0.95} {4 5 1.05} {5 6 1.0}}
    list [measure::settling $items 1.0 0.1] [measure::settling $items 1.0 0.01]
} -result {3 5}

test settling-2 {no cycle outside gives the end of the first} -body {
    measure::settling {{0 1 0.95} {1 2 1.02} {2 3 1.0}} 1.0 0.1
} -result 1

test settling-3 {a ramped envelope settles at the known time} -body {
    # amplitude reaches 90% at 0.9 us; the last cycle below ends at 0.9 us
    lassign [sampled 2e-6 0.1e-9 {
        expr {min(1.0, $t / 1e-6) * sin(2 * acos(-1) * 50e6 * $t)}
    }] times values
    set cycles [measure::signal_cycles $times $values 1.5e-6 2e-6]
    set final  [measure::mean_peak $cycles 1.5e-6 2e-6 io1]
    list [within $final 1.0 1e-3] [within [measure::settling $cycles $final 0.1] 0.9e-6 1e-9]
} -result {ok ok}

test settling-4 {a cycle longer than the longest allowed counts outside} -body {
    set items {{0 1 1.0} {1 3.6 1.0} {3.6 4.6 1.0} {4.6 5.6 1.0}}
    list [measure::settling $items 1.0 0.1 1.5] [measure::settling $items 1.0 0.1]
} -result {3.6 1}

# ============================================================================
# Flat final windows
# ============================================================================
# A 50 MHz sine whose envelope is 1 + step * exp(-t / tau) over 0..3.2 us,
# cycles about the final window 2.2..3.2 us.
proc envelope_cycles {step tau} {
    lassign [sampled 3.2e-6 0.1e-9 [format {
        expr {(1.0 + %s * exp(-$t / %s)) * sin(2 * acos(-1) * 50e6 * $t)}
    } $step $tau]] times values
    return [measure::signal_cycles $times $values 2.2e-6 3.2e-6]
}

test flat-1 {a flat envelope passes with its mean peak} -body {
    within [measure::flat_peak [envelope_cycles 0.0 1e-6] 2.2e-6 3.2e-6 0.1 io1] 1.0 1e-3
} -result ok

test flat-2 {a 1.33 us tail still 12% above its final value fails} -body {
    # 0.9 * exp(-2.2 / 1.33) = 0.17 at the start of the window
    error_of {measure::flat_peak [envelope_cycles 0.9 1.33e-6] 2.2e-6 3.2e-6 0.1 io1}
} -match glob -result {the peak of io1 is not flat in the window *}

test flat-3 {the same tail rising fails as well} -body {
    error_of {measure::flat_peak [envelope_cycles -0.9 1.33e-6] 2.2e-6 3.2e-6 0.1 io1}
} -match glob -result {the peak of io1 is not flat in the window *}

test flat-4 {a 1 us tail passes a band of 10% but not one of 1%} -body {
    # halves differ by about 0.34%: under 2%, over 0.2%
    set cycles [envelope_cycles 0.1 1e-6]
    list [within [measure::flat_peak $cycles 2.2e-6 3.2e-6 0.1 io1] 1.0069 1e-3] \
         [string match {*not flat*} [error_of {measure::flat_peak $cycles 2.2e-6 3.2e-6 0.01 io1}]]
} -result {ok 1}

test flat-5 {a drifting period fails, a steady one passes} -body {
    # the frequency rises by 10% over 3 us, 0.8% between the halves
    lassign [sampled 3e-6 0.1e-9 {
        expr {sin(2 * acos(-1) * 50e6 * ($t + 0.05 * $t * $t / 3e-6))}
    }] times drifting
    lassign [sampled 3e-6 0.1e-9 {expr {sin(2 * acos(-1) * 50e6 * $t)}}] times steady
    list [string match {the period of v1 is not flat*} \
              [error_of {measure::flat_period $times $drifting 2.5e-6 3e-6 0.01 v1}]] \
         [within [measure::flat_period $times $steady 2.5e-6 3e-6 0.01 v1] 20e-9 1e-13]
} -result {1 ok}

# ============================================================================
# Quadrature
# ============================================================================
proc quadrature_of {lag {harmonic 0.0}} {
    set times {}
    set i_values {}
    set q_values {}
    set omega [expr {2 * acos(-1) * 50e6}]
    set shift [expr {$lag * acos(-1) / 180.0}]
    lassign [sampled 1e-6 0.2e-9 {expr {$t}}] times
    foreach time $times {
        set angle [expr {$omega * $time - $shift}]
        lappend i_values [expr {0.9 + 0.3 * sin($omega * $time)}]
        lappend q_values [expr {0.4 + 0.1 * (sin($angle) + $harmonic * cos(2 * $angle))}]
    }
    return [measure::quadrature_phase $times $i_values $q_values 0.5e-6 1e-6]
}

test quadrature-1 {q lagging by 80 degrees is the wrong order} -body {
    set phase [quadrature_of 80]
    list [within $phase 80 0.05] [within [measure::quadrature_error $phase] 190 0.05]
} -result {ok ok}

test quadrature-2 {q leading by 80 degrees} -body {
    set phase [quadrature_of -80]
    list [within $phase 280 0.05] [within [measure::quadrature_error $phase] 10 0.05]
} -result {ok ok}

test quadrature-3 {exact quadrature, and i and q swapped} -body {
    list [within [measure::quadrature_error [quadrature_of -90]] 0 0.05] \
         [within [measure::quadrature_error [quadrature_of 90]] 180 0.05]
} -result {ok ok}

test quadrature-4 {rising and falling pairs cancel a threshold offset} -body {
    # each edge alone is about 5.7 degrees off
    within [quadrature_of 80 0.1] 80 0.2
} -result ok

test quadrature-5 {too few cycles fails} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    error_of {measure::quadrature_phase $times {0 1 0 -1 0} {1 0 -1 0 1} 0 4e-9}
} -match glob -result {too few rising crossings*}

# ============================================================================
# Figures
# ============================================================================
test figure-1 {values are printed as plain numbers} -body {
    list [measure::format_value a 70.71234] [measure::format_value b 1.25e-7] [measure::format_value c -3]
} -result {70.7123 1.25e-07 -3}

test figure-2 {a value that is not a number fails} -body {
    list [error_of {measure::format_value a NaN}] [error_of {measure::format_value b Inf}] \
         [error_of {measure::format_value c {}}]
} -result {{figure a is not a number: NaN} {figure b is not a number: Inf} {figure c is not a number: }}

cleanupTests

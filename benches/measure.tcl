# ============================================================================
# measure.tcl   waveform measurements for the benches
# ============================================================================
package require Tcl 8.6

namespace eval measure {
    variable number_pattern  {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable suspect_pattern {[^-+.0-9eE \t\r]|(?:^|\s)[-+]?0[0-9]}
    variable min_periods    3
}

# ============================================================================
# Data files
# ============================================================================
proc measure::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

# Columns are read by name; ngspice repeats the time column when it is also
# listed explicitly, so the first of two equal names is kept.
proc measure::load {path names} {
    set label [file tail $path]
    if {![file exists $path]} {
        error "$label: no such file ($path)"
    }
    if {[catch {open $path r} channel]} {
        error "$label: cannot open: $channel"
    }
    set text [read $channel]
    close $channel

    # header
    set lines [split $text \n]
    set line_number 0
    set header {}
    foreach line $lines {
        incr line_number
        if {[string trim $line] ne ""} {
            set header [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {[llength $header] == 0} {
        error "$label: empty file"
    }
    set width [llength $header]
    foreach name $header {
        if {[is_number $name]} {
            error "$label: first line holds numbers, not column names"
        }
    }

    # wanted columns
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$label: missing column $name (columns: [join $header { }])"
        }
        lappend indices $index
    }

    # rows
    # Tcl reads nan, inf, hex and leading-zero octal as numbers, so a line that
    # may hold one is checked field by field and read as decimal.
    variable suspect_pattern
    set rows {}
    foreach line [lrange $lines $line_number end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp $suspect_pattern $line]} {
            set fields [regexp -all -inline {\S+} $line]
            set strict 1
        } else {
            set fields $line
            set strict 0
        }
        if {[llength $fields] != $width} {
            error "$label: line $line_number has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {$strict ? ![is_number $field] : ![string is double -strict $field]} {
                error "$label: line $line_number: \"$field\" is not a number"
            }
        }
        if {$strict} {
            set fields [lmap field $fields {scan $field %g}]
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$label: [llength $rows] data rows, at least 2 needed"
    }
    foreach name $names index $indices {
        set columns($name) [lmap row $rows {lindex $row $index}]
    }

    # time order
    if {"time" in $names} {
        set previous -Inf
        set row 0
        foreach time $columns(time) {
            incr row
            if {$time < $previous} {
                error "$label: time goes backwards at data row $row"
            }
            set previous $time
        }
    }

    set data [dict create]
    foreach name $names {
        dict set data $name $columns($name)
    }
    return $data
}

proc measure::run_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set dir $::env(SIGNOFF_DIR)
    if {![file isdirectory $dir]} {
        error "SIGNOFF_DIR $dir is not a folder"
    }
    return $dir
}

# ============================================================================
# Lists
# ============================================================================
proc measure::average {values {what values}} {
    if {[llength $values] == 0} {
        error "no $what to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc measure::maximum {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc measure::minimum {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc measure::magnitudes {values} {
    return [lmap value $values {expr {abs($value)}}]
}

proc measure::span {from to} {
    return [format "%.6g..%.6g s" $from $to]
}

# ============================================================================
# Windows and means
# ============================================================================
proc measure::value_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        error "time $time is before the record"
    }
    set last [expr {[llength $times] - 1}]
    if {$index >= $last} {
        if {$time > [lindex $times $last]} {
            error "time $time is after the record"
        }
        return [lindex $values $last]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0)}]
}

# Returns {times values} from..to with interpolated end points.
proc measure::window {times values from to} {
    set start [lindex $times 0]
    set end   [lindex $times end]
    if {!($from < $to)} {
        error "empty window [span $from $to]"
    }
    if {$from < $start || $to > $end} {
        error "window [span $from $to] lies outside the record [span $start $end]"
    }
    set first [expr {[lsearch -sorted -real -bisect $times $from] + 1}]
    set last  [lsearch -sorted -real -bisect $times $to]
    if {[lindex $times $last] >= $to} {
        incr last -1
    }
    set window_times  [list $from {*}[lrange $times $first $last] $to]
    set window_values [list [value_at $times $values $from] \
                           {*}[lrange $values $first $last] \
                           [value_at $times $values $to]]
    return [list $window_times $window_values]
}

# Trapezoidal, time-weighted; the time step is not uniform.
proc measure::mean {times values from to} {
    lassign [window $times $values $from $to] window_times window_values
    set area 0.0
    set previous_time  [lindex $window_times 0]
    set previous_value [lindex $window_values 0]
    foreach time [lrange $window_times 1 end] value [lrange $window_values 1 end] {
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time  $time
        set previous_value $value
    }
    return [expr {$area / ($to - $from)}]
}

# Level and hysteresis for crossings: the window mean and 25% of half the
# peak-to-peak swing in the window.
proc measure::threshold {times values from to {what signal}} {
    lassign [window $times $values $from $to] window_times window_values
    set swing [expr {([maximum $window_values] - [minimum $window_values]) / 2.0}]
    if {$swing <= 0} {
        error "$what does not swing in the window [span $from $to]"
    }
    return [list [mean $times $values $from $to] [expr {0.25 * $swing}]]
}

# ============================================================================
# Crossings
# ============================================================================
# A crossing counts only after the signal was beyond level -/+ hysteresis.
proc measure::crossings {times values level hysteresis direction} {
    if {$hysteresis < 0} {
        error "negative hysteresis $hysteresis"
    }
    switch -- $direction {
        rising  {set sign  1.0}
        falling {set sign -1.0}
        default {error "direction must be rising or falling, not $direction"}
    }

    # falling is rising of the negated signal
    set target [expr {$sign * $level}]
    set arm    [expr {$target - $hysteresis}]
    set result {}
    set armed 0
    set previous_time  {}
    set previous_value {}
    foreach time $times raw $values {
        set value [expr {$sign * $raw}]
        if {$armed && $previous_value < $target && $value >= $target} {
            lappend result [expr {$previous_time + ($target - $previous_value) \
                                  * ($time - $previous_time) / ($value - $previous_value)}]
            set armed 0
        }
        if {$value < $arm} {
            set armed 1
        }
        set previous_time  $time
        set previous_value $value
    }
    return $result
}

# Logic edges are read at half of the column's maximum.
proc measure::logic_edge {times values name {after -Inf}} {
    set level [expr {[maximum $values] / 2.0}]
    if {$level <= 0} {
        error "$name never rises"
    }
    foreach time [crossings $times $values $level 0.0 rising] {
        if {$time > $after} {
            return $time
        }
    }
    if {$after == -Inf} {
        error "no rising edge of $name"
    }
    error "no rising edge of $name after [format %.6g $after] s"
}

# ============================================================================
# Cycles
# ============================================================================
# One {start end peak} per pair of successive rising crossings; the peak is
# half the peak-to-peak inside the cycle, so a DC offset does not enter.
proc measure::cycles {times values level hysteresis} {
    set edges [crossings $times $values $level $hysteresis rising]
    set result {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set first [expr {[lsearch -sorted -real -bisect $times $start] + 1}]
        set last  [lsearch -sorted -real -bisect $times $end]
        set inside [lrange $values $first $last]
        if {[llength $inside] == 0} {
            set peak 0.0
        } else {
            set peak [expr {([maximum $inside] - [minimum $inside]) / 2.0}]
        }
        lappend result [list $start $end $peak]
    }
    return $result
}

# Cycles of a signal about its mean over the reference window, over the whole
# record.
proc measure::signal_cycles {times values from to {what signal}} {
    lassign [threshold $times $values $from $to $what] level hysteresis
    return [cycles $times $values $level $hysteresis]
}

proc measure::cycles_within {cycles from to} {
    set result {}
    foreach cycle $cycles {
        lassign $cycle start end
        if {$start >= $from && $end <= $to} {
            lappend result $cycle
        }
    }
    return $result
}

proc measure::cycles_ending_after {cycles time} {
    set result {}
    foreach cycle $cycles {
        if {[lindex $cycle 1] > $time} {
            lappend result $cycle
        }
    }
    return $result
}

proc measure::cycles_ending_before {cycles time} {
    set result {}
    foreach cycle $cycles {
        if {[lindex $cycle 1] < $time} {
            lappend result $cycle
        }
    }
    return $result
}

proc measure::peaks {cycles} {
    return [lmap cycle $cycles {lindex $cycle 2}]
}

proc measure::periods {cycles} {
    return [lmap cycle $cycles {expr {[lindex $cycle 1] - [lindex $cycle 0]}}]
}

proc measure::require_cycles {cycles count what} {
    if {[llength $cycles] < $count} {
        error "too few cycles of $what: [llength $cycles], at least $count needed"
    }
}

# Mean peak of the whole cycles inside the window.
proc measure::mean_peak {cycles from to what} {
    variable min_periods
    set inside [cycles_within $cycles $from $to]
    require_cycles $inside $min_periods "$what in the window [span $from $to]"
    return [average [peaks $inside]]
}

# Mean period of the rising crossings about the window mean.
proc measure::period {times values from to what} {
    variable min_periods
    set inside [cycles_within [signal_cycles $times $values $from $to $what] $from $to]
    require_cycles $inside $min_periods "$what in the window [span $from $to]"
    return [average [periods $inside]]
}

# ============================================================================
# Settling
# ============================================================================
# Items are {start end value}: the end of the last item outside
# final*(1 +/- band), else the end of the first. An item longer than
# longest also counts as outside, because a cycle whose amplitude collapses
# under the crossing hysteresis merges with its neighbour.
proc measure::settling {items final band {longest Inf}} {
    if {[llength $items] == 0} {
        error "no cycles to judge settling"
    }
    set limit [expr {abs($band * $final)}]
    set settled [lindex $items 0 1]
    foreach item $items {
        lassign $item start end value
        if {abs($value - $final) > $limit || $end - $start > $longest} {
            set settled $end
        }
    }
    return $settled
}

# Time at which a level signal last enters final*(1 +/- band) after from,
# interpolated between samples; from itself when it never leaves.
proc measure::entry_time {times values from final band} {
    set limit [expr {abs($band * $final)}]
    set entered $from
    set previous_time  {}
    set previous_value {}
    foreach time $times value $values {
        if {$time >= $from && $previous_time ne "" && abs($previous_value - $final) > $limit
                && abs($value - $final) <= $limit} {
            set edge [expr {$value > $final ? $final + $limit : $final - $limit}]
            set entered [expr {$previous_time + ($edge - $previous_value) \
                               * ($time - $previous_time) / ($value - $previous_value)}]
        }
        if {$time >= $from && abs($value - $final) > $limit} {
            set entered $time
        }
        set previous_time  $time
        set previous_value $value
    }
    return $entered
}

# ============================================================================
# Flat final windows
# ============================================================================
# A final value counts only if the two halves of its window differ by less
# than a fifth of the settling band.
proc measure::require_flat {first second band what from to} {
    set middle [expr {0.5 * ($first + $second)}]
    if {$middle == 0} {
        error "$what is zero in the window [span $from $to]"
    }
    set change [expr {abs($second - $first) / abs($middle)}]
    set allowed [expr {$band / 5.0}]
    if {$change >= $allowed} {
        error [format "%s is not flat in the window %s: its halves differ by %.3g%%, where less than %.3g%% is required" \
                   $what [span $from $to] [expr {100.0 * $change}] [expr {100.0 * $allowed}]]
    }
}

# Mean peak of the whole cycles in from..to, once both halves agree.
proc measure::flat_peak {cycles from to band what} {
    set middle [expr {0.5 * ($from + $to)}]
    set first  [mean_peak $cycles $from $middle $what]
    set second [mean_peak $cycles $middle $to $what]
    require_flat $first $second $band "the peak of $what" $from $to
    return [mean_peak $cycles $from $to $what]
}

# Mean period in from..to, once both halves agree.
proc measure::flat_period {times values from to band what} {
    variable min_periods
    set cycles [signal_cycles $times $values $from $to $what]
    set middle [expr {0.5 * ($from + $to)}]
    foreach {start stop} [list $from $middle $middle $to] {
        set inside [cycles_within $cycles $start $stop]
        require_cycles $inside $min_periods "$what in the window [span $start $stop]"
        lappend halves [average [periods $inside]]
    }
    require_flat {*}$halves $band "the period of $what" $from $to
    return [period $times $values $from $to $what]
}

proc measure::period_items {cycles} {
    return [lmap cycle $cycles {
        lassign $cycle start end
        list $start $end [expr {$end - $start}]
    }]
}

# ============================================================================
# Quadrature
# ============================================================================
# Phase of q behind i in degrees, 0 to 360, from crossings of each signal's
# own mean; rising and falling pairs together cancel a threshold offset.
proc measure::quadrature_phase {times i_values q_values from to} {
    variable min_periods
    lassign [window $times $i_values $from $to] window_times window_i
    lassign [window $times $q_values $from $to] window_times window_q
    lassign [threshold $times $i_values $from $to i] i_level i_hysteresis
    lassign [threshold $times $q_values $from $to q] q_level q_hysteresis

    set phases {}
    foreach direction {rising falling} {
        set i_edges [crossings $window_times $window_i $i_level $i_hysteresis $direction]
        set q_edges [crossings $window_times $window_q $q_level $q_hysteresis $direction]
        if {[llength $i_edges] <= $min_periods || [llength $q_edges] <= $min_periods} {
            error "too few $direction crossings of i and q in the window [span $from $to]"
        }
        set period [expr {([lindex $i_edges end] - [lindex $i_edges 0]) / ([llength $i_edges] - 1)}]
        set index 0
        set count [llength $q_edges]
        foreach i_edge $i_edges {
            while {$index < $count && [lindex $q_edges $index] < $i_edge} {
                incr index
            }
            if {$index == $count} {
                break
            }
            lappend phases [expr {([lindex $q_edges $index] - $i_edge) / $period * 360.0}]
        }
    }
    return [average $phases "i and q crossing pairs"]
}

# out_q leads out_i, so q lags i by 270 degrees; swapped outputs read 180.
proc measure::quadrature_error {phase} {
    return [expr {abs($phase - 270.0)}]
}

# ============================================================================
# Figures
# ============================================================================
proc measure::format_value {name value} {
    if {[catch {format %.6g $value} text] || ![is_number $text]} {
        error "figure $name is not a number: $value"
    }
    return $text
}

# Pairs of name and value; nothing is printed unless every value is a number.
proc measure::report {figures} {
    set lines {}
    foreach {name value} $figures {
        lappend lines "$name = [format_value $name $value]"
    }
    puts [join $lines \n]
}

proc measure::main {script body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
    exit 0
}

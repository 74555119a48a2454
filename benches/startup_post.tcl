#!/usr/bin/env tclsh
# ============================================================================
# startup_post.tcl   bias and DAC start-up figures from startup.dat
# ============================================================================
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval startup {
    variable final_span 0.3e-6
    variable step_span  0.15e-6
    variable edge_guard 5e-9
    variable band       0.01
    variable nets       {vref vcn vcp vtail}
    variable stepped    {vref vcn vcp}
}

# Flat mean over from..to.
proc startup::level {times values from to band what} {
    set middle [expr {0.5 * ($from + $to)}]
    measure::require_flat [measure::mean $times $values $from $middle] \
        [measure::mean $times $values $middle $to] $band $what $from $to
    return [measure::mean $times $values $from $to]
}

# Largest swing past the level on the side away from the first deviation,
# as a share of that deviation.
proc startup::ringing {values level what} {
    set high [expr {[measure::maximum $values] - $level}]
    set low  [expr {$level - [measure::minimum $values]}]
    set largest [expr {max($high, $low)}]
    if {$largest <= 0} {
        error "$what does not respond to its charge step"
    }
    foreach value $values {
        if {abs($value - $level) >= 0.5 * $largest} {
            return [expr {100.0 * ($value > $level ? max(0.0, $low) / $high : max(0.0, $high) / $low)}]
        }
    }
}

# Settling is the worst entry into 1% of the level reached before the first
# charge step, counted from the enable. Each bias voltage then gets its own
# charge step, and its ringing is read over the following 150 ns.
proc startup::figures {dir} {
    variable final_span
    variable step_span
    variable edge_guard
    variable band
    variable nets
    variable stepped

    set columns [list time en {*}[lmap net $stepped {string cat step [string range $net 1 end]}] {*}$nets]
    set data  [measure::load [file join $dir startup.dat] $columns]
    set times [dict get $data time]
    set t_en  [measure::logic_edge $times [dict get $data en] en]
    foreach net $stepped {
        set column step[string range $net 1 end]
        dict set steps $net [measure::logic_edge $times [dict get $data $column] $column]
    }
    set first_step [measure::minimum [dict values $steps]]
    set quiet  [expr {$first_step - $edge_guard}]
    set before [expr {$quiet - $final_span}]
    if {$t_en >= $before} {
        error "the first charge step comes less than [expr {$final_span * 1e6}] us after the enable"
    }

    set settle -Inf
    foreach net $nets {
        set values [dict get $data $net]
        set level($net) [level $times $values $before $quiet $band "$net before the charge steps"]
        set initial [measure::value_at $times $values $t_en]
        if {abs($level($net) - $initial) < $band * abs($level($net))} {
            error "$net does not move after the enable: [format %.4g $initial] V to [format %.4g $level($net)] V"
        }
        lassign [measure::window $times $values $t_en $quiet] window_times window_values
        set entered [measure::entry_time $window_times $window_values $t_en $level($net) $band]
        set settle  [expr {max($settle, ($entered - $t_en) * 1e6)}]
    }

    set ringing -Inf
    foreach net $stepped {
        set start [dict get $steps $net]
        lassign [measure::window $times [dict get $data $net] $start [expr {$start + $step_span}]] \
            window_times window_values
        set ringing [expr {max($ringing, [ringing $window_values $level($net) $net])}]
    }

    set figures [list settle_us $settle ringing_pct $ringing]
    foreach net $nets {
        lappend figures ${net}_v $level($net)
    }
    return $figures
}

measure::main startup_post {
    measure::report [startup::figures [measure::run_dir]]
}

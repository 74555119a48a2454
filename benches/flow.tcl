#!/usr/bin/env tclsh
# ============================================================================
# flow.tcl   sequencer slack and route figures from the flow reports
# ============================================================================
package require Tcl 8.6
package require json

namespace eval flow {
    variable corners {slow fast}
    variable number  {^-?[0-9]+(?:\.[0-9]+)?$}
    variable stage   {sky130hd seq base}
}

proc flow::read_text {path} {
    set label [file tail $path]
    if {![file isfile $path]} {
        error "$label: no such file ($path)"
    }
    if {[catch {open $path r} channel]} {
        error "$label: cannot open: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ============================================================================
# Slack
# ============================================================================
# Worst setup (max) and hold (min) slack of each corner in 6_corners.rpt,
# as a dictionary of corner to {max SLACK min SLACK}.
proc flow::corner_slacks {path} {
    variable corners
    variable number
    set label [file tail $path]

    set slacks [dict create]
    set corner ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^Corner:\s*(\S*)\s*$} $line -> name]} {
            if {$name ni $corners} {
                error "$label: unknown corner '$name'"
            }
            if {[dict exists $slacks $name]} {
                error "$label: corner $name given twice"
            }
            dict set slacks $name [dict create]
            set corner $name
        } elseif {[regexp {^worst slack\s+(\S+)\s+(\S+)\s*$} $line -> check value]} {
            if {$corner eq ""} {
                error "$label: slack before the first corner"
            }
            if {$check ni {max min}} {
                error "$label: unknown check '$check' at $corner"
            }
            if {![regexp $number $value]} {
                error "$label: $check slack at $corner is '$value', not a number"
            }
            if {[dict exists $slacks $corner $check]} {
                error "$label: $check slack at $corner given twice"
            }
            dict set slacks $corner $check $value
        } elseif {[string match "worst*" $line] || [string match "Corner*" $line]} {
            error "$label: unreadable line '$line'"
        }
    }

    foreach name $corners {
        foreach check {max min} {
            if {![dict exists $slacks $name $check]} {
                error "$label: no $check slack at $name"
            }
        }
    }
    return $slacks
}

proc flow::worst {slacks check} {
    set worst ""
    dict for {corner values} $slacks {
        set value [dict get $values $check]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# ============================================================================
# Route
# ============================================================================
# The router's own count, from its metrics, must agree with the entries of
# its violation report, so that a cut or stale report fails.
proc flow::route_violations {metrics report} {
    set name detailedroute__route__drc_errors
    set label [file tail $metrics]
    if {[catch {json::json2dict [read_text $metrics]} values]} {
        error "$label: $values"
    }
    if {![dict exists $values $name]} {
        error "$label: no $name"
    }
    set count [dict get $values $name]
    if {![string is digit -strict $count]} {
        error "$label: $name is '$count', not a count"
    }

    set label [file tail $report]
    set listed 0
    foreach line [split [read_text $report] \n] {
        if {[string match "violation type:*" $line]} {
            incr listed
        } elseif {[string trim $line] ne "" && ![string is space [string index $line 0]]} {
            error "$label: unreadable line '$line'"
        }
    }
    if {$listed != $count} {
        error "$label lists $listed violations, the router counted $count"
    }
    return $count
}

# ============================================================================
# Figures
# ============================================================================
proc flow::figures {work} {
    variable stage
    if {![file isdirectory $work]} {
        error "no flow folder $work"
    }
    set reports [file join $work reports {*}$stage]
    set logs    [file join $work logs {*}$stage]

    set slacks [corner_slacks [file join $reports 6_corners.rpt]]
    set count  [route_violations [file join $logs 5_2_route.json] \
                    [file join $reports 5_route_drc.rpt]]
    return [list \
        setup_slack_ns [worst $slacks max] \
        hold_slack_ns  [worst $slacks min] \
        drc_violations $count]
}

proc flow::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: flow.tcl FLOW_FOLDER"
    }
    foreach {name value} [figures [lindex $arguments 0]] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $::argv} message]} {
        puts stderr "flow.tcl: $message"
        exit 1
    }
}

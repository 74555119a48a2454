# ============================================================================
# flow.test   flow report reading on written reports
# ============================================================================
package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set script  [file join $root benches flow.tcl]
set tmp     [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp borquad-flow-[pid]]
source $script

proc case {name} {
    return [file join $::cases $name]
}

# A flow folder holding the given cases under the names the flow writes.
proc flow_folder {name corners metrics report} {
    set work    [file join $::scratch $name]
    set reports [file join $work reports sky130hd seq base]
    set logs    [file join $work logs sky130hd seq base]
    file delete -force $work
    file mkdir $reports $logs
    if {$corners ne ""} {
        file copy [case $corners] [file join $reports 6_corners.rpt]
    }
    file copy [case $metrics] [file join $logs 5_2_route.json]
    file copy [case $report] [file join $reports 5_route_drc.rpt]
    return $work
}

# Exit status and standard output of flow.tcl
proc run_script {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>/dev/null} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# ============================================================================
# Slack
# ============================================================================
test flow-1 {known report gives each corner and the worst of both} -body {
    set slacks [flow::corner_slacks [case flow_corners_ok.rpt]]
    list [dict get $slacks slow] [dict get $slacks fast] \
        [flow::worst $slacks max] [flow::worst $slacks min]
} -result {{max 76.5000 min 0.4500} {max 78.1000 min 0.2100} 76.5000 0.2100}

test flow-2 {corners in the other order give the same worst} -body {
    set slacks [flow::corner_slacks [case flow_corners_swapped.rpt]]
    list [flow::worst $slacks max] [flow::worst $slacks min]
} -result {76.5000 0.2100}

test flow-3 {negative hold slack keeps its sign} -body {
    set slacks [flow::corner_slacks [case flow_corners_negative.rpt]]
    list [flow::worst $slacks max] [flow::worst $slacks min]
} -result {12.0000 -0.0800}

test flow-4 {garbled slack fails} -body {
    flow::corner_slacks [case flow_corners_garbled.rpt]
} -returnCodes error -match glob -result {*min slack at fast is '0.2O00', not a number}

test flow-5 {missing corner fails} -body {
    flow::corner_slacks [case flow_corners_one.rpt]
} -returnCodes error -match glob -result {*no max slack at fast}

test flow-6 {unconstrained corner fails} -body {
    flow::corner_slacks [case flow_corners_unconstrained.rpt]
} -returnCodes error -match glob -result {*'unconstrained', not a number}

test flow-7 {missing report fails} -body {
    flow::corner_slacks [file join $scratch none 6_corners.rpt]
} -returnCodes error -match glob -result {6_corners.rpt: no such file*}

# ============================================================================
# Route
# ============================================================================
test flow-8 {clean route gives zero} -body {
    flow::route_violations [case flow_route_clean.json] [case flow_route_clean.rpt]
} -result 0

test flow-9 {two violations are counted once each} -body {
    flow::route_violations [case flow_route_two.json] [case flow_route_two.rpt]
} -result 2

test flow-10 {report and count that disagree fail} -body {
    flow::route_violations [case flow_route_clean.json] [case flow_route_two.rpt]
} -returnCodes error -match glob -result {*lists 2 violations, the router counted 0}

test flow-11 {metrics without the count fail} -body {
    flow::route_violations [case flow_route_nocount.json] [case flow_route_clean.rpt]
} -returnCodes error -match glob -result {*no detailedroute__route__drc_errors}

test flow-12 {cut metrics fail} -body {
    flow::route_violations [case flow_route_cut.json] [case flow_route_clean.rpt]
} -returnCodes error -match glob -result {flow_route_cut.json: *}

test flow-13 {garbled violation report fails} -body {
    flow::route_violations [case flow_route_two.json] [case flow_route_garbled.rpt]
} -returnCodes error -match glob -result {*unreadable line 'bbox*}

test flow-14 {missing violation report fails} -body {
    flow::route_violations [case flow_route_clean.json] [file join $scratch none 5_route_drc.rpt]
} -returnCodes error -match glob -result {5_route_drc.rpt: no such file*}

# ============================================================================
# Script
# ============================================================================
test flow-15 {flow folder prints the three figures} -body {
    run_script [flow_folder good flow_corners_swapped.rpt flow_route_two.json flow_route_two.rpt]
} -result [list 0 "setup_slack_ns = 76.5000\nhold_slack_ns = 0.2100\ndrc_violations = 2"]

test flow-16 {flow folder without the slack report fails and prints nothing} -body {
    run_script [flow_folder partial "" flow_route_clean.json flow_route_clean.rpt]
} -result {1 {}}

test flow-17 {missing flow folder fails} -body {
    run_script [file join $scratch none]
} -result {1 {}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]

#!/usr/bin/env tclsh
# ============================================================================
# all.tcl   runs every test file and totals the results
# ============================================================================
set tests_dir [file dirname [file normalize [info script]]]
cd [file dirname $tests_dir]

set passed  0
set failed  0
set pattern {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}

# Each file runs in its own tclsh, so a file that dies before its totals
# still counts, as one failure.
foreach path [lsort [glob -nocomplain -directory $tests_dir *.test]] {
    set name [file tail $path]
    puts "==== $name"
    flush stdout
    set channel [open |[list [info nameofexecutable] $path {*}$argv 2>@1] r]
    set totals {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp $pattern $line -> total file_passed file_skipped file_failed]} {
            set totals [list $file_passed $file_failed]
        }
    }
    set crashed [catch {close $channel} message]

    if {$totals eq ""} {
        puts "$name: ended without totals, counted as one failure"
        incr failed
        continue
    }
    lassign $totals file_passed file_failed
    incr passed  $file_passed
    incr failed  $file_failed
    if {$crashed && $file_failed == 0} {
        puts "$name: exited abnormally ($message), counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {($failed > 0 || $passed == 0) ? 1 : 0}]

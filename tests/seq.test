# ============================================================================
# seq.test   seq.tcl results and failures on missing inputs
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches seq.tcl]

# Exit status and standard output of seq.tcl
proc bench {args} {
    set status 0
    if {[catch {exec tclsh $::script {*}$args 2>/dev/null} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

test seq-1 {clean run prints the two counts} -body {
    bench
} -result [list 0 "failures = 0\nreset_unknowns = 0"]

test seq-2 {missing RTL fails} -body {
    lassign [bench /tmp/seq-test-missing/seq.sv] status output
    list [expr {$status != 0}] $output
} -result {1 {}}

test seq-3 {missing bench fails} -body {
    lassign [bench [file join $root rtl seq.sv] /tmp/seq-test-missing/seq_tb.sv] status output
    list [expr {$status != 0}] $output
} -result {1 {}}

test seq-4 {missing kit models fail} -setup {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) /tmp/seq-test-missing
} -body {
    lassign [bench] status output
    list [expr {$status != 0}] $output
} -cleanup {
    unset env(PDK_ROOT)
    array set env $saved
} -result {1 {}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]

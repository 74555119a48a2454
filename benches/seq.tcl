#!/usr/bin/env tclsh
# ============================================================================
# seq.tcl   sequencer benches in Icarus, failure and unknown counts
# ============================================================================

set root  [file dirname [file dirname [file normalize [info script]]]]
set rtl   [file join $root rtl seq.sv]
set bench [file join $root benches seq_tb.sv]
if {$argc > 0} {set rtl   [lindex $argv 0]}
if {$argc > 1} {set bench [lindex $argv 1]}

set pdk   [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cells [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]

proc stop {message} {
    global run
    if {[info exists run]} {
        file delete -force $run
    }
    puts stderr "seq.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
set libraries [list [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]]
foreach path [concat [list $rtl $bench] $libraries] {
    if {![file isfile $path]} {
        stop "missing input $path"
    }
}

set run [file join $root build seq-bench-[pid]]
file delete -force $run
file mkdir $run

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
# Compile and run one top; the log goes to stderr, the output is returned.
proc simulate {top} {
    global run rtl bench libraries
    set vvp [file join $run $top.vvp]
    set command [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s $top -o $vvp $rtl $bench]
    foreach library $libraries {
        lappend command -l $library
    }
    if {[catch {exec {*}$command >@ stderr 2>@ stderr} message]} {
        stop "iverilog failed for $top: $message"
    }
    if {[catch {exec vvp -n $vvp 2>@ stderr} output]} {
        stop "vvp failed for $top: $output"
    }
    puts stderr $output
    return $output
}

proc count {output name} {
    if {![regexp -line "^$name = (\[0-9\]+)\$" $output -> value]} {
        stop "no $name line in the simulation output"
    }
    return $value
}

set failures [count [simulate seq_tb] failures]
set unknowns [count [simulate seq_reset_tb] reset_unknowns]
file delete -force $run

puts "failures = $failures"
puts "reset_unknowns = $unknowns"

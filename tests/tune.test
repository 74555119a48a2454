# ============================================================================
# tune.test   trim search decisions and runs on the stand-in circuit
# ============================================================================
package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set tune    [file join $root benches tune.tcl]
set tmp     [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp borquad-tune-[pid]]
file delete -force $scratch
file mkdir $scratch

source $tune

# ============================================================================
# Helpers
# ============================================================================
proc within {value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        return "$value is not within $tolerance of $expected"
    }
    return ok
}

# A frequency table as a probe that counts its calls.
proc table_probe {table code} {
    incr ::probe_calls
    return [lindex $table $code]
}

proc search_table {table} {
    set ::probe_calls 0
    lassign [tune::search [list table_probe $table] 70.7] code
    return [list $code $::probe_calls]
}

proc nearest {table target} {
    set best 0
    for {set code 1} {$code < [llength $table]} {incr code} {
        if {abs([lindex $table $code] - $target) < abs([lindex $table $best] - $target)} {
            set best $code
        }
    }
    return $best
}

proc linear_table {offset slope} {
    set table {}
    for {set code 0} {$code < 64} {incr code} {
        lappend table [expr {$offset + $slope * $code}]
    }
    return $table
}

# Runs tune.tcl with the test header; returns exit status, stdout and stderr.
proc run_tune {name netlist args} {
    global scratch cases tune env
    set dir [file join $scratch $name]
    file delete -force $dir
    file mkdir $dir
    set env(SIGNOFF_DIR)     $dir
    set env(SIGNOFF_HEADER)  [file join $cases tune_header.sp]
    set env(SIGNOFF_NETLIST) [file join $cases $netlist]
    set errors [file join $scratch $name.stderr]
    set status [catch {
        exec [info nameofexecutable] $tune {*}$args 2>$errors
    } output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        set output [string map [list "child process exited abnormally" ""] $output]
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [list $status [string trim $output] $message]
}

proc fails_with {result pattern} {
    lassign $result status output message
    if {$status == 0} {
        return "exited 0 with:\n$output"
    }
    if {$output ne ""} {
        return "printed on failure:\n$output"
    }
    if {![string match -nocase $pattern $message]} {
        return "message \"$message\" does not match \"$pattern\""
    }
    return fails
}

# Stand-in frequency in MHz.
proc standin {code ib} {
    expr {70.0 * pow($ib / 40e-6, 0.8) * (0.7 + 0.6 * $code / 63.0)}
}

# ============================================================================
# Search decisions
# ============================================================================
test search-1 {nearest code above the target} -body {
    # 70.0 and 71.0 straddle 70.7
    search_table [linear_table 49.0 1.0]
} -result {22 6}

test search-2 {nearest code below the target} -body {
    # 70.5 and 71.5 straddle 70.7
    lindex [search_table [linear_table 50.5 1.0]] 0
} -result 20

test search-3 {an exact hit} -body {
    lindex [search_table [linear_table 40.7 1.0]] 0
} -result 30

test search-4 {every code too fast gives code 0} -body {
    search_table [linear_table 80.0 0.5]
} -result {0 7}

test search-5 {every code too slow gives code 63} -body {
    search_table [linear_table 30.0 0.5]
} -result {63 6}

test search-6 {nearest code on uneven monotonic tables in at most 8 runs} -body {
    expr {srand(7)}
    set failures {}
    for {set trial 0} {$trial < 200} {incr trial} {
        set table {}
        set frequency [expr {40.0 + 40.0 * rand()}]
        for {set code 0} {$code < 64} {incr code} {
            set frequency [expr {$frequency + 2.0 * rand() * rand()}]
            lappend table $frequency
        }
        lassign [search_table $table] code calls
        if {$code != [nearest $table 70.7] || $calls > 8} {
            lappend failures [list $code [nearest $table 70.7] $calls]
        }
    }
    set failures
} -result {}

# ============================================================================
# Runs on the stand-in
# ============================================================================
# The stand-in gives 70.33 MHz at code 32 and 71.0 MHz at code 33, and its
# OTA1 and OTA2 peaks are 1.0 and 1.1 times 0.222 Ib.
test standin-1 {code, frequencies and peaks of the stand-in} -body {
    lassign [run_tune standin tune_netlist.sp --body [file join $root tests tune_standin.sp]] \
        status output message
    if {$status != 0} {
        return "exit status $status: $message"
    }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            return "badly formed line \"$line\""
        }
        lappend figures $name $value
    }
    set expected [list \
        f_trim_mhz        [standin 33 40e-6] \
        f_low_mhz         [standin 33 20e-6] \
        f_mid_mhz         [standin 33 60e-6] \
        f_high_mhz        [standin 33 80e-6] \
        code              33 \
        untrimmed_err_pct [expr {100 * ([standin 35 40e-6] - 70.7) / 70.7}] \
        ipk_low_ratio     1.0 \
        ipk_low_ratio     1.1 \
        ipk_mid_ratio     1.0 \
        ipk_mid_ratio     1.1 \
        ipk_high_ratio    1.0 \
        ipk_high_ratio    1.1]
    set names    [lmap {name value} $figures {set name}]
    set expected_names [lmap {name value} $expected {set name}]
    if {$names ne $expected_names} {
        return "figures $names, expected $expected_names"
    }
    foreach {name value} $figures {expected_name expected_value} $expected {
        set verdict [within $value $expected_value [expr {abs($expected_value) * 2e-3}]]
        if {$verdict ne "ok"} {
            return "$name: $verdict"
        }
    }
    return ok
} -result ok

test standin-2 {every run went through one ngspice process} -body {
    set log [open [file join $scratch standin tune.log] r]
    set text [read $log]
    close $log
    list [regexp -all {ngspice-\d+ done} $text] [regexp -all {(?n)^# run } $text]
} -result {1 10}

# ============================================================================
# Failures
# ============================================================================
test fail-1 {missing body fails} -body {
    fails_with [run_tune fail1 tune_netlist.sp --body [file join $cases no_such_body.sp]] \
        {*body*no_such_body.sp is not a readable file*}
} -result fails

test fail-2 {an operating point that cannot be solved fails} -body {
    fails_with [run_tune fail2 tune_netlist.sp --body [file join $cases tune_loop_body.sp]] \
        {*ngspice failed during run 1*}
} -result fails

test fail-3 {ngspice ending on a missing include fails} -body {
    fails_with [run_tune fail3 tune_broken_netlist.sp --body [file join $root tests tune_standin.sp]] \
        {*ngspice ended during loading*}
} -result fails

test fail-4 {an output that does not oscillate fails} -body {
    fails_with [run_tune fail4 tune_netlist.sp --body [file join $cases tune_flat_body.sp]] \
        {*out_i in run 1 does not swing*}
} -result fails

test fail-7 {a code far from the target fails} -body {
    # 30 MHz stand-in: code 63 gives 39 MHz at 40 uA
    fails_with [run_tune fail7 tune_netlist.sp --body [file join $cases tune_slow_body.sp]] \
        {*code 63 gives 39 MHz at 4e-05 A, more than 5% from the target of 70.7 MHz*}
} -result fails

test fail-8 {a frequency still drifting in the window fails} -body {
    fails_with [run_tune fail8 tune_netlist.sp --body [file join $cases tune_drift_body.sp]] \
        {*the period of out_i in run 1 is not flat*}
} -result fails

test fail-9 {a peak still growing in the final window fails} -body {
    fails_with [run_tune fail9 tune_netlist.sp --body [file join $cases tune_growing_body.sp]] \
        {*the peak of io1 in run 8 is not flat*}
} -result fails

test fail-10 {a final run without the strap currents fails} -body {
    fails_with [run_tune fail10 tune_netlist.sp --body [file join $cases tune_nostraps_body.sp]] \
        {*ngspice failed during run 8*}
} -result fails

test fail-5 {a missing header variable fails} -body {
    set saved $env(SIGNOFF_HEADER)
    unset env(SIGNOFF_HEADER)
    set status [catch {exec [info nameofexecutable] $tune 2>@1} output]
    set env(SIGNOFF_HEADER) $saved
    list $status [string match *SIGNOFF_HEADER* $output]
} -result {1 1}

test fail-6 {an unknown option fails} -body {
    fails_with [run_tune fail6 tune_netlist.sp --bodies x] {*unknown option --bodies*}
} -result fails

file delete -force $scratch
cleanupTests

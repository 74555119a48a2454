#!/usr/bin/env tclsh
# ============================================================================
# tune.tcl   production trim search in one ngspice process
# ============================================================================
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval tune {
    variable target_mhz   70.7
    variable freq_band    0.01
    variable trim_band    0.05
    variable untrimmed    35
    variable bits         6
    variable ib_search    40e-6
    variable ib_low       20e-6
    variable ib_mid       60e-6
    variable ib_high      80e-6
    variable unit_share   0.222
    variable amp_band     0.1
    variable default_body benches/tune_body.sp
    variable ngspice      ngspice

    # session
    variable channel  {}
    variable log      {}
    variable dir      {}
    variable marker   0
    variable run      0
    variable settings [dict create]
}

# ============================================================================
# Search
# ============================================================================
# Successive approximation leaves the largest code whose frequency is at or
# below the target (or code 0); then the nearer of that code and the next one
# wins. Probe is a command prefix that takes a code and returns a frequency.
# Returns the code and a dict of every frequency measured.
proc tune::search {probe target} {
    variable bits
    set known [dict create]
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set frequency [{*}$probe $trial]
        dict set known $trial $frequency
        if {$frequency <= $target} {
            set code $trial
        }
    }

    # neighbours
    set best {}
    foreach candidate [list $code [expr {$code + 1}]] {
        if {$candidate >= (1 << $bits)} {
            continue
        }
        if {![dict exists $known $candidate]} {
            dict set known $candidate [{*}$probe $candidate]
        }
        set distance [expr {abs([dict get $known $candidate] - $target)}]
        if {$best eq {} || $distance < $best_distance} {
            set best $candidate
            set best_distance $distance
        }
    }
    return [list $best $known]
}

# ============================================================================
# ngspice session
# ============================================================================
proc tune::write_deck {dir header netlist body} {
    set path [file join $dir tune.sp]
    set lines [list \
        "borquad trim search" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$body\"" \
        ".csparam tune_vdd   = {vdd}" \
        ".csparam tune_tstep = {tune_step}" \
        ".csparam tune_tstop = {tune_stop}" \
        ".csparam tune_tfrom = {tune_from}" \
        ".csparam tune_fstop = {tune_final_stop}" \
        ".csparam tune_ffrom = {tune_final_from}" \
        ".end"]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Sends lines and a marker, then collects what ngspice says up to the marker.
# ngspice echoes each command after its prompt, and after an error it may
# print output on the prompt line itself, so prompts are stripped first.
proc tune::command {what lines} {
    variable channel
    variable log
    variable marker

    incr marker
    set tag tune_marker_$marker
    puts $log "# $what"
    if {[catch {
        foreach line $lines {
            puts $channel $line
        }
        puts $channel "echo $tag"
        flush $channel
    }]} {
        error "ngspice ended before $what (see tune.log)"
    }

    set output {}
    while {true} {
        if {[gets $channel line] < 0} {
            set reason ""
            set errors [lsearch -all -inline -regexp $output {(?i)error}]
            if {[llength $errors] > 0} {
                set reason ": [lindex $errors 0]"
            }
            error "ngspice ended during $what$reason (see tune.log)"
        }
        puts $log $line
        set text [string trim [regsub {^\s*ngspice \d+ -> } $line {}]]
        if {$text eq $tag} {
            break
        }
        if {$text in $lines || $text eq "echo $tag"} {
            continue
        }
        lappend output $text
    }
    flush $log

    foreach text $output {
        if {[regexp -nocase {^error|interrupted due to error|aborted|timestep too small} $text]} {
            error "ngspice failed during $what: $text (see tune.log)"
        }
    }
    return $output
}

proc tune::start {run_dir deck} {
    variable ngspice
    variable channel
    variable log
    variable dir
    variable settings

    set dir $run_dir
    set log [open [file join $dir tune.log] w]
    cd $dir
    set channel [open |[list $ngspice -p 2>@1] r+]
    fconfigure $channel -buffering line -translation lf

    command "loading [file tail $deck]" [list \
        "set num_threads=1" \
        "set rndseed=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "source [file tail $deck]"]

    # parameters
    set names {vdd tstep tstop tfrom fstop ffrom}
    set output [command "reading the parameters" \
        [list {echo tune_param $&tune_vdd $&tune_tstep $&tune_tstop $&tune_tfrom $&tune_fstop $&tune_ffrom}]]
    set values {}
    foreach text $output {
        if {[string match "tune_param *" $text]} {
            set values [lrange [regexp -all -inline {\S+} $text] 1 end]
        }
    }
    set settings [dict create]
    foreach name $names value $values {
        if {![measure::is_number $value]} {
            error "cannot read vdd, tune_step, tune_stop, tune_from, tune_final_stop and tune_final_from from the deck"
        }
        dict set settings $name [expr {double($value)}]
    }
    dict with settings {
        if {!($tstep > 0 && $tfrom >= 0 && $tfrom < $tstop && $ffrom >= 0 && $ffrom < $fstop && $vdd > 0)} {
            error "bad parameters: vdd $vdd, tune_step $tstep, tune_stop $tstop, tune_from $tfrom,\
                   tune_final_stop $fstop, tune_final_from $ffrom"
        }
    }

    set runs [open [file join $dir tune_runs.txt] w]
    puts $runs [format "%-4s %-5s %-10s %s" run code ib_a freq_mhz]
    close $runs
}

proc tune::finish {} {
    variable channel
    variable log
    if {$channel ne ""} {
        # ngspice dies of a broken pipe if its farewell is not read
        catch {
            puts $channel quit
            flush $channel
        }
        while {[gets $channel line] >= 0} {
            if {$log ne ""} {
                puts $log $line
            }
        }
        set status [catch {close $channel} message]
        set channel {}
    } else {
        set status 0
    }
    if {$log ne ""} {
        close $log
        set log {}
    }
    if {$status} {
        error "ngspice did not end cleanly: $message"
    }
}

# One transient at a code and Ib. A search run returns the out_i frequency
# in MHz; a final run is longer and returns a dict of the frequency and the
# settled peak currents of OTA1 and OTA2 over 0.222 times the ib pin current.
proc tune::simulate {ib code {final 0}} {
    variable bits
    variable freq_band
    variable amp_band
    variable unit_share
    variable settings
    variable run
    variable dir

    incr run
    set name [format tune_run%02d.dat $run]
    set path [file join $dir $name]
    file delete $path

    set vdd [dict get $settings vdd]
    set stop [dict get $settings [expr {$final ? "fstop" : "tstop"}]]
    set from [dict get $settings [expr {$final ? "ffrom" : "tfrom"}]]
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "alter vcode$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend lines \
        "alter iset dc=[format %g $ib]" \
        "destroy all"
    if {$final} {
        lappend lines {save v(out_i) @r.xdut.rstrap1[i] @r.xdut.rstrap2[i] i(vibmeter)}
    }
    lappend lines "tran [dict get $settings tstep] $stop"
    if {$final} {
        lappend lines \
            {let io1 = @r.xdut.rstrap1[i]} \
            {let io2 = @r.xdut.rstrap2[i]} \
            {let iib = i(vibmeter)} \
            "wrdata $name v(out_i) io1 io2 iib"
        set columns {time v(out_i) io1 io2 iib}
    } else {
        lappend lines "wrdata $name v(out_i)"
        set columns {time v(out_i)}
    }
    command "run $run (code $code, Ib [format %g $ib] A)" $lines

    # A transient that stopped early leaves a short record.
    set data  [measure::load $path $columns]
    set times [dict get $data time]
    set end   [lindex $times end]
    if {$end < $stop - 0.5 * [dict get $settings tstep]} {
        error "run $run stopped at $end s before $stop s"
    }
    set period [measure::flat_period $times [dict get $data v(out_i)] $from $end $freq_band "out_i in run $run"]
    set frequency [expr {1e-6 / $period}]

    set runs [open [file join $dir tune_runs.txt] a]
    puts $runs [format "%-4d %-5d %-10g %.6f" $run $code $ib $frequency]
    close $runs
    if {!$final} {
        return $frequency
    }

    # settled peaks
    set pin [expr {abs([measure::mean $times [dict get $data iib] $from $end])}]
    if {$pin <= 0} {
        error "no current into ib in run $run"
    }
    set ratios {}
    foreach column {io1 io2} {
        set what "$column in run $run"
        set cycles [measure::signal_cycles $times [dict get $data $column] $from $end $what]
        set peak [measure::flat_peak $cycles $from $end $amp_band $what]
        lappend ratios [expr {$peak / ($unit_share * $pin)}]
    }
    return [dict create frequency $frequency ratios $ratios]
}

proc tune::frequency {ib code} {
    return [simulate $ib $code]
}

# ============================================================================
# Main
# ============================================================================
proc tune::input {variable} {
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
        error "$variable is not set"
    }
    return $::env($variable)
}

proc tune::readable {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path is not a readable file"
    }
    return [file normalize $path]
}

proc tune::main {arguments} {
    variable default_body
    variable target_mhz
    variable trim_band
    variable untrimmed
    variable ib_search
    variable ib_low
    variable ib_mid
    variable ib_high

    # options
    set body $default_body
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --body {
                if {[llength $arguments] == 0} {
                    error "--body needs a file"
                }
                set arguments [lassign $arguments body]
            }
            default {
                error "unknown option $option (usage: tune.tcl ?--body FILE?)"
            }
        }
    }

    # inputs
    set header  [readable [input SIGNOFF_HEADER] header]
    set netlist [readable [input SIGNOFF_NETLIST] netlist]
    set body    [readable $body body]
    set run_dir [file normalize [input SIGNOFF_DIR]]
    if {![file isdirectory $run_dir]} {
        error "SIGNOFF_DIR $run_dir is not a folder"
    }

    set deck [write_deck $run_dir $header $netlist $body]
    try {
        start $run_dir $deck
        lassign [search [list tune::frequency $ib_search] $target_mhz] code known
        if {[dict exists $known $untrimmed]} {
            set f_untrimmed [dict get $known $untrimmed]
        } else {
            set f_untrimmed [frequency $ib_search $untrimmed]
        }
        set f_trim [dict get $known $code]
        if {abs($f_trim - $target_mhz) > $trim_band * $target_mhz} {
            error [format "code %d gives %.4g MHz at %g A, more than %g%% from the target of %g MHz" \
                       $code $f_trim $ib_search [expr {100 * $trim_band}] $target_mhz]
        }
        set low  [simulate $ib_low $code 1]
        set mid  [simulate $ib_mid $code 1]
        set high [simulate $ib_high $code 1]
    } on error {message options} {
        catch finish
        return -options $options $message
    }
    finish

    set figures [list \
        f_trim_mhz        $f_trim \
        f_low_mhz         [dict get $low frequency] \
        f_mid_mhz         [dict get $mid frequency] \
        f_high_mhz        [dict get $high frequency] \
        code              $code \
        untrimmed_err_pct [expr {100.0 * ($f_untrimmed - $target_mhz) / $target_mhz}]]
    foreach name {ipk_low_ratio ipk_mid_ratio ipk_high_ratio} result [list $low $mid $high] {
        foreach ratio [dict get $result ratios] {
            lappend figures $name $ratio
        }
    }
    return $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    measure::main tune {
        measure::report [tune::main $::argv]
    }
}

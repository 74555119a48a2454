#!/usr/bin/env tclsh
# ============================================================================
# power_post.tcl   frequency and settling of the power run
# ============================================================================
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval power {
    variable window     0.5e-6
    variable target_mhz 100.0
    variable amp_band   0.1
    variable freq_band  0.05
}

# The power figure counts only at 100 MHz and with a settled amplitude.
proc power::figures {dir} {
    variable window
    variable target_mhz
    variable amp_band
    variable freq_band

    set data  [measure::load [file join $dir power.dat] {time outi}]
    set times [dict get $data time]
    set end   [lindex $times end]
    set from  [expr {$end - $window}]
    set outi  [dict get $data outi]

    set cycles [measure::signal_cycles $times $outi $from $end outi]
    measure::flat_peak $cycles $from $end $amp_band outi
    set frequency [expr {1e-6 / [measure::period $times $outi $from $end outi]}]
    if {abs($frequency - $target_mhz) > $freq_band * $target_mhz} {
        error [format "power.dat: %.4g MHz, more than %g%% from its target of %g MHz" \
                   $frequency [expr {100 * $freq_band}] $target_mhz]
    }
    return [list freq_mhz $frequency]
}

measure::main power_post {
    measure::report [power::figures [measure::run_dir]]
}

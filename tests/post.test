# ============================================================================
# post.test   post scripts on synthetic bench records
# ============================================================================
package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set benches [file join $root benches]
set tmp     [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp borquad-post-[pid]]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1.0)}]

# ============================================================================
# Helpers
# ============================================================================
proc within {value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        return "$value is not within $tolerance of $expected"
    }
    return ok
}

# A fresh run folder holding the given files from tests/cases.
proc run_dir {name args} {
    global scratch cases
    set dir [file join $scratch $name]
    file delete -force $dir
    file mkdir $dir
    foreach {source target} $args {
        file copy [file join $cases $source] [file join $dir $target]
    }
    return $dir
}

# Runs a post script; returns its exit status, stdout and stderr.
proc run_post {script dir args} {
    global benches env
    set env(SIGNOFF_DIR) $dir
    set errors [file join $dir stderr.txt]
    set status [catch {
        exec [info nameofexecutable] [file join $benches $script] {*}$args 2>$errors
    } output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
            set output [string map [list "child process exited abnormally" ""] $output]
        } else {
            set status "$code $output"
            set output ""
        }
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [list $status [string trim $output] $message]
}

# Checks the figures against {name expected tolerance ...} in order.
proc figures_match {result expected} {
    lassign $result status output message
    if {$status != 0} {
        return "exit status $status: $message"
    }
    set lines [split $output \n]
    if {[llength $lines] != [llength $expected] / 3} {
        return "[llength $lines] figures, expected [expr {[llength $expected] / 3}]:\n$output"
    }
    foreach line $lines {name value tolerance} $expected {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> printed number]} {
            return "badly formed line \"$line\""
        }
        if {$printed ne $name} {
            return "figure $printed where $name was expected"
        }
        set verdict [within $number $value $tolerance]
        if {$verdict ne "ok"} {
            return "$name: $verdict"
        }
    }
    return ok
}

# A failed run exits non-zero, prints no figure and says why on stderr.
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

# Writes a wrdata-style file; row is a command prefix that takes a time and
# returns the values of the named columns.
proc write_record {path names stop step row} {
    set channel [open $path w]
    puts $channel " [join [lmap name [list time {*}$names] {format %-15s $name}] { }]"
    set time 0.0
    set index 0
    while {true} {
        if {$time > $stop - 0.5 * $step} {
            set time $stop
        }
        set values [list $time {*}[{*}$row $time]]
        puts $channel " [join [lmap value $values {format %15.8e $value}] { }]"
        if {$time == $stop} {
            break
        }
        set time [expr {$time + (($index % 2) ? 1.25 : 0.75) * $step}]
        incr index
    }
    close $channel
}

proc ramp {time start stop} {
    expr {$time <= $start ? 0.0 : $time >= $stop ? 1.0 : ($time - $start) / ($stop - $start)}
}

# ============================================================================
# wake_post
# ============================================================================
# en rises at 1.0 us and ready at 2.01 us. One output current reaches 1.0
# unit (0.222 Ib) on a ramp of 1.0 us, the other 0.95 unit on a ramp of
# 1.45 us. v1 starts 0.4 V off vref and its frequency falls to 50 MHz along
# 0.1*(1 - x/1us)^2. q leads i by 80 degrees, or lags it by 90 degrees (i
# and q swapped). The "decaying" current falls from 1.9 units towards 1.0
# with a time constant of 1.33 us and is 1.15 units at the end.
set wake_columns {iib outq outi vref v1 icn2 icp2 icn1 icp1 io2 io1 ready en}

proc wake_row {variant ready time} {
    global pi
    set unit [expr {0.222 * 40e-6}]
    set on   [expr {$time >= 1e-6}]
    set x    [expr {($time - 1e-6) / 1e-6}]
    set angle [expr {2 * $pi * 50e6 * $time}]
    set slow [expr {$unit * 0.95 * [ramp $x 0 1.45]}]
    set fast [expr {$unit * [ramp $x 0 1.0]}]
    set carrier [expr {sin($angle)}]

    # frequency settling of v1
    set settled_x [expr {min(max($x, 0.0), 1.0)}]
    set cycles [expr {50e6 * 1e-6 * ($x + 0.1 * (1 - pow(1 - $settled_x, 3)) / 3.0)}]
    set v1 [expr {$on ? 0.9 + 0.25 * sin(2 * $pi * $cycles) : 1.3}]

    switch -- $variant {
        io1_first {set io1 $fast; set io2 $slow; set lag -80}
        io2_first {set io1 $slow; set io2 $fast; set lag 90}
        decaying  {
            set io1 [expr {$on * $unit * (1.0 + 0.9 * exp(-$x / 1.33))}]
            set io2 $fast
            set lag -90
        }
    }
    set q_angle [expr {$angle - $lag * $pi / 180.0}]
    return [list \
        -40e-6 \
        [expr {0.7 + 0.2 * sin($q_angle)}] \
        [expr {0.9 + 0.3 * sin($angle)}] \
        0.9 \
        $v1 \
        [expr {$on * $unit * 0.90 * $carrier}] \
        [expr {-3e-6 + $on * $unit * 1.05 * $carrier}] \
        [expr {$on * $unit * 0.98 * $carrier}] \
        [expr {5e-6 + $on * $unit * 1.02 * $carrier}] \
        [expr {$io2 * $carrier}] \
        [expr {2e-6 + $io1 * $carrier}] \
        [expr {1.8 * [ramp $time [expr {$ready - 50e-9}] [expr {$ready + 50e-9}]]}] \
        [expr {1.8 * [ramp $time 0.95e-6 1.05e-6]}]]
}

proc wake_record {name variant {stop 3.6e-6} {ready 2.01e-6}} {
    global wake_columns
    set dir [run_dir $name]
    write_record [file join $dir wake.dat] $wake_columns $stop 0.2e-9 [list wake_row $variant $ready]
    return $dir
}

set wake_common {
    ready_us        1.01    0.001
    ready_ratio     0.8505  0.003
}
set wake_tail {
    copy_ratio      1.02    0.003
    copy_ratio      0.98    0.003
    copy_ratio      1.05    0.003
    copy_ratio      0.90    0.003
    t_amp_us        1.30    0.005
    t_freq_us       0.69    0.02
    freq_mhz        50.0    0.02
}

test wake-1 {figures with io1 settling first} -body {
    figures_match [run_post wake_post.tcl [wake_record wake1 io1_first]] [concat $wake_common {
        ipk_ratio 1.00 0.003
        ipk_ratio 0.95 0.003
    } $wake_tail {
        quad_deg        10.0    0.1
        v1_dev_mv       250.0   0.5
        ready_margin_us -0.29   0.005
        out_dc_v        0.90    0.005
    }]
} -result ok

test wake-2 {figures with io2 settling first and i and q swapped} -body {
    figures_match [run_post wake_post.tcl [wake_record wake2 io2_first]] [concat $wake_common {
        ipk_ratio 0.95 0.003
        ipk_ratio 1.00 0.003
    } $wake_tail {
        quad_deg        180.0   0.1
        v1_dev_mv       250.0   0.5
        ready_margin_us -0.29   0.005
        out_dc_v        0.90    0.005
    }]
} -result ok

test wake-3 {missing wake.dat fails} -body {
    fails_with [run_post wake_post.tcl [run_dir wake3]] {*wake.dat*no such file*}
} -result fails

test wake-4 {missing column fails} -body {
    fails_with [run_post wake_post.tcl [run_dir wake4 wake_no_vref.dat wake.dat]] {*missing column vref*}
} -result fails

test wake-5 {a non-number in a row fails} -body {
    fails_with [run_post wake_post.tcl [run_dir wake5 wake_garbled.dat wake.dat]] {*not a number*}
} -result fails

test wake-6 {too few cycles after ready fails} -body {
    # a record ending 60 ns after ready holds two whole cycles after it
    fails_with [run_post wake_post.tcl [wake_record wake6 io1_first 3.6e-6 3.54e-6]] \
        {*too few cycles of io1 after ready*}
} -result fails

test wake-8 {a peak current still decaying with 1.33 us fails} -body {
    fails_with [run_post wake_post.tcl [wake_record wake8 decaying]] {*peak of io1 is not flat*}
} -result fails

test wake-9 {a record too short for the final window fails} -body {
    fails_with [run_post wake_post.tcl [wake_record wake9 io1_first 1.9e-6 1.5e-6]] \
        {*record ends less than 1.0 us after en rises*}
} -result fails

test wake-7 {SIGNOFF_DIR not set fails} -body {
    set saved $env(SIGNOFF_DIR)
    unset env(SIGNOFF_DIR)
    set status [catch {exec [info nameofexecutable] [file join $benches wake_post.tcl] 2>@1} output]
    set env(SIGNOFF_DIR) $saved
    list $status [string match *SIGNOFF_DIR* $output]
} -result {1 1}

# ============================================================================
# quad_post
# ============================================================================
proc quad_row {frequency lag decay time} {
    global pi
    set angle [expr {2 * $pi * $frequency * $time}]
    set envelope [expr {1.0 + $decay * exp(-$time / 1.33e-6)}]
    return [list \
        [expr {0.9 + 0.3 * $envelope * sin($angle)}] \
        [expr {0.6 + 0.25 * $envelope * sin($angle - $lag * $pi / 180.0)}]]
}

# q lags i by lag in quad50.dat, whose datasheet order (q leading) is a
# negative lag; quad100.dat names its columns the other way round, so there
# a positive lag is the datasheet order.
proc quad_records {name lag50 lag100 {stop 1.2e-6} {f50 50e6} {decay 0.0}} {
    set dir [run_dir $name]
    write_record [file join $dir quad50.dat]  {outi outq} $stop 0.2e-9 [list quad_row $f50 $lag50 $decay]
    write_record [file join $dir quad100.dat] {outq outi} $stop 0.1e-9 [list quad_row 100e6 $lag100 $decay]
    return $dir
}

test quad-1 {errors and frequencies at 50 and 100 MHz} -body {
    figures_match [run_post quad_post.tcl [quad_records quad1 -80 93]] {
        err50_deg  10.0  0.05
        err100_deg 3.0   0.05
        f50_mhz    50.0  0.01
        f100_mhz   100.0 0.01
    }
} -result ok

test quad-2 {leads and lags the other way round} -body {
    figures_match [run_post quad_post.tcl [quad_records quad2 -91.5 84]] {
        err50_deg  1.5   0.05
        err100_deg 6.0   0.05
        f50_mhz    50.0  0.01
        f100_mhz   100.0 0.01
    }
} -result ok

test quad-3 {a record shorter than 1 us fails} -body {
    fails_with [run_post quad_post.tcl [quad_records quad3 -90 90 0.8e-6]] {*record is 0.8 us*}
} -result fails

test quad-4 {missing quad100.dat fails} -body {
    set dir [quad_records quad4 -90 90]
    file delete [file join $dir quad100.dat]
    fails_with [run_post quad_post.tcl $dir] {*quad100.dat*no such file*}
} -result fails

test quad-6 {i and q swapped read 180 degrees} -body {
    figures_match [run_post quad_post.tcl [quad_records quad6 90 90]] {
        err50_deg  180.0 0.05
        err100_deg 0.0   0.05
        f50_mhz    50.0  0.01
        f100_mhz   100.0 0.01
    }
} -result ok

test quad-7 {a 60 MHz record at the 50 MHz point fails} -body {
    fails_with [run_post quad_post.tcl [quad_records quad7 -90 90 1.2e-6 60e6]] \
        {*quad50.dat: 60 MHz, more than 5% from its target of 50 MHz*}
} -result fails

test quad-8 {an amplitude still decaying fails} -body {
    fails_with [run_post quad_post.tcl [quad_records quad8 -90 90 1.2e-6 50e6 4.0]] \
        {*peak of outi in quad50.dat is not flat*}
} -result fails

test quad-5 {missing column fails} -body {
    set dir [quad_records quad5 -90 90]
    file copy -force [file join $cases quad_no_outq.dat] [file join $dir quad50.dat]
    fails_with [run_post quad_post.tcl $dir] {*missing column outq*}
} -result fails

# ============================================================================
# step_post
# ============================================================================
# Ib steps from 20 uA to 40 uA at 0.8 us. Each output current goes from 5 uA
# up to its peak in 0.2 us, holds it for 0.06 us, then falls to 10 uA at its
# own slope: io "sharp" peaks at 14 uA (80%) and falls at 10 uA/us, back
# inside 11 uA at 0.56 us; io "slow" peaks at 12.5 uA (50%) and falls at
# 3 uA/us, inside at 0.76 us. A "tail" current falls from 19 uA towards
# 10 uA with a time constant of 1.33 us; a "drifting" one rises by 30%
# during the 0.8 us before the step.
proc envelope {shape x} {
    set us [expr {$x * 1e6}]
    switch -- $shape {
        tail {
            return [expr {$us <= 0 ? 5e-6 : 10e-6 * (1.0 + 0.9 * exp(-$us / 1.33))}]
        }
        drifting {
            return [expr {$us <= 0 ? 5e-6 * (1.0 + 0.3 * ($us + 0.8) / 0.8) : 10e-6}]
        }
    }
    switch -- $shape {
        sharp {set peak 14e-6;   set slope 10e-6}
        slow  {set peak 12.5e-6; set slope 3e-6}
    }
    set x [expr {$x * 1e6}]
    if {$x <= 0} {
        return 5e-6
    }
    if {$x <= 0.2} {
        return [expr {5e-6 + ($peak - 5e-6) * $x / 0.2}]
    }
    if {$x <= 0.26} {
        return $peak
    }
    return [expr {max(10e-6, $peak - $slope * ($x - 0.26))}]
}

proc step_row {io1_shape io2_shape step start time} {
    global pi
    set carrier [expr {sin(2 * $pi * 50e6 * $time)}]
    set x [expr {$time - $step}]
    set live [expr {$time >= $start}]
    return [list \
        [expr {$live * [envelope $io2_shape $x] * $carrier}] \
        [expr {-20e-6 - 20e-6 * [ramp $time [expr {$step - 10e-9}] [expr {$step + 10e-9}]]}] \
        [expr {1e-6 + $live * [envelope $io1_shape $x] * $carrier}]]
}

proc step_record {name io1_shape io2_shape {step 0.8e-6} {start 0} {stop 3.2e-6}} {
    set dir [run_dir $name]
    write_record [file join $dir step.dat] {io2 iib io1} $stop 0.1e-9 \
        [list step_row $io1_shape $io2_shape $step $start]
    return $dir
}

# The same record with the pin current of a bias enabled from power-down:
# zero for 10 ns, then 80 uA for 20 ns from 0.1 us, then 20 uA until the step.
proc enabled_step_row {io1_shape io2_shape step start time} {
    set row [step_row $io1_shape $io2_shape $step $start $time]
    if {$time < 10e-9} {
        lset row 1 0.0
    } elseif {$time >= 0.1e-6 && $time < 0.12e-6} {
        lset row 1 -80e-6
    }
    return $row
}

proc enabled_step_record {name io1_shape io2_shape} {
    set dir [run_dir $name]
    write_record [file join $dir step.dat] {io2 iib io1} 3.2e-6 0.1e-9 \
        [list enabled_step_row $io1_shape $io2_shape 0.8e-6 0]
    return $dir
}

test step-1 {worst of io1 sharp and io2 slow} -body {
    figures_match [run_post step_post.tcl [step_record step1 sharp slow]] {
        settle_us     0.76 0.005
        overshoot_pct 80.0 0.5
    }
} -result ok

test step-2 {worst of io1 slow and io2 sharp} -body {
    figures_match [run_post step_post.tcl [step_record step2 slow sharp]] {
        settle_us     0.76 0.005
        overshoot_pct 80.0 0.5
    }
} -result ok

test step-3 {both slow} -body {
    figures_match [run_post step_post.tcl [step_record step3 slow slow]] {
        settle_us     0.76 0.005
        overshoot_pct 50.0 0.5
    }
} -result ok

test step-9 {a pin current spike at the bias enable is not taken for the step} -body {
    figures_match [run_post step_post.tcl [enabled_step_record step9 sharp slow]] {
        settle_us     0.76 0.005
        overshoot_pct 80.0 0.5
    }
} -result ok

test step-4 {too few cycles before the step fails} -body {
    fails_with [run_post step_post.tcl [step_record step4 slow sharp 0.8e-6 0.6e-6]] \
        {*too few cycles of io1 before the step*}
} -result fails

test step-7 {a 1.33 us tail after the step fails} -body {
    fails_with [run_post step_post.tcl [step_record step7 sharp tail]] {*peak of io2 is not flat*}
} -result fails

test step-8 {a state still drifting before the step fails} -body {
    fails_with [run_post step_post.tcl [step_record step8 drifting sharp]] \
        {*peak of io1 before the step is not flat*}
} -result fails

test step-5 {missing column fails} -body {
    fails_with [run_post step_post.tcl [run_dir step5 step_no_iib.dat step.dat]] {*missing column iib*}
} -result fails

test step-6 {missing step.dat fails} -body {
    fails_with [run_post step_post.tcl [run_dir step6]] {*step.dat*no such file*}
} -result fails

# ============================================================================
# power_post
# ============================================================================
proc power_record {name frequency {decay 0.0}} {
    set dir [run_dir $name]
    write_record [file join $dir power.dat] {outi} 1e-6 0.1e-9 \
        [list apply {{frequency decay time} {
            list [expr {0.35 + 0.02 * (1.0 + $decay * exp(-$time / 1.33e-6)) \
                        * sin(2 * acos(-1) * $frequency * $time)}]
        }} $frequency $decay]
    return $dir
}

test power-1 {frequency of a settled 100 MHz record} -body {
    figures_match [run_post power_post.tcl [power_record power1 101e6]] {
        freq_mhz 101.0 0.01
    }
} -result ok

test power-2 {a 60 MHz record fails} -body {
    fails_with [run_post power_post.tcl [power_record power2 60e6]] \
        {*60 MHz, more than 5% from its target of 100 MHz*}
} -result fails

test power-3 {an amplitude still decaying fails} -body {
    fails_with [run_post power_post.tcl [power_record power3 100e6 2.0]] {*peak of outi is not flat*}
} -result fails

test power-4 {missing power.dat fails} -body {
    fails_with [run_post power_post.tcl [run_dir power4]] {*power.dat*no such file*}
} -result fails

# ============================================================================
# startup_post
# ============================================================================
# en rises at 0.1 us. vref rises to 1.0 V with tau = 50 ns (within 1% at
# 230 ns), vcn to 0.9 V with 20 ns, vcp falls from 1.8 V to 0.4 V with 30 ns
# and vtail rises to 0.7 V with tau (default 40 ns, 184 ns to 1%). Charge
# steps at 1.0, 1.15 and 1.3 us kick each net by 20 mV, then it rings as
# 20 mV * ring^y * cos(pi * y) with y in 20 ns, whose deepest undershoot is
# 32.2% of the kick for ring 0.3 and 60.8% for ring 0.6 (the first sample
# falls up to 0.5 ns after the kick, which adds up to 1%).
proc startup_row {tau ring time} {
    set x [expr {max(0.0, $time - 0.1e-6)}]
    set values [list \
        [expr {1.8 * [ramp $time 0.099e-6 0.101e-6]}] \
        [expr {1.8 * [ramp $time 1.0e-6 1.0005e-6]}] \
        [expr {1.8 * [ramp $time 1.15e-6 1.1505e-6]}] \
        [expr {1.8 * [ramp $time 1.3e-6 1.3005e-6]}]]
    foreach {final start tau_net kick} [list 1.0 0.0 50e-9 1.0e-6 0.9 0.0 20e-9 1.15e-6 \
                                            0.4 1.8 30e-9 1.3e-6 0.7 0.0 $tau {}] {
        set value [expr {$final + ($start - $final) * exp(-$x / $tau_net)}]
        if {$kick ne "" && $time > $kick} {
            # half-period of 20 ns; the envelope falls by ring each half-period
            set y [expr {($time - $kick) / 20e-9}]
            set value [expr {$value + 0.02 * pow($ring, $y) * cos(acos(-1) * $y)}]
        }
        lappend values $value
    }
    return $values
}

proc startup_record {name {tau 40e-9} {ring 0.3}} {
    set dir [run_dir $name]
    write_record [file join $dir startup.dat] {en stepref stepcn stepcp vref vcn vcp vtail} 1.5e-6 0.5e-9 \
        [list startup_row $tau $ring]
    return $dir
}

test startup-1 {settling from the slowest net, ringing from the damped kicks} -body {
    figures_match [run_post startup_post.tcl [startup_record startup1]] {
        settle_us   0.2303 0.002
        ringing_pct 32.2   1.0
        vref_v      1.0    0.001
        vcn_v       0.9    0.001
        vcp_v       0.4    0.001
        vtail_v     0.7    0.001
    }
} -result ok

test startup-2 {a slower vtail sets the settling, a weaker damping the ringing} -body {
    figures_match [run_post startup_post.tcl [startup_record startup2 80e-9 0.6]] {
        settle_us   0.3684 0.002
        ringing_pct 60.8   1.0
        vref_v      1.0    0.001
        vcn_v       0.9    0.001
        vcp_v       0.4    0.001
        vtail_v     0.7    0.001
    }
} -result ok

test startup-3 {a net still moving before the charge steps fails} -body {
    fails_with [run_post startup_post.tcl [startup_record startup3 400e-9]] \
        {*vtail before the charge steps is not flat*}
} -result fails

test startup-4 {missing column fails} -body {
    set dir [run_dir startup4]
    write_record [file join $dir startup.dat] {en stepref stepcn vref vcn vcp vtail} 1.5e-6 0.5e-9 \
        [list apply {{time} {lreplace [startup_row 40e-9 0.3 $time] 3 3}}]
    fails_with [run_post startup_post.tcl $dir] {*missing column stepcp*}
} -result fails

# ============================================================================
# dac_post
# ============================================================================
# Steps of 1.2% with one of 1.9% and one of 0.3%.
proc dac_table {large small} {
    set gm 1e-4
    set table [list 0 $gm]
    for {set code 0} {$code < 63} {incr code} {
        set step [expr {$code == $large ? 0.019 : $code == $small ? 0.003 : 0.012}]
        set gm [expr {$gm * (1 + $step)}]
        lappend table [expr {$code + 1}] $gm
    }
    return $table
}

# Rows go out in falling code order with gm first.
proc dac_record {name table} {
    set dir [run_dir $name]
    set rows {}
    foreach {code gm} $table {
        set rows [linsert $rows 0 [format " %15.8e %15.8e" $gm $code]]
    }
    set channel [open [file join $dir dac.dat] w]
    puts $channel " gm              code"
    puts $channel [join $rows \n]
    close $channel
    return $dir
}

proc dac_spans {table untrimmed} {
    array set gm $table
    list [expr {100 * ($gm(63) / $gm($untrimmed) - 1)}] [expr {100 * (1 - $gm(0) / $gm($untrimmed))}]
}

test dac-1 {spans and steps at the untrimmed code} -body {
    set table [dac_table 20 40]
    lassign [dac_spans $table 35] up down
    figures_match [run_post dac_post.tcl [dac_record dac1 $table]] [list \
        span_up_pct   $up  1e-4 \
        span_down_pct $down 1e-4 \
        step_max_pct  1.9  1e-4 \
        step_min_pct  0.3  1e-4]
} -result ok

test dac-2 {largest and smallest steps the other way round} -body {
    set table [dac_table 50 3]
    lassign [dac_spans $table 35] up down
    figures_match [run_post dac_post.tcl [dac_record dac2 $table]] [list \
        span_up_pct   $up  1e-4 \
        span_down_pct $down 1e-4 \
        step_max_pct  1.9  1e-4 \
        step_min_pct  0.3  1e-4]
} -result ok

test dac-3 {the untrimmed code is an option} -body {
    set table [dac_table 20 40]
    lassign [dac_spans $table 20] up down
    figures_match [run_post dac_post.tcl [dac_record dac3 $table] --untrimmed 20] [list \
        span_up_pct   $up  1e-4 \
        span_down_pct $down 1e-4 \
        step_max_pct  1.9  1e-4 \
        step_min_pct  0.3  1e-4]
} -result ok

test dac-4 {known spans} -body {
    # gm rises by 1% a code: 1.01^28 - 1 up and 1 - 1.01^-35 down
    set table {}
    for {set code 0} {$code < 64} {incr code} {
        lappend table $code [expr {2e-4 * pow(1.01, $code)}]
    }
    figures_match [run_post dac_post.tcl [dac_record dac4 $table]] {
        span_up_pct   32.1291 0.001
        span_down_pct 29.4086 0.001
        step_max_pct  1.0     1e-6
        step_min_pct  1.0     1e-6
    }
} -result ok

test dac-5 {a missing code fails} -body {
    set dir [dac_record dac5 [lrange [dac_table 20 40] 0 end-2]]
    fails_with [run_post dac_post.tcl $dir] {*63 rows, expected 64*}
} -result fails

test dac-6 {a repeated code fails} -body {
    set table [dac_table 20 40]
    lset table 20 9
    fails_with [run_post dac_post.tcl [dac_record dac6 $table]] {*code 9 appears twice*}
} -result fails

test dac-7 {a code that is not whole fails} -body {
    set table [dac_table 20 40]
    lset table 20 10.5
    fails_with [run_post dac_post.tcl [dac_record dac7 $table]] {*code 10.5 is not a whole number*}
} -result fails

test dac-8 {gm that is not positive fails} -body {
    set table [dac_table 20 40]
    lset table 21 0
    fails_with [run_post dac_post.tcl [dac_record dac8 $table]] {*gm at code 10 is 0*}
} -result fails

test dac-9 {a non-number fails} -body {
    fails_with [run_post dac_post.tcl [run_dir dac9 dac_garbled.dat dac.dat]] {*line 4*not a number*}
} -result fails

test dac-10 {a bad option fails} -body {
    set dir [dac_record dac10 [dac_table 20 40]]
    list [fails_with [run_post dac_post.tcl $dir --untrimmed 64] {*--untrimmed takes a code*}] \
         [fails_with [run_post dac_post.tcl $dir --trim 3] {*unknown option --trim*}]
} -result {fails fails}

# ============================================================================
# hold_post
# ============================================================================
# vref sits at 1.0 V. v1 settles at vref + 2 mV and v2 at vref - 18 mV, so
# v2 - v1 is -20 mV; the "settling" record still moves by 3 mV in the
# last 0.4 us, and the "swapped" one has v1 and v2 exchanged.
proc hold_row {variant time} {
    set approach [expr {exp(-$time / 0.05e-6)}]
    set v1 [expr {1.002 + 0.2 * $approach}]
    set v2 [expr {0.982 + 0.1 * $approach}]
    switch -- $variant {
        settling {set v2 [expr {$v2 - 0.0075 * $time / 1e-6}]}
        swapped  {lassign [list $v1 $v2] v2 v1}
    }
    return [list $v1 $v2 1.0]
}

proc hold_record {name variant {stop 1.2e-6}} {
    set dir [run_dir $name]
    write_record [file join $dir hold.dat] {vref v2 v1} $stop 1e-9 [list hold_swap $variant]
    return $dir
}

# write_record takes the columns in the order given, so the row is turned
# to {vref v2 v1}
proc hold_swap {variant time} {
    lassign [hold_row $variant $time] v1 v2 vref
    return [list $vref $v2 $v1]
}

test hold-1 {offset and clamp of a settled record} -body {
    figures_match [run_post hold_post.tcl [hold_record hold1 settled]] {
        hold_mv  -20.0 0.05
        clamp_mv   2.0 0.05
    }
} -result ok

test hold-2 {v1 and v2 swapped change the sign} -body {
    figures_match [run_post hold_post.tcl [hold_record hold2 swapped]] {
        hold_mv   20.0 0.05
        clamp_mv -18.0 0.05
    }
} -result ok

test hold-3 {an offset still moving fails} -body {
    fails_with [run_post hold_post.tcl [hold_record hold3 settling]] {*hold offset is not flat*}
} -result fails

test hold-4 {a record shorter than the window fails} -body {
    fails_with [run_post hold_post.tcl [hold_record hold4 settled 0.3e-6]] {*shorter than the final window*}
} -result fails

test hold-5 {a missing file fails} -body {
    fails_with [run_post hold_post.tcl [run_dir hold5]] {*hold.dat*no such file*}
} -result fails

test hold-6 {a missing column fails} -body {
    fails_with [run_post hold_post.tcl [run_dir hold6 wake_no_vref.dat hold.dat]] {*missing column*}
} -result fails

file delete -force $scratch
cleanupTests

# ============================================================================
# corners.tcl   worst setup and hold slack at each corner
# ============================================================================
# A corner without a timed path is written as unconstrained, not as the
# timer's infinite slack, so that no reader takes it for a pass.
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set rule   [string repeat = 74]

set handle [open $report w]
puts $handle $rule
puts $handle "finish worst slack by corner"
puts $handle [string repeat - 74]
foreach corner $::env(CORNERS) {
    puts $handle "Corner: $corner"
    foreach check {max min} {
        set slack [sta::worst_slack -corner $corner -$check]
        if {abs($slack) < 1e20} {
            set slack [format %.4f $slack]
        } else {
            set slack unconstrained
        }
        puts $handle "worst slack $check $slack"
    }
}
close $handle

# ------------------------------------------------------------------------------
# test_flow.tcl  slack and violation figures of the sequencer flow
# ------------------------------------------------------------------------------

source [file join $root scripts flow_phase_seq.tcl]

# The slow and fast reports and route_drc.rpt were written by the flow and
# its detailed router, the route logs are cut from theirs, and the other
# cases are edited copies.
set flow_cases [file join $cases flow]

proc flow_case {name} {
    global flow_cases
    return [file join $flow_cases $name]
}

# ------------------------------------------------------------------------------
# slack reports
# ------------------------------------------------------------------------------
check flow_slacks_slow_setup {flow::path_slacks [flow_case slow.setup.rpt]} {31.553 9.356 17.846}
check flow_slacks_fast_hold {flow::path_slacks [flow_case fast.hold.rpt]} {0.113 0.114}
check flow_worst_slow_setup {flow::worst_slack [list [flow_case slow.setup.rpt]]} 9.356
check flow_worst_violated {flow::worst_slack [list [flow_case violated.setup.rpt]]} -0.821

# the slow corner sets setup and the fast one hold, in either order
check flow_setup_slow_fast {flow::worst_slack [list [flow_case slow.setup.rpt] [flow_case fast.setup.rpt]]} 9.356
check flow_setup_fast_slow {flow::worst_slack [list [flow_case fast.setup.rpt] [flow_case slow.setup.rpt]]} 9.356
check flow_hold_slow_fast {flow::worst_slack [list [flow_case slow.hold.rpt] [flow_case fast.hold.rpt]]} 0.113
check flow_hold_fast_slow {flow::worst_slack [list [flow_case fast.hold.rpt] [flow_case slow.hold.rpt]]} 0.113
check flow_violated_fast {flow::worst_slack [list [flow_case fast.setup.rpt] [flow_case violated.setup.rpt]]} -0.821

check_error flow_slack_missing {flow::worst_slack [list [flow_case slow.setup.rpt] [flow_case absent.rpt]]} "*no timing report*"
check_error flow_slack_empty {flow::path_slacks [flow_case empty.setup.rpt]} "*no path*"
check_error flow_slack_no_paths {flow::path_slacks [flow_case no_paths.setup.rpt]} "*no path*"
check_error flow_slack_garbled {flow::path_slacks [flow_case garbled.setup.rpt]} "*not a number*"
check_error flow_slack_nan {flow::path_slacks [flow_case nan.setup.rpt]} "*not a number*"
check_error flow_slack_truncated {flow::path_slacks [flow_case truncated.setup.rpt]} "*2 paths but 1 slacks*"
check_error flow_slack_mistagged {flow::path_slacks [flow_case mistagged.setup.rpt]} "*marked MET*"
check_error flow_slack_no_reports {flow::worst_slack {}} "*no timing reports*"

# ------------------------------------------------------------------------------
# routing reports
# ------------------------------------------------------------------------------
check flow_drc_dirty {flow::drc_count [flow_case route_drc.rpt] [flow_case route_dirty.log]} 1
check flow_drc_clean {flow::drc_count [flow_case route_clean_drc.rpt] [flow_case route_clean.log]} 0
check flow_antenna_last {flow::antenna_count [flow_case route_dirty.log]} 1
check flow_antenna_clean {flow::antenna_count [flow_case route_clean.log]} 0

check_error flow_drc_mismatch {flow::drc_count [flow_case route_drc.rpt] [flow_case route_mismatch.log]} "*counts 2 violations but*holds 1*"
check_error flow_drc_clean_report_dirty_log {flow::drc_count [flow_case route_clean_drc.rpt] [flow_case route_dirty.log]} "*counts 1 violations but*holds 0*"
check_error flow_drc_missing_report {flow::drc_count [flow_case absent.rpt] [flow_case route_clean.log]} "*no DRC report*"
check_error flow_drc_missing_log {flow::drc_count [flow_case route_clean_drc.rpt] [flow_case absent.log]} "*no routing log*"
check_error flow_drc_truncated {flow::drc_count [flow_case route_drc.rpt] [flow_case route_truncated.log]} "*did not complete*"
check_error flow_drc_no_count {flow::drc_count [flow_case route_drc.rpt] [flow_case route_no_count.log]} "*no violation count*"
check_error flow_drc_garbled {flow::drc_count [flow_case route_drc.rpt] [flow_case route_garbled.log]} "*not a number*"
check_error flow_antenna_truncated {flow::antenna_count [flow_case route_truncated.log]} "*no antenna check*"
check_error flow_antenna_garbled {flow::antenna_count [flow_case route_garbled.log]} "*not a number*"
check_error flow_antenna_missing {flow::antenna_count [flow_case absent.log]} "*no routing log*"

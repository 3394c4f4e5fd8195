# ------------------------------------------------------------------------------
# corner_timing.tcl  routed phase_seq timed at one corner
# ------------------------------------------------------------------------------

# Any error ends the session with status 1 and leaves the reports unwritten.
if {[catch {
    set results $::env(FLOW_RESULTS)
    set reports $::env(CORNER_REPORTS)

    read_liberty $::env(CORNER_LIBERTY)
    read_db      [file join $results 6_final.odb]
    read_spef    [file join $results 6_final.spef]

    # The committed constraints, read after the parasitics so that the port
    # budgets count from this corner's mean clock arrival.
    set ::clock_tree_built 1
    read_sdc $::env(FLOW_SDC)

    set_timing_derate -early 0.95
    set_timing_derate -late  1.05

    # One path for each group, so recovery and the reset input's bound are
    # judged beside setup, and removal beside hold.
    report_checks -path_delay max -group_path_count 1 -digits 3 > $reports.setup.rpt
    report_checks -path_delay min -group_path_count 1 -digits 3 > $reports.hold.rpt
} message]} {
    puts stderr "corner_timing: $message"
    exit 1
}
exit 0

# ------------------------------------------------------------------------------
# flow_phase_seq.tcl  phase_seq through the stock OpenROAD flow
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/flow_phase_seq.tcl, with FLOW_HOME and PDK_ROOT set.
# Work goes to build/flow. Any failure exits 1 before a figure is printed.

source [file join [file dirname [info script]] measure.tcl]

namespace eval flow {}

# ------------------------------------------------------------------------------
# timing reports
# ------------------------------------------------------------------------------

# Slacks of every path in a report_checks report, in ns. Each path must end
# in exactly one slack line whose tag agrees with its sign.
proc flow::path_slacks {path} {
    set text [measure::read_text $path "timing report"]
    set starts [regexp -all -line {^Startpoint: } $text]
    set slacks {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*(\S+)\s+slack \((\w+)\)\s*$} $line -> value tag]} continue
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "flow: slack '$value' in $path is not a number"
        }
        if {$tag ni {MET VIOLATED}} {
            error "flow: slack tag '$tag' in $path is unknown"
        }
        if {($value < 0) != ($tag eq "VIOLATED")} {
            error "flow: slack $value in $path is marked $tag"
        }
        lappend slacks $value
    }
    if {![llength $slacks]} {
        error "flow: no path in $path"
    }
    if {[llength $slacks] != $starts} {
        error "flow: $path holds $starts paths but [llength $slacks] slacks"
    }
    return $slacks
}

# Worst slack over the reports of every corner.
proc flow::worst_slack {paths} {
    if {![llength $paths]} {
        error "flow: no timing reports"
    }
    set worst {}
    foreach path $paths {
        foreach slack [flow::path_slacks $path] {
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# routing reports
# ------------------------------------------------------------------------------

# Violations left by the detailed router: the records of its DRC report,
# which must equal the last count in its log before routing completed.
proc flow::drc_count {report log} {
    set text [measure::read_text $report "DRC report"]
    set records [regexp -all -line {^violation type: \S} $text]
    set routing [measure::read_text $log "routing log"]
    set done [string first {DRT-0198] Complete detail routing.} $routing]
    if {$done < 0} {
        error "flow: detailed routing did not complete in $log"
    }
    set logged [regexp -all -inline -line {Number of violations = (\S+)\.$} \
        [string range $routing 0 $done]]
    if {![llength $logged]} {
        error "flow: no violation count in $log"
    }
    set final [lindex $logged end]
    if {![string is digit -strict $final]} {
        error "flow: violation count '$final' in $log is not a number"
    }
    if {$final != $records} {
        error "flow: $log counts $final violations but $report holds $records"
    }
    return $records
}

# Nets with an antenna violation, from the last check_antennas in a log.
proc flow::antenna_count {log} {
    set counts [regexp -all -inline -line {ANT-0002\] Found (\S+) net violations\.$} \
        [measure::read_text $log "routing log"]]
    if {![llength $counts]} {
        error "flow: no antenna check in $log"
    }
    set final [lindex $counts end]
    if {![string is digit -strict $final]} {
        error "flow: antenna count '$final' in $log is not a number"
    }
    return [expr {$final}]
}

# ------------------------------------------------------------------------------
# flow run
# ------------------------------------------------------------------------------

proc flow::run {root} {
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "flow: $name is not set"
        }
    }
    set work    [file join $root build flow]
    set results [file join $work results sky130hd phase_seq base]
    set logs    [file join $work logs sky130hd phase_seq base]
    set reports [file join $work reports sky130hd phase_seq base]
    set timing  [file join $work timing]
    set lib_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set cores   [expr {[info exists ::env(FLOW_CORES)] ? $::env(FLOW_CORES) : 2}]

    # The flow's make tracks no change of config.mk or SDC, so every run
    # starts empty.
    file delete -force $work
    file mkdir $timing

    if {[catch {
        exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work NUM_CORES=$cores finish >& [file join $work flow.log]
    } message]} {
        error "flow: the flow failed, see [file join $work flow.log]"
    }

    # One corner for each session, so no latency mixes the two.
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_SDC)     [file join $root flow phase_seq.sdc]
    set setup_reports {}
    set hold_reports  {}
    foreach {corner liberty} {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    } {
        set ::env(CORNER_LIBERTY) [file join $lib_dir $liberty]
        set ::env(CORNER_REPORTS) [file join $timing $corner]
        set log [file join $timing $corner.log]
        if {[catch {
            exec openroad -no_init -exit [file join $root flow corner_timing.tcl] >& $log
        } message]} {
            error "flow: timing at $corner failed, see $log"
        }
        lappend setup_reports [file join $timing $corner.setup.rpt]
        lappend hold_reports  [file join $timing $corner.hold.rpt]
    }

    # Violations are the detailed router's DRC records plus the nets that
    # fail the antenna check on the routed wires.
    set route_log  [file join $logs 5_2_route.log]
    set violations [expr {[flow::drc_count [file join $reports 5_route_drc.rpt] $route_log]
                          + [flow::antenna_count $route_log]}]

    # Setup counts every late check (setup, recovery, the reset input's
    # bound), hold every early one (hold, removal).
    return [list \
        violations     $violations \
        setup_slack_ns [flow::worst_slack $setup_reports] \
        hold_slack_ns  [flow::worst_slack $hold_reports]]
}

# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {flow::run $root} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

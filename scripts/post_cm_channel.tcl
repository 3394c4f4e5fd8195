# ------------------------------------------------------------------------------
# post_cm_channel.tcl  common mode of both amplifiers after a step
# ------------------------------------------------------------------------------
# Reads cm_channel.dat (columns time sense inject vcm ca_cm lead_cm, the two
# common modes already less vcm). Period starts are the rising edges of sense.

source [file join [file dirname [info script]] measure.tcl]

# Smallest movement, in mV, that counts as the step reaching an amplifier.
set cm_step_floor_mv 2.0

proc cm_channel_figures {path supply} {
    global cm_step_floor_mv
    set table  [measure::read_table $path]
    set times  [measure::column $table time]
    set sense  [measure::column $table sense]
    set inject [measure::column $table inject]
    set ca     [measure::column $table ca_cm]
    set lead   [measure::column $table lead_cm]

    # periods
    lassign [measure::period_starts $times $sense $supply 8 cm_channel] starts clock
    set margin [expr {0.03 * $clock}]

    # one charge step of each sign, 1 V through the injection capacitors
    set rises [measure::crossings $times $inject 0.5 rise]
    set falls [measure::crossings $times $inject 0.5 fall]
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        error "cm_channel: [llength $rises] rising and [llength $falls] falling steps, one of each needed"
    }
    if {!([lindex $rises 0] < [lindex $falls 0])} {
        error "cm_channel: the falling step comes before the rising one"
    }

    # Positive charge on cmfb lifts the sinks' gates, so the common mode falls.
    # Each step's movement is read at start 9, from its own period to the next.
    set ca_values {}
    set lead_values {}
    set ca_moves {}
    set lead_moves {}
    foreach step [list [lindex $rises 0] [lindex $falls 0]] sign {-1 1} {
        set index [measure::period_index $starts $step]
        if {$index + 6 >= [llength $starts]} {
            error "cm_channel: the record ends before the sixth period after the step at [format %.4g $step] s"
        }
        set before [expr {[lindex $starts $index] + 9 * $clock - $margin}]
        set after  [expr {[lindex $starts [expr {$index + 1}]] + 9 * $clock - $margin}]
        lappend ca_moves [expr {1000.0 * $sign * ([measure::sample $times $ca $after] - [measure::sample $times $ca $before])}]
        lappend lead_moves [expr {1000.0 * $sign * ([measure::sample $times $lead $after] - [measure::sample $times $lead $before])}]

        # fifth and sixth periods: the banks sample at mid 1 and start 9, the
        # comparator decides at start 9
        foreach later {5 6} {
            set start [lindex $starts [expr {$index + $later}]]
            set mid_1   [expr {$start + 1.5 * $clock - $margin}]
            set start_9 [expr {$start + 9 * $clock - $margin}]
            lappend ca_values [measure::sample $times $ca $mid_1] [measure::sample $times $ca $start_9]
            lappend lead_values [measure::sample $times $lead $start_9]
        }
    }

    set ca_step [tcl::mathfunc::min {*}$ca_moves]
    set lead_step [tcl::mathfunc::min {*}$lead_moves]
    foreach name {charge-amplifier lead} move [list $ca_step $lead_step] {
        if {$move < $cm_step_floor_mv} {
            error "cm_channel: a step moved the $name common mode [format %.3g $move] mV in the expected direction"
        }
    }

    set ca_error [expr {1000.0 * abs([measure::worst $ca_values 0.0])}]
    set lead_error [expr {1000.0 * abs([measure::worst $lead_values 0.0])}]
    return [list \
        ca_error_mv $ca_error \
        lead_error_mv $lead_error \
        error_mv [expr {max($ca_error, $lead_error)}] \
        ca_step_mv $ca_step \
        lead_step_mv $lead_step]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::post cm_channel_figures cm_channel.dat
}

# ------------------------------------------------------------------------------
# post_front.tcl  lead coefficients and offset from the front bench
# ------------------------------------------------------------------------------
# Reads front.dat (columns time sense x ca lead sa) and prints b0, b1 and
# offset_mv. Period starts are the rising edges of sense (start of clock 0).

source [file join [file dirname [info script]] measure.tcl]

proc front_figures {path supply} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set sense [measure::column $table sense]
    set x     [measure::column $table x]
    set ca    [measure::column $table ca]
    set lead  [measure::column $table lead]
    set sa    [measure::column $table sa]

    # periods
    set starts [measure::crossings $times $sense [expr {$supply / 2.0}] rise]
    if {[llength $starts] < 9} {
        error "front: [llength $starts] period starts, 9 needed"
    }
    set period [expr {([lindex $starts 8] - [lindex $starts 0]) / 8.0}]
    set clock [expr {$period / 32.0}]
    set margin [expr {0.03 * $clock}]

    # the clamp must hold 0 0 X 0 0 X 0 through periods 1 to 7
    set clamp {}
    foreach start [lrange $starts 1 7] {
        lappend clamp [measure::sample $times $x [expr {$start + 5 * $clock}]]
    }
    set step [lindex $clamp 2]
    foreach value $clamp expected [list 0 0 $step 0 0 $step 0] {
        if {abs($step) < 1e-3 || abs($value - $expected) > 1e-6 * abs($step)} {
            error "front: clamp [join $clamp { }] is not 0 0 X 0 0 X 0 in periods 1 to 7"
        }
    }

    # samples: the bottom plates open at mid 1 (before) and start 9 (after, evaluation)
    set s {}
    set y {}
    set z {}
    foreach start [lrange $starts 1 7] {
        set before [expr {$start + 1.5 * $clock - $margin}]
        set after  [expr {$start + 9 * $clock - $margin}]
        lappend s [expr {[measure::sample $times $ca $after] - [measure::sample $times $ca $before]}]
        lappend y [measure::sample $times $lead $after]
        lappend z [measure::sample $times $sa $after]
    }

    set taps [measure::lead_taps $s $y]

    # offset at the comparator input: StrongARM input read through the preamplifier gain
    set z_null [expr {([lindex $z 0] + [lindex $z 1] + [lindex $z 4]) / 3.0}]
    set y_null [dict get $taps offset]
    set gains {}
    foreach step {2 5} {
        set swing [expr {[lindex $y $step] - $y_null}]
        if {abs($swing) < 1e-4} {
            error "front: no lead swing to find the preamplifier gain"
        }
        lappend gains [expr {([lindex $z $step] - $z_null) / $swing}]
    }
    set gain [expr {([lindex $gains 0] + [lindex $gains 1]) / 2.0}]
    if {$gain <= 0} {
        error "front: preamplifier gain $gain is not positive"
    }

    # period 0 samples bank a, so the step of period 3 sits in bank b and
    # the step of period 6 in bank a
    lassign [dict get $taps b1] b1_bank_b b1_bank_a
    return [list \
        b0 [measure::worst [dict get $taps b0] 2.0] \
        b1 [measure::worst [dict get $taps b1] -1.0] \
        b1_bank_a $b1_bank_a \
        b1_bank_b $b1_bank_b \
        offset_mv [expr {1000.0 * $z_null / $gain}] \
        preamp_gain $gain]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::post front_figures front.dat
}

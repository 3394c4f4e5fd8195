# ------------------------------------------------------------------------------
# post_front.tcl  lead coefficients and offset from the front bench
# ------------------------------------------------------------------------------
# Reads front.dat (columns time sense x ca lead sa) and prints b0, b1,
# offset_mv, the offset of the periods that dump each bank and the charge
# amplifier's CDS output in the null periods. Period starts are the rising
# edges of sense (start of clock 0), and the first null period of the clamp
# sequence follows the settling ones.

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
    set period [expr {([lindex $starts end] - [lindex $starts 0]) / ([llength $starts] - 1.0)}]
    set clock [expr {$period / 32.0}]
    set margin [expr {0.03 * $clock}]

    # the clamp sequence 0 0 X 0 0 X 0 follows the settling periods
    set clamp {}
    foreach start [lrange $starts 0 end-1] {
        lappend clamp [measure::sample $times $x [expr {$start + 5 * $clock}]]
    }
    set first [measure::clamp_start $clamp]
    set sequence [lrange $starts $first [expr {$first + 6}]]

    # samples: the bottom plates open at mid 1 (before) and start 9 (after, evaluation)
    set s {}
    set y {}
    set z {}
    foreach start $sequence {
        set before [expr {$start + 1.5 * $clock - $margin}]
        set after  [expr {$start + 9 * $clock - $margin}]
        lappend s [expr {[measure::sample $times $ca $after] - [measure::sample $times $ca $before]}]
        lappend y [measure::sample $times $lead $after]
        lappend z [measure::sample $times $sa $after]
    }

    set taps [measure::lead_taps $s $y]

    # offset at the comparator input: StrongARM input read through the
    # preamplifier gain, for each dumped bank, the larger one reported
    set z_null [list [expr {([lindex $z 0] + [lindex $z 4]) / 2.0}] [lindex $z 1]]
    set y_null [dict get $taps offsets]
    set gains {}
    foreach step {2 5} {
        set parity [expr {$step % 2}]
        set swing [expr {[lindex $y $step] - [lindex $y_null $parity]}]
        if {abs($swing) < 1e-4} {
            error "front: no lead swing to find the preamplifier gain"
        }
        lappend gains [expr {([lindex $z $step] - [lindex $z_null $parity]) / $swing}]
    }
    set gain [expr {([lindex $gains 0] + [lindex $gains 1]) / 2.0}]
    if {$gain <= 0} {
        error "front: preamplifier gain $gain is not positive"
    }
    set offsets {}
    foreach level $z_null {
        lappend offsets [expr {1000.0 * $level / $gain}]
    }

    # an even period dumps bank b, an odd one bank a
    if {$first % 2 == 0} {
        lassign $offsets offset_bank_b offset_bank_a
    } else {
        lassign $offsets offset_bank_a offset_bank_b
    }

    # the sequence starts in a period of either bank, so each tap is named by
    # the parity of the period that sampled its step (period 0 samples bank a)
    lassign [dict get $taps b1] b1_first b1_second
    if {($first + 2) % 2 == 0} {
        set b1_bank_a $b1_first
        set b1_bank_b $b1_second
    } else {
        set b1_bank_a $b1_second
        set b1_bank_b $b1_first
    }
    return [list \
        b0 [measure::worst [dict get $taps b0] 2.0] \
        b1 [measure::worst [dict get $taps b1] -1.0] \
        b1_bank_a $b1_bank_a \
        b1_bank_b $b1_bank_b \
        offset_mv [measure::worst $offsets 0.0] \
        offset_bank_a_mv $offset_bank_a \
        offset_bank_b_mv $offset_bank_b \
        offset_half_difference_mv [expr {($offset_bank_a - $offset_bank_b) / 2.0}] \
        ca_null_mv [expr {500.0 * (([lindex $s 0] + [lindex $s 4]) / 2.0 + [lindex $s 1])}] \
        preamp_gain $gain]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::post front_figures front.dat
}

# ------------------------------------------------------------------------------
# post_front.tcl  lead coefficients and offset from the front bench
# ------------------------------------------------------------------------------
# Reads front.dat (columns time sense x ca lead sa twin_clk twin_q twin_sa).
# Period starts are the rising edges of sense (start of clock 0), and the
# first null period of the clamp sequence follows the settling ones. The twin
# columns are the clock, output and StrongARM input of the second comparator.

source [file join [file dirname [info script]] measure.tcl]

proc front_figures {path supply} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set sense [measure::column $table sense]
    set x     [measure::column $table x]
    set ca    [measure::column $table ca]
    set lead  [measure::column $table lead]
    set sa    [measure::column $table sa]
    set twin_clock [measure::column $table twin_clk]
    set twin_q     [measure::column $table twin_q]
    set twin_sa    [measure::column $table twin_sa]

    # periods, the first rise of sense being period 0
    lassign [measure::period_starts $times $sense $supply 9 front] starts clock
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

    # Preamplifier gain at zero input. The StrongARM input compresses at the
    # 2X step (by a sixth at 80 mV), so the gain is extrapolated from the step
    # and its -X echo. For a differential pair z/y falls with y squared, and
    # two swings of different size give its value at zero.
    set lead [dict get [measure::bank_nulls $y] changes]
    set input [measure::bank_nulls $z]
    set gains {}
    foreach step {2 5} {
        set swing [lindex $lead $step]
        set echo [lindex $lead [expr {$step + 1}]]
        if {abs($swing) < 1e-4 || abs($echo) < 1e-4} {
            error "front: no lead swing to find the preamplifier gain"
        }
        set spread [expr {$swing * $swing - $echo * $echo}]
        if {abs($spread) < 0.25 * $swing * $swing} {
            error "front: lead step and echo too alike to find the preamplifier gain"
        }
        set step_ratio [expr {[lindex [dict get $input changes] $step] / $swing}]
        set echo_ratio [expr {[lindex [dict get $input changes] [expr {$step + 1}]] / $echo}]
        lappend gains [expr {($echo_ratio * $swing * $swing - $step_ratio * $echo * $echo) / $spread}]
    }
    set gain [expr {([lindex $gains 0] + [lindex $gains 1]) / 2.0}]
    if {$gain <= 0} {
        error "front: preamplifier gain $gain is not positive"
    }

    # StrongARM threshold from the second comparator's ramp. A decision is 1
    # when the StrongARM input exceeds the threshold, so a threshold t acts as
    # an input of -t added to the StrongARM input. strongarm_mv is that input
    # referred to the comparator input, as each bank's offset carries it.
    lassign [measure::clocked_decisions $times $twin_clock $twin_sa $twin_q $supply $margin] levels bits
    set threshold [measure::ramp_threshold $levels $bits]
    set strongarm [expr {-1000.0 * $threshold / $gain}]

    # offset at the comparator input: the StrongARM input in the null periods
    # less the threshold, through the preamplifier gain, named by the bank
    # that each period dumps
    set offsets {}
    foreach index {0 1} level [dict get $input levels] {
        set dumped [measure::sampled_bank [expr {$first + $index - 1}]]
        dict set offsets $dumped [expr {1000.0 * $level / $gain + $strongarm}]
    }

    # each previous tap is named by the bank that sampled its step
    set b1_of {}
    foreach step {2 5} b1 [dict get $taps b1] {
        dict set b1_of [measure::sampled_bank [expr {$first + $step}]] $b1
    }

    return [list \
        b0 [measure::worst [dict get $taps b0] 2.0] \
        b1 [measure::worst [dict get $taps b1] -1.0] \
        b1_bank_a [dict get $b1_of a] \
        b1_bank_b [dict get $b1_of b] \
        offset_mv [measure::worst [dict values $offsets] 0.0] \
        bank_half_mv [expr {([dict get $offsets a] - [dict get $offsets b]) / 2.0}] \
        offset_bank_a_mv [dict get $offsets a] \
        offset_bank_b_mv [dict get $offsets b] \
        strongarm_mv $strongarm \
        ca_null_mv [expr {500.0 * [::tcl::mathop::+ {*}[dict get [measure::bank_nulls $s] levels]]}] \
        preamp_gain $gain]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::post front_figures front.dat
}

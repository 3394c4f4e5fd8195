# ------------------------------------------------------------------------------
# test_cm_channel.tcl  common-mode figures from synthetic records
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# record
# ------------------------------------------------------------------------------
# 17 periods with sense high in clocks 0 to 8. The injection rises at mid 30
# of the first period in steps and falls at mid 30 of the second, or the other
# way round when polarity is -1. In each period each common mode holds one
# level up to 1 ns after mid 1, a second up to 1 ns after start 9, and 50 mV
# after that, so a reading taken after either edge is far off. The charge
# amplifier rests at 1 and -2 mV and the lead at 0.5 mV in its second level.
# The first step moves the second levels of the next period by -20 and
# -15 mV, and the second step by +20 and +15 mV, times move. overrides maps a
# period to levels {ca_first ca_second lead_second}.

set cm_clock [expr {2133.3333e-9 / 32}]
set cm_period [expr {32 * $cm_clock}]

proc cm_record {path supply {overrides {}} {steps {3 9}} {polarity 1} {count 17} {move 1.0}} {
    set clock $::cm_clock
    set period $::cm_period
    lassign $steps rise fall
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$index * $period + 10e-9}]
        set ca_first 0.001
        set ca_second -0.002
        set lead_second 0.0005
        if {$index == $rise + 1} {
            set ca_second [expr {$ca_second - $move * 0.020}]
            set lead_second [expr {$lead_second - $move * 0.015}]
        }
        if {$index == $fall + 1} {
            set ca_second [expr {$ca_second + $move * 0.020}]
            set lead_second [expr {$lead_second + $move * 0.015}]
        }
        if {[dict exists $overrides $index]} {
            lassign [dict get $overrides $index] ca_first ca_second lead_second
        }
        set high [expr {$index > $rise && $index <= $fall ? 1.0 : 0.0}]
        set inject_end [expr {$index == $rise ? 1.0 : ($index == $fall ? 0.0 : $high)}]
        if {$polarity < 0} {
            set high [expr {1.0 - $high}]
            set inject_end [expr {1.0 - $inject_end}]
        }
        foreach {offset sense inject ca lead} [list \
                0                              0       $high       $ca_first  0.0005 \
                0.5e-9                         $supply $high       $ca_first  0.0005 \
                [expr {1.5 * $clock}]          $supply $high       $ca_first  0.0005 \
                [expr {1.5 * $clock + 1e-9}]   $supply $high       $ca_second $lead_second \
                [expr {9 * $clock}]            $supply $high       $ca_second $lead_second \
                [expr {9 * $clock + 1e-9}]     $supply $high       0.05       0.05 \
                [expr {9.5 * $clock}]          0       $high       0.05       0.05 \
                [expr {30.5 * $clock}]         0       $high       0.05       0.05 \
                [expr {30.5 * $clock + 1e-9}]  0       $inject_end 0.05       0.05 \
                [expr {31.5 * $clock}]         0       $inject_end $ca_first  0.0005] {
            lappend rows [list [expr {$start + $offset}] $sense $inject 0.9 $ca $lead]
        }
    }
    write_table $path {time sense inject vcm ca_cm lead_cm} $rows
}

# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------
# Periods 8 and 9 follow the rising step by five and six, 14 and 15 the
# falling one. The worst charge-amplifier level is -4.2 mV after start 9 of
# period 14, and the worst lead level 2.7 mV in period 8.

set supply 1.8
set judged {
    8  {0.001 -0.002 0.0027}
    9  {0.0031 -0.002 0.0005}
    14 {0.001 -0.0042 0.0005}
    15 {0.001 -0.002 -0.0011}
}
cm_record [scratch cm.dat] $supply $judged
set figures [cm_channel_figures [scratch cm.dat] $supply]
check cm_ca_error   {dict get $::figures ca_error_mv} 4.2 1e-6
check cm_lead_error {dict get $::figures lead_error_mv} 2.7 1e-6
check cm_error      {dict get $::figures error_mv} 4.2 1e-6
check cm_ca_step    {dict get $::figures ca_step_mv} 20.0 1e-6
check cm_lead_step  {dict get $::figures lead_step_mv} 15.0 1e-6

# The worst in the first step's periods, and the lead above the amplifier.
set judged {
    8  {0.001 -0.002 -0.0061}
    9  {0.0046 -0.002 0.0005}
    14 {0.001 -0.0042 0.0005}
    15 {0.001 -0.002 -0.0011}
}
cm_record [scratch cm_first.dat] $supply $judged
set figures [cm_channel_figures [scratch cm_first.dat] $supply]
check cm_first_ca_error   {dict get $::figures ca_error_mv} 4.6 1e-6
check cm_first_lead_error {dict get $::figures lead_error_mv} 6.1 1e-6
check cm_first_error      {dict get $::figures error_mv} 6.1 1e-6

# Levels outside the fifth and sixth periods are not judged.
set judged {
    7  {0.009 -0.009 0.009}
    12 {0.009 -0.009 0.009}
    13 {0.009 -0.009 0.009}
    16 {0.009 -0.009 0.009}
}
cm_record [scratch cm_outside.dat] $supply $judged
set figures [cm_channel_figures [scratch cm_outside.dat] $supply]
check cm_outside_ca_error   {dict get $::figures ca_error_mv} 2.0 1e-6
check cm_outside_lead_error {dict get $::figures lead_error_mv} 0.5 1e-6

# at 1.62 V the period starts are found at the lower supply
cm_record [scratch cm_low.dat] 1.62
check cm_low_supply {dict get [cm_channel_figures [scratch cm_low.dat] 1.62] ca_error_mv} 2.0 1e-6

# ------------------------------------------------------------------------------
# steps that do not act
# ------------------------------------------------------------------------------
cm_record [scratch cm_reversed.dat] $supply {} {3 9} 1 17 -1.0
check_error cm_reversed {cm_channel_figures [scratch cm_reversed.dat] $supply} "*moved the charge-amplifier common mode -20 mV in the expected direction*"

cm_record [scratch cm_small.dat] $supply {} {3 9} 1 17 0.05
check_error cm_small {cm_channel_figures [scratch cm_small.dat] $supply} "*moved the charge-amplifier common mode 1 mV in the expected direction*"

cm_record [scratch cm_falling_first.dat] $supply {} {3 9} -1
check_error cm_falling_first {cm_channel_figures [scratch cm_falling_first.dat] $supply} "*falling step comes before*"

cm_record [scratch cm_no_step.dat] $supply {} {20 30}
check_error cm_no_step {cm_channel_figures [scratch cm_no_step.dat] $supply} "*0 rising and 0 falling steps*"

# ------------------------------------------------------------------------------
# short, missing and garbled records
# ------------------------------------------------------------------------------
cm_record [scratch cm_short.dat] $supply {} {3 9} 1 15
check_error cm_short {cm_channel_figures [scratch cm_short.dat] $supply} "*ends before the sixth period*"
check_error cm_missing {cm_channel_figures [scratch no_cm.dat] $supply} "*no data file*"
check_error cm_garbled {cm_channel_figures [file join $::cases garbled.dat] $supply} "*not a number*"
check_error cm_columns {cm_channel_figures [file join $::cases missing_column.dat] $supply} "*no column*"

check measure_period_index {measure::period_index {1.0 2.0 3.0} 2.5} 1
check measure_period_index_edge {measure::period_index {1.0 2.0 3.0} 2.0} 1
check_error measure_period_index_early {measure::period_index {1.0 2.0 3.0} 0.5} "*before the first period*"

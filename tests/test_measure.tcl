# ------------------------------------------------------------------------------
# test_measure.tcl  known answers and bad input for measure.tcl
# ------------------------------------------------------------------------------

# crossings
set times  {0 1 2 3 4 5 6}
set values {0 0 2 2 0 0 2}
check crossings_rise {measure::crossings $::times $::values 1.0 rise} {1.5 5.5}
check crossings_fall {measure::crossings $::times $::values 1.0 fall} {3.5}
check_error crossings_direction {measure::crossings $::times $::values 1.0 up} "*rise or fall*"

# interpolation
check sample_middle {measure::sample {0 1e-9 2e-9} {0 1 4} 1.5e-9} 2.5
check sample_edge   {measure::sample {0 1e-9 2e-9} {0 1 4} 2e-9} 4.0
check_error sample_outside {measure::sample {0 1e-9} {0 1} 3e-9} "*outside*"

# averages
check average_constant {measure::average {0 1 2 3 4} {2 2 2 2 2} 0.5 3.5} 2.0
check average_ramp     {measure::average {0 1 2 3 4} {0 1 2 3 4} 1 3} 2.0
check average_partial  {measure::average {0 1 2 3 4} {0 1 2 3 4} 0 1.5} 0.75
check_error average_empty {measure::average {0 1 2} {0 1 2} 1 1} "*empty window*"

# worst of several, in both orders
check worst_b0_first  {measure::worst {2.01 1.97} 2.0} 1.97
check worst_b0_second {measure::worst {1.97 2.01} 2.0} 1.97
check worst_b1_first  {measure::worst {-0.99 -1.015} -1.0} -1.015
check worst_b1_second {measure::worst {-1.015 -0.99} -1.0} -1.015
check_error worst_none {measure::worst {} 2.0} "*no values*"

# density window
set pattern {}
for {set index 0} {$index < 96} {incr index} {
    lappend pattern [expr {$index < 32 ? 0 : ($index % 4 != 0)}]
}
check density_last_64 {measure::density $::pattern 96 64} 0.75
check density_all_96  {measure::density $::pattern 96 96} 0.5
check_error density_short {measure::density [lrange $::pattern 0 94] 96 64} "*95 decisions*"

# lead taps: two banks with unequal coefficients, in both orders
proc lead_record {b0_first b1_first b0_second b1_second offset} {
    set s {0.0 0.0 0.05 0.0 0.0 0.05 0.0}
    set y [list $offset $offset \
        [expr {$b0_first * 0.05 + $offset}] [expr {$b1_first * 0.05 + $offset}] \
        $offset \
        [expr {$b0_second * 0.05 + $offset}] [expr {$b1_second * 0.05 + $offset}]]
    return [list $s $y]
}
lassign [lead_record 2.01 -0.99 1.97 -1.015 0.003] s y
set taps [measure::lead_taps $s $y]
check taps_b0_first   {lindex [dict get $::taps b0] 0} 2.01 1e-9
check taps_b0_second  {lindex [dict get $::taps b0] 1} 1.97 1e-9
check taps_b1_first   {lindex [dict get $::taps b1] 0} -0.99 1e-9
check taps_b1_second  {lindex [dict get $::taps b1] 1} -1.015 1e-9
check taps_offset_even {lindex [dict get $::taps offsets] 0} 0.003 1e-12
check taps_offset_odd  {lindex [dict get $::taps offsets] 1} 0.003 1e-12

# each bank dumps its own offset: 3 mV in even periods, -1 mV in odd ones
set s {0.0 0.0 0.05 0.0 0.0 0.05 0.0}
set y [list 0.003 -0.001 [expr {2.01 * 0.05 + 0.003}] [expr {-0.99 * 0.05 - 0.001}] \
    0.003 [expr {1.97 * 0.05 - 0.001}] [expr {-1.015 * 0.05 + 0.003}]]
set taps [measure::lead_taps $s $y]
check bank_offset_b0_first  {lindex [dict get $::taps b0] 0} 2.01 1e-9
check bank_offset_b1_first  {lindex [dict get $::taps b1] 0} -0.99 1e-9
check bank_offset_b0_second {lindex [dict get $::taps b0] 1} 1.97 1e-9
check bank_offset_b1_second {lindex [dict get $::taps b1] 1} -1.015 1e-9
check bank_offset_odd       {lindex [dict get $::taps offsets] 1} -0.001 1e-12

# null CDS output counted once: -1.61 mV at null and 6.15 mV at the step in
# both parities, so the lead moves 2 x 7.76 mV and dumps -7.76 mV
set s {-0.00161 -0.00161 0.00615 -0.00161 -0.00161 0.00615 -0.00161}
set y {0.00139 0.00139 0.01691 -0.00637 0.00139 0.01691 -0.00637}
set taps [measure::lead_taps $s $y]
check cds_null_b0_first  {lindex [dict get $::taps b0] 0} 2.0 1e-9
check cds_null_b0_second {lindex [dict get $::taps b0] 1} 2.0 1e-9
check cds_null_b1_first  {lindex [dict get $::taps b1] 0} -1.0 1e-9
check cds_null_b1_second {lindex [dict get $::taps b1] 1} -1.0 1e-9
check cds_null_levels    {lmap level [dict get $::taps cds_nulls] {format %g $level}} {-0.00161 -0.00161}

# Each bank with its own taps, CDS null and lead offset. A period's CDS output
# sits at the null of the bank that it samples, and its lead output carries
# the offset of the bank that it dumps. The step is 35 mV.
proc bank_name {period} {
    expr {$period % 2 ? "b" : "a"}
}

proc bank_readings {first banks} {
    set s {}
    set y {}
    set previous [dict get $banks [bank_name [expr {$first - 1}]] cds]
    for {set index 0} {$index < 7} {incr index} {
        set sampled [bank_name [expr {$first + $index}]]
        set dumped [bank_name [expr {$first + $index - 1}]]
        set signal [dict get $banks $sampled cds]
        if {$index == 2 || $index == 5} {
            set signal [expr {$signal + 0.035}]
        }
        lappend s $signal
        lappend y [expr {[dict get $banks $dumped lead] + [dict get $banks $sampled b0] * $signal
            + [dict get $banks $dumped b1] * $previous}]
        set previous $signal
    }
    return [list $s $y]
}

set banks {
    a {b0 2.012 b1 -0.988 cds -0.00161 lead  0.003}
    b {b0 1.975 b1 -1.014 cds -0.00399 lead -0.001}
}

# bank a first: the sequence starts in an even period
lassign [bank_readings 4 $banks] s y
set taps [measure::lead_taps $s $y]
check banks_a_first_b0_a   {lindex [dict get $::taps b0] 0} 2.012 1e-9
check banks_a_first_b0_b   {lindex [dict get $::taps b0] 1} 1.975 1e-9
check banks_a_first_b1_a   {lindex [dict get $::taps b1] 0} -0.988 1e-9
check banks_a_first_b1_b   {lindex [dict get $::taps b1] 1} -1.014 1e-9
check banks_a_first_cds_a  {lindex [dict get $::taps cds_nulls] 0} -0.00161 1e-12
check banks_a_first_cds_b  {lindex [dict get $::taps cds_nulls] 1} -0.00399 1e-12
check banks_a_first_lead_even {lindex [dict get $::taps offsets] 0} -0.00019346 1e-12
check banks_a_first_lead_odd  {lindex [dict get $::taps offsets] 1} -0.00328957 1e-12

# bank b first: the sequence starts in an odd period
lassign [bank_readings 5 $banks] s y
set taps [measure::lead_taps $s $y]
check banks_b_first_b0_b   {lindex [dict get $::taps b0] 0} 1.975 1e-9
check banks_b_first_b0_a   {lindex [dict get $::taps b0] 1} 2.012 1e-9
check banks_b_first_b1_b   {lindex [dict get $::taps b1] 0} -1.014 1e-9
check banks_b_first_b1_a   {lindex [dict get $::taps b1] 1} -0.988 1e-9
check banks_b_first_cds_b  {lindex [dict get $::taps cds_nulls] 0} -0.00399 1e-12
check banks_b_first_cds_a  {lindex [dict get $::taps cds_nulls] 1} -0.00161 1e-12
check banks_b_first_lead_even {lindex [dict get $::taps offsets] 0} -0.00328957 1e-12
check banks_b_first_lead_odd  {lindex [dict get $::taps offsets] 1} -0.00019346 1e-12

# null levels by parity, and bank names
check nulls_levels  {lmap level [dict get [measure::bank_nulls {1 2 3 4 5 6 7}] levels] {format %g $level}} {3 2}
check nulls_changes {lmap change [dict get [measure::bank_nulls {1 2 3 4 5 6 7}] changes] {format %g $change}} {-2 0 0 2 2 4 4}
check_error nulls_count {measure::bank_nulls {1 2 3 4 5 6}} "*seven periods*"
check bank_period_0 {measure::sampled_bank 0} a
check bank_period_5 {measure::sampled_bank 5} b
check bank_period_8 {measure::sampled_bank 8} a
check_error bank_period_garbled {measure::sampled_bank 2.5} "*not a count*"

# clamp sequence after settling periods
check clamp_after_four   {measure::clamp_start {0 0 0 0 0 0 4 0 0 4 0 0}} 4
check clamp_after_one    {measure::clamp_start {0 0 0 -3 0 0 -3 0 0}} 1
check_error clamp_none   {measure::clamp_start {0 0 0 4 0 4 0 0 0}} "*no single*"
check_error clamp_stray  {measure::clamp_start {0 4 0 0 4 0 0 4 0 0}} "*"
check_error clamp_first  {measure::clamp_start {0 0 4 0 0 4 0}} "*no single*"

check_error taps_no_step {measure::lead_taps {0 0 0 0 0 0 0} {0 0 0 0 0 0 0}} "*no charge amplifier signal*"
check_error taps_count {measure::lead_taps {0 0 1} {0 0 1}} "*seven periods*"

# table input
check_error table_missing   {measure::read_table [file join $::cases no_such.dat]} "*no data file*"
check_error table_empty     {measure::read_table [file join $::cases empty.dat]} "*fewer than two rows*"
check_error table_garbled   {measure::read_table [file join $::cases garbled.dat]} "*not a number*"
check_error table_short_row {measure::read_table [file join $::cases short_row.dat]} "*3 fields, not 4*"
check_error table_backwards {measure::read_table [file join $::cases backwards.dat]} "*back in time*"
check_error table_column    {measure::column [measure::read_table [file join $::cases missing_column.dat]] dout_valid} "*no column*"

# ------------------------------------------------------------------------------
# co-simulation in step
# ------------------------------------------------------------------------------

check cosim_clean {measure::cosim_in_step [file join $::cases cosim_clean.log]} 1
check_error cosim_behind {measure::cosim_in_step [file join $::cases cosim_behind.log]} "*behind vtime' 1 times*"
check_error cosim_reversal {measure::cosim_in_step [file join $::cases cosim_reversal.log]} "*time reversal' 2 times*"
check_error cosim_no_log {measure::cosim_in_step [file join $::cases no_such.log]} "*no simulator log*"

# period starts: three rises of sense 3.2 us apart, so the clock is 100 ns
set times {0 1e-9 1.6e-6 1.601e-6 3.2e-6 3.201e-6 4.8e-6 4.801e-6 6.4e-6 6.401e-6}
set sense {0 1.8 1.8 0 0 1.8 1.8 0 0 1.8}
check measure_period_clock {lindex [measure::period_starts $::times $::sense 1.8 3 test] 1} 1e-7 1e-15
check measure_period_first {lindex [measure::period_starts $::times $::sense 1.8 3 test] 0 0} 0.5e-9 1e-15
check_error measure_period_too_few {measure::period_starts $::times $::sense 1.8 4 test} "test: 3 period starts, 4 needed"

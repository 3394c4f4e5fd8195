# ------------------------------------------------------------------------------
# test_post.tcl  front and loop figures from synthetic records
# ------------------------------------------------------------------------------

set clock [expr {2133.3333e-9 / 32}]
set period [expr {32 * $clock}]

# ------------------------------------------------------------------------------
# front record
# ------------------------------------------------------------------------------
# Nine periods with sense high in clocks 0 to 8. The clamped CDS step is 50 mV
# in periods 3 and 6; the lead gives b0 2.02 / 1.97 and b1 -0.99 / -1.016 by
# bank, and the preamplifier a gain of 12 with the StrongARM input at 12 times
# (lead - 0.5 mV). The lead rests at levels {bank_a bank_b} in the periods that
# dump each bank (odd periods dump bank a), 2 mV for both unless given. A shift
# of 1 puts one more settling period in front, so the sequence starts in an
# even period. ca_null is added to every after-sample of the charge amplifier.
# The second comparator's ramp follows the periods (twin_rows). twin is its
# StrongARM threshold and the centre of its ramp, or "none" for a record
# without the twin columns.

# Ramp of the second comparator: 50 decisions 0.5 mV apart at the StrongARM
# input, from 12.25 mV below centre to 12.25 mV above. Each decision is 1 when
# its level exceeds threshold, and held holds the other columns of the record.
# The input kicks by 10 mV while the comparator decides, which must not be
# read. A threshold on the 0.5 mV grid of the centre is found exactly.
proc twin_rows {start supply threshold centre held} {
    global clock
    set rows {}
    set previous 0
    for {set index 0} {$index < 50} {incr index} {
        set time [expr {$start + $index * $clock}]
        set level [expr {$centre - 0.01225 + 0.0005 * $index}]
        set bit [expr {$level > $threshold ? 1 : 0}]
        set before [expr {$previous * $supply}]
        set after [expr {$bit * $supply}]
        foreach {offset clk q sa} [list \
                -3e-9 0 $before $level \
                0 0 $before $level \
                1e-9 $supply $before [expr {$level - 0.01}] \
                4e-9 $supply $after [expr {$level + 0.01}] \
                [expr {$clock / 2}] $supply $after $level \
                [expr {$clock / 2 + 1e-9}] 0 $after $level] {
            lappend rows [concat [expr {$time + $offset}] $held $clk $q $sa]
        }
        set previous $bit
    }
    lappend rows [concat [expr {$start + 50 * $clock}] $held 0 [expr {$previous * $supply}] $level]
    return $rows
}

proc write_front {path supply rows twin} {
    set names {time sense x ca lead sa}
    if {$twin eq "none"} {
        write_table $path $names $rows
        return
    }
    lassign $twin threshold centre
    set held [lrange [lindex $rows end] 1 end]
    set start [expr {[lindex [lindex $rows end] 0] + 20e-9}]
    set rows [lmap row $rows {concat $row 0 0 [expr {$centre - 0.01225}]}]
    write_table $path [concat $names twin_clk twin_q twin_sa] \
        [concat $rows [twin_rows $start $supply $threshold $centre $held]]
}

proc front_record {path supply {swap 0} {late 0} {levels {0.002 0.002}} {shift 0} {ca_null 0} {twin {0.0 0.0}}} {
    global clock period
    set b0 {2.02 1.97}
    set b1 {-0.99 -1.016}
    if {$swap} {
        set b0 [lreverse $b0]
        set b1 [lreverse $b1]
    }
    set steps [concat [lrepeat $shift 0] {0 0 0 0.05 0 0 0.05 0 0}]
    set rows {}
    for {set index 0} {$index < [llength $steps]} {incr index} {
        set start [expr {$index * $period + 10e-9}]
        set step [lindex $steps $index]
        set previous [expr {$index > 0 ? [lindex $steps [expr {$index - 1}]] : 0}]
        set position [expr {$index - $shift}]
        set bank [expr {$position == 3 || $position == 4 ? 0 : 1}]
        set level [lindex $levels [expr {$index % 2 ? 0 : 1}]]
        set lead [expr {$level + [lindex $b0 $bank] * $step + [lindex $b1 $bank] * $previous}]
        if {$position == 4 || $position == 7} {
            set lead [expr {$level + [lindex $b1 [expr {$position == 4 ? 0 : 1}]] * $previous}]
        }
        set sa [expr {12.0 * ($lead - 0.0005)}]
        set x [expr {$step != 0 ? 4.0 : 0.0}]
        if {$late && $position == 7} {
            set x 4.0
        }
        foreach {offset sense ca} [list \
                0 0 0.9 \
                [expr {0.5e-9}] $supply 0.9 \
                [expr {2.5 * $clock}] $supply 0.9 \
                [expr {2.5 * $clock + 5e-9}] $supply [expr {0.9 + $step + $ca_null}] \
                [expr {9.5 * $clock}] 0 [expr {0.9 + $step + $ca_null}] \
                [expr {31 * $clock}] 0 0.9] {
            lappend rows [list [expr {$start + $offset}] $sense $x $ca $lead $sa]
        }
    }
    write_front $path $supply $rows $twin
}

set supply 1.8
front_record [scratch front.dat] $supply
set figures [front_figures [scratch front.dat] $supply]
check front_b0      {dict get $::figures b0} 1.97 1e-6
check front_b1      {dict get $::figures b1} -1.016 1e-6
check front_bank_a  {dict get $::figures b1_bank_a} -1.016 1e-6
check front_bank_b  {dict get $::figures b1_bank_b} -0.99 1e-6
check front_gain    {dict get $::figures preamp_gain} 12.0 1e-6
check front_offset  {dict get $::figures offset_mv} 1.5 1e-6
check front_bank_half {dict get $::figures bank_half_mv} 0.0 1e-6

front_record [scratch front_swapped.dat] $supply 1
set figures [front_figures [scratch front_swapped.dat] $supply]
check front_b0_swapped {dict get $::figures b0} 1.97 1e-6
check front_b1_swapped {dict get $::figures b1} -1.016 1e-6
check front_bank_a_swapped {dict get $::figures b1_bank_a} -0.99 1e-6
check front_bank_b_swapped {dict get $::figures b1_bank_b} -1.016 1e-6

front_record [scratch front_late.dat] $supply 0 1
check_error front_clamp_late {front_figures [scratch front_late.dat] $supply} "*no single 0 0 X 0 0 X 0 sequence*"

# ------------------------------------------------------------------------------
# StrongARM threshold
# ------------------------------------------------------------------------------
# A decision is 1 when the StrongARM input exceeds the threshold, so a
# threshold of +2.5 mV there, through the gain of 12, acts as -0.208333 mV at
# the comparator input. The 1.5 mV offset of the plain record becomes
# 1.291667 mV, and a threshold of -2.5 mV makes it 1.708333 mV.

set plain [front_figures [scratch front.dat] $supply]
check front_strongarm_none {dict get $::plain strongarm_mv} 0.0 1e-9

foreach {name threshold strongarm offset} {
    positive  0.0025 -0.2083333 1.2916667
    negative -0.0025  0.2083333 1.7083333
} {
    front_record [scratch front_$name.dat] $supply 0 0 {0.002 0.002} 0 0 [list $threshold 0.0]
    set figures [front_figures [scratch front_$name.dat] $supply]
    check front_${name}_strongarm {dict get $::figures strongarm_mv} $strongarm 1e-6
    check front_${name}_offset    {dict get $::figures offset_mv} $offset 1e-6
    check front_${name}_bank_a    {dict get $::figures offset_bank_a_mv} $offset 1e-6
    check front_${name}_bank_b    {dict get $::figures offset_bank_b_mv} $offset 1e-6
    check front_${name}_shift     {expr {[dict get $::figures offset_bank_a_mv] - [dict get $::plain offset_bank_a_mv]}} \
        $strongarm 1e-6
    check front_${name}_bank_half {dict get $::figures bank_half_mv} 0.0 1e-6
    check front_${name}_b1        {dict get $::figures b1} -1.016 1e-6
    check front_${name}_gain      {dict get $::figures preamp_gain} 12.0 1e-6
}

# A threshold beyond the ramp never flips the decision, and a record without
# the second comparator has no twin columns.
front_record [scratch front_beyond.dat] $supply 0 0 {0.002 0.002} 0 0 {0.02 0.0}
check_error front_strongarm_beyond {front_figures [scratch front_beyond.dat] $supply} "*never flips*"
front_record [scratch front_no_twin.dat] $supply 0 0 {0.002 0.002} 0 0 none
check_error front_strongarm_missing {front_figures [scratch front_no_twin.dat] $supply} "*no column 'twin_clk'*"

# Decisions and threshold of short hand-made ramps: levels -2 to +0.5 mV in
# 0.5 mV steps, first decision 1 at -0.5 mV.
proc twin_case {name} {
    set table [measure::read_table [file join $::cases $name]]
    lassign [measure::clocked_decisions [measure::column $table time] [measure::column $table twin_clk] \
        [measure::column $table twin_sa] [measure::column $table twin_q] 1.8 2e-9] levels bits
    return [measure::ramp_threshold $levels $bits]
}
check twin_ramp {twin_case twin_ramp.dat} -0.00075 1e-12
check_error twin_never     {twin_case twin_never.dat} "*never flips*"
check_error twin_twice     {twin_case twin_twice.dat} "*flips 3 times*"
check_error twin_falling   {twin_case twin_falling.dat} "*from 1 to 0*"
check_error twin_undecided {twin_case twin_undecided.dat} "*undecided*"
check_error twin_garbled   {twin_case twin_garbled.dat} "*not a number*"
check_error twin_no_clock  {twin_case twin_no_clock.dat} "*0 comparator clock edges*"
check_error twin_level_falls {measure::ramp_threshold {0.001 0.0005 0.0} {0 1 1}} "*does not rise*"
check_error twin_lengths     {measure::ramp_threshold {0.001 0.002} {0 1 1}} "*2 levels and 3 decisions*"

# ------------------------------------------------------------------------------
# front record with unequal banks
# ------------------------------------------------------------------------------
# The clamp sequence starts after settle periods, so it starts in bank a when
# settle is even. Each bank has its own taps, CDS null and lead offset. A
# period's CDS output sits at the null of the bank that it samples, and its
# lead output carries the offset of the bank that it dumps. The 18 nm step
# gives 35 mV of CDS output. The StrongARM input is 12 times (lead - 0.5 mV),
# so the bank offsets at the comparator input are the lead null levels less
# 0.5 mV: -3.78957 mV where bank a is dumped and -0.69346 mV where bank b is.

proc bank_front_record {path supply settle banks {cubic 0.0} {twin {0.0 0.0}}} {
    global clock period
    set count [expr {$settle + 8}]
    set previous [dict get $banks b cds]
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$index * $period + 10e-9}]
        set sampled [expr {$index % 2 ? "b" : "a"}]
        set dumped [expr {$index % 2 ? "a" : "b"}]
        set x [expr {$index == $settle + 2 || $index == $settle + 5 ? 18.0 : 0.0}]
        set signal [expr {[dict get $banks $sampled cds] + ($x != 0 ? 0.035 : 0.0)}]
        set lead [expr {[dict get $banks $dumped lead] + [dict get $banks $sampled b0] * $signal
            + [dict get $banks $dumped b1] * $previous}]
        set input [expr {$lead - 0.0005}]
        set sa [expr {12.0 * ($input - $cubic * $input * $input * $input)}]
        foreach {offset sense ca} [list \
                0 0 0.9 \
                [expr {0.5e-9}] $supply 0.9 \
                [expr {2.5 * $clock}] $supply 0.9 \
                [expr {2.5 * $clock + 5e-9}] $supply [expr {0.9 + $signal}] \
                [expr {9.5 * $clock}] 0 [expr {0.9 + $signal}] \
                [expr {31 * $clock}] 0 0.9] {
            lappend rows [list [expr {$start + $offset}] $sense $x $ca $lead $sa]
        }
        set previous $signal
    }
    write_front $path $supply $rows $twin
}

set banks {
    a {b0 2.012 b1 -0.988 cds -0.00161 lead  0.003}
    b {b0 1.975 b1 -1.014 cds -0.00399 lead -0.001}
}

foreach {order settle} {a_first 4 b_first 5} {
    bank_front_record [scratch front_$order.dat] 1.62 $settle $banks
    set figures [front_figures [scratch front_$order.dat] 1.62]
    check front_${order}_b0        {dict get $::figures b0} 1.975 1e-6
    check front_${order}_b1        {dict get $::figures b1} -1.014 1e-6
    check front_${order}_b1_bank_a {dict get $::figures b1_bank_a} -0.988 1e-6
    check front_${order}_b1_bank_b {dict get $::figures b1_bank_b} -1.014 1e-6
    check front_${order}_gain      {dict get $::figures preamp_gain} 12.0 1e-6
    check front_${order}_offset    {dict get $::figures offset_mv} -3.78957 1e-6
    check front_${order}_bank_half {dict get $::figures bank_half_mv} -1.548055 1e-6
    check front_${order}_bank_a    {dict get $::figures offset_bank_a_mv} -3.78957 1e-5
    check front_${order}_bank_b    {dict get $::figures offset_bank_b_mv} -0.69346 1e-5
    check front_${order}_ca_null   {dict get $::figures ca_null_mv} -2.8 1e-6
}

# The threshold moves both banks alike. -30 mV at the StrongARM input adds
# 2.5 mV, which leaves bank b the worse (-1.28957 and 1.80654 mV), and +6 mV
# takes 0.5 mV, which leaves bank a the worse (-4.28957 and -1.19346 mV).
foreach {order settle} {a_first 4 b_first 5} {
    foreach {name threshold worst bank_a bank_b} {
        low  -0.030  1.80654 -1.28957  1.80654
        high  0.006 -4.28957 -4.28957 -1.19346
    } {
        bank_front_record [scratch front_${order}_$name.dat] 1.62 $settle $banks 0.0 [list $threshold $threshold]
        set figures [front_figures [scratch front_${order}_$name.dat] 1.62]
        check front_${order}_${name}_offset    {dict get $::figures offset_mv} $worst 1e-5
        check front_${order}_${name}_bank_a    {dict get $::figures offset_bank_a_mv} $bank_a 1e-5
        check front_${order}_${name}_bank_b    {dict get $::figures offset_bank_b_mv} $bank_b 1e-5
        check front_${order}_${name}_bank_half {dict get $::figures bank_half_mv} -1.548055 1e-6
    }
}

# A preamplifier that compresses by 19.6% at the 70 mV step and 4.9% at its
# echo, with no offsets, so that the gain at zero is exactly 12. Equal step
# and echo leave nothing to extrapolate from.
set banks {
    a {b0 2.0 b1 -1.0 cds 0.0 lead 0.0005}
    b {b0 2.0 b1 -1.0 cds 0.0 lead 0.0005}
}
bank_front_record [scratch front_compressed.dat] 1.62 4 $banks 40.0
set figures [front_figures [scratch front_compressed.dat] 1.62]
check front_compressed_gain   {dict get $::figures preamp_gain} 12.0 1e-6
check front_compressed_b0     {dict get $::figures b0} 2.0 1e-6
check front_compressed_offset {dict get $::figures offset_mv} 0.0 1e-6

set banks {
    a {b0 2.0 b1 -2.0 cds 0.0 lead 0.0005}
    b {b0 2.0 b1 -2.0 cds 0.0 lead 0.0005}
}
bank_front_record [scratch front_alike.dat] 1.62 4 $banks
check_error front_gain_alike {front_figures [scratch front_alike.dat] 1.62} "*too alike*"

check_error front_missing {front_figures [scratch no_front.dat] 1.8} "*no data file*"
check_error front_columns {front_figures [file join $::cases missing_column.dat] 1.8} "*no column*"

# ------------------------------------------------------------------------------
# loop record
# ------------------------------------------------------------------------------
# 100 periods: decisions 0 for the first 32, then three ones in four. Power is
# 0.5 mW up to the 32nd decision and 0.6 mW after it.

proc loop_record {path supply count} {
    global clock period
    set rows {}
    set dout 0
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$index * $period}]
        set bit [expr {$index < 32 ? 0 : ($index % 4 != 0)}]
        set early [expr {$index < 32 ? 0.5e-3 : 0.6e-3}]
        set power [expr {$index < 31 ? 0.5e-3 : 0.6e-3}]
        set level [expr {$bit ? $supply : 0}]
        lappend rows [list [expr {$start + 1e-9}] $dout 0 $early]
        lappend rows [list [expr {$start + 10 * $clock}] $level 0 $early]
        lappend rows [list [expr {$start + 10 * $clock + 1e-9}] $level $supply $early]
        lappend rows [list [expr {$start + 11 * $clock}] $level $supply $early]
        lappend rows [list [expr {$start + 11 * $clock + 1e-9}] $level 0 $power]
        lappend rows [list [expr {$start + $period - 1e-9}] $level 0 $power]
        set dout $level
    }
    write_table $path {time dout dout_valid power} $rows
}

loop_record [scratch loop.dat] 1.8 100
set figures [loop_figures [scratch loop.dat] 1.8]
check loop_density {dict get $::figures density} 0.75
check loop_power   {dict get $::figures power_mw} 0.6 1e-5

loop_record [scratch loop_low.dat] 1.62 100
set figures [loop_figures [scratch loop_low.dat] 1.62]
check loop_density_low_supply {dict get $::figures density} 0.75

loop_record [scratch loop_short.dat] 1.8 90
check_error loop_too_short {loop_figures [scratch loop_short.dat] 1.8} "*90 decisions, 96 needed*"
check_error loop_garbled {loop_figures [file join $::cases garbled.dat] 1.8} "*not a number*"

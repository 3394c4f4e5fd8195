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

proc front_record {path supply {swap 0} {late 0} {levels {0.002 0.002}} {shift 0} {ca_null 0}} {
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
    write_table $path {time sense x ca lead sa} $rows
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
# front record with unequal banks
# ------------------------------------------------------------------------------
# The clamp sequence starts after settle periods, so it starts in bank a when
# settle is even. Each bank has its own taps, CDS null and lead offset. A
# period's CDS output sits at the null of the bank that it samples, and its
# lead output carries the offset of the bank that it dumps. The 18 nm step
# gives 35 mV of CDS output. The StrongARM input is 12 times (lead - 0.5 mV),
# so the bank offsets at the comparator input are the lead null levels less
# 0.5 mV: -3.78957 mV where bank a is dumped and -0.69346 mV where bank b is.

proc bank_front_record {path supply settle banks {cubic 0.0}} {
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
    write_table $path {time sense x ca lead sa} $rows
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

# ------------------------------------------------------------------------------
# measure.tcl  waveform measurements for the channel benches
# ------------------------------------------------------------------------------
# Every procedure raises an error when its input is missing, short or garbled,
# so a bench never prints a figure that was not measured.

namespace eval measure {}

# ------------------------------------------------------------------------------
# table input
# ------------------------------------------------------------------------------

# Whole text of a file, which must exist; what names the file in the error.
proc measure::read_text {path what} {
    if {![file readable $path]} {
        error "measure: no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Reads a wrdata file written with wr_singlescale and wr_vecnames: one header
# line of names, then rows of numbers with the time first and increasing.
proc measure::read_table {path} {
    set text [measure::read_text $path "data file"]

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "measure: $path has no header of names"
    }
    foreach name $names {
        set table($name) {}
    }

    set previous -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: $path row $row has [llength $fields] fields, not $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "measure: $path row $row holds '$value', not a number"
            }
            lappend table($name) $value
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "measure: $path row $row goes back in time"
        }
        set previous $time
    }
    return [array get table]
}

# Returns one column of a table, by name.
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' (have [lsort [dict keys $table]])"
    }
    return [dict get $table $name]
}

# ------------------------------------------------------------------------------
# waveform primitives
# ------------------------------------------------------------------------------

# Times at which values cross threshold in the given direction (rise or fall),
# interpolated linearly between samples.
proc measure::crossings {times values threshold direction} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not '$direction'"
    }
    set result {}
    set time0 [lindex $times 0]
    set value0 [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$value0 < $threshold && $value >= $threshold}]
        } else {
            set crossed [expr {$value0 > $threshold && $value <= $threshold}]
        }
        if {$crossed} {
            set fraction [expr {($threshold - $value0) / double($value - $value0)}]
            lappend result [expr {$time0 + $fraction * ($time - $time0)}]
        }
        set time0 $time
        set value0 $value
    }
    return $result
}

# Period starts, the rising edges of sense at half the supply, and the clock
# that their mean spacing gives (32 clocks a period). At least needed starts
# must be found; bench names the caller in the error.
proc measure::period_starts {times sense supply needed bench} {
    set starts [measure::crossings $times $sense [expr {$supply / 2.0}] rise]
    if {[llength $starts] < $needed} {
        error "$bench: [llength $starts] period starts, $needed needed"
    }
    set period [expr {([lindex $starts end] - [lindex $starts 0]) / ([llength $starts] - 1.0)}]
    return [list $starts [expr {$period / 32.0}]]
}

# Index of the period holding time t: the last start at or before it.
proc measure::period_index {starts t} {
    if {[llength $starts] == 0 || $t < [lindex $starts 0]} {
        error "measure: time $t lies before the first period"
    }
    set index 0
    foreach start $starts {
        if {$start > $t} break
        incr index
    }
    return [expr {$index - 1}]
}

# Value at time t, interpolated linearly; t must lie inside the record.
proc measure::sample {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set time0 [lindex $times $low]
    set time1 [lindex $times $high]
    set value0 [lindex $values $low]
    set value1 [lindex $values $high]
    if {$time1 == $time0} {
        return $value1
    }
    return [expr {$value0 + ($value1 - $value0) * ($t - $time0) / ($time1 - $time0)}]
}

# Time average of values between t1 and t2, by the trapezoid rule.
proc measure::average {times values t1 t2} {
    if {!($t2 > $t1)} {
        error "measure: empty window $t1 to $t2"
    }
    set area 0.0
    set time0 $t1
    set value0 [measure::sample $times $values $t1]
    foreach time $times value $values {
        if {$time <= $t1} continue
        if {$time >= $t2} break
        set area [expr {$area + 0.5 * ($value + $value0) * ($time - $time0)}]
        set time0 $time
        set value0 $value
    }
    set value [measure::sample $times $values $t2]
    set area [expr {$area + 0.5 * ($value + $value0) * ($t2 - $time0)}]
    return [expr {$area / ($t2 - $t1)}]
}

# ------------------------------------------------------------------------------
# loop figures
# ------------------------------------------------------------------------------

# Decisions of the registered bitstream: dout read half way through each
# dout_valid pulse. Levels are judged against half the supply.
proc measure::decisions {times dout valid supply} {
    set threshold [expr {$supply / 2.0}]
    set rises [measure::crossings $times $valid $threshold rise]
    set falls [measure::crossings $times $valid $threshold fall]
    set bits {}
    set ends {}
    foreach rise $rises {
        set fall {}
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq {}} break
        set level [measure::sample $times $dout [expr {0.5 * ($rise + $fall)}]]
        lappend bits [expr {$level > $threshold ? 1 : 0}]
        lappend ends $fall
    }
    return [list $bits $ends]
}

# Density of ones over the last `window` of the first `total` decisions.
proc measure::density {bits total window} {
    if {[llength $bits] < $total} {
        error "measure: [llength $bits] decisions, $total needed"
    }
    if {$window < 1 || $window > $total} {
        error "measure: window $window does not fit in $total decisions"
    }
    set ones 0
    foreach bit [lrange $bits [expr {$total - $window}] [expr {$total - 1}]] {
        incr ones $bit
    }
    return [expr {double($ones) / $window}]
}

# ------------------------------------------------------------------------------
# clamp sequence
# ------------------------------------------------------------------------------

# Of a list of values, the one farthest from target; the first on a tie.
proc measure::worst {values target} {
    if {[llength $values] == 0} {
        error "measure: no values to judge"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) > abs($result - $target)} {
            set result $value
        }
    }
    return $result
}

# Index of the first period of the clamp sequence 0 0 X 0 0 X 0 in a list of
# per-period displacements, after at least one settling period at 0. The
# sequence must appear exactly once, with nothing but 0 before and after it.
proc measure::clamp_start {clamp} {
    set found {}
    for {set index 1} {$index + 7 <= [llength $clamp]} {incr index} {
        set step [lindex $clamp [expr {$index + 2}]]
        if {abs($step) < 1e-3} continue
        set match 1
        foreach value [lrange $clamp $index [expr {$index + 6}]] expected [list 0 0 $step 0 0 $step 0] {
            if {abs($value - $expected) > 1e-6 * abs($step)} {
                set match 0
            }
        }
        if {$match} {
            lappend found $index
        }
    }
    if {[llength $found] != 1} {
        error "front: clamp [join $clamp { }] holds no single 0 0 X 0 0 X 0 sequence"
    }
    set first [lindex $found 0]
    foreach value [concat [lrange $clamp 0 [expr {$first - 1}]] [lrange $clamp [expr {$first + 7}] end]] {
        if {abs($value) > 1e-6} {
            error "front: clamp [join $clamp { }] moves outside its sequence"
        }
    }
    return $first
}

# ------------------------------------------------------------------------------
# ping-pong banks
# ------------------------------------------------------------------------------

# Bank that a period samples, period 0 being the first full period after
# reset. A period dumps the bank that the period before it sampled.
proc measure::sampled_bank {period} {
    if {![string is integer -strict $period]} {
        error "measure: period '$period' is not a count"
    }
    return [expr {$period % 2 == 0 ? "a" : "b"}]
}

# Null levels of a per-period reading over the clamp sequence 0 0 X 0 0 X 0,
# and each reading less the level of its own parity. Periods of one parity
# sample the same bank and dump the other, so they share a level: periods 0
# and 4 give the even level and period 1 the odd one.
proc measure::bank_nulls {values} {
    if {[llength $values] != 7} {
        error "measure: seven periods needed, got [llength $values]"
    }
    set levels [list [expr {([lindex $values 0] + [lindex $values 4]) / 2.0}] [lindex $values 1]]
    set changes {}
    set index 0
    foreach value $values {
        lappend changes [expr {$value - [lindex $levels [expr {$index % 2}]]}]
        incr index
    }
    return [list levels $levels changes $changes]
}

# ------------------------------------------------------------------------------
# lead coefficients
# ------------------------------------------------------------------------------

# Lead coefficients from per-period samples of the clamp sequence: s is the
# charge amplifier's CDS difference and y the lead output at evaluation, both
# differential. Both carry a null level of their own in each parity (the CDS
# output is not zero at x = 0 under mismatch), and both are taken off before
# the solve. Each X period and the one after it then give one pair of taps,
# y[n] = b0 s[n] + b1 s[n-1], solved exactly.
proc measure::lead_taps {s y} {
    if {[llength $s] != 7 || [llength $y] != 7} {
        error "measure: seven periods needed, got [llength $s] and [llength $y]"
    }
    set cds [measure::bank_nulls $s]
    set lead [measure::bank_nulls $y]
    set signal [dict get $cds changes]
    set output [dict get $lead changes]

    set b0 {}
    set b1 {}
    foreach step {2 5} {
        set before [lindex $signal [expr {$step - 1}]]
        set current [lindex $signal $step]
        set next [lindex $signal [expr {$step + 1}]]
        set determinant [expr {$current * $current - $before * $next}]
        if {abs($current) < 1e-6 || abs($determinant) < 1e-12} {
            error "measure: the clamped step gave no charge amplifier signal"
        }
        set response [lindex $output $step]
        set echo [lindex $output [expr {$step + 1}]]
        lappend b0 [expr {($response * $current - $before * $echo) / $determinant}]
        lappend b1 [expr {($current * $echo - $next * $response) / $determinant}]
    }
    return [list b0 $b0 b1 $b1 offsets [dict get $lead levels] cds_nulls [dict get $cds levels]]
}

# ------------------------------------------------------------------------------
# bench post-processing entry
# ------------------------------------------------------------------------------

# Raises an error when a simulator log shows the analog solver and the
# co-simulated logic out of step. Such a run has phases at the wrong time.
proc measure::cosim_in_step {path} {
    set text [measure::read_text $path "simulator log"]
    foreach message {
        "time reversal"
        "XSPICE time is behind vtime"
        "output scheduled with impossible delay"
        "simulated event is in the past"
        "requested output in the past"
    } {
        set count [regexp -all -nocase -- [string map {. \\.} $message] $text]
        if {$count > 0} {
            error "measure: $path holds '$message' $count times"
        }
    }
    return 1
}

# Runs figures_proc on a record and prints "name = value" lines. The record is
# the one named on the command line with its supply, or the bench's own file
# in SIGNOFF_DIR at SIGNOFF_VDD, whose simulator log (run.log) must show the
# co-simulation in step. Any error ends the script with status 1.
proc measure::post {figures_proc record} {
    global argv env
    if {[llength $argv] == 2} {
        lassign $argv path supply
    } else {
        set path [file join $env(SIGNOFF_DIR) $record]
        set supply $env(SIGNOFF_VDD)
        if {[catch {measure::cosim_in_step [file join $env(SIGNOFF_DIR) run.log]} problem]} {
            puts stderr $problem
            exit 1
        }
    }
    if {[catch {$figures_proc $path $supply} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# ------------------------------------------------------------------------------
# comparator threshold on a ramp
# ------------------------------------------------------------------------------

# Decisions of a clocked comparator: its input level a margin before each
# rising clock edge, and its output 0.4 of the shortest edge spacing after
# that edge. Clock and output are judged against half the supply, and an
# output between 20% and 80% of the supply is an error.
proc measure::clocked_decisions {times clock input output supply margin} {
    set threshold [expr {$supply / 2.0}]
    set rises [measure::crossings $times $clock $threshold rise]
    if {[llength $rises] < 2} {
        error "measure: [llength $rises] comparator clock edges, at least 2 needed"
    }
    set spacing Inf
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        set spacing [expr {min($spacing, $later - $earlier)}]
    }
    set levels {}
    set bits {}
    foreach rise $rises {
        lappend levels [measure::sample $times $input [expr {$rise - $margin}]]
        set level [measure::sample $times $output [expr {$rise + 0.4 * $spacing}]]
        if {abs($level - $threshold) < 0.3 * $supply} {
            error "measure: comparator output [format %.3g $level] V at [format %.4g $rise] s is undecided"
        }
        lappend bits [expr {$level > $threshold ? 1 : 0}]
    }
    return [list $levels $bits]
}

# Threshold of a comparator on a rising ramp: half way between the input
# levels of the last decision 0 and the first decision 1. The decisions must
# change exactly once, from 0 to 1, and the level must rise across it.
proc measure::ramp_threshold {levels bits} {
    if {[llength $levels] != [llength $bits] || [llength $bits] < 2} {
        error "measure: [llength $levels] levels and [llength $bits] decisions on the ramp"
    }
    set changes {}
    for {set index 1} {$index < [llength $bits]} {incr index} {
        if {[lindex $bits $index] != [lindex $bits [expr {$index - 1}]]} {
            lappend changes $index
        }
    }
    if {[llength $changes] == 0} {
        error "measure: the comparator never flips over the ramp (every decision [lindex $bits 0])"
    }
    if {[llength $changes] > 1} {
        error "measure: the comparator flips [llength $changes] times over the ramp ([join $bits {}])"
    }
    set first [lindex $changes 0]
    if {[lindex $bits $first] != 1} {
        error "measure: the comparator flips from 1 to 0 on a rising ramp"
    }
    set below [lindex $levels [expr {$first - 1}]]
    set above [lindex $levels $first]
    if {!($above > $below)} {
        error "measure: the ramp level does not rise across the flip ($below to $above)"
    }
    return [expr {($below + $above) / 2.0}]
}

# ------------------------------------------------------------------------------
# test_model.tcl  loop model, its decks and its spectra
# ------------------------------------------------------------------------------

source [file join $root scripts model_bench.tcl]

set model_cases [file join $cases model]

proc model_write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Compiles the listed sources of a copy of the project (tree) in Icarus with
# parameter overrides and returns the lines that the run prints. A patch, if
# given, is applied to the copy first.
proc model_copy {name patch} {
    global root
    set tree [scratch model_$name]
    file delete -force $tree
    file mkdir $tree
    foreach folder {rtl model benches} {
        file copy [file join $root $folder] $tree
    }
    if {$patch ne ""} {
        exec patch -s -p1 -d $tree -i $patch
    }
    return $tree
}

proc model_icarus {tree top sources overrides arguments} {
    set image [file join $tree $top.vvp]
    set command [list iverilog -g2012 -s $top -o $image]
    foreach {name value} $overrides {
        lappend command -P$top.$name=$value
    }
    exec {*}$command {*}[lmap source $sources {file join $tree $source}]
    return [split [exec vvp -n $image {*}$arguments] "\n"]
}

# Density of a record made by the model testbench over its last window, and
# the mean of x (nm) over the same periods.
proc model_density {tree name overrides periods window} {
    set record [file join $tree $name.dat]
    model_icarus $tree model_tb $model::sources [concat $overrides [list PERIODS $periods]] \
        [list +record=$record]
    lassign [model::read_record $record] bits positions means
    set tail [lrange $means end-[expr {$window - 1}] end]
    return [list [measure::density $bits $periods $window] \
        [expr {[::tcl::mathop::+ {*}$tail] / double($window)}]]
}

# ------------------------------------------------------------------------------
# element
# ------------------------------------------------------------------------------
# From an impulse the element must ring at 16.2 kHz with Q 17.6: the frequency
# from the rising zero crossings, Q from the decay of x over ten cycles.

proc ringing {tree} {
    global model_cases
    set lines [model_icarus $tree element_tb \
        [list model/sense_element.sv [file join $model_cases element_tb.sv]] {} {}]
    set times {}
    set values {}
    foreach line $lines {
        if {[regexp {^(\S+) (\S+)$} $line -> t value]} {
            lappend times $t
            lappend values $value
        }
    }
    set rises [measure::crossings $times $values 0.0 rise]
    if {[llength $rises] < 12} {
        error "element: [llength $rises] rising crossings"
    }
    set cycle [expr {([lindex $rises 11] - [lindex $rises 1]) / 10.0}]
    # peaks a quarter cycle after rising crossings
    set first [measure::sample $times $values [expr {[lindex $rises 1] + $cycle / 4.0}]]
    set last  [measure::sample $times $values [expr {[lindex $rises 11] + $cycle / 4.0}]]
    return [list [expr {1.0 / $cycle}] [expr {3.14159265358979 * 10.0 / log($first / $last)}]]
}

set element_tree [model_copy element ""]
file copy -force [file join $model_cases element_tb.sv] $element_tree
lassign [ringing $element_tree] frequency quality
check model_element_frequency {set frequency} 16200.0 40.0
check model_element_quality {set quality} 17.6 0.3

# ------------------------------------------------------------------------------
# charge amplifier gain
# ------------------------------------------------------------------------------
# G for 5 nm against VDD (1 - C0/Cnode) dC/dx / Cf / (1 + Cnode / (A Cf)),
# with Cnode = Cf + C0 + Cpar + Cin = 465 fF and A = 1000.

proc model_gain {tree} {
    global model_cases
    foreach line [model_icarus $tree gain_tb \
            [list model/charge_amp.sv [file join $model_cases gain_tb.sv]] {} {}] {
        if {[regexp {^gain_mv_per_nm (\S+)$} $line -> gain]} {
            return $gain
        }
    }
    error "gain: no gain printed"
}

set node 465e-15
set slope [expr {60e-15 * (1.0 / (1.0 - 5e-3) - 1.0 / (1.0 + 5e-3)) / 5.0}]
set expected_gain [expr {1e3 * 1.8 * (1.0 - 60e-15 / $node) * $slope / 80e-15 \
    / (1.0 + $node / (1000.0 * 80e-15))}]
check model_gain {model_gain $element_tree} $expected_gain [expr {1e-4 * $expected_gain}]

set doubled_tree [model_copy gain_doubled [file join $model_cases gain_doubled.patch]]
check model_gain_doubled_is_caught {
    expr {abs([model_gain $doubled_tree] - $expected_gain) > 0.5 * $expected_gain}
} 1

# ------------------------------------------------------------------------------
# loop density against the mean force balance
# ------------------------------------------------------------------------------
# With ideal blocks the feedback force of one phase, 0.5 (C0/g0) VDD^2, acts
# for 8 of 32 clocks. Over a long record the mean force is zero, so a static
# force F and the spring at the mean displacement give a density of
# 0.5 + 2 (F - k mean(x)) / F_fb. Two forces of opposite sign are run.

set feedback_force [expr {0.5 * 60e-15 / 1e-6 * 1.8 * 1.8}]
set stiffness [expr {0.08e-9 * pow(2.0 * 3.14159265358979 * 16.2e3, 2)}]
foreach {name ratio} {half_positive 0.125 quarter_negative -0.0625} {
    set force [expr {$ratio * $feedback_force}]
    lassign [model_density $element_tree $name [list F_EXTERNAL $force] 1056 1024] density mean
    check model_density_$name {set density} \
        [expr {0.5 + 2.0 * ($force - $stiffness * $mean * 1e-9) / $feedback_force}] 0.003
    check model_mean_$name {expr {abs($mean) < 3.0}} 1
}

set swapped_tree [model_copy feedback_swapped [file join $model_cases feedback_swapped.patch]]
check model_feedback_swapped_is_caught {
    lassign [model_density $swapped_tree swapped \
        [list F_EXTERNAL [expr {0.125 * $feedback_force}]] 96 64] density
    expr {abs($density - 0.75) > 0.05}
} 1

# ------------------------------------------------------------------------------
# records, figures and decks
# ------------------------------------------------------------------------------

set record [scratch model_record.dat]
model_write $record "1 0.5 0.1 2.5 -0.1\n0 -1.25e+00 0.2 -3 0.2\n1 3 -4e-1 1e-1 0"
check model_record_bits {lindex [model::read_record $record] 0} {1 0 1}
check model_record_positions {lindex [model::read_record $record] 1} {0.5 -1.25e+00 3}
check model_record_means {lindex [model::read_record $record] 2} {0.1 0.2 -4e-1}
check model_record_levels {lindex [model::read_record $record] 3} {2.5 -3 1e-1}
check model_record_noises {lindex [model::read_record $record] 4} {-0.1 0.2 0}

model_write $record "1 0.5 0 0 0\n2 0.1 0 0 0"
check_error model_record_garbled {model::read_record $record} "*garbled*"
model_write $record "1 0.5 0 0"
check_error model_record_short_line {model::read_record $record} "*garbled*"
check_error model_record_missing {model::read_record [scratch no_such_record.dat]} "*no model record*"

check model_printed {
    model::printed "gain_db = 70.5\nerror: nothing\nsettle_ns = 1.6e+02\nnote = high\n  vn_mv =2"
} {gain_db 70.5 settle_ns 1.6e+02 vn_mv 2}
check_error model_require_missing {model::require {gain_db 70} {gain_db settle_ns} ota} "*printed no settle_ns*"

# A deck that includes a file defining two cells, one of which the netlist
# already holds.
set netlist [file join $model_cases netlist.spice]
set text [model::deck [file join $model_cases deck.sp] /header.spice $netlist]
set lines [split $text "\n"]
check model_deck_title {lindex $lines 0} "model deck case"
check model_deck_header {lrange $lines 1 2} [list ".include /header.spice" ".include $netlist"]
check model_deck_drops_listed {regexp -nocase {\.subckt\s+cell_listed} $text} 0
check model_deck_keeps_other {regexp -nocase {\.subckt\s+cell_other} $text} 1
check model_deck_root {regexp {\$ROOT} $text} 0
check_error model_deck_missing_include {
    model::deck [file join $model_cases deck_missing.sp] /header.spice $netlist
} "*no deck*"

# ------------------------------------------------------------------------------
# parameters
# ------------------------------------------------------------------------------
# A settling time of 433.3 ns, the after-sample's distance from the step,
# leaves 0.1%. Offsets by bank are unequal, so a swap shows.

set parameters [model::parameters 1.8 {gain_db 60} {settle_ns 433.3333333} {vn_mv 2.5} \
    {b0 2.01 b1_bank_a -0.99 b1_bank_b -1.02 offset_bank_a_mv 0.4 offset_bank_b_mv -1.5}]
check model_parameter_gain {dict get $parameters OTA_GAIN} 1000.0 1e-6
check model_parameter_settling {dict get $parameters SETTLE_ERROR} 0.001 1e-9
check model_parameter_offset_a {dict get $parameters OFFSET_A} 0.0004 1e-12
check model_parameter_offset_b {dict get $parameters OFFSET_B} -0.0015 1e-12
check model_parameter_b1_b {dict get $parameters B1_B} -1.02
check model_parameter_noise {dict get $parameters NOISE} 0.0025 1e-12
check model_parameter_force {dict get $parameters F_EXTERNAL} [expr {60e-9 * 1.8 * 1.8 / 16}] 1e-15

# The model takes each bank's offset as the front bench gives it, StrongARM
# threshold included. The record has banks at -3.78957 and -0.69346 mV before
# the threshold, which adds 2.5 mV to both.
set front [front_figures [file join $model_cases front_threshold.dat] 1.62]
set parameters [model::parameters 1.62 {gain_db 60} {settle_ns 433.3333333} {vn_mv 2.5} $front]
check model_front_strongarm {dict get $front strongarm_mv} 2.5 1e-6
check model_front_offset_a  {dict get $parameters OFFSET_A} -0.00128957 1e-8
check model_front_offset_b  {dict get $parameters OFFSET_B} 0.00180654 1e-8

check_error model_parameter_settling_zero {
    model::parameters 1.8 {gain_db 60} {settle_ns 0} {vn_mv 2} \
        {b0 2 b1_bank_a -1 b1_bank_b -1 offset_bank_a_mv 0 offset_bank_b_mv 0}
} "*not positive*"

# ------------------------------------------------------------------------------
# spectra
# ------------------------------------------------------------------------------

proc tone {count rate frequency amplitude {offset 0.0}} {
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$offset + $amplitude * cos(2.0 * 3.14159265358979 * $frequency * $n / $rate)}]
    }
    return $values
}

set rate [expr {15e6 / 32}]
check model_band_tone {model::band_power [tone 8192 $rate 16200 0.3 0.75] $rate 16100 16300} 0.045 0.0005
check model_band_tone_outside {model::band_power [tone 8192 $rate 20000 0.3] $rate 16100 16300} 0.0 1e-6
check_error model_band_short {model::band_power {1 0 1} $rate 16100 16300} "*too few*"
check_error model_band_nyquist {model::band_power [tone 128 $rate 1000 1] $rate 16100 300000} "*does not fit*"

# The comparator linearised: with noise far above the signal the electronic
# part dominates, with a small noise the quantization error does, and a
# record without noise must fail. Inputs are a seeded pseudo-random sequence.
expr {srand(11)}
set levels {}
set big {}
set small {}
for {set n 0} {$n < 8192} {incr n} {
    lappend levels [expr {20.0 * (rand() - 0.5)}]
    lappend big [expr {200.0 * (rand() - 0.5)}]
    lappend small [expr {0.2 * (rand() - 0.5)}]
}
proc signs {levels noises} {
    lmap level $levels noise $noises {expr {$level + $noise > 0 ? 1 : 0}}
}
check model_noise_margin_large {
    expr {[model::noise_margin [signs $levels $big] $levels $big] > 3.0}
} 1
check model_noise_margin_small {
    expr {[model::noise_margin [signs $levels $small] $levels $small] < -20.0}
} 1
check_error model_noise_margin_none {
    model::noise_margin [signs $levels [lrepeat 8192 0.0]] $levels [lrepeat 8192 0.0]
} "*no electronic noise*"

# ------------------------------------------------------------------------------
# long records
# ------------------------------------------------------------------------------

source [file join $root scripts model_records.tcl]

check model_fit_slope {lindex [model::fit_line {-1 0.2 0 0.5 1 0.8 2 1.1}] 0} 0.3 1e-12
check model_fit_intercept {lindex [model::fit_line {-1 0.2 0 0.5 1 0.8 2 1.1}] 1} 0.5 1e-12
check_error model_fit_one_point {model::fit_line {1 2}} "*two points*"
check model_normal_one_sigma {expr {[model::normal 1.0] - [model::normal -1.0]}} 0.682689 1e-6
check model_normal_asymmetric {model::normal -2.0} 0.0227501 1e-6

# unequal sides, so a swap of low and high shows
set sweep {-1.0 0.69 -0.75 0.70 -0.5 0.72 0.0 0.75 0.5 0.78 1.0 0.80 1.5 0.81 2.0 0.79}
check model_window_range {model::window_range $sweep 0.70 0.80} {-0.75 1.0}
check_error model_window_no_zero {model::window_range {-1 0.75 1 0.75} 0.70 0.80} "*no point at zero*"
check_error model_window_zero_outside {model::window_range {-1 0.75 0.0 0.9 1 0.75} 0.70 0.80} "*outside the window*"

set parameters_file [scratch model_parameters.txt]
model::write_parameters $parameters_file {VDD 1.62 VCM 0.891 F_EXTERNAL 2.4e-9 OTA_GAIN 1500 SETTLE_ERROR 1e-7 B0 2.0 B1_A -1.0 B1_B -1.01 OFFSET_A 1e-4 OFFSET_B -2e-4 NOISE 0.002}
check model_parameters_round_trip {dict get [model::read_parameters $parameters_file] B1_B} -1.01
model_write $parameters_file "VDD 1.62\nB0 two"
check_error model_parameters_garbled {model::read_parameters $parameters_file} "*garbled*"
model_write $parameters_file "VDD 1.62"
check_error model_parameters_short {model::read_parameters $parameters_file} "*gives no*"

# ------------------------------------------------------------------------------
# model curves
# ------------------------------------------------------------------------------

source [file join $root scripts plot_model.tcl]

set table [scratch model_table.dat]
model_write $table "-0.9 0.06 0.05\n0.0 0.49 0.5\n0.9 0.96 0.95"
check model_plot_columns {modelplot::columns $table 3} {{-0.9 0.0 0.9} {0.06 0.49 0.96} {0.05 0.5 0.95}}
check_error model_plot_width {modelplot::columns $table 2} "*3 fields, not 2*"
model_write $table "1 2 3\n4 x 6"
check_error model_plot_garbled {modelplot::columns $table 3} "*row 2*"
check model_plot_decibels {modelplot::decibels {1e-3 0.0}} {-30.0 -300.0}

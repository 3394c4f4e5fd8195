# ------------------------------------------------------------------------------
# test_loop_mismatch.tcl  record of the loop's mismatch samples
# ------------------------------------------------------------------------------

source [file join $root scripts loop_mismatch_table.tcl]

set lm_cases [file join $cases loop_mismatch]
proc lm_case {name} {
    global lm_cases
    return [file join $lm_cases $name]
}

# ------------------------------------------------------------------------------
# window
# ------------------------------------------------------------------------------
check lm_window {loopmm::read_window [lm_case limits.toml] density_mismatch} {0.70 0.80 10}
check lm_window_other_row {loopmm::read_window [lm_case limits.toml] density} {0.60 0.90 {}}
check_error lm_window_bad_samples {loopmm::read_window [lm_case bad_samples.toml] density_mismatch} "*not a positive whole number*"
check_error lm_window_no_row {loopmm::read_window [lm_case limits.toml] power} "*no row power*"
check_error lm_window_no_max {loopmm::read_window [lm_case no_max.toml] density_mismatch} "*no numeric max*"
check_error lm_window_twice {loopmm::read_window [lm_case twice.toml] density_mismatch} "*appears twice*"
check_error lm_window_missing {loopmm::read_window [lm_case absent.toml] density_mismatch} "*no file*"

# ------------------------------------------------------------------------------
# samples
# ------------------------------------------------------------------------------
set lm_samples [loopmm::read_samples [lm_case values.csv] density_mismatch ss_hot]
check lm_samples_only_row_and_corner {lsort -integer [dict keys $lm_samples]} {1 2 3 4}
check lm_samples_value {dict get $lm_samples 3} 0.6875
check_error lm_samples_twice {loopmm::read_samples [lm_case twice.csv] density_mismatch ss_hot} "*appears twice*"
check_error lm_samples_garbled {loopmm::read_samples [lm_case garbled.csv] density_mismatch ss_hot} "*unparsed line*"
check_error lm_samples_not_number {loopmm::read_samples [lm_case not_number.csv] density_mismatch ss_hot} "*not a number*"
check_error lm_samples_no_header {loopmm::read_samples [lm_case no_header.csv] density_mismatch ss_hot} "*header*"
check_error lm_samples_missing {loopmm::read_samples [lm_case absent.csv] density_mismatch ss_hot} "*no values*"

# ------------------------------------------------------------------------------
# counts and verdicts
# ------------------------------------------------------------------------------
check lm_count_48 {loopmm::count 0.75} 48
check lm_count_45 {loopmm::count 0.703125} 45
check lm_count_0 {loopmm::count 0} 0
check_error lm_count_not_whole {loopmm::count 0.7401} "*not a count of 64*"
check_error lm_count_over {loopmm::count 1.5} "*not a count of 64*"

lassign [loopmm::records $lm_samples 5 0.70 0.80] lm_records lm_summary
check lm_record_met {lindex $lm_records 0} {1 0.75 48 met}
check lm_record_high {lindex $lm_records 1} {2 0.8125 52 missed}
check lm_record_low {lindex $lm_records 2} {3 0.6875 44 missed}
check lm_record_absent {lindex $lm_records 4} {5 {} {} {no figure}}
check lm_summary_counts {list [dict get $lm_summary met] [dict get $lm_summary missed] [dict get $lm_summary absent]} {2 2 1}
check lm_summary_least {dict get $lm_summary least} 0.6875
check lm_summary_greatest {dict get $lm_summary greatest} 0.8125

# the same samples in the other order give the same extremes
set lm_reversed [dict create 4 0.703125 2 0.8125 3 0.6875 1 0.75]
lassign [loopmm::records $lm_reversed 4 0.70 0.80] lm_records lm_summary
check lm_reversed_least {dict get $lm_summary least} 0.6875
check lm_reversed_greatest {dict get $lm_summary greatest} 0.8125
check lm_reversed_first {lindex $lm_records 0} {1 0.75 48 met}

check_error lm_records_outside {loopmm::records [loopmm::read_samples [lm_case outside.csv] density_mismatch ss_hot] 5 0.70 0.80} "*outside 1 to 5*"

# ------------------------------------------------------------------------------
# time record
# ------------------------------------------------------------------------------
check lm_cpu_plain {loopmm::read_cpu [lm_case cpu.txt]} {{100.0 s user and 2.0 s system, 20.0 s elapsed} 0}
check lm_cpu_status {loopmm::read_cpu [lm_case cpu_status.txt]} {{29248.01 s user and 83.89 s system, 6159.24 s elapsed} 1}
check_error lm_cpu_signal {loopmm::read_cpu [lm_case cpu_signal.txt]} "*unparsed time record*"
check_error lm_cpu_garbled {loopmm::read_cpu [lm_case garbled.csv]} "*unparsed time record*"
check_error lm_cpu_missing {loopmm::read_cpu [lm_case absent.txt]} "*no cpu*"

# ------------------------------------------------------------------------------
# text
# ------------------------------------------------------------------------------
lassign [loopmm::records $lm_samples 5 0.70 0.80] lm_records lm_summary
set lm_text [loopmm::text $lm_records $lm_summary density_mismatch ss_hot 5 0.70 0.80 7 {{100 s user} 1} values.csv]
check lm_text_summary {regexp {Met in 2 of 5 samples, missed in 2, no figure in 1} $lm_text} 1
check lm_text_extremes {regexp {from 0.6875 to 0.8125} $lm_text} 1
check lm_text_absent_row {regexp {\* - 5\n     - none\n     - none\n     - no figure} $lm_text} 1
check lm_text_status {regexp {exited with status 1} $lm_text} 1
check lm_text_row_samples {regexp {CI runs the row on 7 samples} $lm_text} 1

# ------------------------------------------------------------------------------
# test_crossed.tcl  crossed-corner table from recorded run outputs
# ------------------------------------------------------------------------------

source [file join $root scripts crossed_table.tcl]

set crossed_cases [file join $cases crossed]
set crossed_runs  [file join $crossed_cases runs]
set crossed_rows  [list [file join $crossed_cases rows.toml]]

proc crossed_cell {records figure corner key} {
    foreach record $records {
        if {"[dict get $record bench].[dict get $record figure]" eq $figure
            && [dict get $record corner] eq $corner} {
            return [dict get $record $key]
        }
    }
    error "no record of $figure at $corner"
}

# ------------------------------------------------------------------------------
# rows
# ------------------------------------------------------------------------------
set rows [crossed::read_rows $crossed_rows]
check crossed_rows_figures {lsort [dict keys $rows]} {noise.vn_mv ota.gain_db settle.settle_ns}
check crossed_rows_gain {dict get $rows ota.gain_db} {{ota_gain 0}}
check crossed_rows_two {dict get $rows settle.settle_ns} {{settle_first 0} {settle_second 0}}
check crossed_rows_stretch {dict get $rows noise.vn_mv} {{noise 1}}
check_error crossed_rows_no_figure {crossed::read_rows [list [file join $crossed_cases no_figure.toml]]} "*no name or no figure*"
check_error crossed_rows_missing {crossed::read_rows [list [file join $crossed_cases absent.toml]]} "*no file*"
check_error crossed_rows_none {crossed::read_rows [list [file join $crossed_cases garbled.log]]} "*no rows*"

# ------------------------------------------------------------------------------
# figures and verdicts
# ------------------------------------------------------------------------------
check crossed_figures_deck_lines {crossed::read_figures [file join $crossed_runs hot spec ota hot run.log]} {gain_db 61.5}
check crossed_figures_repeated {crossed::read_figures [file join $crossed_cases repeated.log]} {gain_db 61.5 unity_mhz 62.3 cm_offset_mv -1.774}
check_error crossed_figures_garbled {crossed::read_figures [file join $crossed_cases garbled.log]} "*not a number*"
check_error crossed_figures_nan {crossed::read_figures [file join $crossed_cases nan.log]} "*not a number*"
check_error crossed_figures_twice {crossed::read_figures [file join $crossed_cases twice.log]} "*printed as 61.5 and 62.0*"
check_error crossed_figures_missing {crossed::read_figures [file join $crossed_cases absent.log]} "*no file*"

set verdicts [crossed::read_verdicts [file join $crossed_runs hot.log]]
check crossed_verdict_met {dict get $verdicts ota_gain} {pass {at least 60}}
check crossed_verdict_missed {dict get $verdicts settle_second} {miss {at most 150}}
check crossed_verdict_unit_words {dict get $verdicts noise} {miss {at most 1.2}}
set verdicts [crossed::read_verdicts [file join $crossed_runs void.log]]
check crossed_verdict_not_measured {dict get $verdicts ota_gain} {error {}}

check crossed_combine_pass_miss {crossed::combine {pass miss}} miss
check crossed_combine_miss_pass {crossed::combine {miss pass}} miss
check crossed_combine_miss_error {crossed::combine {miss error}} error
check crossed_combine_error_miss {crossed::combine {error miss}} error
check crossed_combine_pass {crossed::combine {pass pass}} pass
check_error crossed_combine_empty {crossed::combine {}} "*no verdicts*"

# ------------------------------------------------------------------------------
# records of two corners
# ------------------------------------------------------------------------------
set figures {ota.gain_db settle.settle_ns noise.vn_mv comparator.resolve_ns}
set records [crossed::collect $crossed_runs {hot cold} $figures $crossed_rows]
check crossed_count {llength $records} 8
check crossed_gain_hot {crossed_cell $records ota.gain_db hot value} 61.5
check crossed_gain_hot_verdict {crossed_cell $records ota.gain_db hot verdict} pass
check crossed_gain_cold {crossed_cell $records ota.gain_db cold value} 59.2
check crossed_gain_cold_verdict {crossed_cell $records ota.gain_db cold verdict} miss
check crossed_gain_limit {crossed_cell $records ota.gain_db cold limit} {at least 60}

# the second row misses at hot and the first at cold
check crossed_settle_hot {crossed_cell $records settle.settle_ns hot verdict} miss
check crossed_settle_cold {crossed_cell $records settle.settle_ns cold verdict} miss
check crossed_settle_value {crossed_cell $records settle.settle_ns cold value} 132.1

check crossed_noise_hot {crossed_cell $records noise.vn_mv hot verdict} {miss (stretch)}
check crossed_noise_cold {crossed_cell $records noise.vn_mv cold verdict} pass
check crossed_no_row {crossed_cell $records comparator.resolve_ns cold verdict} {no row}
check crossed_no_row_value {crossed_cell $records comparator.resolve_ns cold value} 3.1
check crossed_order {lmap record [lrange $records 0 3] {dict get $record corner}} {hot cold hot cold}

lassign [crossed::summary $records] text status
check crossed_summary_status {set status} 1
check crossed_summary_counts {lindex [split $text "\n"] end} \
    "2 pass, 3 miss, 1 stretch miss, 2 without a row, 0 not measured"
check crossed_summary_miss_line {lindex [split $text "\n"] 0} \
    "miss: ota.gain_db at cold = 59.2 (at least 60)"

# a stretch miss alone does not fail the run
set records [crossed::collect $crossed_runs {hot} {noise.vn_mv comparator.resolve_ns} $crossed_rows]
check crossed_summary_stretch {lindex [crossed::summary $records] 1} 0

# ------------------------------------------------------------------------------
# a corner whose runs failed
# ------------------------------------------------------------------------------
set records [crossed::collect $crossed_runs {void} $figures $crossed_rows]
check crossed_void_failed_deck {crossed_cell $records ota.gain_db void verdict} error
check crossed_void_garbled {crossed_cell $records settle.settle_ns void verdict} error
check crossed_void_no_log {crossed_cell $records noise.vn_mv void verdict} error
check crossed_void_conflict {crossed_cell $records comparator.resolve_ns void verdict} error
check crossed_void_status {lindex [crossed::summary $records] 1} 1
check crossed_void_reason_deck {crossed_cell $records ota.gain_db void reason} "gain_db not printed"
check crossed_void_reason_garbled {crossed_cell $records settle.settle_ns void reason} \
    "crossed: settle_ns = 1.2o in [file join $crossed_runs void spec settle void run.log] is not a number"
check crossed_void_reason_no_log {crossed_cell $records noise.vn_mv void reason} "0 logs of noise"
check crossed_void_summary_line {lindex [split [lindex [crossed::summary $records] 0] "\n"] 0} \
    "not measured: ota.gain_db at void, gain_db not printed"

# values printed, rows absent or not measured
set records [crossed::collect $crossed_runs {partial} {ota.gain_db settle.settle_ns} $crossed_rows]
check crossed_partial_no_row_line {crossed_cell $records ota.gain_db partial verdict} error
check crossed_partial_no_row_reason {crossed_cell $records ota.gain_db partial reason} "row ota_gain not judged"
check crossed_partial_unmeasured {crossed_cell $records settle.settle_ns partial verdict} error
check crossed_partial_unmeasured_reason {crossed_cell $records settle.settle_ns partial reason} "a row was not measured"
check crossed_partial_status {lindex [crossed::summary $records] 1} 1

check_error crossed_void_corner {crossed::collect $crossed_runs {absent} $figures $crossed_rows} "*no file*"
check_error crossed_bad_figure {crossed::collect $crossed_runs {hot} {gain_db} $crossed_rows} "*not BENCH.NAME*"

# ------------------------------------------------------------------------------
# table
# ------------------------------------------------------------------------------
set records [crossed::collect $crossed_runs {hot cold} {ota.gain_db comparator.resolve_ns} $crossed_rows]
set table [split [crossed::format_table {hot cold} $records] "\n"]
check crossed_table_header {lindex $table 1} "| Bench      | Figure     | Limit       | hot        | cold       |"
check crossed_table_row {lindex $table 3} "| ota        | gain_db    | at least 60 | 61.50 pass | 59.20 miss |"
check crossed_table_no_row {lindex $table 5} "| comparator | resolve_ns | none        | 2.566      | 3.100      |"
check crossed_table_lines {llength $table} 7
check crossed_table_rows_csv {crossed_cell $records ota.gain_db hot rows} ota_gain

check crossed_number_zero {crossed::number 0} 0.000
check crossed_number_whole {crossed::number 2133.0} 2133
check crossed_number_small {crossed::number 8.8825e-06} 8.882e-06
check crossed_number_round {crossed::number 59.998} 60.00
check_error crossed_table_corners {crossed::format_table {cold hot} $records} "*order of the corners*"
check_error crossed_table_short {crossed::format_table {hot cold} [lrange $records 0 2]} "*3 records for 2 corners*"

set path [scratch crossed_results.csv]
crossed::write_csv $path [crossed::collect $crossed_runs {cold} {ota.gain_db} $crossed_rows]
set channel [open $path r]
set lines [split [string trim [read $channel]] "\n"]
close $channel
check crossed_csv_header {lindex $lines 0} "corner,bench,figure,value,rows,limit,verdict,reason"
check crossed_csv_row {lindex $lines 1} "cold,ota,gain_db,59.2,ota_gain,at least 60,miss,"

# ------------------------------------------------------------------------------
# test_datasheet_table.tcl  specification table of the datasheet
# ------------------------------------------------------------------------------

source [file join $root scripts readers.tcl]
source [file join $root scripts datasheet_table.tcl]

set ds_root [file join $cases datasheet]
proc ds_case {name} {
    global ds_root
    return [file join $ds_root $name]
}

# Cells of one row of the table text: the lines that follow its first cell.
proc ds_cells {text row count} {
    set lines [split $text "\n"]
    set index [lsearch -glob $lines "   \\* - *``$row``*"]
    if {$index < 0} {
        return "no row $row"
    }
    return [lmap line [lrange $lines [expr {$index + 1}] [expr {$index + $count}]] {
        string range $line 7 end
    }]
}

# ------------------------------------------------------------------------------
# readers
# ------------------------------------------------------------------------------
check ds_corners {datasheet::corners [ds_case config.toml] $ds_root} {tt slow fast}
check ds_row_names {lmap row [datasheet::rows [ds_case config.toml] $ds_root] {dict get $row name}} \
    {gain tap_mismatch noise agreement offset_sigma decision}
check ds_row_corners {dict get [lindex [datasheet::rows [ds_case config.toml] $ds_root] 1] corners} slow
check ds_row_at {dict get [lindex [datasheet::rows [ds_case config.toml] $ds_root] 2] at} {{temp = 105}}
check ds_layout_cells {datasheet::layout_cells [ds_case config.toml] $ds_root} amp
check ds_deck_direct {datasheet::deck_cells [ds_case ota.sp] $ds_root} {amp sky130_fd_pr__cap_mim_m3_1}
check ds_deck_included {datasheet::deck_cells [ds_case front.sp] $ds_root} {amp switch top}
check ds_deck_no_layout {datasheet::deck_cells [ds_case cmp.sp] $ds_root} {comparator switch}
check ds_bench_command {dict get [datasheet::bench_cells [ds_case config.toml] $ds_root] noise} {}
check_error ds_deck_missing {datasheet::deck_cells [ds_case absent.sp] $ds_root} "*no deck*"
check_error ds_array_two_lines {datasheet::rows [ds_case array.toml] $ds_root} "*line 6: unread value*"
check_error ds_row_no_limit {datasheet::rows [ds_case no_limit.toml] $ds_root} "*has no limit*"
check_error ds_config_missing {datasheet::rows [ds_case absent.toml] $ds_root} "*no file*"

check ds_values_count {llength [readers::read_values [ds_case values.csv]]} 11
check ds_values_quoted {dict get [lindex [readers::read_values [ds_case values.csv]] 6] where} {slow, sigma of 3 samples}
check ds_values_unit {dict get [lindex [readers::read_values [ds_case values.csv]] 5] unit} {mV rms}
check ds_csv_doubled_quote {readers::csv_fields {a,"b ""c"", d",}} {a {b "c", d} {}}
check_error ds_values_garbled {readers::read_values [ds_case garbled.csv]} "*line 3 is garbled*"
check_error ds_values_quote {readers::read_values [ds_case quote.csv]} "*line 3 is garbled*"
check_error ds_values_nan {readers::read_values [ds_case nan.csv]} "*'nan', not a number*"
check_error ds_values_twice {readers::read_values [ds_case twice.csv]} "*gain at tt twice*"
check_error ds_values_no_header {readers::read_values [ds_case no_header.csv]} "*header*"
check_error ds_values_missing {readers::read_values [ds_case absent.csv]} "*no values*"

# ------------------------------------------------------------------------------
# places and worst values
# ------------------------------------------------------------------------------
set ds_corner_names {tt slow fast}
check ds_place_plain {datasheet::place tt $ds_corner_names} {tt {} {} {}}
check ds_place_condition {datasheet::place {tt temp=105} $ds_corner_names} {tt temp=105 {} {}}
check ds_place_sample {datasheet::place {slow sample 14} $ds_corner_names} {slow {} 14 {}}
check ds_place_statistic {datasheet::place {fast, sigma of 40 samples} $ds_corner_names} {fast {} {} {sigma of 40 samples}}
check_error ds_place_corner {datasheet::place {ss_hot sample 1} $ds_corner_names} "*names no corner*"
check_error ds_place_garbled {datasheet::place {slow sample} $ds_corner_names} "*unread place*"

set ds_window [dict create min 1.96 max 2.04]
check ds_worst_low {datasheet::worst {2.001 1.97 2.035} $ds_window} 2.035
check ds_worst_low_reversed {datasheet::worst {2.035 1.97 2.001} $ds_window} 2.035
check ds_worst_outside {datasheet::worst {2.03 1.95 2.06} $ds_window} 2.06
check ds_worst_outside_reversed {datasheet::worst {2.06 1.95 2.03} $ds_window} 2.06
check ds_worst_max {datasheet::worst {1.25 2.5 0.75} {max 5}} 2.5
check ds_worst_max_reversed {datasheet::worst {0.75 2.5 1.25} {max 5}} 2.5
check ds_worst_min {datasheet::worst {70.2 63.8 71.4} {min 60}} 63.8
check ds_worst_min_reversed {datasheet::worst {71.4 63.8 70.2} {min 60}} 63.8
check ds_worst_tie_first {datasheet::worst {-3 3} {min -20 max 20}} -3
check_error ds_worst_empty {datasheet::worst {} {max 5}} "*no values*"

check ds_limit_window {datasheet::limit {min 1.96 max 2.04}} {1.96 to 2.04}
check ds_limit_min {datasheet::limit {min 60 unit dB}} {at least 60 dB}
check ds_limit_stretch {datasheet::limit {max 1.2 unit {mV rms} stretch true}} {at most 1.2 mV rms (stretch)}

# ------------------------------------------------------------------------------
# table
# ------------------------------------------------------------------------------
set ds_text [datasheet::table [ds_case values.csv] [ds_case config.toml] $ds_root "case run"]
check ds_generated {lindex [split $ds_text "\n"] 1} \
    {.. datasheet_table.rst  generated by scripts/datasheet_table.tcl}
check ds_label {regexp {list-table:: Specification rows, case run\n} $ds_text} 1
check ds_gain {ds_cells $ds_text gain 6} {{at least 60 dB} 70.231 63.814 {not run} none {extracted core}}
check ds_tap {ds_cells $ds_text tap_mismatch 6} \
    {{1.96 to 2.04} n/a {1.97 to 2.035 (3)} n/a {2.035 at slow sample 3} {extracted core}}
check ds_noise {ds_cells $ds_text noise 6} \
    {{at most 1.2 mV rms (stretch)} {2.3475 (temp=105)} n/a n/a none schematic}
check ds_model {ds_cells $ds_text agreement 6} {{at most 0.04} {not run} {not run} {not run} none model}
check ds_sigma {ds_cells $ds_text offset_sigma 6} \
    {{at most 1.5 mV} n/a 1.2 1.6 {1.6 at fast, sigma of 3 samples} {extracted core}}
check ds_schematic_deck {ds_cells $ds_text decision 6} {{at most 5 ns} 1.25 2.5 0.75 none schematic}

set ds_layout [datasheet::table [ds_case layout.csv] [ds_case config.toml] $ds_root "layout run"]
check ds_layout_label {lindex [ds_cells $ds_layout gain 6] end} extracted
check ds_layout_not_run {lrange [ds_cells $ds_layout decision 6] 1 3} {{not run} {not run} {not run}}
set ds_plain [datasheet::table [ds_case values.csv] [ds_case config.toml] $ds_root "plain run" 1]
check ds_schematic_flag {lindex [ds_cells $ds_plain gain 6] end} schematic
check ds_schematic_flag_model {lindex [ds_cells $ds_plain agreement 6] end} model

check_error ds_table_garbled {datasheet::table [ds_case garbled.csv] [ds_case config.toml] $ds_root x} "*garbled*"
check_error ds_table_unknown_row {datasheet::table [ds_case unknown_row.csv] [ds_case config.toml] $ds_root x} "*row bandwidth*"
check_error ds_table_unknown_corner {datasheet::table [ds_case unknown_corner.csv] [ds_case config.toml] $ds_root x} "*names no corner*"
check_error ds_table_unit {datasheet::table [ds_case wrong_unit.csv] [ds_case config.toml] $ds_root x} "*in 'V', not 'dB'*"
check_error ds_table_stray_sample {datasheet::table [ds_case stray_sample.csv] [ds_case config.toml] $ds_root x} "*takes none*"
check_error ds_table_missing {datasheet::table [ds_case absent.csv] [ds_case config.toml] $ds_root x} "*no values*"

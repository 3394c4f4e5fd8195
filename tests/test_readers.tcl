# ------------------------------------------------------------------------------
# test_readers.tcl  known answers and bad input for readers.tcl
# ------------------------------------------------------------------------------

source [file join $root scripts readers.tcl]

proc rd_case {name} {
    global cases
    return [file join $cases readers $name]
}

# ------------------------------------------------------------------------------
# TOML values
# ------------------------------------------------------------------------------
check rd_value_string      {readers::toml_value {"ota.gain_db"}} ota.gain_db
check rd_value_comment     {readers::toml_value {"ss"   # high capacitance}} ss
check rd_value_number      {readers::toml_value {-2.5e-3}} -2.5e-3
check rd_value_boolean     {readers::toml_value {true}} true
check rd_value_words       {readers::toml_value {["tt", "ss_hot"]}} {tt ss_hot}
check rd_value_numbers     {readers::toml_value {[1.5, -2e-3, ]}} {1.5 -2e-3}
check rd_value_empty_array {readers::toml_value {[]}} {}
check rd_value_inline      {readers::toml_value {{vdd5 = 5.5}}} {{vdd5 = 5.5}}
check_error rd_value_open_string {readers::toml_value {"settle.settle_ns}} "*unread value*"
check_error rd_value_open_array  {readers::toml_value {["tt",}} "*unread value*"
check_error rd_value_bare_item   {readers::toml_value {["tt", slow]}} "*unread array item 'slow'*"
check_error rd_value_two_words   {readers::toml_value {this is prose}} "*unread value*"

# ------------------------------------------------------------------------------
# TOML tables
# ------------------------------------------------------------------------------
check rd_top_keys {readers::toml_tables [rd_case tables.toml] "" {name kind}} {{name cases kind models}}
check rd_single_table {readers::toml_tables [rd_case tables.toml] models {no_liberty}} {{no_liberty true}}
check rd_corners {readers::toml_tables [rd_case tables.toml] corner {name process temp}} \
    {{name tt process tt temp 27} {name slow process ss temp -40}}
check rd_corner_names_only {readers::toml_tables [rd_case tables.toml] corner {name}} {{name tt} {name slow}}
check rd_no_such_table {readers::toml_tables [rd_case tables.toml] cell {name}} {}

set rd_specs [readers::spec_tables [rd_case tables.toml] {name min max corners at limits}]
check rd_spec_count    {llength $::rd_specs} 2
check rd_spec_first    {lindex $::rd_specs 0} {name gain min 60 corners {tt slow}}
check rd_spec_second   {lindex $::rd_specs 1} {name settling max 2.5e2 at {{vdd5 = 5.5}} limits {1.5 -2e-3}}
check_error rd_spec_prose {readers::spec_tables [rd_case tables.toml] {note}} "*tables.toml line 23: unread value*"
check rd_spec_unnamed  {readers::spec_tables [rd_case tables.toml] {figure}} \
    {{figure ota.gain_db} {figure settle.settle_ns}}

check_error rd_garbled_string {readers::spec_tables [rd_case garbled.toml] {name figure}} "*garbled.toml line 7: unread value*"
check rd_garbled_not_asked   {readers::spec_tables [rd_case garbled.toml] {name}} {{name gain} {name settling}}
check_error rd_bare_array_item {readers::spec_tables [rd_case array_item.toml] {corners}} "*line 3: unread array item*"
check_error rd_toml_missing {readers::toml_tables [rd_case absent.toml] spec {name}} "*no file*"

# ------------------------------------------------------------------------------
# CSV fields
# ------------------------------------------------------------------------------
check rd_csv_plain     {readers::csv_fields {gain,tt,63.8,dB,extracted}} {gain tt 63.8 dB extracted}
check rd_csv_quoted    {readers::csv_fields {sigma,"ss_cold, 40 samples",1.512}} {sigma {ss_cold, 40 samples} 1.512}
check rd_csv_doubled   {readers::csv_fields {"say ""on""",x}} {{say "on"} x}
check rd_csv_empty_end {readers::csv_fields {a,,}} {a {} {}}
check_error rd_csv_open_quote {readers::csv_fields {a,"b,c}} "*unbalanced quote*"

# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------
set rd_values [readers::read_values [rd_case values.csv]]
check rd_values_count   {llength $::rd_values} 3
check rd_values_first   {lindex $::rd_values 0} {row gain where tt value 63.8 unit dB netlist extracted}
check rd_values_negative {dict get [lindex $::rd_values 1] value} -1.5e-2
check rd_values_quoted_netlist {dict get [lindex $::rd_values 1] netlist} {extracted, c only}
check rd_values_quoted_place   {dict get [lindex $::rd_values 2] where} {ss_cold, sigma of 40 samples}
check_error rd_values_inf      {readers::read_values [rd_case inf.csv]} "*'inf', not a number*"
check_error rd_values_short    {readers::read_values [rd_case short.csv]} "*line 2 is garbled*"
check_error rd_values_no_place {readers::read_values [rd_case no_place.csv]} "*line 2 has no row or place*"
check_error rd_values_twice    {readers::read_values [rd_case twice.csv]} "*gain at tt twice*"
check_error rd_values_header   {readers::read_values [rd_case tables.toml]} "*header of values.csv*"
check_error rd_values_missing  {readers::read_values [rd_case absent.csv]} "*no values*"

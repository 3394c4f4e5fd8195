# ------------------------------------------------------------------------------
# offset_budget.tcl  front offset change for each mismatched pair
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set work    [file join $root build offset_budget]
set corners {ss_cold ss_hot}
set levels  {chargeamp lead titanratesense}

# ------------------------------------------------------------------------------
# kit mismatch
# ------------------------------------------------------------------------------
# MOSFET threshold sigma comes from the continuous models that every bench
# simulates. The MIM sigma is the 2.8 % um of the kit's ngspice library model;
# the continuous MIM model draws only 0.47 % um, and a unit is widened here so
# that the continuous model's area moves by the sigma.

set mim_percent_um 2.8

proc kit_file {args} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "offset_budget: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined continuous {*}$args]
}

proc read_text {path} {
    return [measure::read_text $path file]
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# threshold sigma of one device in V um
proc vth_slope {model} {
    set text [read_text [kit_file models_global.spice]]
    set name [string map {sky130_fd_pr__ {}} $model]
    if {![regexp -line "sw_mm_vth0_sky130_fd_pr__${name} = (\[0-9.eE+-\]+)" $text -> slope]} {
        error "offset_budget: no threshold mismatch for $model in the kit"
    }
    return $slope
}

# relative sigma of the continuous MIM model, for 1 um2
proc mim_slope {} {
    set text [read_text [kit_file models_global.spice]]
    if {![regexp -line {sw_mm_cmim = ([0-9.eE+-]+)} $text -> slope]} {
        error "offset_budget: no MIM mismatch in the kit"
    }
    return $slope
}

# width offset of the continuous MIM model at the cap-high corners, in um
proc mim_width_offset {} {
    set text [read_text [kit_file parameters_cap_high.spice]]
    if {![regexp {sw_cap_mim_dw = \{([0-9.eE+-]+)\+corner_factor\*([0-9.eE+-]+)\}} $text -> base shift]} {
        error "offset_budget: no MIM width offset in the kit"
    }
    return [expr {($base + $shift) * 1e6}]
}

# ------------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------------
# Each edit moves one side of a matched pair by one sigma of the pair:
#   mos LEVEL INSTANCE DEVICE SCALE  gate source of SCALE (default 1) times
#                                    sqrt(2) sigma(Vth) on DEVICE inside the
#                                    cell of INSTANCE
#   mim LEVEL INSTANCE DEVICE SHARE  capacitor wider by SHARE unit sigmas of C
#   cap LEVEL NODE FARADS            extra capacitance from NODE to vss
# DEVICE is empty where INSTANCE is the capacitor itself.

set budget_cases {
    nominal        "no perturbation"                      {}
    cf             "Cf"                                   {{mim chargeamp XCfp {} 1.41421356}}
    ca_pair        "CA input pair"                        {{mos chargeamp Xota XM1}}
    ca_input_cap   "CA input net, 1 fF"                   {{cap chargeamp cap 1e-15}}
    ca_reset_n     "CA reset switch, NMOS"                {{mos chargeamp Xrstp XM1}}
    ca_reset_p     "CA reset switch, PMOS"                {{mos chargeamp Xrstp XM2}}
    tap_2c         "2C tap, both units of one side"       {{mim chargeamp XC2pa {} 1} {mim chargeamp XC2pb {} 1}}
    lead_sum_n     "lead reset, summing node, NMOS"       {{mos lead Xrsp XM1}}
    lead_sum_p     "lead reset, summing node, PMOS"       {{mos lead Xrsp XM2}}
    lead_in_n      "lead reset, OTA input, NMOS"          {{mos lead Xrip XM1}}
    lead_in_p      "lead reset, OTA input, PMOS"          {{mos lead Xrip XM2}}
    lead_pair      "lead input pair"                      {{mos lead Xota XM1}}
    lead_cos       "lead Cos"                             {{mim lead XCosp {} 1.41421356}}
    lead_cl        "lead CL"                              {{mim lead XCLp {} 1.41421356}}
    preamp_pair    "preamplifier input pair"              {{mos titanratesense Xcmp XM1}}
    preamp_cos     "preamplifier storage capacitor"       {{mim titanratesense Xcmp XC1 1.41421356}}
    zero_n         "preamplifier storage switch, NMOS"    {{mos titanratesense Xcmp XM4}}
    zero_p         "preamplifier storage switch, PMOS"    {{mos titanratesense Xcmp XM5}}
    sa_pair        "StrongARM input pair"                 {{mos titanratesense Xcmp XM9}}
    sense_n        "sense switch, NMOS"                   {{mos titanratesense Xdriver XM23}}
    sense_p        "sense switch, PMOS"                   {{mos titanratesense Xdriver XM24}}
    stator_up      "stator driver, PMOS pull-up"          {{mos titanratesense Xdriver XM17}}
    stator_down    "stator driver, NMOS pull-down"        {{mos titanratesense Xdriver XM18}}
    lead_fold      "lead OTA fold source"                 {{mos lead Xota XM4}}
    lead_cascode   "lead OTA NMOS cascode"                {{mos lead Xota XM8}}
    lead_sink      "lead OTA sink"                        {{mos lead Xota XM10}}
    sense_dn       "sense switch, NMOS dummy"             {{mos titanratesense Xdriver XM25}}
    sense_dp       "sense switch, PMOS dummy"             {{mos titanratesense Xdriver XM26}}
    hold_n         "stator hold switch, NMOS"             {{mos titanratesense Xdriver XM33}}
    hold_p         "stator hold switch, PMOS"             {{mos titanratesense Xdriver XM34}}
    hold_p_minus   "stator hold switch, PMOS, negative"   {{mos titanratesense Xdriver XM34 -1}}
    ca_pair_minus  "CA input pair, negative"              {{mos chargeamp Xota XM1 -1}}
    ca_pair_double "CA input pair, twice"                 {{mos chargeamp Xota XM1 2}}
}

# bank switches: plate 1 on the output or vcm, plate 2 on vcm or the summing node
foreach bank {a b} {
    foreach {action letter} {sample s dump d} {
        foreach {sample code} {before b after a} {
            foreach plate {1 2} {
                foreach {type device} {n XM1 p XM2} {
                    lappend budget_cases bank_${bank}_${action}_${sample}${plate}_${type} \
                        "bank $bank, $action $sample, plate $plate, [expr {$type eq {n} ? {NMOS} : {PMOS}}]" \
                        [list [list mos chargeamp X${letter}${bank}${code}p${plate} $device]]
                }
            }
        }
    }
}

# kept out of the sums: a layout term with no kit sigma, linearity checks, and
# a sign check of hold_p
set budget_outside {ca_input_cap ca_pair_minus ca_pair_double hold_p_minus}

# Runs left out as void. Both signs of the hold switch PMOS at ss_hot meet
# co-simulation step-backs inside the null periods and scatter by 0.3 mV from
# period to period.
set budget_void {{hold_p ss_hot} {hold_p_minus ss_hot}}

# the largest expected terms run first
set budget_first {
    nominal cf ca_pair
    bank_a_sample_before2_n bank_a_sample_before2_p bank_a_sample_after2_n bank_a_sample_after2_p
    bank_b_sample_before2_n bank_b_sample_before2_p bank_b_sample_after2_n bank_b_sample_after2_p
    bank_a_dump_before2_n bank_a_dump_before2_p bank_a_dump_after2_n bank_a_dump_after2_p
    bank_b_dump_before2_n bank_b_dump_before2_p bank_b_dump_after2_n bank_b_dump_after2_p
    lead_sum_n lead_sum_p lead_in_n lead_in_p preamp_pair
}

proc case_names {} {
    global budget_cases budget_first
    set names $budget_first
    foreach {name label edits} $budget_cases {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

proc case_field {name field} {
    global budget_cases
    foreach {case label edits} $budget_cases {
        if {$case eq $name} {
            return [expr {$field eq "label" ? $label : $edits}]
        }
    }
    error "offset_budget: no case $name"
}

# ------------------------------------------------------------------------------
# netlist editing
# ------------------------------------------------------------------------------
# Files are handled as logical lines, with continuation lines joined.

proc logical_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc line_index {lines name} {
    set found {}
    set index 0
    foreach line $lines {
        if {[string equal -nocase [lindex [split [string trim $line]] 0] $name]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "offset_budget: [llength $found] lines named $name"
    }
    return [lindex $found 0]
}

# the cell of an X line is its last word without an "="
proc cell_position {words} {
    for {set index [expr {[llength $words] - 1}]} {$index > 0} {incr index -1} {
        if {[string first = [lindex $words $index]] < 0} {
            return $index
        }
    }
    error "offset_budget: no cell in [join $words]"
}

proc parameter {words name} {
    foreach word $words {
        if {[regexp -nocase "^${name}=(\[0-9.eE+-\]+)$" $word -> value]} {
            return $value
        }
    }
    error "offset_budget: no $name in [join $words]"
}

proc set_parameter {words name value} {
    set result {}
    set found 0
    foreach word $words {
        if {[regexp -nocase "^${name}=" $word]} {
            set word "$name=$value"
            incr found
        }
        lappend result $word
    }
    if {$found != 1} {
        error "offset_budget: $found parameters $name in [join $words]"
    }
    return $result
}

# subckt text of one leaf cell from its xschem netlist, as logical lines
proc leaf_cell {cell} {
    global root
    set lines [logical_lines [read_text [file join $root build xschem $cell.spice]]]
    set start [lsearch -regexp $lines "^\\.subckt $cell "]
    set end [lsearch -start $start -regexp $lines {^\.ends}]
    if {$start < 0 || $end < 0} {
        error "offset_budget: no subckt $cell in its netlist"
    }
    return [lrange $lines $start $end]
}

# MOSFET: the gate goes through a source of sqrt(2) sigma(Vth) times scale,
# so the gate sits higher by it. Returns the new lines and the volts.
proc gate_source {lines device {scale 1.0}} {
    set index [line_index $lines $device]
    set words [split [regsub -all {\s+} [string trim [lindex $lines $index]] " "]]
    set model [lindex $words 5]
    if {![string match sky130_fd_pr__*fet_* $model]} {
        error "offset_budget: $device is not a MOSFET ($model)"
    }
    set area [expr {[parameter $words W] * [parameter $words L] * [parameter $words mult]}]
    set volts [expr {$scale * sqrt(2.0) * [vth_slope $model] / sqrt($area)}]
    set gate [lindex $words 2]
    lset words 2 offset_gate
    lset lines $index [join $words]
    set lines [linsert $lines [expr {$index + 1}] "Voffset offset_gate $gate DC $volts"]
    return [list $lines $volts]
}

# MIM: the width that moves the continuous model's area by SHARE unit sigmas.
# Returns the new lines, the relative change and the ratio of the continuous
# model's own sigma to the one applied.
proc widen_capacitor {lines device share} {
    global mim_percent_um
    set index [line_index $lines $device]
    set words [split [regsub -all {\s+} [string trim [lindex $lines $index]] " "]]
    if {![string match -nocase *cap_mim_m3_1 [lindex $words 3]]} {
        error "offset_budget: $device is not a MIM capacitor"
    }
    set width [parameter $words W]
    set length [parameter $words L]
    set change [expr {$share * $mim_percent_um / 100.0 / sqrt($width * $length)}]
    set offset [mim_width_offset]
    set wider [expr {(1.0 + $change) * ($width + $offset) - $offset}]
    lset lines $index [join [set_parameter $words W [format %.6f $wider]]]
    set drawn [expr {[mim_slope] / sqrt(($width + $offset) * ($length + $offset))}]
    set ratio [expr {$drawn / ($mim_percent_um / 100.0 / sqrt($width * $length))}]
    return [list $lines $change $ratio]
}

# One edit on the logical lines of a SPICE level. Returns the new lines, a
# description of the sigma applied and the ratio of the mismatch runs' sigma
# to it.
proc apply_edit {lines edit} {
    lassign $edit kind level target device share
    switch -- $kind {
        cap {
            set end [lsearch -regexp $lines {^\.ends}]
            set lines [linsert $lines $end "Coffset $target vss $device"]
            return [list $lines "[expr {$device * 1e15}] fF on $target" 0.0]
        }
        mos - mim {}
        default {
            error "offset_budget: unknown edit $kind"
        }
    }
    if {$device eq ""} {
        lassign [widen_capacitor $lines $target $share] lines change ratio
        return [list $lines [format "%s +%.3f %%" $target [expr {100 * $change}]] $ratio]
    }

    # a device inside a leaf cell: that instance gets its own copy of the cell
    set index [line_index $lines $target]
    set words [split [regsub -all {\s+} [string trim [lindex $lines $index]] " "]]
    set position [cell_position $words]
    set cell [lindex $words $position]
    set clone ${cell}_offset
    lset words $position $clone
    lset lines $index [join $words]

    set body [leaf_cell $cell]
    lset body 0 [regsub "^\\.subckt $cell " [lindex $body 0] ".subckt $clone "]
    set ratio 1.0
    if {$kind eq "mos"} {
        lassign [gate_source $body $device [expr {$share eq "" ? 1.0 : $share}]] body volts
        set sigma [format "%s.%s gate %+.2f mV" $target $device [expr {1000 * $volts}]]
    } else {
        lassign [widen_capacitor $body $device $share] body change ratio
        set sigma [format "%s.%s +%.3f %%" $target $device [expr {100 * $change}]]
    }
    set end [lsearch -regexp $lines {^\.ends}]
    set lines [linsert $lines [expr {$end + 1}] "" {*}$body]
    return [list $lines $sigma $ratio]
}

# ------------------------------------------------------------------------------
# case folders
# ------------------------------------------------------------------------------

proc replace_once {text old new where} {
    set count 0
    set start 0
    while {[set index [string first $old $text $start]] >= 0} {
        incr count
        set start [expr {$index + 1}]
    }
    if {$count != 1} {
        error "offset_budget: $count copies of $old in $where"
    }
    return [string map [list $old $new] $text]
}

proc prepare_case {name} {
    global root work levels corners
    set folder [file join $work $name]
    set prefix "\$ROOT/build/offset_budget/$name"

    # SPICE levels with the edits
    foreach level $levels {
        set lines($level) [logical_lines [read_text [file join $root spice $level.spice]]]
    }
    set sigmas {}
    set ratio 1.0
    foreach edit [case_field $name edits] {
        set level [lindex $edit 1]
        if {$level ni $levels} {
            error "offset_budget: $level is not a SPICE level"
        }
        lassign [apply_edit $lines($level) $edit] lines($level) sigma ratio
        lappend sigmas $sigma
    }
    foreach level $levels {
        write_text [file join $folder $level.spice] [join $lines($level) "\n"]
    }

    # channel wrapper and deck that include them
    set channel [read_text [file join $root benches channel.spice]]
    foreach level $levels {
        set channel [replace_once $channel "\$ROOT/spice/$level.spice" "$prefix/$level.spice" channel.spice]
    }
    write_text [file join $folder channel.spice] $channel
    set deck [read_text [file join $root benches front.sp]]
    set deck [replace_once $deck "\$ROOT/benches/channel.spice" "$prefix/channel.spice" front.sp]
    write_text [file join $folder front.sp] $deck

    # the project's configuration with the front deck swapped
    set config [read_text [file join $root signoff titanratesense.toml]]
    set config [replace_once $config {deck = "benches/front.sp"} \
        "deck = \"build/offset_budget/$name/front.sp\"" titanratesense.toml]
    foreach corner $corners {
        write_text [file join $folder $corner.toml] \
            "name = \"offset_${name}_$corner\"\n$config"
    }
    write_text [file join $folder sigma.txt] "[join $sigmas {; }]\n"
    write_text [file join $folder ratio.txt] "$ratio\n"
}

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

# The figures of the line "front CORNER: name=value, ..." that signoff sim
# prints, as "name = value" lines.
proc summary_figures {text corner} {
    if {![regexp -line "^front $corner: (.*)$" $text -> summary]} {
        error "offset_budget: no figures at $corner"
    }
    set values {}
    foreach pair [split $summary ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
            error "offset_budget: garbled figure '$pair'"
        }
        if {![string is double -strict $value]} {
            error "offset_budget: $key is not a number ($value)"
        }
        append values "$key = $value\n"
    }
    foreach key {cpu_s offset_bank_a_mv offset_bank_b_mv ca_null_mv} {
        if {![regexp -line "^$key = " $values]} {
            error "offset_budget: no $key at $corner"
        }
    }
    return $values
}

proc run_case {name corner} {
    global root work
    set log [file join $work runs $name.$corner.log]
    set figures [file join $work runs $name.$corner.txt]
    file mkdir [file dirname $log]
    file delete -force $figures
    cd $root

    # The edits are made on the SPICE levels, so the drawn cells must not
    # stand in for them: every cell runs from its schematic.
    set status [catch {
        exec signoff sim [file join build offset_budget $name $corner.toml] front \
            --corner $corner --samples 0 --schematic >& $log
    } message]
    if {[catch {summary_figures [read_text $log] $corner} values]} {
        error "$values from $name (see $log)"
    }
    write_text $figures $values
    if {$status} {
        puts stderr "offset_budget: $name at $corner: signoff exited with status 1, missed rows or an error (see $log)"
    }
    puts "$name $corner: [string map {"\n" " "} [string trim $values]]"
}

# XSPICE times of the co-simulation's step-back messages in an ngspice log.
# Icarus accepts a step back of up to one time unit and goes on, so the run
# ends normally, but the phase edges near it can move.
proc step_back_times {text} {
    set times {}
    foreach {match time} [regexp -all -inline -line {behind vtime:\s*\nXSPICE\s+(\S+)} $text] {
        lappend times $time
    }
    set reversals [regexp -all -nocase {time reversal} $text]
    return [list $times $reversals]
}

proc run_log {name corner} {
    global root
    return [file join $root build signoff offset_${name}_$corner.sim.front spec front $corner run.log]
}

proc read_figures {name corner} {
    global work
    set path [file join $work runs $name.$corner.txt]
    if {![file exists $path]} {
        return {}
    }
    set figures {}
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# budget
# ------------------------------------------------------------------------------
# Each case gives the change of the two banks' mean offset, of their half
# difference and of the charge amplifier's null output against the nominal run.

# change of the banks' mean offset, of their half difference and of the
# charge amplifier's null output
proc changes {base figures} {
    set a [expr {[dict get $figures offset_bank_a_mv] - [dict get $base offset_bank_a_mv]}]
    set b [expr {[dict get $figures offset_bank_b_mv] - [dict get $base offset_bank_b_mv]}]
    set ca [expr {[dict get $figures ca_null_mv] - [dict get $base ca_null_mv]}]
    return [list [expr {($a + $b) / 2.0}] [expr {($a - $b) / 2.0}] $ca]
}

# root sum of squares of bank a, bank b, mean, half difference and CA null
# over rows of {mean half ca}
proc sums {rows} {
    set totals {0.0 0.0 0.0 0.0 0.0}
    foreach row $rows {
        lassign $row mean half ca
        set terms [list [expr {$mean + $half}] [expr {$mean - $half}] $mean $half $ca]
        set next {}
        foreach total $totals term $terms {
            lappend next [expr {$total + $term * $term}]
        }
        set totals $next
    }
    set result {}
    foreach total $totals {
        lappend result [expr {sqrt($total)}]
    }
    return $result
}

proc report {} {
    global work corners budget_outside budget_void
    foreach corner $corners {
        set nominal($corner) [read_figures nominal $corner]
        if {$nominal($corner) eq ""} {
            error "offset_budget: no nominal run at $corner"
        }
    }
    set rows {}
    set missing {}
    foreach name [case_names] {
        if {$name eq "nominal"} continue
        set row [list $name [case_field $name label] [string trim [read_text [file join $work $name sigma.txt]]]]
        set complete 1
        foreach corner $corners {
            set figures [read_figures $name $corner]
            if {[list $name $corner] in $budget_void} {
                set figures {}
            }
            if {$figures eq ""} {
                lappend missing "$name $corner"
                lappend row {} {} {} {}
                set complete 0
                continue
            }
            lappend row {*}[changes $nominal($corner) $figures] [dict get $figures cpu_s]
        }
        lappend rows $row
    }

    # table, per corner: mean, half difference, CA null, CPU seconds
    set csv "case,source,sigma"
    foreach corner $corners {
        append csv ",mean_${corner}_mv,half_${corner}_mv,ca_${corner}_mv,cpu_${corner}_s"
    }
    append csv "\n"
    foreach row $rows {
        set fields {}
        foreach field $row {
            if {[string is double -strict $field]} {
                lappend fields [format %.4g $field]
            } else {
                lappend fields "\"$field\""
            }
        }
        append csv "[join $fields ,]\n"
    }
    write_text [file join $work budget.csv] $csv

    # the same, aligned for reading
    set text [format "%-26s %-28s" case sigma]
    foreach corner $corners {
        append text [format " %9s %9s %9s %9s" mean half ca cpu_s]
    }
    append text "\n"
    foreach row $rows {
        append text [format "%-26s %-28s" [lindex $row 0] [string range [lindex $row 2] 0 27]]
        foreach field [lrange $row 3 end] {
            if {$field eq ""} {
                append text [format " %9s" -]
            } else {
                append text [format " %9.4f" $field]
            }
        }
        append text "\n"
    }
    write_text [file join $work budget.txt] $text

    # root sum of squares, layout terms left out, with the MIM sigma of the
    # kit's library model and with the one that the mismatch runs draw
    set summary ""
    foreach corner $corners column {3 7} {
        set terms {}
        set drawn {}
        foreach row $rows {
            set term [lrange $row $column [expr {$column + 2}]]
            set name [lindex $row 0]
            if {[lindex $term 0] eq "" || $name in $budget_outside} continue
            lappend terms $term
            set ratio [string trim [read_text [file join $work $name ratio.txt]]]
            set scaled {}
            foreach value $term {
                lappend scaled [expr {$ratio * $value}]
            }
            lappend drawn $scaled
        }
        foreach set [list $terms $drawn] sigma {library drawn} {
            append summary [format "%s, MIM %s: bank a %.3f mV, bank b %.3f mV, mean %.3f mV, half difference %.3f mV, CA null %.3f mV, %d terms\n" \
                $corner $sigma {*}[sums $set] [llength $set]]
        }
    }
    # co-simulation step-backs, in us
    foreach name [case_names] {
        foreach corner $corners {
            set path [run_log $name $corner]
            if {![file exists $path]} continue
            lassign [step_back_times [read_text $path]] times reversals
            if {[llength $times] == 0 && $reversals == 0} continue
            set list {}
            foreach time $times {
                lappend list [format %.2f [expr {$time * 1e6}]]
            }
            append summary "$name $corner: step-backs at [join $list {, }] us, $reversals time reversals\n"
        }
    }
    write_text [file join $work summary.txt] $summary
    puts -nonewline $text
    puts -nonewline $summary
    foreach entry $missing {
        if {$entry in $budget_void} {
            puts "void: $entry"
        } else {
            puts "not run: $entry"
        }
    }
}

# ------------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv command
    switch -- $command {
        prepare {
            set names [lrange $argv 1 end]
            if {$names eq ""} {
                set names [case_names]
            }
            foreach name $names {
                prepare_case $name
            }
        }
        jobs {
            set names [lrange $argv 1 end]
            if {$names eq ""} {
                set names [case_names]
            } elseif {"nominal" ni $names} {
                set names [linsert $names 0 nominal]
            }
            foreach name $names {
                case_field $name label
            }
            foreach name $names {
                foreach corner $corners {
                    puts "$name $corner"
                }
            }
        }
        run {
            if {[llength $argv] != 3} {
                error "offset_budget: run takes a case and a corner"
            }
            run_case [lindex $argv 1] [lindex $argv 2]
        }
        report {
            report
        }
        default {
            puts stderr "usage: offset_budget.tcl prepare | jobs ?CASE ...? | run CASE CORNER | report"
            exit 2
        }
    }
}

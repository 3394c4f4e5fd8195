# ------------------------------------------------------------------------------
# datasheet_table.tcl  specification rows of a sign-off run
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/datasheet_table.tcl VALUES CONFIG LABEL OUT [--schematic]
# VALUES is the values.csv that signoff leaves in spec/, CONFIG the
# configuration that made it (its includes are read too), LABEL names the run
# in the text, and --schematic marks a run that took every cell from its
# schematic. Paths in the configuration are taken from the current folder,
# which must be the project's root.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] readers.tcl]

namespace eval datasheet {
    variable keys {name figure min max unit samples statistic corners at stretch about}
}

# ------------------------------------------------------------------------------
# configuration
# ------------------------------------------------------------------------------

# A configuration's files, each after the files it includes.
proc datasheet::files {config root} {
    set files {}
    foreach top [readers::toml_tables $config "" {include}] {
        if {[dict exists $top include]} {
            foreach include [dict get $top include] {
                lappend files {*}[datasheet::files [file join $root $include] $root]
            }
        }
    }
    lappend files $config
    return $files
}

# Every [[spec]] row of a configuration, in the order signoff lists them.
proc datasheet::rows {config root} {
    variable keys
    set rows {}
    set names {}
    foreach file [datasheet::files $config $root] {
        foreach row [readers::spec_tables $file $keys] {
            foreach key {name figure} {
                if {![dict exists $row $key]} {
                    error "datasheet: a row of $file has no $key"
                }
            }
            set name [dict get $row name]
            if {$name in $names} {
                error "datasheet: row $name appears twice"
            }
            if {![dict exists $row min] && ![dict exists $row max]} {
                error "datasheet: row $name has no limit"
            }
            lappend names $name
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        error "datasheet: $config holds no rows"
    }
    return $rows
}

# Names of the [[corner]] tables, in order.
proc datasheet::corners {config root} {
    set corners {}
    foreach file [datasheet::files $config $root] {
        foreach corner [readers::toml_tables $file corner {name}] {
            if {![dict exists $corner name]} {
                error "datasheet: a corner of $file has no name"
            }
            lappend corners [dict get $corner name]
        }
    }
    if {[llength $corners] == 0} {
        error "datasheet: $config has no corners"
    }
    return $corners
}

# Cells that the configuration takes from a layout.
proc datasheet::layout_cells {config root} {
    set cells {}
    foreach file [datasheet::files $config $root] {
        foreach cell [readers::toml_tables $file cell {name layout}] {
            if {[dict exists $cell name] && [dict exists $cell layout]} {
                lappend cells [string tolower [dict get $cell name]]
            }
        }
    }
    return $cells
}

# Dict from bench name to the cells that its deck instantiates, empty for a
# command bench.
proc datasheet::bench_cells {config root} {
    set benches {}
    foreach file [datasheet::files $config $root] {
        foreach bench [readers::toml_tables $file bench {name deck}] {
            if {![dict exists $bench name]} {
                error "datasheet: a bench of $file has no name"
            }
            set cells {}
            if {[dict exists $bench deck]} {
                set cells [datasheet::deck_cells [file join $root [dict get $bench deck]] $root]
            }
            dict set benches [dict get $bench name] $cells
        }
    }
    return $benches
}

# Subcircuits instantiated by a deck and by the project files that it
# includes through $ROOT. Kit files are not read.
proc datasheet::deck_cells {path root} {
    set cells {}
    set queue [list $path]
    set seen {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue file]
        if {$file in $seen} {
            continue
        }
        lappend seen $file
        set lines {}
        foreach line [split [measure::read_text $file deck] "\n"] {
            if {[string match "+*" $line] && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        foreach line $lines {
            set line [string trim $line]
            if {[regexp -nocase {^\.inc(?:lude)?\s+"?\$ROOT/([^"\s]+)"?} $line -> include]} {
                lappend queue [file join $root $include]
            } elseif {[regexp -nocase {^x} $line]} {
                set words [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
                if {[llength $words] >= 2} {
                    lappend cells [string tolower [lindex $words end]]
                }
            }
        }
    }
    return [lsort -unique $cells]
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

# Corner, conditions, sample number and statistic of a place of values.csv,
# such as "tt", "tt temp=105", "ss_cold sample 14" or "ss_cold, sigma of 40
# samples".
proc datasheet::place {where corners} {
    set pattern {^([^\s,=]+)((?:\s+[^\s,=]+=[^\s,]+)*)(?:\s+sample\s+([0-9]+))?(?:,\s*(\S.*))?$}
    if {![regexp $pattern $where -> corner conditions sample statistic]} {
        error "datasheet: unread place '$where'"
    }
    if {$corner ni $corners} {
        error "datasheet: place '$where' names no corner of the configuration"
    }
    return [list $corner [string trim $conditions] $sample $statistic]
}

# The value of a list that lies nearest a row's limits (furthest outside
# them when outside), the first on a tie.
proc datasheet::worst {values row} {
    if {[llength $values] == 0} {
        error "datasheet: no values to judge"
    }
    set result ""
    foreach value $values {
        set margins {}
        if {[dict exists $row min]} {
            lappend margins [expr {$value - [dict get $row min]}]
        }
        if {[dict exists $row max]} {
            lappend margins [expr {[dict get $row max] - $value}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$result eq "" || $margin < $least} {
            set result $value
            set least $margin
        }
    }
    return $result
}

proc datasheet::number {value} {
    return [format %.5g $value]
}

proc datasheet::limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        set text "[dict get $row min] to [dict get $row max]$unit"
    } elseif {[dict exists $row min]} {
        set text "at least [dict get $row min]$unit"
    } else {
        set text "at most [dict get $row max]$unit"
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

# Cells of one row: a dict from each corner to its text, and "mismatch" to
# the worst sample or the statistic.
proc datasheet::figures {row records corners} {
    set name [dict get $row name]
    set taken [expr {[dict exists $row corners] ? [dict get $row corners] : $corners}]
    set sampled [dict exists $row samples]
    set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : ""}]

    set found {}
    set all {}
    foreach record $records {
        lassign [datasheet::place [dict get $record where] $corners] corner conditions sample summary
        if {$sample ne "" && (!$sampled || $statistic ne "")} {
            error "datasheet: row $name has a sample at [dict get $record where] but takes none"
        }
        if {$sample eq "" && $sampled && $statistic eq ""} {
            error "datasheet: row $name has no sample number at [dict get $record where]"
        }
        if {$summary ne "" && ![string match "$statistic of *" $summary]} {
            error "datasheet: row $name has '$summary' at [dict get $record where], not its $statistic"
        }
        dict lappend found $corner [list $conditions $sample [dict get $record value]]
        lappend all [list [dict get $record value] [dict get $record where]]
    }

    set cells {}
    foreach corner $corners {
        if {![dict exists $found $corner]} {
            dict set cells $corner [expr {$corner in $taken ? "not run" : "n/a"}]
            continue
        }
        set entries [dict get $found $corner]
        if {$sampled && $statistic eq ""} {
            set values [lmap entry $entries {lindex $entry 2}]
            set text "[datasheet::number [tcl::mathfunc::min {*}$values]] to"
            append text " [datasheet::number [tcl::mathfunc::max {*}$values]] ([llength $values])"
        } else {
            set parts {}
            foreach entry $entries {
                lassign $entry conditions sample value
                lappend parts [expr {$conditions eq "" ? [datasheet::number $value]
                    : "[datasheet::number $value] ($conditions)"}]
            }
            set text [join $parts ", "]
        }
        dict set cells $corner $text
    }

    if {!$sampled} {
        dict set cells mismatch "none"
    } elseif {[llength $all] == 0} {
        dict set cells mismatch "not run"
    } else {
        set worst [datasheet::worst [lmap one $all {lindex $one 0}] $row]
        set where [lindex $all [lsearch -exact -index 0 $all $worst] 1]
        dict set cells mismatch "[datasheet::number $worst] at $where"
    }
    return $cells
}

# Where a row's figures come from: model, schematic, extracted core (a deck
# that holds a cell taken from its layout, with the rest on the schematic),
# extracted or configured netlists, or not run.
proc datasheet::netlist {row records bench_cells layout_cells schematic} {
    set bench [lindex [split [dict get $row figure] .] 0]
    if {$bench eq "model"} {
        return model
    }
    if {[llength $records] == 0} {
        return "not run"
    }
    if {$schematic} {
        return schematic
    }
    set labels [lsort -unique [lmap record $records {dict get $record netlist}]]
    if {[llength $labels] != 1} {
        error "datasheet: row [dict get $row name] has the netlists [join $labels {, }]"
    }
    switch -- [lindex $labels 0] {
        layout {
            return extracted
        }
        configured {
            return "configured netlists"
        }
        schematic {
            if {![dict exists $bench_cells $bench]} {
                error "datasheet: row [dict get $row name] reads the bench $bench, which the configuration lacks"
            }
            foreach cell [dict get $bench_cells $bench] {
                if {$cell in $layout_cells} {
                    return "extracted core"
                }
            }
            return schematic
        }
        default {
            error "datasheet: row [dict get $row name] has the netlist '[lindex $labels 0]'"
        }
    }
}

# ------------------------------------------------------------------------------
# table
# ------------------------------------------------------------------------------

# Text of the generated file.
proc datasheet::table {values config root label {schematic 0}} {
    set records [readers::read_values $values]
    set rows [datasheet::rows $config $root]
    set corners [datasheet::corners $config $root]
    set layout_cells [datasheet::layout_cells $config $root]
    set bench_cells [datasheet::bench_cells $config $root]

    set names [lmap row $rows {dict get $row name}]
    set units {}
    foreach row $rows {
        dict set units [dict get $row name] [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    }
    foreach record $records {
        set name [dict get $record row]
        if {$name ni $names} {
            error "datasheet: $values holds the row $name, which the configuration lacks"
        }
        if {[dict get $record unit] ne [dict get $units $name]} {
            error "datasheet: $values gives $name in '[dict get $record unit]', not '[dict get $units $name]'"
        }
    }

    set lines {}
    lappend lines ".. ------------------------------------------------------------------------------"
    lappend lines ".. datasheet_table.rst  generated by scripts/datasheet_table.tcl"
    lappend lines "..   (make datasheet-table) from the values.csv of"
    lappend lines "..   $label; do not edit"
    lappend lines ".. ------------------------------------------------------------------------------"
    lappend lines ""
    lappend lines "The following table gives every row of the specification with its figures"
    lappend lines "from $label."
    lappend lines "A corner that a row takes but the run did not reach reads \"not run\", and a"
    lappend lines "corner that the row does not take reads \"n/a\". For a row with mismatch"
    lappend lines "samples each corner gives the least and the greatest sample with their count"
    lappend lines "in parentheses, and the mismatch column gives the sample nearest a limit, or"
    lappend lines "the statistic where the row takes one (\"none\" for a row without samples)."
    lappend lines "The netlist column says whether a figure comes from the schematic, from a run"
    lappend lines "with the drawn cells ([join $layout_cells {, }]) extracted and the other cells"
    lappend lines "on the schematic (\"extracted core\"), or from the model."
    lappend lines ""
    lappend lines ".. list-table:: Specification rows, $label"
    lappend lines "   :header-rows: 1"
    set widths [list 20 11 {*}[lrepeat [llength $corners] [expr {45 / [llength $corners]}]] 14 10]
    lappend lines "   :widths: [join $widths { }]"
    lappend lines ""
    lappend lines "   * - Row"
    lappend lines "     - Limit"
    foreach corner $corners {
        lappend lines "     - $corner"
    }
    lappend lines "     - Mismatch"
    lappend lines "     - Netlist"
    foreach row $rows {
        set name [dict get $row name]
        set own [lsearch -all -inline -index 1 [lmap record $records {list $record [dict get $record row]}] $name]
        set own [lmap pair $own {lindex $pair 0}]
        set cells [datasheet::figures $row $own $corners]
        if {[dict exists $row about]} {
            lappend lines "   * - [dict get $row about] (``$name``)"
        } else {
            lappend lines "   * - ``$name``"
        }
        lappend lines "     - [datasheet::limit $row]"
        foreach corner $corners {
            lappend lines "     - [dict get $cells $corner]"
        }
        lappend lines "     - [dict get $cells mismatch]"
        lappend lines "     - [datasheet::netlist $row $own $bench_cells $layout_cells $schematic]"
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set schematic [expr {[lindex $argv end] eq "--schematic"}]
    if {$schematic} {
        set argv [lrange $argv 0 end-1]
    }
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/datasheet_table.tcl VALUES CONFIG LABEL OUT \[--schematic\]"
        exit 2
    }
    lassign $argv values config label out
    if {[catch {datasheet::table $values $config [pwd] $label $schematic} text]} {
        puts stderr $text
        exit 1
    }
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts "$out: [regexp -all -line {^   \* - } $text] lines of the table from $values"
}

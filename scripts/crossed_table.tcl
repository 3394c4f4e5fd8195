# ------------------------------------------------------------------------------
# crossed_table.tcl  results table of the crossed-corner runs
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/crossed_table.tcl RUNS CORNERS FIGURES CONFIG...
# RUNS holds CORNER.log (the output of signoff sim) and CORNER/spec for each
# corner. Values come from the decks' own "name = number" lines and verdicts
# from the row lines of signoff, so nothing is judged here.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] readers.tcl]

namespace eval crossed {}

proc crossed::read_text {path} {
    return [measure::read_text $path file]
}

# ------------------------------------------------------------------------------
# rows of the configuration
# ------------------------------------------------------------------------------

# Returns a dict from figure to a list of {row stretch}, read from the
# [[spec]] tables of the given TOML files.
proc crossed::read_rows {paths} {
    set rows {}
    foreach path $paths {
        foreach entry [readers::spec_tables $path {name figure stretch}] {
            if {![dict exists $entry name] || ![dict exists $entry figure]} {
                error "crossed: a row in $path has no name or no figure"
            }
            set stretch [expr {[dict exists $entry stretch] && [dict get $entry stretch] eq "true"}]
            dict lappend rows [dict get $entry figure] [list [dict get $entry name] $stretch]
        }
    }
    if {[dict size $rows] == 0} {
        error "crossed: no rows in $paths"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# figures and verdicts of one corner
# ------------------------------------------------------------------------------

# Returns a dict of the "name = number" lines of a deck's log. A name printed
# twice with two values is an error, as is a value that is not a number.
proc crossed::read_figures {path} {
    set figures {}
    foreach line [split [read_text $path] "\n"] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "crossed: $name = $value in $path is not a number"
        }
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            error "crossed: $name printed as [dict get $figures $name] and $value in $path"
        }
        dict set figures $name $value
    }
    return $figures
}

# Returns a dict from row to {verdict limit} out of the row lines of
# signoff sim. A row that was not measured has the verdict "error".
proc crossed::read_verdicts {path} {
    set verdicts {}
    foreach line [split [read_text $path] "\n"] {
        if {![regexp {^row ([A-Za-z0-9_]+), (.*)$} $line -> row rest]} {
            continue
        }
        if {[regexp {^(met|missed) on the [a-z ]+: \S+ [^(]*\(([^)]*)\)} $rest -> status limit]} {
            dict set verdicts $row [list [expr {$status eq "met" ? "pass" : "miss"}] $limit]
        } else {
            dict set verdicts $row [list error ""]
        }
    }
    return $verdicts
}

# Any error wins over any miss, and any miss over a pass.
proc crossed::combine {verdicts} {
    foreach worst {error miss} {
        if {$worst in $verdicts} {
            return $worst
        }
    }
    if {[llength $verdicts] == 0} {
        error "crossed: no verdicts to combine"
    }
    return pass
}

# ------------------------------------------------------------------------------
# table
# ------------------------------------------------------------------------------

# Returns one record for each figure and corner, figure by figure: a dict of
# bench, figure, corner, value, rows (their names), limit, verdict (pass,
# miss, "miss (stretch)", "no row" or error) and the reason for an error.
proc crossed::collect {runs corners figures config} {
    set rows [read_rows $config]
    foreach corner $corners {
        dict set verdicts $corner [read_verdicts [file join $runs $corner.log]]
    }
    set printed {}
    set records {}
    foreach figure $figures {
        if {![regexp {^([a-z0-9_]+)\.([A-Za-z0-9_]+)$} $figure -> bench name]} {
            error "crossed: $figure is not BENCH.NAME"
        }
        foreach corner $corners {
            set names {}
            if {[dict exists $rows $figure]} {
                set names [lmap entry [dict get $rows $figure] {lindex $entry 0}]
            }
            set record [dict create bench $bench figure $name corner $corner value "" \
                rows $names limit "" verdict error reason ""]

            # value
            if {![dict exists $printed $corner $bench]} {
                set logs [glob -nocomplain -directory [file join $runs $corner spec $bench] */run.log]
                if {[llength $logs] != 1} {
                    set result [list {} "[llength $logs] logs of $bench"]
                } elseif {[catch {read_figures [lindex $logs 0]} figures_printed]} {
                    set result [list {} $figures_printed]
                } else {
                    set result [list $figures_printed ""]
                }
                dict set printed $corner $bench $result
            }
            lassign [dict get $printed $corner $bench] figures_printed reason
            if {![dict exists $figures_printed $name]} {
                if {$reason eq ""} {
                    set reason "$name not printed"
                }
                dict set record reason $reason
                lappend records $record
                continue
            }
            dict set record value [dict get $figures_printed $name]

            # verdict
            if {![dict exists $rows $figure]} {
                dict set record verdict "no row"
                lappend records $record
                continue
            }
            set found {}
            set stretch 1
            foreach entry [dict get $rows $figure] {
                lassign $entry row row_stretch
                set stretch [expr {$stretch && $row_stretch}]
                if {[dict exists $verdicts $corner $row]} {
                    lassign [dict get $verdicts $corner $row] verdict limit
                    lappend found $verdict
                    dict set record limit $limit
                } else {
                    lappend found error
                    dict set record reason "row $row not judged"
                }
            }
            set verdict [combine $found]
            if {$verdict eq "error" && [dict get $record reason] eq ""} {
                dict set record reason "a row was not measured"
            }
            if {$verdict eq "miss" && $stretch} {
                set verdict "miss (stretch)"
            }
            dict set record verdict $verdict
            lappend records $record
        }
    }
    return $records
}

proc crossed::write_csv {path records} {
    set channel [open $path w]
    puts $channel "corner,bench,figure,value,rows,limit,verdict,reason"
    foreach record $records {
        set fields {}
        foreach key {corner bench figure value rows limit verdict reason} {
            lappend fields [dict get $record $key]
        }
        puts $channel [join $fields ","]
    }
    close $channel
}

# Returns a reStructuredText grid table with one column per corner, from
# records in the order of collect.
proc crossed::format_table {corners records} {
    set count [llength $corners]
    if {[llength $records] == 0 || [llength $records] % $count != 0} {
        error "crossed: [llength $records] records for $count corners"
    }
    set lines [list [concat Bench Figure Limit $corners]]
    for {set index 0} {$index < [llength $records]} {incr index $count} {
        set group [lrange $records $index [expr {$index + $count - 1}]]
        set first [lindex $group 0]
        set limit ""
        set cells {}
        foreach record $group corner $corners {
            if {[dict get $record corner] ne $corner
                || [dict get $record bench] ne [dict get $first bench]
                || [dict get $record figure] ne [dict get $first figure]} {
                error "crossed: records are not in the order of the corners"
            }
            if {$limit eq ""} {
                set limit [dict get $record limit]
            }
            set verdict [dict get $record verdict]
            if {$verdict eq "error"} {
                lappend cells "not measured"
            } elseif {$verdict eq "no row"} {
                lappend cells [number [dict get $record value]]
            } else {
                lappend cells "[number [dict get $record value]] $verdict"
            }
        }
        if {$limit eq ""} {
            set limit none
        }
        lappend lines [concat [list [dict get $first bench] [dict get $first figure] $limit] $cells]
    }
    return [grid $lines]
}

# Four significant digits, trailing zeros kept
proc crossed::number {value} {
    return [string trimright [format %#.4g $value] .]
}

proc crossed::grid {lines} {
    set widths {}
    foreach cell [lindex $lines 0] {
        lappend widths 0
    }
    foreach line $lines {
        set column 0
        foreach cell $line {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set rule "+"
    set double "+"
    foreach width $widths {
        append rule [string repeat - [expr {$width + 2}]] +
        append double [string repeat = [expr {$width + 2}]] +
    }
    set text [list $rule]
    set index 0
    foreach line $lines {
        set row "|"
        foreach cell $line width $widths {
            append row " [format %-*s $width $cell] |"
        }
        lappend text $row [expr {$index == 0 ? $double : $rule}]
        incr index
    }
    return [join $text "\n"]
}

# Returns {text status}: a line for each miss and error, the counts, and 1 if
# any figure is missing or any row that is not a stretch row missed.
proc crossed::summary {records} {
    set counts [dict create pass 0 miss 0 "miss (stretch)" 0 "no row" 0 error 0]
    set text {}
    foreach record $records {
        set verdict [dict get $record verdict]
        dict incr counts $verdict
        set where "[dict get $record bench].[dict get $record figure] at [dict get $record corner]"
        if {$verdict eq "error"} {
            lappend text "not measured: $where, [dict get $record reason]"
        } elseif {$verdict ne "pass" && $verdict ne "no row"} {
            lappend text "$verdict: $where = [dict get $record value] ([dict get $record limit])"
        }
    }
    lappend text [format "%d pass, %d miss, %d stretch miss, %d without a row, %d not measured" \
        [dict get $counts pass] [dict get $counts miss] [dict get $counts "miss (stretch)"] \
        [dict get $counts "no row"] [dict get $counts error]]
    set status [expr {[dict get $counts miss] + [dict get $counts error] > 0}]
    return [list [join $text "\n"] $status]
}

# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh crossed_table.tcl RUNS CORNERS FIGURES CONFIG..."
        exit 2
    }
    lassign $argv runs corners figures
    set records [crossed::collect $runs $corners $figures [lrange $argv 3 end]]
    crossed::write_csv [file join $runs results.csv] $records

    # figures with rows first, then those without
    set judged {}
    set plain {}
    foreach record $records {
        if {[llength [dict get $record rows]] > 0} {
            lappend judged $record
        } else {
            lappend plain $record
        }
    }
    set tables {}
    foreach part [list $judged $plain] {
        if {[llength $part] > 0} {
            lappend tables [crossed::format_table $corners $part]
        }
    }
    set table [join $tables "\n\n"]
    set channel [open [file join $runs results.rst] w]
    puts $channel $table
    close $channel
    lassign [crossed::summary $records] text status
    puts $table
    puts $text
    exit $status
}

# ------------------------------------------------------------------------------
# loop_mismatch_table.tcl  record of the loop's mismatch samples at one corner
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/loop_mismatch_table.tcl VALUES LIMITS ROW CORNER SAMPLES CPU OUT
# VALUES is the values.csv that signoff sim leaves, LIMITS the TOML file that
# holds the row, ROW the row whose samples are listed (density_mismatch),
# CORNER its corner, SAMPLES the number of samples that were asked for, CPU
# the line that /usr/bin/time wrote for the whole run, and OUT the
# reStructuredText file to write. Each density is the share of ones over 64 decisions, so it is given
# as a count of 64 as well. A sample that left no figure (its run failed) is
# listed as such and counts as a miss.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] readers.tcl]

namespace eval loopmm {}

# Returns {min max samples} of the [[spec]] table named ROW in a TOML file.
# Both limits must be there; samples, the number of mismatch samples that the
# row takes in a sign-off run, is empty where the row has none.
proc loopmm::read_window {path row} {
    set found ""
    foreach table [readers::spec_tables $path {name min max samples}] {
        if {[dict exists $table name] && [dict get $table name] eq $row} {
            if {$found ne ""} {
                error "loopmm: row $row appears twice in $path"
            }
            set found $table
        }
    }
    if {$found eq ""} {
        error "loopmm: no row $row in $path"
    }
    foreach key {min max} {
        if {![dict exists $found $key] || ![string is double -strict [dict get $found $key]]} {
            error "loopmm: row $row in $path has no numeric $key"
        }
    }
    set samples ""
    if {[dict exists $found samples]} {
        set samples [dict get $found samples]
        if {![string is integer -strict $samples] || $samples < 1} {
            error "loopmm: row $row in $path has samples '$samples', not a positive whole number"
        }
    }
    return [list [dict get $found min] [dict get $found max] $samples]
}

# Returns a dict from sample number to density, read from the rows of values.csv
# whose row is ROW and whose place is "CORNER sample N".
proc loopmm::read_samples {path row corner} {
    set lines [split [string trim [measure::read_text $path values]] "\n"]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "loopmm: $path does not start with the header of values.csv"
    }
    set samples {}
    foreach line [lrange $lines 1 end] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        # a place with a comma is quoted; the rows read here have none
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> name where value unit netlist]} {
            error "loopmm: unparsed line in $path: $line"
        }
        if {$name ne $row} {
            continue
        }
        if {![regexp "^[string map {. \\.} $corner] sample (\[0-9\]+)\$" $where -> sample]} {
            continue
        }
        # Tcl takes nan and inf as doubles, so the form is checked as well
        if {![string is double -strict $value]
            || ![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
            error "loopmm: sample $sample of $row has the value '$value', not a number"
        }
        if {[dict exists $samples $sample]} {
            error "loopmm: sample $sample of $row appears twice in $path"
        }
        dict set samples $sample $value
    }
    return $samples
}

# Returns the number of ones among 64 decisions for a density, which must be
# a whole count of 64.
proc loopmm::count {density} {
    set ones [expr {$density * 64.0}]
    set whole [expr {round($ones)}]
    if {abs($ones - $whole) > 1e-6 || $whole < 0 || $whole > 64} {
        error "loopmm: density $density is not a count of 64"
    }
    return $whole
}

# Returns a list of records {sample density ones verdict} for samples 1 to
# SAMPLES, with verdict met, missed or "no figure", and a summary dict.
proc loopmm::records {samples count min max} {
    set records {}
    set met 0
    set missed 0
    set absent 0
    set measured {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {![dict exists $samples $sample]} {
            lappend records [list $sample "" "" "no figure"]
            incr absent
            continue
        }
        set density [dict get $samples $sample]
        set ones [count $density]
        lappend measured $density
        if {$density >= $min && $density <= $max} {
            set verdict met
            incr met
        } else {
            set verdict missed
            incr missed
        }
        lappend records [list $sample $density $ones $verdict]
    }
    foreach sample [dict keys $samples] {
        if {$sample < 1 || $sample > $count} {
            error "loopmm: sample $sample lies outside 1 to $count"
        }
    }
    set summary [dict create met $met missed $missed absent $absent]
    if {[llength $measured] > 0} {
        dict set summary least [tcl::mathfunc::min {*}$measured]
        dict set summary greatest [tcl::mathfunc::max {*}$measured]
    }
    return [list $records $summary]
}

# Returns the time line and the exit status of the run from the file that
# /usr/bin/time writes: an optional "Command exited with non-zero status N"
# line, then one line of times. The status is 0 without the first line.
proc loopmm::read_cpu {path} {
    set lines {}
    foreach line [split [string trim [measure::read_text $path cpu]] "\n"] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    set status 0
    if {[llength $lines] == 2
        && [regexp {^Command exited with non-zero status ([0-9]+)$} [lindex $lines 0] -> status]} {
        set lines [lrange $lines 1 end]
    }
    if {[llength $lines] != 1 || ![regexp {^[0-9.]+ s user and [0-9.]+ s system, [0-9.]+ s elapsed$} [lindex $lines 0]]} {
        error "loopmm: unparsed time record in $path"
    }
    return [list [lindex $lines 0] $status]
}

# Returns the text of the record.
proc loopmm::text {records summary row corner count min max row_samples cpu source} {
    set lines {}
    lappend lines ".. ------------------------------------------------------------------------------"
    lappend lines ".. loop_mismatch.rst  generated by scripts/loop_mismatch_table.tcl (make"
    lappend lines "..   loop-mismatch) from $source; do not edit"
    lappend lines ".. ------------------------------------------------------------------------------"
    lappend lines ""
    lappend lines "======================================="
    lappend lines "titanratesense loop mismatch record"
    lappend lines "======================================="
    lappend lines ""
    lappend lines "The ``loop`` bench ran $count mismatch samples at $corner (``make"
    lappend lines "loop-mismatch``: samples 1 to $count of ``signoff sim`` with its default"
    lappend lines "seed, the charge-amplifier core extracted as the configuration gives it)."
    lappend lines "Each density is the share of ones over the last 64 of the first 96"
    lappend lines "decisions, at half full-scale force, against the ``$row``"
    if {$row_samples ne ""} {
        lappend lines "window of $min to $max. CI runs the row on $row_samples samples."
    } else {
        lappend lines "window of $min to $max. CI runs the row without mismatch samples."
    }
    lappend lines ""
    set met [dict get $summary met]
    set missed [dict get $summary missed]
    set absent [dict get $summary absent]
    set line "Met in $met of $count samples, missed in $missed"
    if {$absent > 0} {
        append line ", no figure in $absent (the run failed, counted as a miss)"
    }
    append line "."
    if {[dict exists $summary least]} {
        append line " The densities lie from [format %.4g [dict get $summary least]] to\
            [format %.4g [dict get $summary greatest]]."
    }
    lappend lines $line
    lassign $cpu times status
    set line "CPU of the whole run: $times."
    if {$status != 0} {
        append line " ``signoff sim`` exited with status $status, as it does when a row is missed."
    }
    lappend lines $line
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines "   :widths: 20 30 30 20"
    lappend lines ""
    lappend lines "   * - Sample"
    lappend lines "     - Density"
    lappend lines "     - Ones of 64"
    lappend lines "     - Window"
    foreach record $records {
        lassign $record sample density ones verdict
        lappend lines "   * - $sample"
        lappend lines "     - [expr {$density eq "" ? "none" : [format %.6g $density]}]"
        lappend lines "     - [expr {$ones eq "" ? "none" : $ones}]"
        lappend lines "     - $verdict"
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 7} {
        puts stderr "usage: tclsh scripts/loop_mismatch_table.tcl VALUES LIMITS ROW CORNER SAMPLES CPU OUT"
        exit 2
    }
    lassign $argv values limits row corner count cpu_path out
    if {![string is integer -strict $count] || $count < 1} {
        puts stderr "loopmm: SAMPLES is '$count', not a positive whole number"
        exit 1
    }
    if {[catch {
        lassign [loopmm::read_window $limits $row] min max row_samples
        set cpu [loopmm::read_cpu $cpu_path]
        lassign [loopmm::records [loopmm::read_samples $values $row $corner] $count $min $max] records summary
        set text [loopmm::text $records $summary $row $corner $count $min $max $row_samples $cpu $values]
    } message]} {
        puts stderr $message
        exit 1
    }
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts "$out: met [dict get $summary met], missed [dict get $summary missed], no figure [dict get $summary absent]"
}

# ------------------------------------------------------------------------------
# plot_offset.tcl  histogram of the mismatch offset samples
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/plot_offset.tcl VALUES CONFIG OUT [LABEL]
# VALUES is the values.csv of a run that took the offset samples and CONFIG
# its configuration. The samples are those of the row that takes
# front.offset_mv over mismatch samples without a statistic, and the sigma of
# each corner comes from the row that takes its sigma.

source [file join [file dirname [info script]] readers.tcl]
source [file join [file dirname [info script]] datasheet_table.tcl]
source [file join [file dirname [info script]] plot.tcl]

namespace eval offsetplot {
    variable figure front.offset_mv
    variable width  0.5
}

# Names of the sample row and of the sigma row of a figure.
proc offsetplot::rows {config root figure} {
    set samples {}
    set sigma {}
    foreach row [datasheet::rows $config $root] {
        if {[dict get $row figure] ne $figure || ![dict exists $row samples]} {
            continue
        }
        if {![dict exists $row statistic]} {
            lappend samples [dict get $row name]
        } elseif {[dict get $row statistic] eq "sigma"} {
            lappend sigma [dict get $row name]
        }
    }
    if {[llength $samples] != 1 || [llength $sigma] != 1} {
        error "offsetplot: $figure has sample rows {$samples} and sigma rows {$sigma}, not one of each"
    }
    return [list [lindex $samples 0] [lindex $sigma 0]]
}

# Dict from corner to the samples of row, in sample order.
proc offsetplot::samples {records row corners} {
    set found {}
    foreach record $records {
        if {[dict get $record row] ne $row} {
            continue
        }
        lassign [datasheet::place [dict get $record where] $corners] corner conditions sample
        if {$sample eq ""} {
            error "offsetplot: $row has no sample number at [dict get $record where]"
        }
        dict lappend found $corner [list $sample [dict get $record value]]
    }
    if {[dict size $found] == 0} {
        error "offsetplot: no samples of $row"
    }
    set result {}
    foreach corner $corners {
        if {[dict exists $found $corner]} {
            dict set result $corner [lmap pair [lsort -integer -index 0 [dict get $found $corner]] {lindex $pair 1}]
        }
    }
    return $result
}

# Dict from corner to the statistic of row.
proc offsetplot::statistic {records row corners} {
    set result {}
    foreach record $records {
        if {[dict get $record row] ne $row} {
            continue
        }
        set corner [lindex [datasheet::place [dict get $record where] $corners] 0]
        if {[dict exists $result $corner]} {
            error "offsetplot: $row holds two values at $corner"
        }
        dict set result $corner [dict get $record value]
    }
    return $result
}

# Histogram groups {label values} of each corner, labelled with the count and
# the sigma that the run reports ("not run" where it has none).
proc offsetplot::groups {samples sigmas unit} {
    set groups {}
    dict for {corner values} $samples {
        set sigma [expr {[dict exists $sigmas $corner]
            ? "sigma [format %.4g [dict get $sigmas $corner]] $unit" : "sigma not run"}]
        lappend groups "$corner, [llength $values] samples, $sigma" $values
    }
    return $groups
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: tclsh scripts/plot_offset.tcl VALUES CONFIG OUT \[LABEL\]"
        exit 2
    }
    lassign $argv values config out label
    if {[catch {
        set root [pwd]
        set corners [datasheet::corners $config $root]
        lassign [offsetplot::rows $config $root $offsetplot::figure] sample_row sigma_row
        set records [readers::read_values $values]
        set samples [offsetplot::samples $records $sample_row $corners]
        set sigmas [offsetplot::statistic $records $sigma_row $corners]
        set title "residual offset at the comparator input, $offsetplot::figure"
        if {$label ne ""} {
            append title ", $label"
        }
        plot::histogram $out [offsetplot::groups $samples $sigmas mV] $offsetplot::width \
            [dict create title $title xlabel "offset (mV)" ylabel "samples per 0.5 mV"]
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {corner list} $samples {
        puts "$out: $corner [llength $list] samples from [tcl::mathfunc::min {*}$list] to [tcl::mathfunc::max {*}$list]"
    }
}

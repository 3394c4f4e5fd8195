# ------------------------------------------------------------------------------
# plot_model.tcl  density and spectrum curves of the model records
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/plot_model.tcl RECORDS OUT_DIR [LABEL]
# RECORDS is the folder that make model-records fills (linearity.dat,
# offset.dat and spectrum.dat).

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] plot.tcl]

namespace eval modelplot {}

# Columns of a whitespace table of numbers with a fixed width.
proc modelplot::columns {path width} {
    set lines [split [string trim [measure::read_text $path "record table"]] "\n"]
    if {[llength $lines] < 2} {
        error "modelplot: $path holds fewer than two rows"
    }
    set columns [lrepeat $width {}]
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "modelplot: $path row $number has [llength $fields] fields, not $width"
        }
        set index 0
        foreach field $fields {
            plot::number $field "$path row $number"
            lset columns $index end+1 $field
            incr index
        }
    }
    return $columns
}

# Spectral density in dB re 1/Hz, with a floor for bins of no power.
proc modelplot::decibels {values} {
    return [lmap value $values {expr {10.0 * log10(max($value, 1e-30))}}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh scripts/plot_model.tcl RECORDS OUT_DIR \[LABEL\]"
        exit 2
    }
    lassign $argv records out label
    set suffix [expr {$label eq "" ? "" : ", $label"}]
    if {[catch {
        lassign [modelplot::columns [file join $records linearity.dat] 3] ratios densities ideals
        plot::line [file join $out model_density_force.png] [list \
            [plot::series "model, 4096 periods" $ratios $densities [dict create style points]] \
            [plot::series "ideal" $ratios $ideals [dict create dash 2]]] \
            [dict create title "density against static force, model at tt$suffix" \
                xlabel "F / F_FS" ylabel "density of ones"]

        lassign [modelplot::columns [file join $records spectrum.dat] 3] frequencies quiet noisy
        set kilohertz [lmap frequency $frequencies {expr {$frequency / 1000.0}}]
        plot::line [file join $out model_spectrum.png] [list \
            [plot::series "no comparator noise" $kilohertz [modelplot::decibels $quiet]] \
            [plot::series "with comparator noise" $kilohertz [modelplot::decibels $noisy]]] \
            [dict create title "bitstream spectrum, 2^16 periods, model at tt$suffix" \
                xlabel "frequency (kHz)" ylabel "density (dB re 1/Hz)" \
                marks [list {x 16.1 ""} {x 16.3 ""}]]
    } message]} {
        puts stderr $message
        exit 1
    }
}

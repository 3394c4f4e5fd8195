# ------------------------------------------------------------------------------
# plot_ota.tcl  open-loop gain and phase of the OTA bench
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/plot_ota.tcl RUN CORNERS OUT [LABEL]
# RUN is the folder of the ota bench in a signoff run (one folder per corner,
# each holding the ota_ac.dat that benches/ota.sp writes) and CORNERS the
# corners to draw, with commas between them as signoff takes them (tt,ss_hot).

source [file join [file dirname [info script]] plot.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval otaplot {}

# Frequency, gain (dB) and phase (deg) of an ota_ac.dat, which wrdata writes
# without a header as four columns, the frequency before each value.
proc otaplot::read_ac {path} {
    set lines [split [string trim [measure::read_text $path "AC data"]] "\n"]
    if {[llength $lines] < 2} {
        error "otaplot: $path holds fewer than two rows"
    }
    set frequencies {}
    set gains {}
    set phases {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "otaplot: $path row $number has [llength $fields] fields, not 4"
        }
        foreach field $fields {
            plot::number $field "$path row $number"
        }
        lassign $fields frequency gain again phase
        if {$again != $frequency} {
            error "otaplot: $path row $number gives the frequencies $frequency and $again"
        }
        if {$frequency <= 0 || ([llength $frequencies] > 0 && $frequency <= [lindex $frequencies end])} {
            error "otaplot: $path row $number does not raise the frequency"
        }
        lappend frequencies $frequency
        lappend gains $gain
        lappend phases $phase
    }
    return [dict create frequency $frequencies gain $gains phase $phases]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: tclsh scripts/plot_ota.tcl RUN CORNERS OUT \[LABEL\]"
        exit 2
    }
    lassign $argv run corners out label
    if {[catch {
        set series {}
        set index 0
        foreach corner [split $corners ,] {
            set data [otaplot::read_ac [file join $run $corner ota_ac.dat]]
            set dash [expr {$index + 1}]
            lappend series [plot::series "gain, $corner" [dict get $data frequency] [dict get $data gain] \
                [dict create color "#1f4e9c" dash $dash]]
            lappend series [plot::series "phase, $corner" [dict get $data frequency] [dict get $data phase] \
                [dict create axis 2 color "#c0392b" dash $dash]]
            incr index
        }
        set title "ota_fc open-loop gain and phase, 1 pF per side"
        if {$label ne ""} {
            append title ", $label"
        }
        plot::line $out $series [dict create title $title logx 1 \
            xlabel "frequency (Hz)" ylabel "gain (dB)" y2label "phase (deg)" \
            marks {{y 0 ""}}]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "$out: [llength [split $corners ,]] corners from $run"
}

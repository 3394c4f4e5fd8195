# ------------------------------------------------------------------------------
# plot_loop.tcl  displacement and bitstream of a loop run
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/plot_loop.tcl RUN SUPPLY OUT [LABEL]
# RUN is the folder of one loop run (loop.dat and loop_x.dat as benches/loop.sp
# writes them) and SUPPLY the supply of its corner in V.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] plot.tcl]

namespace eval loopplot {}

# Decisions of a loop.dat table as {times bits ends}. Each bit is dout read
# half way through its dout_valid pulse, as the density is measured, and is
# placed at the rising edge of the pulse; ends are the falling edges.
proc loopplot::bitstream {table supply} {
    set times [measure::column $table time]
    set valid [measure::column $table dout_valid]
    lassign [measure::decisions $times [measure::column $table dout] $valid $supply] bits ends
    if {[llength $bits] == 0} {
        error "loopplot: the record holds no whole dout_valid pulse"
    }
    set rises [measure::crossings $times $valid [expr {$supply / 2.0}] rise]
    return [list [lrange $rises 0 [expr {[llength $bits] - 1}]] $bits $ends]
}

# Times in us and the displacement x in nm of a loop_x.dat table.
proc loopplot::displacement {table} {
    set times [lmap time [measure::column $table time] {expr {$time * 1e6}}]
    return [list $times [measure::column $table x]]
}

proc loopplot::microseconds {times} {
    return [lmap time $times {expr {$time * 1e6}}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: tclsh scripts/plot_loop.tcl RUN SUPPLY OUT \[LABEL\]"
        exit 2
    }
    lassign $argv run supply out label
    if {[catch {
        set record [measure::read_table [file join $run loop.dat]]
        lassign [loopplot::bitstream $record $supply] rises bits ends
        set density [measure::density $bits 96 64]
        lassign [loopplot::displacement [measure::read_table [file join $run loop_x.dat]]] times x

        # window of the density: decisions 33 to 96
        set start [lindex [loopplot::microseconds $ends] 31]
        set finish [expr {[lindex [measure::column $record time] end] * 1e6}]
        set title "loop at $supply V, density [format %.5g $density] over the last 64 of 96"
        if {$label ne ""} {
            append title ", $label"
        }
        plot::bits $out [loopplot::microseconds $rises] $bits $finish [dict create \
            title $title xlabel "time (us)" ylabel "dout" xrange [list 0 $finish] \
            above [list [plot::series "x" $times $x]] above_ylabel "x (nm)" \
            marks [list [list x $start "counted"]]]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "$out: [llength $bits] decisions, density [format %.6g $density] over decisions 33 to 96"
}

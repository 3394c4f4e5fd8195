# ------------------------------------------------------------------------------
# post_loop.tcl  bitstream density and supply power of the loop bench
# ------------------------------------------------------------------------------
# Reads loop.dat (columns time dout dout_valid power) and prints density, the
# share of ones over the last 64 of the first 96 decisions, and power_mw, the
# mean supply power over the same 64 periods.

source [file join [file dirname [info script]] measure.tcl]

proc loop_figures {path supply} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    lassign [measure::decisions $times \
        [measure::column $table dout] [measure::column $table dout_valid] $supply] bits ends

    set density [measure::density $bits 96 64]

    # power window: from the decision before the 64 to the last one counted
    set first [lindex $ends 31]
    set last [lindex $ends 95]
    set power [measure::average $times [measure::column $table power] $first $last]

    return [list density $density power_mw [expr {1000.0 * $power}] decisions [llength $bits]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::post loop_figures loop.dat
}

# ------------------------------------------------------------------------------
# logic_bench.tcl  sequencer bench and reset test in Icarus
# ------------------------------------------------------------------------------
# Prints failures and unknown_outputs, or exits 1 with no figure when either
# run does not compile, stops with an error or leaves no tally line.

source [file join [file dirname [info script]] measure.tcl]

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The count on the one line "NAME = N" of a run's output
proc logic_bench::tally {text name} {
    set values {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {![string match "$name =*" $line]} {
            continue
        }
        if {![regexp "^$name = (\\d+)\$" $line -> value]} {
            error "garbled tally line '$line'"
        }
        lappend values [scan $value %d]
    }
    if {[llength $values] == 0} {
        error "no $name line"
    }
    if {[llength $values] > 1} {
        error "$name printed [llength $values] times"
    }
    return [lindex $values 0]
}

# Compiles TOP from the sources into the scratch folder, runs it and returns
# the count of its NAME line. The run's output is kept in TOP.log.
proc logic_bench::simulate {scratch top sources defines name} {
    set image [file join $scratch $top.vvp]
    set log [file join $scratch $top.log]
    file delete -force $image $log
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$defines {*}$sources 2>@1} message]} {
        error "$top does not compile: $message"
    }
    if {[catch {exec vvp -n $image >& $log}]} {
        error "$top stopped with an error, see $log"
    }
    return [tally [measure::read_text $log file] $name]
}

proc logic_bench::main {} {
    variable root
    global env

    if {[info exists env(SIGNOFF_DIR)]} {
        set scratch [file join $env(SIGNOFF_DIR) logic]
    } else {
        set scratch [file join $root build logic]
    }
    file delete -force $scratch
    file mkdir $scratch

    # netlist from the build, kit cells as tests/test_sequencer.tcl compiles them
    set netlist [file join $root build synth phase_seq.v]
    if {![file exists $netlist]} {
        error "no netlist $netlist, made by make logic"
    }
    set hd [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set model [file join $root model]
    set sources [list [file join $hd primitives.v] [file join $hd sky130_fd_sc_hd.v] $netlist \
        [file join $model loop_model.sv] \
        [file join $root benches phase_table.sv] \
        [file join $root benches logic_tb.sv] \
        [file join $root benches logic_reset_tb.sv]]
    set defines [list -DFUNCTIONAL -DUNIT_DELAY=#1 -I $model -y $model -Y .sv]

    set failures [simulate $scratch logic_tb $sources $defines failures]
    set unknown [simulate $scratch logic_reset_tb $sources $defines unknown_outputs]

    # failed checks for the run log, the tallies last
    foreach top {logic_tb logic_reset_tb} {
        foreach line [split [measure::read_text [file join $scratch $top.log] file] "\n"] {
            if {[string match "FAIL *" $line] || [string match "* checks over *" $line]} {
                puts "$top: $line"
            }
        }
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic_bench::main} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}

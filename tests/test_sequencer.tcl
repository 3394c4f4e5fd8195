# ------------------------------------------------------------------------------
# test_sequencer.tcl  sequencer testbench on the RTL and netlists
# ------------------------------------------------------------------------------
# Each run's own tally is added to the total. A run that does not compile, or
# whose last line is not its tally, counts as one failure.

proc run_sequencer_bench {name sources defines} {
    global root passed failed
    set image [scratch $name.vvp]
    set command [list iverilog -g2012 -s phase_seq_tb -o $image {*}$defines {*}$sources]
    if {[catch {exec {*}$command 2>@1} output]} {
        incr failed
        puts "FAIL $name: compile: $output"
        return
    }
    catch {exec vvp -n $image 2>@1} output
    set tally {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\d+) passed, (\d+) failed$} [string trim $line] -> good bad]} {
            set tally [list $good $bad]
        }
    }
    if {$tally eq {}} {
        incr failed
        puts "FAIL $name: no tally in\n$output"
        return
    }
    lassign $tally good bad
    incr passed $good
    incr failed $bad
    if {$bad > 0} {
        puts "FAIL $name:\n$output"
    }
}

set hd [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sequencer_tb [list [file join $root benches phase_table.sv] [file join $root tests phase_seq_tb.sv]]
run_sequencer_bench sequencer_rtl [list [file join $root rtl phase_seq.sv] {*}$sequencer_tb] {}
run_sequencer_bench sequencer_netlist \
    [list [file join $hd primitives.v] [file join $hd sky130_fd_sc_hd.v] \
        [file join $root build synth phase_seq.v] {*}$sequencer_tb] \
    {-DFUNCTIONAL -DUNIT_DELAY=#1}

# The flattened netlist that the co-simulation loads in Verilator
run_sequencer_bench sequencer_cosim_model [list [file join $root build cosim phase_seq_flat.v] {*}$sequencer_tb] {}

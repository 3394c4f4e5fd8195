# ------------------------------------------------------------------------------
# test_logic.tcl  tallies of the logic bench
# ------------------------------------------------------------------------------

source [file join $root scripts logic_bench.tcl]

set logic_cases [file join $cases logic]

proc logic_log {name} {
    global logic_cases
    return [measure::read_text [file join $logic_cases $name] file]
}

# ------------------------------------------------------------------------------
# tally lines
# ------------------------------------------------------------------------------
check logic_tally_clean {logic_bench::tally [logic_log clean.log] failures} 0
check logic_tally_failing {logic_bench::tally [logic_log failing.log] failures} 1602
check logic_tally_failures_of_two {logic_bench::tally [logic_log both.log] failures} 4
check logic_tally_unknown_of_two {logic_bench::tally [logic_log both.log] unknown_outputs} 9
check logic_tally_decimal {logic_bench::tally [logic_log leading_zero.log] failures} 10
check_error logic_tally_cut {logic_bench::tally [logic_log cut.log] failures} "*no failures line*"
check_error logic_tally_other_name {logic_bench::tally [logic_log clean.log] unknown_outputs} "*no unknown_outputs line*"
check_error logic_tally_empty {logic_bench::tally [logic_log empty.log] failures} "*no failures line*"
check_error logic_tally_garbled {logic_bench::tally [logic_log garbled.log] failures} "*garbled*"
check_error logic_tally_negative {logic_bench::tally [logic_log negative.log] failures} "*garbled*"
check_error logic_tally_fraction {logic_bench::tally [logic_log fraction.log] failures} "*garbled*"
check_error logic_tally_twice {logic_bench::tally [logic_log twice.log] failures} "*printed 2 times*"
check_error logic_log_missing {logic_log absent.log} "*no file*"

# ------------------------------------------------------------------------------
# runs in Icarus
# ------------------------------------------------------------------------------
set logic_scratch [file dirname [scratch logic]]
check logic_run_counted {logic_bench::simulate $logic_scratch counted \
    [list [file join $logic_cases counted.sv]] {} failures} 3
check_error logic_run_broken {logic_bench::simulate $logic_scratch broken \
    [list [file join $logic_cases broken.sv]] {} failures} "*does not compile*"
check_error logic_run_silent {logic_bench::simulate $logic_scratch silent \
    [list [file join $logic_cases silent.sv]] {} failures} "*no failures line*"
check_error logic_run_fatal {logic_bench::simulate $logic_scratch fatal \
    [list [file join $logic_cases fatal.sv]] {} failures} "*stopped with an error*"

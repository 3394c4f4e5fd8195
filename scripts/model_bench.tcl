# ------------------------------------------------------------------------------
# model_bench.tcl  block runs, transistor loop and model at one corner
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] post_front.tcl]
source [file join [file dirname [info script]] post_loop.tcl]

namespace eval model {
    variable record_periods 65536
}

# Starts one of the project's bench decks on signoff's header and cells, and
# returns its folder and run.
proc model::start_block {name} {
    global env
    variable root
    set folder [file join $env(SIGNOFF_DIR) $name]
    set text [model::deck [file join $root benches $name.sp] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    return [list $folder [model::start_deck $folder $text]]
}

proc model::block {name} {
    lassign [model::start_block $name] folder run
    return [list $folder [model::finish_deck $folder $run]]
}

proc model::bench {} {
    global env
    variable record_periods
    set vdd $env(SIGNOFF_VDD)

    # block runs at this corner, the two long ones side by side
    lassign [model::block ota] folder log
    set ota [model::require [model::printed $log] {gain_db} ota]
    lassign [model::block settle] folder log
    set settle [model::require [model::printed $log] {settle_ns} settle]
    lassign [model::block noise] folder log
    set noise [model::require [model::printed $log] {vn_mv} noise]
    lassign [model::start_block loop] loop_folder loop_run
    lassign [model::start_block front] front_folder front_run
    # both are waited for before either failure is raised
    set front_failed [catch {model::finish_deck $front_folder $front_run} front_problem]
    set loop_failed [catch {model::finish_deck $loop_folder $loop_run} loop_problem]
    if {$front_failed} {
        error $front_problem
    }
    if {$loop_failed} {
        error $loop_problem
    }
    measure::cosim_in_step [file join $front_folder run.log]
    set front [front_figures [file join $front_folder front.dat] $vdd]

    # transistor loop
    measure::cosim_in_step [file join $loop_folder run.log]
    set transistor [dict get [loop_figures [file join $loop_folder loop.dat] $vdd] density]

    # model on the same force, window and start
    set parameters [model::parameters $vdd $ota $settle $noise $front]
    model::write_parameters [file join $env(SIGNOFF_DIR) model_parameters.txt] $parameters
    set quiet [dict merge $parameters {NOISE 0.0 PERIODS 96}]
    lassign [model::icarus [file join $env(SIGNOFF_DIR) model_quiet] $quiet \
        [file join $env(SIGNOFF_DIR) model_quiet.dat]] bits
    set density [measure::density $bits 96 64]

    set figures [dict create \
        density_error      [expr {abs($density - $transistor)}] \
        model_density      $density \
        transistor_density $transistor \
        ota_gain_db        [dict get $ota gain_db] \
        settle_error       [dict get $parameters SETTLE_ERROR] \
        b0                 [dict get $front b0] \
        b1_bank_a          [dict get $front b1_bank_a] \
        b1_bank_b          [dict get $front b1_bank_b] \
        offset_bank_a_mv   [dict get $front offset_bank_a_mv] \
        offset_bank_b_mv   [dict get $front offset_bank_b_mv] \
        noise_mv           [dict get $noise vn_mv]]

    # long record for the stretch row
    set long [dict merge $parameters [list PERIODS $record_periods]]
    set image [model::build [file join $env(SIGNOFF_DIR) model_long] $long]
    lassign [model::simulate $image [file join $env(SIGNOFF_DIR) model_long.dat]] \
        bits positions means levels noises
    dict set figures noise_margin_db [model::noise_margin $bits $levels $noises]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::bench} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

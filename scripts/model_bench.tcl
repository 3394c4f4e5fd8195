# ------------------------------------------------------------------------------
# model_bench.tcl  block runs, transistor loop and model at one corner
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] post_front.tcl]
source [file join [file dirname [info script]] post_loop.tcl]

namespace eval model {
    variable record_periods 65536
    variable band_low  16100.0
    variable band_high 16300.0
    variable rate      [expr {15e6 / 32}]
}

# Runs one of the project's bench decks on signoff's header and cells.
proc model::block {name} {
    global env
    variable root
    set folder [file join $env(SIGNOFF_DIR) $name]
    set text [model::deck [file join $root benches $name.sp] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    return [list $folder [model::run_deck $folder $text]]
}

# Electronic over quantization noise near resonance, in dB. The two records
# differ only in the comparator noise, so the in-band power that the noisy
# one adds is electronic.
proc model::noise_margin {quiet noisy} {
    variable rate
    variable band_low
    variable band_high
    set quantization [model::band_power $quiet $rate $band_low $band_high]
    set total [model::band_power $noisy $rate $band_low $band_high]
    if {$quantization <= 0} {
        error "model: no quantization noise in the band"
    }
    if {$total <= $quantization} {
        error "model: the noisy record has no more in-band power than the quiet one"
    }
    return [expr {10.0 * log10(($total - $quantization) / $quantization)}]
}

proc model::bench {} {
    global env
    variable record_periods
    set vdd $env(SIGNOFF_VDD)

    # block runs at this corner
    lassign [model::block ota] folder log
    set ota [model::require [model::printed $log] {gain_db} ota]
    lassign [model::block settle] folder log
    set settle [model::require [model::printed $log] {settle_ns} settle]
    lassign [model::block noise] folder log
    set noise [model::require [model::printed $log] {vn_mv} noise]
    lassign [model::block front] folder log
    measure::cosim_in_step [file join $folder run.log]
    set front [front_figures [file join $folder front.dat] $vdd]

    # transistor loop
    lassign [model::block loop] folder log
    measure::cosim_in_step [file join $folder run.log]
    set transistor [dict get [loop_figures [file join $folder loop.dat] $vdd] density]

    # model on the same force, window and start
    set parameters [model::parameters $vdd $ota $settle $noise $front]
    model::write_parameters [file join $env(SIGNOFF_DIR) model_parameters.txt] $parameters
    set quiet [dict merge $parameters {NOISE 0.0 PERIODS 96}]
    set image [model::build [file join $env(SIGNOFF_DIR) model_quiet] $quiet]
    lassign [model::simulate $image [file join $env(SIGNOFF_DIR) model_quiet.dat]] bits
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

    # long records for the stretch row, at typical only
    if {$env(SIGNOFF_CORNER) eq "tt"} {
        set long [dict merge $parameters [list NOISE 0.0 PERIODS $record_periods]]
        set image [model::build [file join $env(SIGNOFF_DIR) model_long_quiet] $long]
        lassign [model::simulate $image [file join $env(SIGNOFF_DIR) model_long_quiet.dat]] quiet_bits
        dict set long NOISE [dict get $parameters NOISE]
        set image [model::build [file join $env(SIGNOFF_DIR) model_long_noisy] $long]
        lassign [model::simulate $image [file join $env(SIGNOFF_DIR) model_long_noisy.dat]] noisy_bits
        dict set figures noise_margin_db [model::noise_margin $quiet_bits $noisy_bits]
    }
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

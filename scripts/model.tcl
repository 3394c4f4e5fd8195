# ------------------------------------------------------------------------------
# model.tcl  block runs and records of the real-number loop model
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pi 3.14159265358979
    variable rate      [expr {15e6 / 32}]
    variable band_low  16100.0
    variable band_high 16300.0

    # sources of the model testbench, the sequencer first
    variable sources {
        rtl/phase_seq.sv
        model/sense_element.sv
        model/charge_amp.sv
        model/lead_stage.sv
        model/comparator.sv
        model/electrode_drive.sv
        model/loop_model.sv
        benches/model_tb.sv
    }

    # what signoff's own runs put in .spiceinit for the kit
    variable spiceinit {
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
        set num_threads=1
    }
}

# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

# Names of the subcircuits that a netlist defines.
proc model::subckt_names {text} {
    set names {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Text of a deck file with $ROOT and $PDK_ROOT expanded, the project's own
# includes read in place, and the subcircuits named in skip left out,
# because signoff's netlist already holds them.
proc model::flatten {path skip} {
    variable root
    global env
    set text [measure::read_text $path deck]
    set text [string map [list {$PDK_ROOT} $env(PDK_ROOT) {$ROOT} $root] $text]

    set lines {}
    set dropping 0
    foreach line [split $text "\n"] {
        if {$dropping} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set dropping 0
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                && [string tolower $name] in $skip} {
            set dropping 1
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> file]
                && [string match $root/* [file normalize $file]]} {
            lappend lines "* from [file tail $file]" [model::flatten $file $skip]
            continue
        }
        lappend lines $line
    }
    if {$dropping} {
        error "model: $path ends inside a subcircuit"
    }
    return [join $lines "\n"]
}

# A bench deck as a run of its own: its title, signoff's header and cells,
# then its body.
proc model::deck {path header netlist} {
    set skip [model::subckt_names [measure::read_text $netlist netlist]]
    set body [split [model::flatten $path $skip] "\n"]
    return [join [concat \
        [list [lindex $body 0] ".include $header" ".include $netlist"] \
        [lrange $body 1 end]] "\n"]
}

# ------------------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------------------

# Lines "name = number" of a log, as a dict.
proc model::printed {log} {
    set figures {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Starts one deck in its own folder and returns the channel of its run.
proc model::start_deck {folder text} {
    variable spiceinit
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [lmap line [split [string trim $spiceinit] "\n"] {string trim $line}] "\n"]
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel $text
    close $channel
    return [open "|sh -c [list "cd '$folder' && ngspice -b run.sp > run.log 2>&1"]" r]
}

# Waits for a deck started in folder and returns its log. A non-zero exit or
# a line that starts with "error" fails the run.
proc model::finish_deck {folder run} {
    set status [catch {close $run} problem]
    set text [measure::read_text [file join $folder run.log] "simulator log"]
    if {$status} {
        error "model: ngspice failed in $folder: $problem"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "model: $folder: $line"
        }
    }
    return $text
}

proc model::run_deck {folder text} {
    return [model::finish_deck $folder [model::start_deck $folder $text]]
}

# The named figures of a log, each of which must be there.
proc model::require {figures names where} {
    set result {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "model: $where printed no $name"
        }
        dict set result $name [dict get $figures $name]
    }
    return $result
}

# ------------------------------------------------------------------------------
# model parameters from the block figures
# ------------------------------------------------------------------------------

# The after-sample opens 6.5 clocks after the rotor step. A single pole that
# settles to 0.1% in settle_ns leaves 0.001^(t / settle_ns) there.
proc model::parameters {vdd ota settle noise front} {
    set clock [expr {1e9 / 15e6}]
    set settle_ns [dict get $settle settle_ns]
    if {$settle_ns <= 0} {
        error "model: settling time $settle_ns ns is not positive"
    }
    return [dict create \
        VDD          $vdd \
        VCM          [expr {0.55 * $vdd}] \
        F_EXTERNAL   [expr {60e-15 / 1e-6 * $vdd * $vdd / 16.0}] \
        OTA_GAIN     [expr {pow(10.0, [dict get $ota gain_db] / 20.0)}] \
        SETTLE_ERROR [expr {pow(0.001, 6.5 * $clock / $settle_ns)}] \
        B0           [dict get $front b0] \
        B1_A         [dict get $front b1_bank_a] \
        B1_B         [dict get $front b1_bank_b] \
        OFFSET_A     [expr {1e-3 * [dict get $front offset_bank_a_mv]}] \
        OFFSET_B     [expr {1e-3 * [dict get $front offset_bank_b_mv]}] \
        NOISE        [expr {1e-3 * [dict get $noise vn_mv]}]]
}

# One "NAME value" line a parameter, for the records made outside CI.
proc model::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    close $channel
}

proc model::read_parameters {path} {
    set parameters {}
    foreach line [split [string trim [measure::read_text $path "model parameters"]] "\n"] {
        if {![regexp {^([A-Z_0-9]+)\s+(\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "model: $path has a garbled line: $line"
        }
        dict set parameters $name $value
    }
    foreach name {VDD VCM F_EXTERNAL OTA_GAIN SETTLE_ERROR B0 B1_A B1_B OFFSET_A OFFSET_B NOISE} {
        if {![dict exists $parameters $name]} {
            error "model: $path gives no $name"
        }
    }
    return $parameters
}

# ------------------------------------------------------------------------------
# model runs
# ------------------------------------------------------------------------------

# Verilator command that builds the model testbench into folder, with the
# parameters given as a dict.
proc model::build_command {folder parameters} {
    variable root
    variable sources
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides -G$name=$value
    }
    set files [lmap source $sources {file join $root $source}]
    return [list verilator --binary --timing -O2 --build-jobs 1 \
        -Wno-fatal -Wno-lint -Wno-style --top-module model_tb \
        -Mdir $folder {*}$overrides {*}$files]
}

# Builds the model testbench and returns the executable.
proc model::build {folder parameters} {
    file delete -force $folder
    file mkdir $folder
    set command [model::build_command $folder $parameters]
    if {[catch {exec {*}$command > [file join $folder build.log] 2>@1} problem]} {
        error "model: Verilator build failed in $folder: $problem"
    }
    set image [file join $folder Vmodel_tb]
    if {![file executable $image]} {
        error "model: no model image in $folder"
    }
    return $image
}

# Runs the model testbench in Icarus with the parameters given as a dict and
# returns the record's columns.
proc model::icarus {folder parameters record} {
    variable root
    variable sources
    file mkdir $folder
    set image [file join $folder model_tb.vvp]
    set command [list iverilog -g2012 -s model_tb -o $image]
    dict for {name value} $parameters {
        lappend command -Pmodel_tb.$name=$value
    }
    if {[catch {exec {*}$command {*}[lmap source $sources {file join $root $source}] 2>@1} problem]} {
        error "model: Icarus compile failed: $problem"
    }
    file delete -force $record
    if {[catch {exec vvp -n $image +record=$record > $record.log 2>@1} problem]} {
        error "model: model run failed: $problem"
    }
    return [model::read_record $record]
}

# Runs an image for its periods and returns the record's columns.
proc model::simulate {image record} {
    file delete -force $record
    if {[catch {exec $image +record=$record > $record.log 2>@1} problem]} {
        error "model: model run failed: $problem"
    }
    return [model::read_record $record]
}

# A record holds one line a decision: the bit, x in nm, the mean of x in nm
# over the period before, and the comparator's input level and noise draw in
# mV. Returns the five columns.
proc model::read_record {path} {
    set bits {}
    set positions {}
    set means {}
    set levels {}
    set noises {}
    foreach line [split [string trim [measure::read_text $path "model record"]] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5 || [lindex $fields 0] ni {0 1}} {
            error "model: $path has a garbled line: $line"
        }
        lassign $fields bit position mean level noise
        foreach field [list $position $mean $level $noise] {
            if {![string is double -strict $field]} {
                error "model: $path has a garbled line: $line"
            }
        }
        lappend bits $bit
        lappend positions $position
        lappend means $mean
        lappend levels $level
        lappend noises $noise
    }
    return [list $bits $positions $means $levels $noises]
}

# ------------------------------------------------------------------------------
# spectra
# ------------------------------------------------------------------------------

# Power of a sequence in the band from low to high (Hz), sampled at rate,
# through a Hann window after the mean is removed. Each bin is one Goertzel
# pass, and the bins are scaled by 2 / (N sum w^2), so that a sine of
# amplitude A inside the band gives A^2/2 and white noise of variance s^2
# gives s^2 times the band over half the rate.
proc model::band_power {values rate low high} {
    variable pi
    set count [llength $values]
    if {$count < 64} {
        error "model: $count values are too few for a spectrum"
    }
    if {$low < 0 || $high <= $low || $high >= $rate / 2.0} {
        error "model: band $low to $high Hz does not fit below [expr {$rate / 2.0}] Hz"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set windowed {}
    set index 0
    set window_square 0.0
    foreach value $values {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $index / $count)}]
        lappend windowed [expr {($value - $mean) * $weight}]
        set window_square [expr {$window_square + $weight * $weight}]
        incr index
    }

    set first [expr {int(ceil($low * $count / double($rate)))}]
    set last  [expr {int(floor($high * $count / double($rate)))}]
    set power 0.0
    for {set bin $first} {$bin <= $last} {incr bin} {
        set coefficient [expr {2.0 * cos(2.0 * $pi * $bin / $count)}]
        set previous 0.0
        set before 0.0
        foreach value $windowed {
            set current [expr {$value + $coefficient * $previous - $before}]
            set before $previous
            set previous $current
        }
        set square [expr {$previous * $previous + $before * $before - $coefficient * $previous * $before}]
        set power [expr {$power + 2.0 * $square / ($count * $window_square)}]
    }
    return $power
}

# Electronic over quantization noise near resonance, in dB, from one record
# with the comparator noise on. The comparator is linearised as y = K v + e,
# with y = 2 bit - 1, v its input with the noise and K the least-squares gain.
# The noise n enters beside the quantization error e, so both see the same
# noise transfer and their in-band ratio at the input is the ratio at the
# output: K^2 S_n / S_e around 16.2 kHz.
proc model::noise_margin {bits levels noises} {
    variable rate
    variable band_low
    variable band_high
    set product 0.0
    set square 0.0
    set inputs {}
    foreach bit $bits level $levels noise $noises {
        set input [expr {$level + $noise}]
        lappend inputs $input
        set product [expr {$product + (2 * $bit - 1) * $input}]
        set square [expr {$square + $input * $input}]
    }
    if {$square <= 0} {
        error "model: the comparator input is zero throughout"
    }
    set gain [expr {$product / $square}]
    set errors {}
    set electronic {}
    foreach bit $bits input $inputs noise $noises {
        lappend errors [expr {2 * $bit - 1 - $gain * $input}]
        lappend electronic [expr {$gain * $noise}]
    }
    set quantization [model::band_power $errors $rate $band_low $band_high]
    set noise_power [model::band_power $electronic $rate $band_low $band_high]
    if {$quantization <= 0} {
        error "model: no quantization error in the band"
    }
    if {$noise_power <= 0} {
        error "model: no electronic noise in the band"
    }
    return [expr {10.0 * log10($noise_power / $quantization)}]
}

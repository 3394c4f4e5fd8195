# ------------------------------------------------------------------------------
# model_records.tcl  long model records outside CI
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/model_records.tcl TT_RUN SLOW_RUN SIGMAS OUT JOBS
# TT_RUN and SLOW_RUN are model bench folders (they hold model_parameters.txt),
# SIGMAS the measured offset sigmas in mV of the 1.62 V corners as a list of
# name value, OUT the folder for data and JOBS the builds run at once.

source [file join [file dirname [info script]] model.tcl]

# ------------------------------------------------------------------------------
# batches of model runs
# ------------------------------------------------------------------------------

# Builds and runs one model image per entry of points (a dict of name to
# parameter dict), jobs at a time. Returns a dict of name to the record's
# columns, or to "failed: reason" for a point whose build or run failed.
proc model::batch {folder points jobs} {
    set names [dict keys $points]
    set results {}
    for {set first 0} {$first < [llength $names]} {incr first $jobs} {
        set running {}
        foreach name [lrange $names $first [expr {$first + $jobs - 1}]] {
            set work [file join $folder $name]
            file delete -force $work
            file mkdir $work
            set build [model::build_command $work [dict get $points $name]]
            set record [file join $work record.dat]
            set script "[join $build] > [file join $work build.log] 2>&1 && [file join $work Vmodel_tb] +record=$record > [file join $work run.log] 2>&1"
            dict set running $name [open "|sh -c [list $script]" r]
        }
        dict for {name channel} $running {
            if {[catch {close $channel} problem]} {
                dict set results $name "failed: [lindex [split $problem \n] 0]"
            } elseif {[catch {model::read_record [file join $folder $name record.dat]} columns]} {
                dict set results $name "failed: $columns"
            } else {
                dict set results $name $columns
            }
        }
    }
    return $results
}

# Straight line through points {x y ...} by least squares, as {slope intercept}.
proc model::fit_line {points} {
    set count [expr {[llength $points] / 2}]
    if {$count < 2} {
        error "model: a line needs two points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread == 0} {
        error "model: the points share one x"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

# Standard normal distribution function.
proc model::normal {z} {
    return [expr {0.5 * (1.0 + [model::erf [expr {$z / sqrt(2.0)}]])}]
}

# Error function after Abramowitz and Stegun 7.1.26, good to 1.5e-7.
proc model::erf {x} {
    set sign [expr {$x < 0 ? -1.0 : 1.0}]
    set x [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $x)}]
    set poly [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741
        + $t * (-1.453152027 + $t * 1.061405429))))}]
    return [expr {$sign * (1.0 - $poly * exp(-$x * $x))}]
}

# The widest run of offsets around zero over which the density stays in
# the window, from points {offset density ...} sorted by offset. Returns
# {low high}: the last offsets inside on each side of zero.
proc model::window_range {points low_limit high_limit} {
    set offsets {}
    set inside {}
    foreach {offset density} $points {
        lappend offsets $offset
        lappend inside [expr {$density >= $low_limit && $density <= $high_limit}]
    }
    set zero [lsearch -exact -real $offsets 0.0]
    if {$zero < 0} {
        error "model: the offset sweep has no point at zero"
    }
    if {![lindex $inside $zero]} {
        error "model: the density at zero offset lies outside the window"
    }
    set first $zero
    while {$first > 0 && [lindex $inside [expr {$first - 1}]]} {
        incr first -1
    }
    set last $zero
    while {$last < [llength $offsets] - 1 && [lindex $inside [expr {$last + 1}]]} {
        incr last
    }
    return [list [lindex $offsets $first] [lindex $offsets $last]]
}

# ------------------------------------------------------------------------------
# records
# ------------------------------------------------------------------------------

# Density against static force from -0.9 to 0.9 of full scale, 4096 periods
# after 64, with the comparator noise of the run.
proc model::linearity {parameters folder jobs} {
    set vdd [dict get $parameters VDD]
    set full_scale [expr {0.5 * 60e-15 / 1e-6 * $vdd * $vdd / 4.0}]
    set points {}
    for {set step -9} {$step <= 9} {incr step} {
        set ratio [expr {$step / 10.0}]
        dict set points [format "force_%+.1f" $ratio] [dict merge $parameters \
            [list F_EXTERNAL [expr {$ratio * $full_scale}] PERIODS 4160]]
    }
    set results [model::batch $folder $points $jobs]
    set rows {}
    dict for {name columns} $results {
        regexp {force_(\S+)} $name -> ratio
        if {[string match failed* $columns]} {
            lappend rows [list $ratio $columns]
        } else {
            lappend rows [list $ratio [measure::density [lindex $columns 0] 4160 4096]]
        }
    }
    return $rows
}

# Density of the 96-period test against a static offset added at the
# comparator input of both banks, from -6 to 6 mV in 0.25 mV steps.
proc model::offset_sweep {parameters folder jobs} {
    set points {}
    for {set step -24} {$step <= 24} {incr step} {
        set offset [expr {$step * 0.25e-3}]
        dict set points [format "offset_%+.2f" [expr {1e3 * $offset}]] [dict merge $parameters [list \
            OFFSET_A [expr {[dict get $parameters OFFSET_A] + $offset}] \
            OFFSET_B [expr {[dict get $parameters OFFSET_B] + $offset}] \
            NOISE 0.0 PERIODS 96]]
    }
    set results [model::batch $folder $points $jobs]
    set rows {}
    dict for {name columns} $results {
        regexp {offset_(\S+)} $name -> offset
        if {[string match failed* $columns]} {
            lappend rows [list $offset $columns]
        } else {
            lappend rows [list $offset [measure::density [lindex $columns 0] 96 64]]
        }
    }
    return $rows
}

# Bitstream spectra of 2^16 periods with and without the comparator noise,
# in bins of binning DFT bins from low to high (Hz). Returns rows of
# frequency, quiet and noisy one-sided density of the bitstream (1/Hz).
proc model::spectra {parameters folder jobs low high binning} {
    variable rate
    set points [dict create \
        quiet [dict merge $parameters {NOISE 0.0 PERIODS 65536}] \
        noisy [dict merge $parameters {PERIODS 65536}]]
    set results [model::batch $folder $points $jobs]
    foreach name {quiet noisy} {
        if {[string match failed* [dict get $results $name]]} {
            error "model: the $name record [dict get $results $name]"
        }
    }
    set count 65536
    set width [expr {$binning * $rate / $count}]
    set rows {}
    for {set start $low} {$start + $width <= $high} {set start [expr {$start + $width}]} {
        set row [list [expr {$start + $width / 2.0}]]
        foreach name {quiet noisy} {
            set bits [lindex [dict get $results $name] 0]
            set top [expr {$start + $width - 0.5 * $rate / $count}]
            lappend row [expr {[model::band_power $bits $rate $start $top] / $width}]
        }
        lappend rows $row
    }
    return [list $rows [dict get $results quiet] [dict get $results noisy]]
}

# ------------------------------------------------------------------------------
# record document
# ------------------------------------------------------------------------------

proc model::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# rst list-table from a header row and rows
proc model::table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return $lines
}

proc model::records {tt_run slow_run sigmas out jobs} {
    variable rate
    file mkdir $out
    set tt [model::read_parameters [file join $tt_run model_parameters.txt]]
    set slow [model::read_parameters [file join $slow_run model_parameters.txt]]
    set started [clock seconds]

    # linearity at typical
    set linearity [model::linearity $tt [file join $out linearity] $jobs]
    set fit {}
    foreach row $linearity {
        lassign $row ratio density
        if {[string is double -strict $density]} {
            lappend fit $ratio $density
        }
    }
    lassign [model::fit_line $fit] slope intercept
    set worst 0.0
    set linearity_rows {}
    set data {}
    foreach row $linearity {
        lassign $row ratio density
        if {[string is double -strict $density]} {
            set deviation [expr {$density - ($intercept + $slope * $ratio)}]
            if {abs($deviation) > abs($worst)} {
                set worst $deviation
            }
            lappend linearity_rows [list $ratio [format %.4f $density] \
                [format %.4f [expr {0.5 + $ratio / 2.0}]] [format %+.4f $deviation]]
            lappend data "$ratio $density [expr {0.5 + $ratio / 2.0}]"
        } else {
            lappend linearity_rows [list $ratio $density {} {}]
        }
    }
    model::write_lines [file join $out linearity.dat] $data

    # offset sweep at 1.62 V
    set sweep [model::offset_sweep $slow [file join $out offset] $jobs]
    set sweep_points {}
    set sweep_rows {}
    set data {}
    foreach row [lsort -real -index 0 $sweep] {
        lassign $row offset density
        lappend sweep_rows [list $offset [expr {[string is double -strict $density] ? [format %.4f $density] : $density}]]
        if {[string is double -strict $density]} {
            lappend sweep_points $offset $density
            lappend data "$offset $density"
        }
    }
    model::write_lines [file join $out offset.dat] $data
    lassign [model::window_range $sweep_points 0.70 0.80] low high
    set yield_rows {}
    foreach {corner sigma} $sigmas {
        set yield [expr {[model::normal [expr {$high / $sigma}]] - [model::normal [expr {$low / $sigma}]]}]
        lappend yield_rows [list $corner $sigma [format %.1f [expr {100.0 * $yield}]]]
    }

    # spectra at typical
    lassign [model::spectra $tt [file join $out spectrum] $jobs 15200.0 17200.0 4] spectrum quiet noisy
    set data {}
    foreach row $spectrum {
        lappend data [join $row " "]
    }
    model::write_lines [file join $out spectrum.dat] $data
    set vdd [dict get $tt VDD]
    set full_scale [expr {0.5 * 60e-15 / 1e-6 * $vdd * $vdd / 4.0}]
    set mass 0.08e-9
    set stiffness [expr {$mass * pow(2.0 * 3.14159265358979 * 16.2e3, 2)}]
    set floor_rows {}
    foreach name {quiet noisy} columns [list $quiet $noisy] {
        # one-sided density of the bitstream in the band, to force through 2 F_FS
        set bits [lindex $columns 0]
        set density [expr {[model::band_power $bits $rate 16100.0 16300.0] / 200.0}]
        set force [expr {2.0 * $full_scale * sqrt($density)}]
        lappend floor_rows [list $name [format %.3g $force] \
            [format %.3g [expr {$force / $mass}]] \
            [format %.3g [expr {1e9 * $force * 17.6 / $stiffness}]]]
    }
    lassign $noisy bits positions means levels noises
    set margin [model::noise_margin $bits $levels $noises]

    return [dict create linearity $linearity_rows slope $slope intercept $intercept worst $worst \
        sweep $sweep_rows low $low high $high yield $yield_rows floor $floor_rows margin $margin \
        seconds [expr {[clock seconds] - $started}]]
}

# The record document, from the result of model::records.
proc model::document {result label cpu} {
    set lines [list \
        ".. ------------------------------------------------------------------------------" \
        ".. model_records.rst  long model records, written by scripts/model_records.tcl" \
        ".. ------------------------------------------------------------------------------" \
        "" \
        "Generated by \`\`make model-records\`\` (\`\`scripts/model_records.tcl\`\`) from" \
        "the model parameters of $label. $cpu" \
        "" \
        "Linearity" \
        "---------" \
        "" \
        "The following table gives the density of 4096 periods after 64, with the" \
        "comparator noise on, against the static force as a share of full scale," \
        "beside the ideal 0.5 + F / (2 F_FS) and the deviation from the straight" \
        "line fitted through all points." \
        ""]
    lappend lines {*}[model::table {"F / F_FS" "Density" "Ideal" "From the fit"} [dict get $result linearity]]
    lappend lines "" \
        [format "The fitted line has a slope of %.4f and %.4f at zero force, and the largest deviation from it is %+.4f of density (%.2f%% of the full-scale span)." \
            [dict get $result slope] [dict get $result intercept] [dict get $result worst] \
            [expr {100.0 * abs([dict get $result worst])}]] \
        "" \
        "Density against offset" \
        "----------------------" \
        "" \
        "The following table gives the density of the 96-period test (last 64 of" \
        "96, the window of the density rows) at the 1.62 V corner, without" \
        "comparator noise, against a static offset added at the comparator input of" \
        "both banks." \
        ""
    lappend lines {*}[model::table {"Offset (mV)" "Density"} [dict get $result sweep]]
    lappend lines "" \
        [format "The density stays within 0.70 to 0.80 from %s mV to %s mV around zero. For a Gaussian residual offset with the measured sigma, the share of parts inside that range is given in the following table." \
            [dict get $result low] [dict get $result high]] \
        ""
    lappend lines {*}[model::table {"Corner" "Offset sigma (mV)" "Inside the window (%)"} [dict get $result yield]]
    lappend lines "" \
        "Noise floor around resonance" \
        "----------------------------" \
        "" \
        "The following table gives the in-band noise floor of the bitstream within" \
        "100 Hz of 16.2 kHz over 2^16 periods at tt, referred to force through" \
        "2 F_FS, to acceleration through the mass and to displacement through Q / k" \
        "at resonance. The quiet record has no comparator noise." \
        ""
    lappend lines {*}[model::table {"Record" "Force (N/rtHz)" "Acceleration (m/s2/rtHz)" "Displacement (nm/rtHz)"} [dict get $result floor]]
    lappend lines "" \
        [format "With the comparator linearised, the electronic noise lies %.1f dB from the quantization noise in the band (electronic over quantization)." \
            [dict get $result margin]]
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 7} {
        puts stderr "usage: tclsh scripts/model_records.tcl TT_RUN SLOW_RUN SIGMAS OUT JOBS DOC LABEL"
        exit 2
    }
    lassign $argv tt_run slow_run sigmas out jobs doc label
    set started [clock clicks -milliseconds]
    if {[catch {model::records $tt_run $slow_run $sigmas $out $jobs} result]} {
        puts stderr $result
        exit 1
    }
    set channel [open [file join $out records.txt] w]
    puts $channel $result
    close $channel
    set seconds [expr {([clock clicks -milliseconds] - $started) / 1000}]
    set channel [open $doc w]
    puts $channel [model::document $result $label \
        "The records took $seconds s elapsed with $jobs builds at once."]
    close $channel
}

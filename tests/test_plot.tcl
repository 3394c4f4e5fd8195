# ------------------------------------------------------------------------------
# test_plot.tcl  data preparation of the datasheet curves
# ------------------------------------------------------------------------------

source [file join $root scripts readers.tcl]
source [file join $root scripts plot_loop.tcl]
source [file join $root scripts plot_offset.tcl]
source [file join $root scripts plot_ota.tcl]

proc pl_case {name} {
    global cases
    return [file join $cases plot $name]
}

proc pl_close {values expected {tolerance 1e-12}} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values: $values"
    }
    foreach value $values target $expected {
        if {abs($value - $target) > $tolerance} {
            return $values
        }
    }
    return ok
}

# ------------------------------------------------------------------------------
# bins
# ------------------------------------------------------------------------------
check pl_bin_inside {plot::bin_index 1.25 0.5} 2
check pl_bin_negative {plot::bin_index -0.75 0.5} -2
check pl_bin_edge {plot::bin_index 0.5 0.5} 1
check pl_bin_edge_rounding {plot::bin_index 0.3 0.1} 3
check pl_bin_edge_negative {plot::bin_index -2.0 0.5} -4
check pl_bins_counts {plot::bins {1.25 1.4 -2.0} 0.5} {{-2 1} {-1.5 0} {-1 0} {-0.5 0} {0 0} {0.5 0} {1 2}}
check pl_bins_order {plot::bins {-2.0 1.4 1.25} 0.5} {{-2 1} {-1.5 0} {-1 0} {-0.5 0} {0 0} {0.5 0} {1 2}}
check pl_bins_width_quarter {plot::bins {1.25 1.4} 0.25} {{1.25 2}}
check pl_bins_range {plot::bins {0.5 -0.75} 0.5 -3 2} {{-1.5 0} {-1 1} {-0.5 0} {0 0} {0.5 1} {1 0}}
check_error pl_bins_outside {plot::bins {0.5 3.0} 0.5 -3 2} "*outside bins*"
check_error pl_bins_empty {plot::bins {} 0.5} "*no values*"
check_error pl_bins_width {plot::bins {1 2} 0} "*not a positive number*"
check_error pl_bins_nan {plot::bins {1 nan} 0.5} "*not a number*"

# ------------------------------------------------------------------------------
# series
# ------------------------------------------------------------------------------
check pl_series_axis {dict get [plot::series gain {1 2} {3 4} {axis 2}] axis} 2
check_error pl_series_lengths {plot::series gain {1 2 3} {3 4}} "*3 x and 2 y*"
check_error pl_series_garbled {plot::series gain {1 x} {3 4}} "*not a number*"
check_error pl_series_axis_bad {plot::series gain {1 2} {3 4} {axis 3}} "*not 1 or 2*"
check_error pl_series_option {plot::series gain {1 2} {3 4} {width 3}} "*unknown series option*"
check pl_quote {plot::quote {say "x" \ y}} {"say \"x\" \\ y"}

# ------------------------------------------------------------------------------
# loop bitstream
# ------------------------------------------------------------------------------
# Three whole dout_valid pulses (rises at 1.05, 2.05 and 3.05 us, falls 0.2 us
# later) carry 1, 0 and 1; a fourth pulse has no fall and is not a decision.
lassign [loopplot::bitstream [measure::read_table [pl_case loop/loop.dat]] 1.8] pl_rises pl_bits pl_ends
check pl_loop_bits {set pl_bits} {1 0 1}
check pl_loop_rises {pl_close $pl_rises {1.05e-6 2.05e-6 3.05e-6}} ok
check pl_loop_ends {pl_close $pl_ends {1.25e-6 2.25e-6 3.25e-6}} ok
check pl_loop_microseconds {pl_close [loopplot::microseconds $pl_rises] {1.05 2.05 3.05} 1e-9} ok
lassign [loopplot::displacement [measure::read_table [pl_case loop/loop_x.dat]]] pl_times pl_x
check pl_loop_x_times {pl_close $pl_times {0 1 2 3.5} 1e-9} ok
check pl_loop_x {set pl_x} {0.0 2.5 -1.5 4.0}
check_error pl_loop_no_pulse {loopplot::bitstream [measure::read_table [pl_case quiet_loop.dat]] 1.8} "*no whole dout_valid pulse*"
check_error pl_loop_garbled {measure::read_table [pl_case garbled_loop.dat]} "*fields*"
check_error pl_loop_missing {measure::read_table [pl_case loop/absent.dat]} "*no data file*"
check_error pl_loop_no_x {loopplot::displacement [measure::read_table [pl_case no_x/loop_x.dat]]} "*no column 'x'*"
check_error pl_bits_not_binary {plot::bits /dev/null {1 2} {1 2} 3} "*not 0 or 1*"
check_error pl_bits_end_early {plot::bits /dev/null {1 2} {1 0} 1.5} "*before the last bit*"

# ------------------------------------------------------------------------------
# offset histogram
# ------------------------------------------------------------------------------
set pl_corners [datasheet::corners [pl_case config.toml] [pl_case ""]]
check pl_offset_corners {set pl_corners} {cold hot}
check pl_offset_rows {offsetplot::rows [pl_case config.toml] [pl_case ""] front.offset_mv} {offset offset_sigma}
check_error pl_offset_rows_twice {offsetplot::rows [pl_case twice.toml] [pl_case ""] front.offset_mv} "*not one of each*"
check_error pl_offset_rows_none {offsetplot::rows [pl_case config.toml] [pl_case ""] front.b0} "*not one of each*"

set pl_records [readers::read_values [pl_case values.csv]]
set pl_samples [offsetplot::samples $pl_records offset $pl_corners]
check pl_offset_cold {dict get $pl_samples cold} {1.25 1.4 -2.0}
check pl_offset_hot {dict get $pl_samples hot} {0.5 -0.75}
set pl_sigmas [offsetplot::statistic $pl_records offset_sigma $pl_corners]
check pl_offset_sigma_cold {dict get $pl_sigmas cold} 1.9
check pl_offset_sigma_hot {dict get $pl_sigmas hot} 0.88
check pl_offset_groups {offsetplot::groups $pl_samples $pl_sigmas mV} \
    {{cold, 3 samples, sigma 1.9 mV} {1.25 1.4 -2.0} {hot, 2 samples, sigma 0.88 mV} {0.5 -0.75}}
check pl_offset_groups_no_sigma {lindex [offsetplot::groups $pl_samples {} mV] 0} {cold, 3 samples, sigma not run}
check_error pl_offset_no_samples {offsetplot::samples [readers::read_values [pl_case no_samples.csv]] offset $pl_corners} "*no samples*"
check_error pl_offset_garbled {readers::read_values [pl_case garbled.csv]} "*garbled*"
check_error pl_offset_missing {readers::read_values [pl_case absent.csv]} "*no values*"

# ------------------------------------------------------------------------------
# OTA gain and phase
# ------------------------------------------------------------------------------
set pl_ac [otaplot::read_ac [pl_case ota_ac.dat]]
check pl_ota_frequency {pl_close [dict get $pl_ac frequency] {1 1e3 1e6}} ok
check pl_ota_gain {pl_close [dict get $pl_ac gain] {70 69 10}} ok
check pl_ota_phase {pl_close [dict get $pl_ac phase] {-0.1 -45 -120}} ok
check_error pl_ota_shifted {otaplot::read_ac [pl_case ota_shifted.dat]} "*frequencies*"
check_error pl_ota_three {otaplot::read_ac [pl_case ota_three.dat]} "*3 fields, not 4*"
check_error pl_ota_nan {otaplot::read_ac [pl_case ota_nan.dat]} "*not a number*"
check_error pl_ota_backwards {otaplot::read_ac [pl_case ota_backwards.dat]} "*does not raise the frequency*"
check_error pl_ota_missing {otaplot::read_ac [pl_case absent.dat]} "*no AC data*"

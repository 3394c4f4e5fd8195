# titanratesense

titanratesense is a switched-capacitor readout and loop-filter IP for the sense
channel of an X/Y-axis rate gyroscope, on SKY130 1.8 V devices with MIM
capacitors. A charge amplifier with correlated double sampling reads a
differential capacitive sense element, a switched-capacitor lead stage realises
`2 - z^-1`, and a StrongARM comparator quantises the result. The comparator's
bit returns as an electrostatic force on the same electrodes, so the element
and the electronics form a second-order electromechanical sigma-delta loop
sampled at 1/32 of a 15 MHz master clock. The bitstream density is the output.

The CDS is folded into the lead stage. The charge amplifier output is sampled
once after its reset and once after the rotor step. The `2` tap is a charge
transfer through `2C` referenced at the lead's release, and the `-1` tap dumps
one of two ping-pong banks that hold the previous period's samples, so the
amplifier's offset, reset noise and 1/f noise cancel in both taps. The lead has
input offset storage, and a preamplifier with output offset storage in front of
the StrongARM stores the lead and comparator offsets during hold.

```
 iref ──► bias_tree ──► biases, vcm, electrode hold level
 rotor ◄── electrode_driver ◄──────────────── q, phases ◄──────────────────┐
 stator_p/n ◄─► electrode_driver ─► chargeamp ─► lead ─► comparator ─► q ───┘
                (sense, feedback,    (OTA, Cf,    (OTA, Cos,  (preamplifier with
                 hold switches)       2C tap,      CL)         offset storage,
                                      CDS banks)               StrongARM, SR latch)
 rst_n, 15 MHz ──► phase_seq (sky130_fd_sc_hd) ──► kit inverters ──► switches
                  ▲ q                                 dout, dout_valid ──►
```

## Results

The following table gives each row of the specification with its worst
figure and the corner of that figure. Every figure comes from the sign-off
run inside the whole `.ci/run` of revision 545a11f, on a clean clone with an
empty HOME, at the five locked corners: tt (1.8 V, 27 C), ss_cold and ss_hot
(1.62 V, -40 C and 105 C) and ff_cold and ff_hot (1.98 V, -40 C and 105 C).
The charge-amplifier core and both OTAs were simulated from their extracted
layouts (capacitance only), the other cells as schematics with estimated
wire loads, and the model rows come from the real-number model. The run
exited 0 in 27.2 minutes, and both configurations ended SIGNOFF PASS with
`signoff/pending` empty. The datasheet gives every row at every corner, the
planted faults and the time of every whole CI run.

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| `ota_gain` | 60 dB min | 63.5 dB | ss_hot |
| `ota_gain_high_common_mode` | 60 dB min | 63.6 dB | ss_hot |
| `chargeamp_phase_margin` | 55 deg min | 97.4 deg | ff_hot |
| `lead_phase_margin` | 55 deg min | 87.0 deg | ff_hot |
| `cm_settling` | 5 mV max | 1.89 mV | ff_cold |
| `cm_ringing` | 5 mV max | 1.89 mV | ff_cold |
| `cm_settling_chargeamp` | 5 mV max | 3.91 mV | ff_cold |
| `cm_settling_lead` | 5 mV max | 2.17 mV | ss_hot |
| `chargeamp_settling` | 250 ns max | 210.4 ns | ss_hot |
| `lead_current_tap` | 1.96 to 2.04 | 1.997 | ss_hot |
| `lead_previous_tap` | -1.02 to -0.98 | -1.004 | tt |
| `lead_previous_tap_bank_a` | -1.02 to -0.98 | -1.004 | tt |
| `lead_previous_tap_bank_b` | -1.02 to -0.98 | -1.002 | tt |
| `lead_current_tap_mismatch` | 1.96 to 2.04 | 1.995 | ss_hot |
| `lead_previous_tap_mismatch` | -1.02 to -0.98 | -1.003 | ss_hot |
| `offset` | -20 to 20 mV | 2.54 mV | ss_hot |
| `offset_sigma` | 1.5 mV max | 1.349 mV | ss_hot |
| `short_after_feedback` | 0.1 ns min | 0.274 ns | ff_cold |
| `noise` (stretch) | 1.2 mV rms max | 2.21 mV rms, missed | tt at 105 C |
| `density_typical` | 0.70 to 0.80 | 0.734 | tt |
| `density` | 0.70 to 0.80 | 0.719 | ff_cold, ff_hot |
| `density_mismatch` | 0.70 to 0.80 | 0.703 in 3 of 10 samples | ss_hot |
| `power` | 0.75 mW max | 0.523 mW | tt |
| `model_agreement` | 0.04 max | 0.0156 | ff_hot |
| `model_quantization_noise` (stretch) | 0 dB min | -13.0 dB, missed | tt |
| `sequencer_bench` | 0 max | 0 | no corner |
| `sequencer_reset` | 0 max | 0 | no corner |
| `sequencer_routing` | 0 max | 0 | no corner |
| `sequencer_setup` | 0 ns min | 9.359 ns | slow |
| `sequencer_hold` | 0 ns min | 0.246 ns | fast |

`cm_settling` and `cm_ringing` come from the `cmfb` bench, which holds both
amplifiers in reset and steps the CMFB node alone. `cm_settling_chargeamp`
and `cm_settling_lead` take the common mode where it is used, in the
running channel with the sequencer, the electrode driver and the sense
element (`cm_channel` bench): each output against vcm just before the next
stage samples it (mid 1 and start 9 for the charge amplifier, start 9 for
the lead), five and six periods after a 10 fC step of either sign on the
CMFB nodes. The rotor step lifts the charge amplifier's inputs by 0.2 V and
moves its common mode by about 3 mV between its two samples, which is most
of the 3.91 mV (*titanratesense design failures*, 1.26).

`density_mismatch` holds 45 to 48 ones of 64 over its ten samples at ss_hot,
three of them at 45, the lowest count inside the window (*titanratesense
design failures*, 1.23). The 40-sample loop record was made on the earlier
design and was not run again. The two stretch rows are printed unmet.

The drawn core's own configuration (`signoff/chargeamp.toml`) ended SIGNOFF
PASS in the same run, with no DRC violation, an LVS match, and 63.5 dB of
`ota_gain` and 210.2 ns of `chargeamp_settling` at worst (ss_hot) on the
extracted cells.

A second whole `.ci/run`, on a clean clone of revision d62f78d (which adds
to 545a11f a shared measurement procedure and documents), exited 0 in 22.9
minutes with 1095 tests passed and every figure of its `values.csv` equal to
the run above; there `loop` at tt took 286 CPU seconds and `front` 42. A
third, on a clean clone of revision 9fb6e01 (documents and comments only
since d62f78d), exited 0 in 27.0 minutes with every figure equal again;
`loop` at tt took 282 CPU seconds and `front` 46.

`signoff run --release` on both configurations, in the clean clone of the
run of 545a11f, gave SIGNOFF PASS for the drawn core (`signoff/chargeamp.toml`) and for
the channel (`signoff/titanratesense.toml`); the two stretch rows are
printed and gate nothing. No release tag has been made.

## Set-up

Build the netlists, the synthesised sequencer with its co-simulation
library, and the drawn cells:

    make all

Run the tests (measurement scripts and readers, document generators, the
offset budget script, the model, and the sequencer testbench on the RTL, on
the synthesised netlist and on the flattened netlist that the co-simulation
loads):

    make test

Run one nominal closed loop, or one nominal `front` run, at the typical
corner. Both targets pass `--samples 0`, so no mismatch samples are run. In
the whole CI run of revision 545a11f the `loop` run at tt took 415 CPU
seconds and the `front` run 49 CPU seconds:

    make loop-tt
    make front-tt

`.ci/run` builds everything, runs the tests, runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`.

The following targets run outside CI. The table names the document that
holds the results of their last run.

| Target | Run | Record |
|---|---|---|
| `make loop-mismatch` | 40 loop samples at ss_hot | *titanratesense loop mismatch record* |
| `make offset-budget` | `front` at ss_cold and ss_hot with one matched pair moved by one sigma, three runs at once (`CASES` picks cases) | *titanratesense offset budget* |
| `make crossed` | the short benches at the crossed corners | *titanratesense crossed corners* |
| `make flow` | place and route of `phase_seq` on sky130hd, timed at the slow and the fast corner | *titanratesense phase timing*, section 3 |
| `make model-runs`, `make model-records MODEL_LABEL="..."`, `make plot-model MODEL_LABEL="..."` | the model bench at tt and ss_hot, then the long model records and the model curves | *titanratesense loop model*, section 4 |
| `make plots RUN=... RUN_LABEL="..."`, `make datasheet-table RUN=... RUN_LABEL="..."` | the datasheet curves and the table of every row from a sign-off run | *titanratesense datasheet* |

For the model records, `MODEL_TT` and `MODEL_SLOW` can name the run folders
of other model bench runs, and `OFFSET_SIGMAS` gives the measured offset
sigmas for the yield. For the datasheet, `RUN` is a folder that holds the
run's `values.csv` and, in `loop_tt`, its loop run at tt (or give `VALUES`
and `LOOP_RUN` apart). The crossed corners have their own configuration,
`crossed/crossed.toml`, outside `signoff/` so that CI never runs it.

## Required tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE `d_cosim` | every bench |
| Icarus Verilog 13 | sequencer testbench, logic bench and reset test, model unit tests |
| Verilator 5 and a C++ compiler | co-simulated sequencer (built by `ngspice vlnggen`), the model bench's long record and the model records |
| Yosys with `read_slang` | synthesis of `phase_seq` to sky130_fd_sc_hd |
| OpenROAD-flow-scripts under `FLOW_HOME` | place and route of `phase_seq` (`make flow`) |
| xschem | netlists of the leaf cells |
| Magic 8.3 | drawn cells, from the kit's device generators |
| KLayout Python module | layout picture (`make layout-png`, through `PYTHON_EXE`) |
| Tcl 8.6 (`tclsh`) | measurement scripts and tests |
| gnuplot 6 (Debian `gnuplot-nox`) | datasheet curves (`make plots`, outside CI) |
| sky130A under `PDK_ROOT` | models, symbols, standard cells |

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `ota_fc`, `tgate_sample`, `bias_tree`, `comparator`, `electrode_driver` |
| `spice/` | SPICE levels: `chargeamp`, `lead`, `titanratesense` (analog top), `phase_drive` (kit inverters and the co-simulation bridges) |
| `layout/` | Magic Tcl scripts of the drawn cells (`ota_fc`, and `chargeamp` with `tgate_sample`) and their shared procedures |
| `rtl/` | `phase_seq.sv` and its co-simulation wrapper |
| `model/` | real-number SystemVerilog model of the loop, one module a block |
| `benches/` | ngspice testbenches, the sense element and the channel wrapper, the model's and the logic bench's SystemVerilog testbenches |
| `flow/` | OpenROAD flow settings, constraints and timing script of `phase_seq` |
| `scripts/` | synthesis script, the measurement scripts that the benches call, the configuration readers and the document generators |
| `tests/` | unit tests, test cases and planted faults |
| `signoff/` | sign-off configurations (channel models and drawn core), locked limits and the pending list |
| `crossed/` | configuration of the crossed corners, run by `make crossed` only |
| `doc/` | the [titanratesense datasheet](doc/datasheet.rst) with its generated table and curves, phase timing, loop model, crossed corners, offset budget, loop mismatch record, design review findings and design failures |

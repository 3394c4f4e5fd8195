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
 iref ──► bias_tree ──► biases, vcm
 rotor ◄── electrode_driver ◄──────────────── q, phases ◄──────────────────┐
 stator_p/n ◄─► electrode_driver ─► chargeamp ─► lead ─► comparator ─► q ───┘
                (sense, feedback,    (OTA, Cf,    (OTA, Cos,  (preamplifier with
                 hold switches)       2C tap,      CL)         offset storage,
                                      CDS banks)               StrongARM, SR latch)
 rst_n, 15 MHz ──► phase_seq (sky130_fd_sc_hd) ──► kit inverters ──► switches
                  ▲ q                                 dout, dout_valid ──►
```

## Results

The figures below come from sign-off runs (`signoff run
signoff/titanratesense.toml`) at the five locked corners: tt (1.8 V, 27 C),
ss_cold and ss_hot (1.62 V, -40 C and 105 C) and ff_cold and ff_hot (1.98 V,
-40 C and 105 C). The charge-amplifier core and both OTAs are simulated from
their extracted layouts (capacitance only). The bias tree, the lead's
switches and capacitors, the comparator, the electrode driver and the kit
inverters of the phase drivers are schematics with estimated wire loads,
which is why signoff labels the rows "on the schematic". Every figure comes
from the sign-off run inside the whole `.ci/run` of revision 85ecfed (a
clean clone with ../shared beside it and an empty HOME), whose circuits,
benches, model and configurations equal this revision's. It ended SIGNOFF
OPEN with only `offset_sigma` failing, and the drawn core's configuration
ended SIGNOFF PASS. Its rows of the `front` bench and the short benches are
the same figures as in the third whole CI run of revision 1361563, and its
loop densities the same counts of 64. The datasheet's table gives every row
at every corner.

The following table gives each row with its worst figure and corner.

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| OTA DC gain (`ota_gain`) | 60 dB min | 63.8 dB | ss_hot |
| OTA gain, input 0.3 V above vcm (own row) | 60 dB min | 63.9 dB | ss_hot |
| Charge-amplifier phase margin | 55 deg min | 99.2 deg | ff_hot |
| Lead phase margin | 55 deg min | 86.6 deg | ff_hot |
| CM error five periods after a 200 mV step | 5 mV max | 0.24 mV | ss_hot |
| CM overshoot | 5 mV max | 0 mV | all |
| Charge-amplifier settling, 0.5 V step, 0.1% | 250 ns max | 192.5 ns | ss_hot |
| Lead current tap b0 | 1.96 to 2.04 | 1.999 to 2.002 | ff_cold |
| Lead previous tap b1, worse bank | -1.02 to -0.98 | -1.001 to -1.005 | ff_hot |
| Lead taps, 40 mismatch runs at ss_cold and ss_hot | as b0 and b1 | b0 1.987 to 2.004, b1 -1.016 to -0.993 | ss_hot |
| Residual offset at the comparator, 40 mismatch runs | -20 to 20 mV | -3.86 to 3.80 mV | ss_cold |
| Sigma of that offset (own row) | 1.5 mV max | 1.512 mV (ss_cold), missed; 1.326 mV (ss_hot) | ss_cold |
| Loop density at tt, last 64 of 96 periods | 0.70 to 0.80 | 0.719 | tt |
| Loop density, every corner | 0.70 to 0.80 | 0.719 to 0.734 | tt, ss_hot, ff_cold, ff_hot |
| Loop density, 10 mismatch runs at ss_hot | 0.70 to 0.80 | 0.703 to 0.750 | ss_hot |
| Supply power at tt, 1.8 V | 0.75 mW max | 0.493 mW | tt |
| Noise at the comparator input (stretch, estimate) | 1.2 mV max | 2.35 mV, missed | tt, 105 C |
| Model density against the transistor loop (`model_agreement`) | 0.04 max | 0 to 0.0156 | tt, ss_hot, ff_cold, ff_hot |
| Electronic over quantization noise near 16.2 kHz, model (stretch) | 0 dB min | -11.4 dB, missed | tt |
| Sequencer bench around the model, failures | 0 max | 0 | no corner |
| Unknown outputs after reset, Icarus | 0 max | 0 | no corner |
| Violations after routing | 0 max | 0 | no corner |
| Worst setup slack, slow and fast, 5% derate | 0 ns min | 9.359 ns | slow |
| Worst hold slack, slow and fast, 5% derate | 0 ns min | 0.246 ns | fast |

Two mismatch samples at ss_hot give 45 ones of 64 (0.703), one count from
the limit, and over 40 samples (`make loop-mismatch`, *titanratesense loop
mismatch record*) one gives 44 (0.6875), below it. The offset that decides
them is budgeted in *titanratesense offset budget*, whose section 7 gives
the three redesigns. The real-number model (*titanratesense loop model*)
gives 0.72 for a half full-scale force too, and its density against force
has a slope of 0.43 against the ideal 0.5, because the spring takes part of
the force at the mean displacement. Its offset sweep at 1.62 V keeps the
96-period density in the window from -1.75 to +6.0 mV, which puts 87.6% (at
the ss_cold sigma) and 90.7% (ss_hot) of parts inside, against 39 of 40 in
the transistor record.

Four planted faults are caught in that run, each a patch that the
run applies to a copy: `lead_ratio` (the lead's CL drawn 11.5 um long, fails
`lead_current_tap`), `bank_unit` (bank a's units drawn 10 um long in layout
and schematic alike, DRC and LVS clean, moves the model's B1_A from -1.003 to
-0.915 at tt and fails `lead_previous_tap`), `bank_b_reset` (reset leaves
bank b's after-sample top plate open, fails `sequencer_bench`) and, in the
drawn core's configuration, `tap_via` (a missing via on the 2C tap, fails
LVS).

## Run time

The sequencer netlist runs in Verilator, clocked by an XSPICE oscillator, so
only clock edges that change a phase cost analog time points, and the
maximum step is 20 ns (*titanratesense design failures*, 2.7 and 3.6). The
following table gives ngspice's own CPU time for one run on one thread, as
`rusage` reports it.

| Run | Time points | Newton iterations | CPU s |
|---|---|---|---|
| `front` at tt, first build (schematic, Icarus, 2 ns step, idle machine) | 21,523 | 105,443 | 263 |
| `loop` at tt, first build (schematic, Icarus, 2 ns step, idle machine) | 177,844 | 506,813 | 937 |
| `front` at tt, third whole CI run of revision 1361563 (extracted core, eight runs at once) | 9,998 | 33,908 | 67 |
| `loop` at tt, same run, relative tolerance 1e-3 | 82,329 | 280,176 | 727 |
| `front` at tt, whole CI run of revision 85ecfed (eight runs at once) | 9,998 | 33,908 | 109 |
| `loop` at tt, same run, relative tolerance 2e-3, stopped at 206 us | 62,976 | 218,351 | 625 |
| `model` at each corner, same run: its `front` and its `loop` | | | 123 to 164 and 587 to 742 |

The loop deck now runs at a relative tolerance of 2e-3, which took a fifth
fewer iterations with the same decisions in every loop run. The machine ran
more slowly in the last run than in the third: the same `front` deck took
109 CPU s at tt against 67 s, and 109 s against 82 s on average over its 85
runs (*titanratesense design failures*, 2.16). Both decks stay over their budgets of 30 s and 5
minutes. The extracted core (128 MOSFETs, with each finger of a multiplied
device a device of its own) makes each iteration dearer, and three quarters
of the time goes into loading the devices.

The model bench adds five runs of each deck, and its five runs start last,
because signoff starts the runs in the order of the rows. The whole
`.ci/run` of revision 85ecfed on a clean clone, with nothing else on the
machine, exited 0 in 3,705 s (61.8 minutes) on 8 cores, of which the
channel's specification check took 3,376 s and its three faults 257 s. That
is within the 120-minute limit and over the 45-minute target, which is not
met. A second whole `.ci/run`, on a clean clone of revision 7c9ecb4 (which
differs from 85ecfed only in documents and in how the flow and logic bench
scripts read their reports), exited 0 in 3,451 s (57.5 minutes) with every
figure the same, `front` at tt taking 113 CPU s and `loop` at tt 671 s: on this machine the loop and front runs cost about 2.3 and 3.6 times
their CPU budgets of 5 minutes and 30 s. The earlier whole runs took 60.3
minutes (first, with the loop mismatch record beside it), 45.2 minutes
(second) and 42.9 minutes (third, revision 1361563), all before the model
bench.

## Drawn core

`ota_fc` and the charge-amplifier core `chargeamp` are drawn by Magic Tcl
scripts on the kit's device generators (`make layout` writes
`build/layout/NAME.mag` and `.gds`) and are signed off in their own
configuration of kind analog, `signoff/chargeamp.toml`, which includes the
locked limits of the drawn core.

The OTA is mirrored about a vertical axis, with the M1, foldm and outm side
on the left. The input pair is one common-centroid row (dummy, M1 M1 M2 M2
M2 M2 M1 M1, dummy), and its buses and collectors are placed so that a turn
of 180 degrees about the row centre maps inp to inm. The tail is twenty W 1
fingers, the unit of the nbias diode in the bias tree, and the other
multiplied devices are a few wide fingers.

The core places the OTA as a subcell in its own coordinates. Its script also
draws the cell `tgate_sample`, used for every switch of the core including
the two reset gates, and holds its sizes and those of the MIM units at its
top. Both devices of the switch are single fingers. Cf, the 2C tap and the eight bank units form one
array of two rows under the OTA, the m side on the left. The tap and each
bank have their centroid on the array centre, the two Cf units sit side by
side on the axis between dummies of their own size, and 24 dummy units ring
the array. The switches of the upper row and the reset gates lie above the
array and those of the lower row below it, each a slice of PMOS over NMOS
between horizontal tracks. Each summing node stays on its own half between
vss shields, and the inputs, Cf and their routes are mirror images of each
other outside the input pair.

![chargeamp layout](doc/chargeamp_layout.png)

The pictures are made by `make layout-png` (`scripts/layout_png.py`). The
figures in the following table come from `signoff run
signoff/chargeamp.toml` of this revision, on the extracted netlists
(capacitance only). The per-net capacitances are summed from the netlists
of `signoff extract`.

| Item | `ota_fc` | `chargeamp` |
|---|---|---|
| Cell size | 46.95 x 121.25 um | 164.8 x 230.4 um |
| DRC (kit's KLayout deck and Magic) | no violation | no violation |
| LVS (parallel devices merged) | 33 devices, 14 ports | 115 devices, 38 ports |
| Extracted devices | 60 MOSFETs, 4 MIM capacitors | 128 MOSFETs, 18 MIM capacitors, 28 shorted dummy units |
| Wiring capacitance, whole cell | 714 fF | 1940 fF |
| Wiring capacitance, inputs (inp and inm, cap and cam) | 7.44 and 7.22 fF | 29.54 and 29.32 fF |
| of which to vss | 2.349 and 2.351 fF | 14.59 and 14.62 fF |

The 0.22 fF by which each first input exceeds the second is to the OTA's
tail, which follows the input common mode. `tgate_sample` matches its schematic
too (2 devices). The lead's reset switches are `tgate_sample` as well, so
the lead that loads the `settle` bench has the drawn switch. The lead's
output load of 0.98 pF, which holds its reset margin (*titanratesense design
failures*, 1.20), lengthens the settling at ss_hot from 176.0 ns (0.74 pF
load with the present switches, `signoff sim signoff/chargeamp.toml settle
--corner ss_hot`) to 192.2 ns. On the extracted OTA at tt the tail
carries 50.4 uA against 50.3 uA in the schematic (operating point of the
`ota` bench from `signoff sim`), and the fold sources 0.8% more than in the
schematic. The rows of the configuration, in the following table, are met
at every corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| `ota_gain` (dB) | 60 min | 70.2 | 69.5 | 63.8 | 71.4 | 70.2 |
| `chargeamp_settling` (ns) | 250 max | 161.8 | 163.7 | 192.2 | 133.3 | 165.2 |

The planted layout fault `tap_via` (`tests/faults/tap_via.patch`, a missing
via on the 2C tap) is caught by LVS. The figures of this section come from
`signoff run signoff/chargeamp.toml` in the same `.ci/run`, which ended
SIGNOFF PASS, and the per-net capacitances from `signoff extract`.

The models configuration, `signoff/titanratesense.toml`, takes the extracted
`chargeamp` (layout key with `parasitics = "c"`) in place of the schematic
that the benches include, and the extracted `ota_fc` for the lead's OTA. The
lead is not drawn, so its CL carries the 2.4 fF that the top-plate contact of
a drawn 250 fF unit adds (as extracted on the core's units), which keeps b0
and b1 at the centre of their limits. Without mismatch, `front` in the
sign-off run gives an offset of -0.07 to -0.12 mV at the five corners, the
systematic offset of the drawn core, within its 0.2 mV budget.

## Set-up

Run the closed loop at the typical corner and print its density and power
(about 15 CPU minutes on the extracted core):

    make loop-tt

Run the tests (measurement scripts, the offset budget script, and the
sequencer testbench on the RTL, on the synthesised netlist and on the
flattened netlist that the co-simulation loads):

    make test

Run the offset budget at ss_cold and ss_hot (one `front` run for each matched
pair and corner, about 130 runs and several CPU hours, three at once;
`CASES="cf ca_pair"` picks cases) into `build/offset_budget/`:

    make offset-budget

Run 40 loop samples at ss_hot outside CI, for the spread of the density, and
write their counts of 64 into *titanratesense loop mismatch record* (the
last run took 29,332 CPU seconds, eight at once beside other runs; 39 of 40
met the window):

    make loop-mismatch

Place and route the sequencer with the stock OpenROAD flow on sky130hd, time
the routed design at the slow and the fast corner, and print its violations
and worst slacks (about 300 CPU seconds, under `build/flow/`; the results are
in *titanratesense phase timing*, section 3). The `flow` bench of the sign-off
configuration runs the same script:

    make flow

Run the model bench at tt and ss_hot (about 20 CPU minutes a corner, both at
once, under `build/model_runs/`), then write the long model records into
*titanratesense loop model*, section 4 (linearity, density against offset
with its yield, and the noise floor around resonance; about 25 CPU minutes,
`MODEL_JOBS` builds at once), and draw the model's curves:

    make model-runs
    make model-records MODEL_LABEL="..."
    make plot-model MODEL_LABEL="..."

`MODEL_TT` and `MODEL_SLOW` can name the run folders of other model bench
runs, and `OFFSET_SIGMAS` gives the measured offset sigmas for the yield.

`.ci/run` builds everything, runs the tests, runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`.

Run the short benches once at the crossed corners (slow process at 1.98 V,
fast process at 1.62 V, and passives crossed against the transistors), outside
CI, and write `build/crossed/results.rst` and `results.csv` (about 16 CPU
minutes, three corners at once):

    make crossed

Its configuration, `crossed/crossed.toml`, sits outside `signoff/` so that CI
never runs it. The results of the last run are in the datasheet
*titanratesense crossed corners*.

Draw the datasheet curves and write its table of every row from a sign-off
run, outside CI. `RUN` is a folder that holds the run's `values.csv` and, in
`loop_tt`, its loop run at tt (or give `VALUES` and `LOOP_RUN` apart), and
`RUN_LABEL` names the run. `plot-ota` runs the `ota` bench at tt and ss_hot
itself (seconds):

    make plots RUN=... RUN_LABEL="..."
    make datasheet-table RUN=... RUN_LABEL="..."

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
| `scripts/` | synthesis script and the measurement scripts that the benches call |
| `tests/` | unit tests, test cases and planted faults |
| `signoff/` | sign-off configurations (channel models and drawn core), locked limits and the pending list |
| `crossed/` | configuration of the crossed corners, run by `make crossed` only |
| `doc/` | the [titanratesense datasheet](doc/datasheet.rst) with its generated table and curves, phase timing, loop model, crossed corners, offset budget, loop mismatch record, design review findings and design failures |

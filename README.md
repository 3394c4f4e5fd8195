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
 rst_n ──► phase_seq (sky130_fd_sc_hd, 15 MHz clock inside) ──► kit inverters ──► switches
                  ▲ q                                 dout, dout_valid ──►
```

## Results

Every figure below is from the schematic (leaf cells netlisted from xschem,
junction areas on every MOSFET, estimated wire loads), simulated by the
sign-off run of this revision (`signoff run signoff/titanratesense.toml`, in
`.ci/run`) at the five locked corners: tt (1.8 V, 27 C), ss_cold and ss_hot
(1.62 V, -40 C and 105 C) and ff_cold and ff_hot (1.98 V, -40 C and 105 C).
No layout is drawn yet, so nothing here is extracted, and the real-number
model is not built. The worst corner is given where a row spans corners.
Rows that miss, and their figures, stand in `signoff/pending`.

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| OTA DC gain (`ota_gain`) | 60 dB min | 63.5 dB | ss_hot |
| OTA gain, input 0.3 V above vcm (own row) | 60 dB min | 63.6 dB | ss_hot |
| Charge-amplifier phase margin | 55 deg min | 96.5 deg | ff_hot |
| Lead phase margin | 55 deg min | 84.8 deg | ff_hot |
| CM error five periods after a 200 mV step | 5 mV max | 0.21 mV | ss_hot |
| CM overshoot | 5 mV max | 0 mV | all |
| Charge-amplifier settling, 0.5 V step, 0.1% | 250 ns max | 161 ns | ss_hot |
| Lead current tap b0 | 1.96 to 2.04 | 1.993 to 1.996 | all |
| Lead previous tap b1, worse bank | -1.02 to -0.98 | -0.995 to -1.004 | all |
| Residual offset at the comparator, 40 mismatch runs | -20 to 20 mV | -6.5 to 7.6 mV | ss_hot |
| Lead taps, 40 mismatch runs | as b0 and b1 | missed, see `signoff/pending` | ss_cold |
| Loop density at tt, last 64 of 96 periods | 0.70 to 0.80 | 0.734 | tt |
| Loop density, every corner | 0.70 to 0.80 | 0.719 to 0.734 | ff_hot |
| Loop density, 10 mismatch runs at ss_hot | 0.70 to 0.80 | 0.672 to 0.781, 2 miss (see `signoff/pending`) | ss_hot |
| Supply power at tt, 1.8 V | 0.75 mW max | 0.490 mW | tt |
| Noise at the comparator input (stretch, estimate) | 1.2 mV max | 2.79 mV | tt, 105 C |

A short discrete-time model of the ideal loop (the element, the `2 - z^-1`
taps and the feedback timing, with no electronics), run outside the project,
gave 0.72 to 0.73 for the same window. The shortfall from the ideal 0.75 is
therefore the element's spring, which limits the loop gain at DC, and not the
electronics.

One `loop` run at tt costs about 18 to 21 CPU minutes and one `front` run
about 70 to 100 CPU seconds on one thread (ngspice's own time, from the runs
above and from `signoff sim` at tt). Both are over the budgets of 5 minutes
and 30 seconds. A whole sign-off run took about 90 minutes on 8 cores.

## Set-up

Run the closed loop at the typical corner and print its density and power
(about 20 CPU minutes):

    make loop-tt

Run the tests (measurement scripts, and the sequencer testbench on the RTL and
on the synthesised netlist):

    make test

Budget the comparator offset by matched pair: `front` at ss_cold and ss_hot
with one side of each pair moved by one sigma, three runs at a time (about 140
runs, several CPU hours; `CASES="cf ca_pair"` picks cases). The figures land
in `build/offset_budget/` and are described in `doc/offset_budget.rst`:

    make offset-budget

`.ci/run` builds everything, runs the tests, runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`.

## Required tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE `d_cosim` and the Icarus shim (`ivlng`) | every bench |
| Icarus Verilog 13 | co-simulated sequencer and its testbench |
| Yosys with `read_slang` | synthesis of `phase_seq` to sky130_fd_sc_hd |
| xschem | netlists of the leaf cells |
| Tcl 8.6 (`tclsh`) | measurement scripts and tests |
| sky130A under `PDK_ROOT` | models, symbols, standard cells |

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `ota_fc`, `tgate`, `tgate_sample`, `bias_tree`, `comparator`, `electrode_driver` |
| `spice/` | SPICE levels: `chargeamp`, `lead`, `titanratesense` (analog top), `phase_drive` (kit inverters and the co-simulation bridges) |
| `rtl/` | `phase_seq.sv` and its co-simulation wrapper |
| `benches/` | ngspice testbenches, the sense element and the channel wrapper |
| `scripts/` | synthesis script and the measurement scripts that the benches call |
| `tests/` | unit tests, test cases and planted faults |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | phase timing, design review findings and design failures |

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

RESULTS_TABLE

## Set-up

Run the closed loop at the typical corner and print its density and power
(about 25 CPU minutes):

    make loop-tt

Run the tests (measurement scripts, and the sequencer testbench on the RTL and
on the synthesised netlist):

    make test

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

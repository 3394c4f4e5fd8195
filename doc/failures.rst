.. ------------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------------------

==================================
titanratesense design failures
==================================

1. Analog blocks
================

Each failure below was seen in a simulation of the schematic. The cause and
the fix follow the symptom.

1.1 Standard PMOS without headroom
   The ``pfet_01v8`` needs about 1.3 V of source-gate voltage at 50 uA
   (threshold about 1.0 V), which leaves no room for a mirror at 1.62 V.
   Every PMOS of the OTA and the bias tree is now ``pfet_01v8_lvt``.

1.2 Mirror ratios off by model bins
   Mirrors built from devices of different widths fell into different model
   bins, so the fold sources ran 23% low and the tail 12% high. Every diode
   and OTA current source is now made of identical unit fingers (nfet W 1 L 1,
   pfet_lvt W 10 L 4, 2.5 uA each) with multipliers.

1.3 NMOS sinks in triode
   An ``ncas`` diode of W 1 L 3 gave 0.88 V, which left the sinks with 0.17 V
   and the OTA gain at 57 dB. The ``ncas`` diode is now W 0.5 L 8.

1.4 PMOS cascode in triode at ss_hot
   The ``pcas`` diode left the PMOS cascode in triode at ss_hot, for 48 dB of
   gain. It was resized so that both PMOS share the headroom, and with longer
   fold sources and an NMOS cascode of L 1 the ss_hot gain is 63.5 dB.

1.5 Bias tree over its current budget
   The tree drew 57 uA against 40 uA. The unit current was halved to 2.5 uA,
   for 39 uA.

1.6 CMFB refresh injection
   Charge from the NMOS refresh switches at the CMFB node raised the output
   common mode by about 19 mV at the end of each refresh, so it settled 20 to
   25 mV above vcm. Half-size dummies on the CMFB and hold sides bring it to
   within -10 to 0 mV.

1.7 Previous-period tap 3% high
   The ``front`` bench at tt gave b1 = -1.030 against -1.02. The bank
   transmission gate has five times more PMOS than NMOS channel area, so the
   charge it leaves on the bank depends on the sampled level (about 19 fF of
   charge per volt), and the top-plate and bottom-plate switches opened on the
   same edge. The banks are now sampled on the bottom plate: the vcm-side
   switches open half a clock before the output-side switches (phases
   ``smp_*_bot``), and b1 is -0.993. The bank switches lost their dummies
   (cell ``tgate_sample``), which no longer do anything there.

1.8 StrongARM threshold set by the latch
   The StrongARM outputs drove the NAND latch directly, whose input
   capacitance depends on its state. That gave an 8 mV StrongARM threshold
   (0.55 mV at the comparator input). Each output is now buffered by two
   inverters.

1.9 Output inverters dominating mismatch
   Minimum-size inverters with a mid-rail trip point switched during the
   common-mode fall and kicked the latch, for about 6 mV rms of StrongARM
   mismatch. Inverters with a low trip point and L 0.5 roughly halved it on the
   same seed.

1.10 Kickback left part of the stored offset
   After the input pair was enlarged, StrongARM kickback settled unequally on
   the two sides, because the preamplifier drain junctions depend on bias. It
   left 2 to 6% of a stored offset (0.32 mV at ss_hot for 5 mV). 100 fF MIM
   capacitors on ``pre_p`` and ``pre_n`` bring it to 0.008 mV at every corner.
   A larger storage capacitor did not help.

1.11 Stator short switch leaking
   An LVT ``st_short`` switch with 1.98 V across it at ff_hot held the driven
   stator 2.3 mV short of vdd. It is a standard-threshold switch now.

1.12 Noise estimate over the stretch limit
   The ``noise`` estimate is 2.79 mV rms at tt, 1.8 V and 105 C against
   1.2 mV. The charge amplifier sees about 450 fF at each input against Cf of
   80 fF, so its noise gain is about 7, and the CMFB-driven sinks of the OTA
   (44% of the variance) and the input pair (26%) dominate. The lead's reset
   noise, frozen on Cos and CL of 250 fF, adds 0.9 mV. Not fixed yet: the
   sinks need less transconductance (longer L), and CL or the lead's release
   order must change. The row is a stretch row and stays printed as unmet.

1.13 Stator pull-up leakage at 105 C
   The off PMOS pull-ups of the electrode driver (W 5, L 0.15) leak 17 nA
   each into the charge-amplifier inputs at 105 C. That drifts the common mode
   on Cf by about 90 mV over the sense window and adds 12% of the amplifier's
   noise variance. Not fixed yet: a longer or stacked pull-up is needed.

1.14 Bank charge lost at the hot corners
   The ``front`` bench gave b0 = 4.0 and b1 = +1.4 at ff_hot. During feedback the off LVT sense switches leak the driven stator
   into the charge-amplifier inputs (about 8 uA at ff_hot), the open amplifier
   railed, and the off bank switches then leaked the held samples toward the
   rails. The amplifier now returns to reset at the start of feedback
   (``ca_rst`` from start 10), and b0 and b1 lie within 0.7% of 2 and -1 at
   all five corners.

1.15 Gap charge thrown by a derivative in the element model
   The ``front`` bench showed the charge-amplifier inputs jumping to 2 V at
   some rotor steps, with the stator node of the element swinging 1.4 V below
   ground for one time step. The gap charge of the bench element was a
   B-source ``ddt()`` of C(x) V, whose history a rejected time step corrupts.
   Each gap is now a charge voltage across a 1 pF capacitor whose current is
   copied between the plates, which conserves charge exactly (97.4 fC for a
   1.62 V rotor step at x = 2 nm, against 97.4 fC from C(x) V). The ``loop``
   density at tt moved from 0.703 to 0.734, the value that a sampled model of
   the ideal loop gives for the same window.

1.16 Lead coefficients unreadable under mismatch
   Under mismatch the ``front`` bench at 1.62 V gives b0 and b1 far from 2
   and -1 in most samples (b0 from -32 to 3.97 at ss_cold), although every
   nominal corner is within 0.7%. The lead output in the null periods was not
   one constant offset: the first periods after reset carry the common-mode
   settling, which the mismatch turns into a differential error, and each
   bank dumps its own offset (about 1 mV apart in one ss_cold sample). The
   bench now lets four periods settle before the clamp sequence and solves
   each bank with its own offset, and the offset row is met in all 80
   samples (within 7.6 mV). The coefficients still miss. Under mismatch the
   charge-amplifier output keeps drifting for more than 100 ns after its reset
   release (1.2 mV in one ss_cold sample), across the before-sample, and the
   cause is not found yet. The two coefficient mismatch rows stand in
   ``signoff/pending``.

1.17 Offset sigma twice its budget
   Across 40 mismatch runs at 1.62 V the ``front`` offset has a sigma of
   3.1 mV at ss_cold and 3.2 mV at ss_hot, against 1.5 mV. A budget by
   matched pair (offset budget, sections 4 and 5) puts the largest terms in
   charge that depends on a threshold and sits on nodes held only by
   capacitors: the sense-switch PMOS and the charge-amplifier input pair
   under the 0.2 V input rise, the PMOS dummies of the reset gates, the
   lead's offset-storage switches, the bank switches on the summing nodes,
   and the stator pull-up leakage at 105 C. The PMOS dummy of the
   charge-amplifier reset gate also settles across the before-sample, which
   accounts for part of the drift of 1.16. Not fixed yet: the redesign is
   chosen from the budget.

2. Benches and simulation
=========================

2.1 Operating point of the SC CMFB
   A 1 GH fixture on the CMFB node stalled the first time step at the hot
   corners, and replica load nodes with no DC path made the operating point of
   ``stability`` singular. The fixture is now 1 MH driven by a source that
   follows the node after time zero, and the replica nodes have 1 TOhm to vcm.

2.2 Bench steps that moved with the corner
   The step amplitudes in ``settle`` and ``cmfb`` moved by 15% over the
   corners, because ideal bench capacitors do not follow the MIM corners. The
   sense unbalance and the injection capacitor are now MIM capacitors.

2.3 Comparator gain read too early
   The preamplifier gain was read 37 ns after an input step and came out 2%
   low once the ``pre`` nodes were loaded. It is read 104 ns after the step.

2.4 Front bench far over its CPU budget
   The first ``front`` run at tt took 341 s against 30 s. The maximum time
   step defaulted to the 1 ns print step, and 76 dummy devices sat in the bank
   switches. The maximum step is now 2 ns and the bank switches have no
   dummies.

2.5 Time reversal in the co-simulation
   Icarus reported "time reversal" a few times a run, and tens of times with
   a maximum step of 5 ns or more, which voids the run. d_cosim advances
   Icarus when a step has converged but before its truncation error is
   checked, so a rejected step can ask for a time that Icarus has passed. The
   shim accepts a step back of up to one Icarus time unit, which was 1 ps
   because the kit cell models carry a 1 ps precision. The Icarus image is now
   built on a 1 ns grid (the kit models are read with a 1 ns precision, which
   their unit delays never go below), and the maximum step is 2 ns. No
   reversal was seen in the ``front`` bench at the five corners since.
   Delaying the bridges instead (1.5 ns out, 20 ns in) did not remove the
   reversals and cost 70% more time points.

2.6 Before-sample read at the wrong instant
   ``post_front`` read the charge amplifier at the end of clock 1, after the
   bottom plate had opened at mid 1, so the amplifier's settling between the
   two instants was counted as step. At ss_hot it gave b0 = 2.11, where the
   amplifier was still 1 mV from its final value at mid 1. It now reads at
   mid 1. This fix and the reset change of 1.14 were made together, and the
   run after both gave b0 = 1.990 at ss_hot.

2.7 MIM mismatch of the simulated models
   The Cf floor of 0.85 mV sigma in the architecture rests on the 2.8 % um
   of the kit's library MIM model. The continuous models that every bench
   simulates draw 0.47 % um, so the mismatch runs carry a Cf term of only
   0.15 mV and do not show that floor. The offset budget gives its totals
   with both figures. Not resolved: which figure the design must meet is
   open.

2.8 Co-simulation step-backs inside the measured periods
   Both ``front`` runs with the stator hold switch PMOS moved by one sigma at
   ss_hot gave lead outputs that scatter by 0.3 mV from one null period to the
   next, where the other runs checked agree within about 0.03 mV. Only those
   two runs show step-backs of the co-simulation ("XSPICE time is behind
   vtime") inside the null periods, which the 1 ns Icarus grid accepts (2.5).
   Not fixed: the offset budget lists every step-back with its time and leaves
   those two runs out.

3. Sequencer
============

3.1 Reserved word
   A function named ``within`` gave syntax errors, because ``within`` is a
   SystemVerilog keyword. It is named ``in_window``.

3.2 Undriven outputs after synthesis
   ``check -assert`` reported 19 undriven outputs, because Yosys did not know
   the port directions of the kit cells. The synthesis script reads the
   Liberty with ``read_liberty -lib`` first.

3.3 Icarus and string arrays
   Comparing strings held in an array inside a ``case`` gave thousands of VVP
   errors. The testbench uses index constants.

3.4 Gate-level reset check
   The asynchronous reset check failed when sampled 1 ns after the edge,
   because unit delays add up to about 3 ns. It samples 10 ns after the edge.

3.5 Co-simulation cost
   The first ``seqcheck`` cost 14 s. The drivers were ``inv_2`` cells (twice
   the transistors) and the time step was 1 ns. With ``inv_1`` and a 10 ns
   step it costs about 2.7 s.

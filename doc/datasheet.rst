.. ------------------------------------------------------------------------------
.. datasheet.rst  datasheet of the sense channel
.. ------------------------------------------------------------------------------

==========================
titanratesense datasheet
==========================

1. Description
==============

titanratesense is a switched-capacitor readout and loop filter for the sense
channel of an X/Y-axis rate gyroscope, built on SKY130 1.8 V devices and MIM
capacitors. A charge amplifier with correlated double sampling (CDS) reads a
differential capacitive sense element, a switched-capacitor lead stage
realises ``2 - z^-1``, and a StrongARM comparator quantises the result. The
decision returns as an electrostatic force on the same electrodes, so the
element and the channel form a second-order electromechanical sigma-delta
loop sampled at 1/32 of a 15 MHz master clock (468.75 kHz). The density of
ones in the bitstream ``dout`` is the output.

CDS is folded into the lead stage. The charge amplifier output is sampled
once after its reset and once after the rotor step, the ``2`` tap is a charge
transfer through ``2C``, and the ``-1`` tap dumps one of two ping-pong banks
that hold the previous period's samples. The amplifier's offset, reset noise
and 1/f noise cancel in both taps. The lead stage has input offset storage,
and a preamplifier with output offset storage ahead of the StrongARM stores
the lead and comparator offsets during hold. There is no trim.

2. Block diagram
================

The signal path and the loop are shown below. Every switch is driven by a
phase of ``phase_seq`` through a kit inverter that gives its complement, and
the phases reach the charge amplifier, the banks, the lead and the
comparator as well as the electrode driver.

::

       stator_p, stator_n through the sense switches
   +---------+            +----------------+     +-------------------+
   | sense   |----------->| chargeamp      |---->| CDS banks a and b |
   | element |            | OTA, Cf, reset |     | before and after  |
   +---------+            +----------------+     | samples, 2C tap   |
        ^                                        +---------+---------+
        | rotor, stator_p, stator_n (force)                |
        |                                                  v
   +----+-------------+     +-----------------+   +-------------------+
   | electrode_driver |<-q--| comparator      |<--| lead  2 - z^-1    |
   | sense, feedback, |     | preamplifier,   |   | OTA, Cos, CL      |
   | hold switches    |     | StrongARM,      |   +-------------------+
   +------------------+     | SR latch        |
             ^              +--------+--------+
             | phases                | q
             |              +--------v--------+
             +--------------| phase_seq       |<-- clk 15 MHz, rst_n
                            | sky130_fd_sc_hd |--> dout, dout_valid
                            +-----------------+

   iref --> bias_tree --> OTA and preamplifier biases, vcm, electrode hold level

3. Pins
=======

3.1 Analog top
--------------

The analog top ``titanratesense`` is a SPICE subcircuit. Every phase input
comes as a pair ``NAME`` and ``NAME_b`` from the kit inverters behind
``phase_seq``, and a phase is high while its switch is closed. The following
table gives its pins in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V, ground
   * - ``iref``
     - input
     - reference current of 10 uA into the pin, mirrored by ``bias_tree``
   * - ``rotor``
     - output
     - rotor electrode, at vss or vdd in sense and feedback, at the
       electrode hold level in hold
   * - ``stator_p``, ``stator_n``
     - analog
     - stator electrodes, on the charge-amplifier inputs while ``sense`` is
       high, driven in feedback and hold
   * - ``ca_rst``, ``ca_rst_b``
     - input
     - charge amplifier reset
   * - ``lead_rst``, ``lead_rst_b``
     - input
     - lead reset and input offset storage
   * - ``smp_bef_a``, ``smp_bef_b`` and complements
     - input
     - before-sample of bank a or b, top plate
   * - ``smp_aft_a``, ``smp_aft_b`` and complements
     - input
     - after-sample of bank a or b, top plate
   * - ``smp_bef_a_bot``, ``smp_bef_b_bot`` and complements
     - input
     - before-sample of bank a or b, bottom plate
   * - ``smp_aft_a_bot``, ``smp_aft_b_bot`` and complements
     - input
     - after-sample of bank a or b, bottom plate
   * - ``dump_a``, ``dump_b`` and complements
     - input
     - previous-period bank into the lead summing nodes
   * - ``zero``, ``zero_b``
     - input
     - preamplifier offset storage
   * - ``cmp_clk``, ``cmp_clk_b``
     - input
     - StrongARM evaluation
   * - ``sense``, ``sense_b``
     - input
     - stators on the charge-amplifier inputs
   * - ``fb``, ``fb_b``
     - input
     - feedback, ``q`` = 1 drives stator_n to vdd and otherwise stator_p
   * - ``rotor_hi``, ``rotor_hi_b``, ``rotor_lo``, ``rotor_lo_b``
     - input
     - rotor at vdd (the sense step) or at vss
   * - ``st_short``, ``st_short_b``
     - input
     - stators shorted together
   * - ``st_vcm``, ``st_vcm_b``
     - input
     - stators and rotor at the electrode hold level (0.55 vdd, apart from vcm)
   * - ``cmfb_rfsh``, ``cmfb_rfsh_b``
     - input
     - switched-capacitor CMFB refresh of both OTAs
   * - ``q``, ``qb``
     - output
     - latched decision, ``q`` = 1 when the lead output is positive

3.2 Phase sequencer
-------------------

``phase_seq`` is SystemVerilog, synthesised to sky130_fd_sc_hd cells. Every
phase is a register output, or the AND of a rising-edge and a falling-edge
register. The following table gives its ports.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - 15 MHz master clock
   * - ``rst_n``
     - input
     - reset, asserted low at once and released through two flip-flops
   * - ``q``
     - input
     - decision from ``titanratesense``
   * - ``ca_rst``, ``lead_rst``, ``smp_bef_a``, ``smp_bef_b``,
       ``smp_aft_a``, ``smp_aft_b``, ``smp_bef_a_bot``, ``smp_bef_b_bot``,
       ``smp_aft_a_bot``, ``smp_aft_b_bot``, ``dump_a``, ``dump_b``,
       ``zero``, ``cmp_clk``, ``sense``, ``fb``, ``rotor_lo``, ``rotor_hi``,
       ``st_short``, ``st_vcm``, ``cmfb_rfsh``
     - output
     - phases, as in section 3.1, without complements
   * - ``dout``
     - output
     - ``q`` registered at the start of clock 10 of each period
   * - ``dout_valid``
     - output
     - high for one clock from the start of clock 10 of each period

4. Phase timing
===============

A period is 32 master clocks (2.133 us). The following table summarises the
sequence. The edge of every phase is given in *titanratesense phase timing*,
section 1, and the reasons for the edges in its section 2.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Clocks
     - Phase
     - Action
   * - 0
     - reset
     - both amplifiers in reset, rotor at vss, stators on the charge
       amplifier inputs
   * - 1 to 8
     - CDS
     - before-samples at mid 1, rotor step and ``-1`` dump at mid 2,
       after-samples at start 9
   * - 9
     - evaluation
     - StrongARM evaluates, the latch holds ``q``
   * - 10 to 17
     - feedback
     - one stator at vdd, rotor and other stator at vss, exactly 8 clocks
   * - 18 to 31
     - hold
     - stators shorted, then all electrodes at the hold level, both amplifiers in
       reset, CMFB refresh, preamplifier offset storage to mid 31

The sequencer's reset holds both banks at the reset output. With ``rst_n``
released at 1 us in the benches, the first full period starts at 2.033 us.

5. Electrical characteristics
=============================

Every row is simulated at the five locked corners, or at those its row
names, which the following table gives.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 105 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_hot
     - ff
     - 1.98 V
     - 105 C
     - low

The charge-amplifier core and both OTAs are simulated from their extracted
layouts (capacitance only). The bias tree, the lead's switches and
capacitors, the comparator, the electrode driver and the kit inverters are
schematics with estimated wire loads. The model rows come from the
real-number model and the transistor loop of the ``model`` bench, and the
sequencer rows from the logic bench and the routed sequencer, which no
corner bears on. The table below is generated by ``make datasheet-table``
from the ``values.csv`` of a sign-off run, named in the table's title.

.. include:: datasheet_table.rst

6. Offset, noise and common mode
================================

6.1 Offset
----------

The residual offset is taken at the comparator input with the mass clamped
at null, after CDS and the preamplifier's offset storage. Its budget is
given in *titanratesense offset budget*. Each matched pair was moved by one
pair sigma in the ``front`` bench at ss_cold and ss_hot on the schematic
(sections 1 and 2). The largest terms all come from charge that follows the
0.2 V rise of the charge-amplifier inputs at the rotor step, or from the
release of the reset switches (section 4). At ss_cold they are the
sense-switch PMOS (1.88 mV) and the charge-amplifier input pair (1.06 mV),
and at ss_hot the lead OTA input reset dummy (1.31 mV) and the stator
pull-up leakage (0.93 mV).

The design is judged with the MIM mismatch that every bench simulates, the
0.47 % um of the kit's continuous models, at which Cf gives 0.15 mV. With it
the root sum of squares for the worse bank is 2.66 mV at ss_cold and 2.51 mV
at ss_hot (section 3). The 2.8 % um of the kit's older library subcircuit,
which the benches do not use, is kept as a sensitivity line (section 3.1).
At that figure Cf alone gives 0.91 mV, and the offset sigma of the present
design of revision 85ecfed would rise from 1.512 to 1.74 mV at ss_cold and
from 1.326 to 1.57 mV at ss_hot, as computed from the budget's MIM terms and
not simulated.

The budget ran on the design before the redesigns. Five redesigns
followed it (section 7), and the following table gives the sigma of
``offset_mv`` over 40 fixed-seed mismatch runs at each step, as that section
records it. The first two redesigns ran with the extracted OTA in a
schematic core, and the rest on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Design
     - ss_cold (mV)
     - ss_hot (mV)
   * - Before the redesigns
     - not run
     - 2.73
   * - Smaller bank and lead switches
     - not run
     - 2.21
   * - Sense PMOS 2 x 5 um, no dummies on the charge-amplifier reset
     - 2.10
     - 2.04
   * - Same design, extracted core
     - 1.86
     - 1.95
   * - Lead reset switches without dummies, sense PMOS 1 x 5 um
     - 1.51
     - 1.32
   * - Lead output load 0.98 pF
     - 1.51
     - 1.33
   * - Output common mode held at vcm, StrongARM threshold added
     - 1.03
     - 1.13
   * - Route loads on the phases, gated stator short
     - 1.29
     - 1.28
   * - Common mode held near vcm where sampled (present design)
     - 1.14
     - 1.35

The whole CI run of revision 545a11f gives the present design 1.139 mV at
ss_cold and 1.349 mV at ss_hot against 1.5 mV, and its 80 samples lie from
-2.52 to 2.54 mV against the 20 mV limit. The offset includes the
StrongARM's own threshold, which a second comparator in ``front`` measures
under the same mismatch sample (0.16 and 0.21 mV sigma, referred). The
fourth redesign was the common-mode fix of *titanratesense design failures*,
1.22, which was not aimed at the offset: with the output common mode at vcm
the charge amplifier's null output fell from 1.35 to 0.88 mV sigma at
ss_cold. The fifth, the common-mode fix of 1.26, was not aimed at it either,
and moved the sigma by -0.15 mV at ss_cold and +0.07 mV at ss_hot. Without
mismatch the offset is -0.07 to -0.13 mV at the five corners, the
systematic offset of the drawn core, within its 0.2 mV budget.

6.2 Noise
---------

The noise row is a stretch row and an estimate, because ngspice has no
periodic noise analysis. The ``noise`` bench holds each amplifier in the
configuration it has when its output is sampled, integrates its ``.noise``
from the CDS high-pass corner, and adds the kT/C terms that CDS does not
cancel. The whole CI run of revision 545a11f gives 2.21 mV rms at tt, 1.8 V
and 105 C on the extracted core, against 1.2 mV, so the row is missed.
The charge amplifier dominates because it sees about 450 fF at each input
against Cf of 80 fF, a noise gain of about 7 (*titanratesense design
failures*, 1.12). In an earlier run on the extracted core the
charge-amplifier term was 2.10 mV and the kT/C terms 0.92 mV of a 2.37 mV
total. At the crossed corners the estimate is 1.65 to 2.63 mV
(*titanratesense crossed corners*, section 4.1).

6.3 Output common mode
----------------------

Each OTA holds its output common mode with a switched-capacitor CMFB: Cc
(190 fF a side) couples the outputs to the sinks' gate ``cmfb``, and in the
refresh (start 20 to start 30) Cs (590 fF a side), charged to vcm against
nbias in the rest of the period, is placed across Cc. The output then
settles at vcm plus the difference between cmfb and nbias. To hold that
difference near zero at every corner, every nbias unit runs at the drain
voltage of the devices it sets. Each nbias diode stands under a replica of
the input pair at the pair's current density, with its gate at vcm + 0.05
vdd for the charge amplifier (half the rotor's lift of its inputs) and at
vcm for the lead. Both nbias feeds and the charge amplifier's ``ncas`` feed
pass through cascodes at the fold density, the lead is fed from its own PMOS
reference, and ``ncas_ca`` stands on an nbias unit fed its own current, so
the sinks sit at the diode's drain voltage. The electrodes hold at
``vcm_electrode``, a divider of their own with 7 pF, so that the rotor's
charge at the start of hold does not reach vcm.

The common mode is judged where the next stage takes each output. The
``cm_channel`` bench runs the whole channel under the co-simulated sequencer
with the mass held at null, puts 10 fC of each sign onto both CMFB nodes at
mid 30, and reads each output against vcm just before mid 1 and start 9
(charge amplifier) and start 9 (lead) in the fifth and sixth periods after
each step. The ``cmfb`` bench steps the CMFB node of the charge amplifier
alone, with both amplifiers in reset. The following table gives both, from
the whole CI run of revision 545a11f on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 11 11 11 11

   * - Row (mV)
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``cm_settling_chargeamp``
     - 5 max
     - 3.40
     - 3.44
     - 2.55
     - 3.91
     - 3.75
   * - ``cm_settling_lead``
     - 5 max
     - 0.41
     - 1.97
     - 2.17
     - 1.36
     - 0.90
   * - ``cm_settling``
     - 5 max
     - 0.93
     - 0.17
     - 0.95
     - 1.89
     - 1.64
   * - ``cm_ringing``
     - 5 max
     - 0.93
     - 0.80
     - 0.00
     - 1.89
     - 1.64

The rotor step lifts the charge amplifier's inputs by 0.2 V, and the tail
then draws more current through its output conductance, so the charge
amplifier's common mode falls by about 3.2 mV between its before-sample and
its after-sample (3.17 mV in the settled periods of ``cm_channel`` at tt in
that run). That step is most of ``cm_settling_chargeamp``
(*titanratesense design failures*, 1.26).

7. Layout
=========

7.1 Drawn core
--------------

The charge-amplifier core ``chargeamp`` and its OTA ``ota_fc`` are drawn by
Magic Tcl scripts on the kit's device generators (``make layout`` writes
``build/layout/NAME.mag`` and ``.gds``). The script of the core also draws
``tgate_sample``, which is used for every switch of the core including the
two reset gates, and holds its sizes and those of the MIM units.

The OTA is mirrored about a vertical axis, with the M1, foldm and outm side
on the left. The input pair is one common-centroid row (dummy, M1 M1 M2 M2
M2 M2 M1 M1, dummy), and its buses and collectors are placed so that a turn
of 180 degrees about the row centre maps inp to inm. The tail is ten
fingers of W 2 and each sink six, the unit of the nbias diodes in the bias
tree, because the CMFB stores nbias as the sinks' gate level. The fold
sources and the cascodes are a few wide fingers. Below the tail, the CMFB
row holds the hold-side and top-plate refresh switches of both sides, and
beside it on each side two single-finger inverters delay the top-plate
phases so that the cmfb-side switches open first. The CMFB capacitors hang
below that row, Cs (590 fF) beside the axis and Cc (190 fF) at the edges,
and the core brings the amplifier inputs across them on metal 5 over Cs,
away from the floating cmfb net (0.08 fF each, extracted, *titanratesense design
failures*, 1.26).

The core places the OTA as a subcell. Cf, the ``2C`` tap and the eight bank
units form one array of two rows under the OTA, the m side on the left. The
tap and each bank have their centroid on the array centre, the two Cf units
sit side by side on the axis between dummies of their own size, and 24
dummy units ring the array. The switches of the upper row and the reset
gates lie above the array and those of the lower row below it, each a slice
of PMOS over NMOS between horizontal tracks. Each summing node stays on its
own half between vss shields, and the inputs, Cf and their routes are mirror
images of each other outside the input pair.

7.2 Checks and extracted figures
--------------------------------

Both drawn cells are signed off in their own configuration of kind analog,
``signoff/chargeamp.toml``, which includes the locked limits of the drawn
core. The following table gives its DRC and LVS results from ``signoff run
signoff/chargeamp.toml`` in the whole CI run of revision 545a11f. The sizes are
the bounding boxes of the top cells over every layer, as the layout scripts
print them, and the wiring capacitances are summed from the extracted
netlists of that sign-off run (capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Item
     - ``ota_fc``
     - ``chargeamp``
   * - Size
     - 46.95 x 137.16 um (0.0064 mm2)
     - 164.8 x 246.3 um (0.0406 mm2)
   * - DRC (kit's KLayout deck and Magic)
     - no violation
     - no violation
   * - LVS (parallel devices merged)
     - 41 devices, 14 ports
     - 123 devices, 38 ports
   * - Extracted devices
     - 68 MOSFETs, 4 MIM capacitors
     - 136 MOSFETs, 18 MIM capacitors, 28 shorted dummy units
   * - Wiring capacitance, whole cell
     - 803 fF
     - 2052 fF
   * - Wiring capacitance, inputs (inp and inm, cap and cam)
     - 7.44 and 7.22 fF
     - 37.42 and 37.20 fF
   * - Of which to vss
     - 2.349 and 2.351 fF
     - 17.02 and 17.06 fF
   * - Of which to cmfb
     - none extracted
     - 0.077 and 0.078 fF

The 0.22 fF by which each first input exceeds the second is to the OTA's
tail, which follows the input common mode. In the core each input also
carries 7.04 fF to the top plate of a Cs, which it crosses on metal 5 and
which sits on vcm between refreshes. ``tgate_sample`` matches its
schematic too (2 devices). The rows of the configuration are given in the
following table, on the extracted cells, from ``signoff run
signoff/chargeamp.toml`` in the whole CI run of revision 545a11f, which
ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 28 14 11 11 12 12 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``ota_gain`` (dB)
     - 60 min
     - 69.9
     - 69.3
     - 63.5
     - 71.3
     - 69.4
   * - ``chargeamp_settling`` (ns)
     - 250 max
     - 178.1
     - 172.9
     - 210.2
     - 148.1
     - 186.3

The lead that loads the ``settle`` bench has the drawn switch, because the
lead's reset switches are ``tgate_sample`` as well. Its output load of
0.98 pF, which holds its reset margin (*titanratesense design failures*,
1.20), lengthens the settling at ss_hot from 176.0 ns with 0.74 pF
(``signoff sim signoff/chargeamp.toml settle --corner ss_hot``, before the
common-mode fix) to 192.2 ns, 191.5 ns with the fix of *titanratesense
design failures*, 1.22, and 210.2 ns with the CMFB capacitors of 1.26,
which add 140 fF to each output.

The models configuration takes the extracted ``chargeamp`` (``parasitics =
"c"``) in place of the schematic that the benches include, and the extracted
``ota_fc`` for the lead's OTA. The lead is not drawn, so its CL carries the
2.4 fF that the top-plate contact of a drawn 250 fF unit adds (as extracted
on the core's units), which keeps b0 and b1 at the centre of their limits.
Without mismatch, ``front`` in the whole CI run of revision 545a11f gives an
offset of -0.07 to -0.13 mV at the five corners, the systematic offset of
the drawn core, within its 0.2 mV budget.

7.3 Sequencer
-------------

The sequencer ``phase_seq`` is placed and routed by the kit's stock
OpenROAD flow on a die of 67.3 x 67.3 um at 49 % utilisation, with 38
flip-flops, no violation after routing and 9.359 ns of setup and 0.246 ns
of hold slack at worst over the slow and the fast corner with a 5 % derate
(``make flow``, *titanratesense phase timing*, section 3).

7.4 Pictures
------------

The pictures below are made by ``make layout-png``
(``scripts/layout_png.py``).

.. figure:: chargeamp_layout.png
   :width: 60%

   ``chargeamp``, drawn layout of revision 545a11f. The OTA is placed at the
   top, the MIM array of Cf, the ``2C`` tap and the eight bank units below
   it, with the switches in rows above and below the array.

.. figure:: ota_fc_layout.png
   :width: 30%

   ``ota_fc``, drawn layout of revision 545a11f, mirrored about a vertical
   axis, with the input pair in one common-centroid row and the CMFB
   capacitors at the bottom.

8. Typical curves
=================

The curves below are made by ``make plots`` (``scripts/plot_loop.tcl``,
``scripts/plot_offset.tcl`` and ``scripts/plot_ota.tcl``) and ``make
plot-model`` (``scripts/plot_model.tcl``), through gnuplot, each from the run
that its caption names. They all come from revisions before the common-mode fixes of
*titanratesense design failures*, 1.22 and 1.26. They were not drawn again after them,
because gnuplot is not installed on the machine of the last whole CI run.

8.1 Loop at typical
-------------------

.. figure:: loop_bitstream.png

   Displacement x of the proof mass and the bitstream ``dout`` at each
   ``dout_valid`` pulse, ``loop`` bench at tt (1.8 V, 27 C) with a static
   force of half full scale applied at the reset release. Third whole CI run
   of revision 1361563, extracted charge-amplifier core and OTAs, other cells
   on the schematic. The density over the last 64 of 96 decisions, counted
   from the dashed line, is 0.71875 (46 of 64). ngspice's own CPU time for
   the run was 727 s.

8.2 Offset spread
-----------------

.. figure:: offset_histogram.png

   Residual offset at the comparator input (``front.offset_mv``) over 80
   fixed-seed mismatch runs of the ``front`` bench, 40 at ss_cold and 40 at
   ss_hot, in 0.5 mV bins. Third whole CI run of revision 1361563, extracted
   charge-amplifier core and OTAs, other cells on the schematic. The sigma is
   1.512 mV at ss_cold and 1.326 mV at ss_hot, as the ``offset_sigma`` row
   reports it. The 20 mV limits lie far outside the plot and are not drawn.

8.3 OTA gain and phase
----------------------

.. figure:: ota_gain_phase.png

   Open-loop gain and phase of ``ota_fc`` with a 1 pF MIM load on each
   output, ``ota``
   bench at tt and ss_hot (``signoff sim signoff/titanratesense.toml ota
   --corner tt,ss_hot --samples 0`` at revision 4e4252b), extracted
   ``ota_fc`` with the bias tree on the schematic. The DC gain is 70.2 dB at
   tt and 63.8 dB at ss_hot, and the bench gives unity gain at 62.9 MHz and
   47.4 MHz. ``signoff sim`` took about 7 CPU seconds for both corners.

8.4 Density against force
-------------------------

.. figure:: model_density_force.png

   Density of ones over 4096 periods against a static force from -0.9 to
   0.9 of full scale, real-number model at tt with the comparator noise on,
   from ``make model-records`` with the parameters that the ``model`` bench
   took from its block runs at tt (``signoff sim`` at revision 00ae5ec,
   extracted core). The slope is 0.43 against the ideal 0.5, because the
   spring takes part of the force at the mean displacement, and the points
   lie within 0.005 of the fitted line (*titanratesense loop model*,
   section 4).

8.5 Noise spectrum around resonance
-----------------------------------

.. figure:: model_spectrum.png

   One-sided density of the bitstream from 15.2 to 17.2 kHz over 2^16
   periods, real-number model at tt, with and without the comparator noise
   of the ``noise`` bench at tt (2.08 mV rms), from the same records. The
   dashed lines mark the band within 100 Hz of 16.2 kHz. Without noise the
   loop settles into a limit cycle with no power in this range. With noise
   the in-band floor is 5.3e-13 N/rtHz referred to force, 6.6e-3 m/s2/rtHz
   to acceleration and 0.011 nm/rtHz to displacement at resonance, and the
   electronic noise lies 11.4 dB below the quantization noise there.

9. Verification
===============

9.1 Sign-off
------------

``.ci/run`` builds the netlists, the sequencer and the drawn cells from
source, runs the unit tests (``make test``) and runs ``signoff run`` on each
configuration in ``signoff/``. The models configuration
(``signoff/titanratesense.toml``) holds every row of the specification, and
the analog configuration of the drawn core holds its DRC, LVS and extracted
rows (section 7.2). Each bench runs at the five locked corners of section 5,
or at those its row names, with fixed-seed mismatch samples at 1.62 V where
matching matters: 40 ``front`` runs at ss_cold and at ss_hot, and 10 ``loop``
runs at ss_hot. The ``model`` bench takes the model's parameters from block
runs at the same corner and compares its density with the transistor loop.
The logic bench and the flow script are command benches that no corner
bears on.

The release bars were run with ``signoff run --release`` on both
configurations in the clean clone of the whole CI run of revision 545a11f,
and both ended SIGNOFF PASS, with nothing open. The two stretch rows are
printed unmet and gate nothing (section 10). No release tag has been
made.

9.2 Planted faults
------------------

Each planted fault is a patch that the sign-off run applies to a copy of the
tree, and the check named must then fail. The following table gives the
four faults, all of which were caught in the whole CI run of revision
545a11f.

.. list-table::
   :header-rows: 1
   :widths: 18 56 26

   * - Fault
     - Slip
     - Check that fails
   * - ``lead_ratio``
     - the lead's CL drawn 11.5 um long
     - ``lead_current_tap``
   * - ``bank_unit``
     - bank a's units drawn 10 um long in layout and schematic alike, DRC
       and LVS clean, which moves the model's B1_A from -1.003 to -0.915 at
       tt
     - ``lead_previous_tap``
   * - ``bank_b_reset``
     - reset leaves bank b's after-sample top plate open
     - ``sequencer_bench``
   * - ``tap_via``
     - a missing via on the ``2C`` tap of the drawn core
     - LVS of ``chargeamp``

9.3 Records outside CI
----------------------

Runs too long for CI are make targets whose results are written into their
own documents, misses included. Of 40 loop samples at ss_hot on the design
before the common-mode fix of *titanratesense design failures*, 1.26, 38
meet the density window and two give 44 of 64 (*titanratesense loop
mismatch record*). The record was not run again on the present design. The
model's offset sweep at 1.62 V keeps the 96-period density in
the window from -1.75 to +6.0 mV, which puts 87.6 % (at the ss_cold sigma)
and 90.7 % (at the ss_hot sigma) of parts inside (*titanratesense loop
model*, section 4). The crossed corners and the offset budget have documents
of their own (*titanratesense crossed corners*, *titanratesense offset
budget*).

9.4 CI run time
---------------

The following table gives every whole ``.ci/run`` that the project records,
oldest first, with the CPU time of one ``front`` and one ``loop`` run at tt
as ``rusage`` reports it. Every run had the 8 cores of the build machine,
and the table gives the other work that ran beside it where that was
recorded. The CPU time of one deck moved from run to run even on an idle
machine: the same ``front`` deck took 67 CPU s at tt in the run of revision
1361563 and 109 s in that of revision 85ecfed, both with nothing else on the
machine.

.. list-table::
   :header-rows: 1
   :widths: 12 40 10 10 14 14

   * - Revision
     - Design and load
     - Minutes
     - CPU minutes
     - ``front`` at tt (CPU s)
     - ``loop`` at tt (CPU min)
   * - not recorded
     - first build, schematic cells, Icarus co-simulation at a 2 ns step
     - 117
     - 787
     - not recorded
     - 22
   * - not recorded
     - extracted core, Verilator co-simulation at a 20 ns step, up to three
       other simulations in the first half hour
     - 77.5
     - 455
     - 212
     - 22.3
   * - not recorded
     - third offset redesign, the eight runs of ``make loop-mismatch`` beside
       it for its first 36 minutes
     - 60.3
     - not recorded
     - 187
     - 12.8
   * - 8b210c7
     - same circuits, nothing else on the machine
     - 45.2
     - not recorded
     - 90
     - 14.0
   * - 1361563
     - same circuits, nothing else on the machine
     - 42.9
     - not recorded
     - 67
     - 12.1
   * - 85ecfed
     - model bench added (five more ``front`` and ``loop`` runs), ``loop`` at
       a relative tolerance of 2e-3, nothing else on the machine
     - 61.8
     - not recorded
     - 109
     - 10.4
   * - 7c9ecb4
     - same circuits and benches as 85ecfed
     - 57.5
     - not recorded
     - 113
     - 11.2
   * - be06ed6
     - same circuits and benches as 7c9ecb4
     - not recorded
     - not recorded
     - not recorded
     - not recorded
   * - 71b31d7
     - common-mode fix, StrongARM threshold comparator in ``front``, route
       loads, gated stator short, longest benches first, nothing else on
       the machine
     - 19.9
     - 144 (ngspice analysis alone)
     - 38.8
     - 4.2
   * - 88f1a07
     - same netlists and benches as 71b31d7, documents changed, nothing else
       on the machine; every figure equal to that run
     - 21.5
     - not recorded
     - 40.5
     - 4.8
   * - 545a11f
     - common-mode fix of *titanratesense design failures*, 1.26, with the
       ``cm_channel`` bench (five more channel runs), nothing else on the
       machine
     - 27.2
     - 189 (ngspice analysis alone)
     - 48.9
     - 6.9
   * - d62f78d
     - same netlists and benches as 545a11f, a shared measurement procedure
       and documents changed, nothing else on the machine; every figure
       equal to that run
     - 22.9
     - not recorded
     - 42.1
     - 4.8
   * - 9fb6e01
     - same netlists and benches as d62f78d, documents and comments
       changed, nothing else on the machine; every figure equal to the run
       of 545a11f
     - 27.0
     - not recorded
     - 45.9
     - 4.7

Every run is within the 120-minute limit. The run of revision 545a11f, on a
clean clone with an empty HOME, exited 0 in 1,629 s, of which the channel's
specification check took 1,424 s and its three faults 163 s. Its 120
ngspice runs took 189 CPU minutes of analysis, with ``front`` at 38.2 to
59.3 CPU s (median 45.5 s over 85 runs), ``loop`` at 253 to 420 CPU s
(median 278 s over 15 runs) and ``cm_channel`` at 44 to 52 CPU s, within
the budgets of 60 CPU s and 8 CPU minutes for one run at tt; the model
bench's own ``front`` runs took 114 to 152 CPU s. Its ``loop`` at tt took
75,760 time points against 75,818 in the run of revision 71b31d7, so the
longer CPU time is the machine's. The run of revision 71b31d7, on a
clean clone with an empty HOME, exited 0 in 1,192 s, of which the channel's
specification check took 1,044 s and its three faults 122 s. Its
125 ngspice runs took 144 CPU minutes of analysis, with ``front`` at 34.5 to
49.7 CPU s (median 38.8 s over 85 runs) and ``loop`` at 200 to 268 CPU s
(median 204 s over 15 runs), within the budgets of 60 CPU s and 8 CPU
minutes for one run at tt. The longest benches started first, as the locked
rows now order them. Its decks take more time points than those of revision
85ecfed (``front`` 12,672 against 9,998 at tt, ``loop`` 75,818 against
62,976), so the lower CPU times come mostly from the machine, which ran the
same decks about 2.5 times faster than in the runs of 85ecfed and 7c9ecb4.

10. Known limits
================

The following table lists what the sign-off runs and the recorded runs
leave unmet or met with little room. No binding row is missed, and the
pending list of the sign-off configuration is empty.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Item
     - State
   * - ``density_mismatch``
     - Met, with no count to spare: three of the ten loop samples at ss_hot
       give 45 of 64 (0.703), the lowest count inside the window, and the
       others 46 to 48 (*titanratesense design failures*, 1.23).
   * - Loop yield at 1.62 V
     - In the whole CI run of revision 545a11f all 10 loop samples at ss_hot
       lie in the density window. The 40-sample record (*titanratesense loop
       mismatch record*) was made before the common-mode fix of
       *titanratesense design failures*, 1.26, and gave 38 of 40. The
       model's offset sweep keeps the 96-period density in the window from
       -1.75 to +6.0 mV of added offset (*titanratesense loop model*,
       section 4), which at the offset sigmas of the present design,
       1.139 mV (ss_cold) and 1.349 mV (ss_hot) with the StrongARM threshold
       included, puts 93.8 % and 90.3 % of parts inside, computed from that
       window and not simulated.
   * - ``cm_settling_chargeamp``
     - Met with 1.1 mV of room at ff_cold, because the rotor step moves the
       charge amplifier's common mode by about 3.2 mV between its two
       samples (section 6.3).
   * - ``noise`` (stretch)
     - 2.21 mV rms at tt and 105 C against 1.2 mV in the whole CI run of
       revision 545a11f, an estimate from ``.noise`` plus kT/C (section 6.2).
   * - ``model_quantization_noise`` (stretch)
     - In the model the electronic noise lies 13.0 dB below the
       quantization noise within 100 Hz of 16.2 kHz at tt in the whole CI
       run of revision 545a11f, so the row is missed (*titanratesense loop
       model*, section 4).
   * - Model
     - The model lumps the electronic noise into one draw a decision at the
       comparator and holds vcm at 0.55 VDD (*titanratesense loop model*,
       section 6).
   * - Schematic cells
     - the lead, the comparator, the electrode driver, the bias tree and the
       kit inverters are not drawn and are simulated as schematics with
       estimated wire loads.

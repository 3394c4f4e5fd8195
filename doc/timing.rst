.. ------------------------------------------------------------------------------
.. timing.rst  phase timing of the sense channel
.. ------------------------------------------------------------------------------

==============================
titanratesense phase timing
==============================

1. Sequence
===========

The master clock runs at 15 MHz and a sampling period is 32 clocks
(468.75 kHz). ``phase_seq`` produces every phase as a register output, or as
the AND of a rising-edge and a falling-edge register where a phase turns on
at one clock edge and off at the other. Kit inverters give each phase its
complement (``NAME_b``), and each of the two nets carries an estimated route
load of 23 to 69 fF to the blocks it reaches. "Start k" is the rising edge that begins clock k and
"mid k" the falling edge in its middle.

The following table gives the phases as built. A phase is high while its
switch is closed.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - Phase
     - On
     - Off
     - Action
   * - ``ca_rst``
     - start 10
     - start 1
     - charge amplifier reset
   * - ``zero``
     - mid 18
     - mid 31
     - comparator offset storage against the lead reset output
   * - ``lead_rst``
     - start 18
     - mid 1
     - lead reset and input offset storage
   * - ``smp_bef_X_bot``
     - mid 0
     - mid 1
     - before-sample, bottom plate of bank X
   * - ``smp_bef_X``
     - mid 0
     - start 2
     - before-sample, top plate of bank X
   * - ``smp_aft_X_bot``
     - mid 0
     - start 9
     - after-sample, bottom plate of bank X
   * - ``smp_aft_X``
     - mid 0
     - mid 9
     - after-sample, top plate of bank X
   * - ``dump_Y``
     - mid 2
     - start 18
     - previous-period bank Y into the lead summing nodes
   * - ``sense``
     - start 0
     - mid 9
     - stators on the charge-amplifier inputs
   * - ``rotor_lo``
     - start 0, start 10
     - start 2, start 18
     - rotor at vss
   * - ``rotor_hi``
     - mid 2
     - mid 9
     - rotor at vdd (the sense step)
   * - ``cmp_clk``
     - start 9
     - mid 9
     - StrongARM evaluates, the SR latch holds ``q``
   * - ``fb``
     - start 10
     - start 18
     - ``q`` = 1 drives stator_n to vdd, otherwise stator_p, for exactly 8 clocks
   * - ``st_short``
     - start 18
     - mid 31
     - stators shorted together
   * - ``st_vcm``
     - start 19
     - mid 31
     - stators and rotor at the electrode hold level, 0.55 vdd from a divider apart from vcm
   * - ``cmfb_rfsh``
     - start 20
     - start 30
     - switched-capacitor CMFB refresh of both OTAs

Bank X is bank a in even periods and bank b in odd ones, and bank Y is the
other bank. The sequencer's reset holds ``ca_rst``, ``lead_rst``, ``zero``,
``st_vcm`` and all eight sample phases high, so both banks hold the reset
output when the first period starts.

``dout`` takes ``q`` at start 10, half a clock after the evaluation ends, and
holds it until the next start 10. ``dout_valid`` is high from start 10 to
start 11.

2. Timing decisions
===================

The banks are sampled on the bottom plate. The vcm-side switches open half a
clock before the output-side switches, so the signal-dependent charge of the
output-side switch never reaches the bank. The before-sample and the release
of the lead summing nodes both fall at mid 1, which makes them one sampling
instant for the ``2`` and ``-1`` taps.

The comparator's offset storage ends at mid 31, while the lead still sits in
reset and nothing switches on the charge-amplifier side, so the stored level
is the settled lead reset output.

The stators are shorted on the edge that ends feedback, so the driven stator
never floats at vdd into hold and the force lasts 8 clocks. The phase alone
cannot order the short after the stator drivers, because ``st_short_b``
reaches the short's PMOS through one inverter while the pull-downs turn off
two stages and the pull-ups three stages after ``fb``. The electrode driver
therefore closes the short only when the gates of all four stator drivers
read off. A NOR of the two pull-down gates and a four-input NAND of
``st_short``, both pull-up gates and that NOR drive the short's gates. The
NAND has a narrow and long NMOS stack, so it switches only once every input
is near vdd, because a pull-up gate at half supply still leaves its PMOS
conducting.

The gap that ``seqcheck`` prints as ``gap_fb_short_ns`` runs from the last
active stator driver gate crossing half supply toward off to the first short
gate crossing it toward on, taken as the smaller of one period of each
feedback polarity. The following table gives it at each corner, from
``signoff sim signoff/titanratesense.toml seqcheck --corner CORNER --samples
0`` at revision eaf19b0, on the schematics with the estimated route loads.
The same bench with the short's gates taken straight from ``st_short`` and
``st_short_b`` (the driver of revision 666fbd2, without route loads) read
-0.28 ns at tt and -0.44 ns at ss_cold, an overlap in which vdd reached vss
through a pull-up, both stators and a pull-down.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Corner
     - Gap
   * - tt
     - 0.452 ns
   * - ss_cold
     - 0.488 ns
   * - ss_hot
     - 0.801 ns
   * - ff_cold
     - 0.274 ns
   * - ff_hot
     - 0.446 ns

The charge amplifier returns to reset when feedback starts. During feedback
the off sense switches leak the driven stator into its inputs (about 8 uA at
ff_hot), and an open amplifier would rail and pull the held bank charge with
it.

In the co-simulation the synthesised netlist runs in Verilator, with each kit
cell replaced by its Liberty function, and an XSPICE oscillator gives it the
15 MHz clock. Every phase leaves the co-simulation 25 ns after its clock
edge, which is longer than the benches' 20 ns maximum time step, so no
output falls inside an analog step already taken. The phases keep their
order and their gaps, and the first full period starts at 2.033 us (its
phases at 2.058 us) when reset is released at 1 us.

3. Physical implementation
==========================

``phase_seq`` is placed and routed by the stock OpenROAD flow of the kit
(OpenROAD-flow-scripts, platform sky130hd), from the RTL through Yosys with
the slang front end. Synthesis maps to the typical library, and placement,
clock tree synthesis and global routing repair timing at the slow and the
fast corner together, with a hold margin of 0.25 ns. The falling-edge
registers are mapped to rising-edge flip-flops behind clock inverters, which
the clock tree builder keeps beside their registers. The tie cell is padded by
one site on each side at every legalisation to keep it clear of the kit's
npc.2 rule.

The constraints hold the 15 MHz clock (66.667 ns) with an uncertainty of
0.25 ns for setup and 0.10 ns for hold, and a 5 % derate on cells and nets,
early and late. Port budgets count from the mean clock arrival at the
registers once the tree is built. The following table gives the port
constraints.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Port
     - Constraint
     - Reason
   * - ``q``
     - input delay 0 to 33.3 ns
     - set by the comparator latch, clocked at start 9 and read at start 10
   * - ``rst_n``
     - at most 10 ns from the port, no hold check
     - asynchronous, and clears only the two-stage release synchroniser
   * - phase outputs
     - output delay 0 to 13.3 ns, 10 fF load
     - kit buffers of the switch drivers
   * - inputs and clock
     - driven by ``sky130_fd_sc_hd__buf_2``
     -

The following table gives the floorplan and the cells of the routed design.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - die
     - 67.3 um x 67.3 um (4,530 um2), core margin 2 um
   * - core utilisation
     - 49 % (1,917 um2 of cells in a 3,914 um2 core)
   * - flip-flops
     - 38
   * - gates and inverters
     - 63
   * - buffers inserted at ports and for timing
     - 35
   * - clock tree cells
     - 16 (6 buffers, 10 inverters)
   * - tap cells
     - 50
   * - fill cells
     - 374

Every figure of this section comes from ``make flow`` on this revision, which
runs ``scripts/flow_phase_seq.tcl``. The slacks are taken from the routed
database (``6_final.odb``) with the parasitics that the flow extracts from
the routed wires (OpenRCX, one nominal extraction for both corners). Each
corner is timed in its own OpenROAD session with the committed constraints
and a derate of 0.95 early and 1.05 late. The slow corner uses
``sky130_fd_sc_hd__ss_100C_1v60`` and the fast corner
``sky130_fd_sc_hd__ff_n40C_1v95``. The setup figure covers every late check
(setup, recovery and the bound on ``rst_n``), and the hold figure every early
check (hold and removal). The following table gives the worst slack at each
corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Setup
     - Hold
     - Worst paths
   * - slow
     - 9.359 ns
     - 0.934 ns
     - setup on the ``rst_n`` bound, hold at ``cmfb_rfsh``
   * - fast
     - 9.718 ns
     - 0.246 ns
     - setup on the ``rst_n`` bound, hold at ``cmfb_rfsh``

The worst register-to-port path has 17.8 ns of setup slack at the slow
corner. The detailed router left no DRC violation, and check_antennas found
no net in violation on the routed wires, so the bench prints
``violations = 0``, ``setup_slack_ns = 9.359`` and ``hold_slack_ns = 0.246``.
The run took 305 CPU seconds (285 s user and 20 s system) and 242 s elapsed,
with the flow on two threads.

The kit's DRC deck, LVS and a simulation of the routed netlist were not run
on this block. The sign-off run judges only the three figures above.

4. Logic bench
==============

The logic bench (``logic``) runs the synthesised netlist in Icarus with the
kit's functional cell models and one unit of delay per cell. The real-number
loop model takes every phase and returns ``q``, with its default parameters
(typical, half full-scale force). The bench runs 401 periods, asserts reset
asynchronously in the feedback of a bank b period, releases it and runs 400
more. Each reset is held for 6 clocks with the clock running. Every check
that fails adds one to ``failures``.

The checks made in every period are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 68 14

   * - Check
     - Rule
     - Per period
   * - Edges
     - Every output, 10 ns after every clock edge, equals the table of
       section 1 (``dout`` as above), and changes at most once, within those
       10 ns
     - 23
   * - Pairs
     - The phase pairs of the next table keep their rules, at the edges and,
       for pairs that must never be high together, at every instant
     - 34
   * - Feedback
     - ``fb`` turns on and off once, is high for 8 rising clock edges and
       for 8.000 clocks
     - 1
   * - Banks
     - One bank is sampled and the other dumped, bank a is sampled in
       period 0 and the banks alternate
     - 1

In every reset, each output must hold its reset value at every edge, and all
eight sample phases must stay high while neither bank dumps. The half period
from the release to period 0 is checked against the reset values and the
hold phases, with ``st_vcm`` high from reset through mid 18.

The phase pairs and their rules are given in the following table. The
before and after samples of a bank open together at mid 0, and the sample
windows open while ``ca_rst`` is still high, which is intended, so those
pairs are held to an order rather than kept apart.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Rule
     - Pairs
   * - Never high together, and each turns on at least half a clock after
       the other turns off
     - ``sense`` and ``fb``, ``rotor_lo`` and ``rotor_hi``, ``cmp_clk``
       with ``fb`` and ``zero``, ``sense`` with ``st_short`` and
       ``st_vcm``, ``st_vcm`` with ``fb``, ``rotor_lo`` and ``rotor_hi``,
       ``dump_X`` with each of the four sample phases of bank X
   * - Never high together (the short follows the end of feedback on the
       same edge, one gate later)
     - ``st_short`` and ``fb``
   * - The first turns on only after the second has been off for half a
       clock
     - ``ca_rst`` after each of the eight sample phases
   * - The first turns off at least half a clock before the second
     - ``ca_rst`` before ``smp_bef_X_bot``, and in each bank
       ``smp_bef_X_bot``, ``smp_bef_X``, ``smp_aft_X_bot``, ``smp_aft_X``
       in that order

The reset test (``logic_reset_tb``) runs the same netlist and model. The
netlist starts with every flop unknown and ``rst_n`` high. Reset is asserted
with the clock running and ``q`` forced unknown, held for 6 clocks and
released, then asserted again in the feedback of period 1. From the first
clock edge after the first assertion to 128 clocks after the last release,
every output must be 0 or 1 at every instant, and ``unknown_outputs`` counts
the outputs that are not.

Both come from ``signoff sim signoff/titanratesense.toml logic --corner tt
--samples 0`` at revision 5e804c0, on the synthesised netlist with the
real-number model. That run gave ``failures = 0`` over 47,400 checks and 801
periods, with 577 of the 801 decisions high, and ``unknown_outputs = 0``, in
13.3 CPU seconds. The planted fault that leaves bank b's after-sample top
plate open in reset gave 7 failures, all in the reset and release checks,
in ``signoff run signoff/titanratesense.toml --only faults`` on a copy of
the same revision whose configuration held that fault alone.

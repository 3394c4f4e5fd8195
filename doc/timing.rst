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
complement (``NAME_b``). "Start k" is the rising edge that begins clock k and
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
     - stators and rotor at vcm
   * - ``cmfb_rfsh``
     - start 20
     - start 30
     - switched-capacitor CMFB refresh of both OTAs

Bank X is bank a in even periods and bank b in odd ones, and bank Y is the
other bank. The sequencer's reset holds ``ca_rst``, ``lead_rst``, ``zero``,
``st_vcm`` and all eight sample phases high, so both banks hold the reset
output when the first period starts.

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

The stators are shorted on the edge that ends feedback. The AND gate of the
short phase adds one cell delay, which keeps the short after the drivers are
off, and the driven stator never floats at vdd into hold, so the force lasts
exactly 8 clocks.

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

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
   25 mV above vcm. Half-size dummies were added on the CMFB and hold sides.
   This note first said that they bring the settled common mode to within
   -10 to 0 mV of vcm, which is wrong. The clean-clone CI run of revision
   be06ed6 measured the settled common mode of the ``cmfb`` bench's twin
   against vcm (``cmfb.cm_offset_mv``) at -29.7 mV at tt, -39.5 mV at
   ss_cold, -25.6 mV at ss_hot, -33.8 mV at ff_cold and -17.9 mV at ff_hot,
   so the output settles 18 to 40 mV below vcm. The bench took its error
   against an undisturbed twin, which sees the same injection, so
   ``cm_settling`` read 0.20 to 0.24 mV and did not show the offset. The
   circuit fix and the error against vcm follow in note 1.22.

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
   noise, frozen on Cos and CL of 250 fF, adds 0.9 mV. With the drawn core
   the estimate is 2.37 mV (``signoff sim ... noise --corner tt``, extracted
   core and OTA), of which the charge-amplifier term is 2.10 mV and kT/C
   0.92 mV. Sinks of L 3 in place of L 1 gave 2.19 mV against 2.47 mV on
   the schematic of the same revision (charge-amplifier term 1.92 against
   2.21 mV), which is not enough to reach 1.2 mV, so the drawn OTA keeps
   L 1. The row is a stretch row and stays printed as unmet.

1.13 Stator pull-up leakage at 105 C
   The off PMOS pull-ups of the electrode driver (W 5, L 0.15) leak 17 nA
   each into the charge-amplifier inputs at 105 C. That drifts the common mode
   on Cf by about 90 mV over the sense window and adds 12% of the amplifier's
   noise variance. The pull-ups are now W 2, L 0.5, which leak 5 pA at
   ff_hot (a standalone operating point of each device, off, at 1.09 V) and
   still charge the stator within a few nanoseconds.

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

1.17 Null CDS output counted twice in the lead taps
   The cause of 1.16 was in the solve of ``post_front``, not in the circuit.
   Under mismatch at 1.62 V the ``front`` bench printed b0 from 1.78 to 3.97,
   and once -32.0, while the lead output read period by period gave 1.964 to
   2.022 in all 80 samples of the ss_cold and ss_hot mismatch runs
   (schematic). The solve took each bank's null level off the lead output but
   not off the charge-amplifier CDS output, which under mismatch is not zero
   at x = 0 (-1.61 mV in ss_cold sample 3, -3.99 mV in another sample). The
   null output was therefore counted twice. In ss_cold sample 3 the clamp
   moved the CDS output from -1.61 to 6.15 mV and the lead output by 15.4 mV,
   1.99 times the difference, and the solve read 2.34. The CDS null of each
   bank is now taken off as well, and the clamp step is 16 nm in place of
   4 nm. The larger step compresses the preamplifier at the 2X step (z/y of
   12.9 against 14.5 at the echo, tt), so its gain is extrapolated to zero
   from the step and the echo. One ``signoff sim`` run at tt and three
   ss_cold mismatch samples (schematic) gave the following figures. The
   nominal ss_cold run was stopped, to keep to three simulations at once,
   and gave no figures.

   .. list-table::
      :header-rows: 1

      * - Run
        - b0
        - b1 bank a
        - b1 bank b
        - offset_mv
        - bank_half_mv
        - Lead peak (mV)
      * - tt
        - 1.9942
        - -1.0000
        - -1.0000
        - 0.002
        - -0.001
        - 82.5
      * - ss_cold sample 1
        - 1.9937
        - -0.9995
        - -0.9951
        - -1.559
        - -0.543
        - 62.8
      * - ss_cold sample 2
        - 1.9943
        - -1.0063
        - -0.9911
        - -0.648
        - 0.128
        - 62.4
      * - ss_cold sample 3
        - 1.9932
        - -0.9942
        - -0.9975
        - -1.041
        - 0.371
        - 67.0

   The lead peak is the largest differential lead output over the clamp
   sequence, at the 2X step. The lead gain there equals the one read at
   4 nm in a tt run (1.9942 against 1.9935), so the lead stays linear.

1.18 Lead reset margin at a crossed corner
   The crossed-corner runs gave a lead reset-phase margin of 42.1 deg at ss,
   -40 C, 1.62 V with low MIM capacitance (42.3 deg at 105 C), against the
   plan's 45 deg, because the lower capacitance raised the crossover from
   46.7 to 58 MHz. The lead's output load went to 0.74 pF per side (0.49 pF
   before), which gave 47.8 deg there on the schematic and 46.6 deg in the
   crossed-corner run on the drawn core (*titanratesense crossed corners*).
   It is 0.98 pF now (1.20).

1.20 Lead reset margin with the smaller reset switches
   The third offset redesign (1.19) made the lead's reset switches the
   sampling switch (PMOS W 3 against W 8), whose series resistance sits in
   the reset loop. The crossed-corner run then gave the lead reset loop 43.8
   deg at ss, -40 C, 1.62 V with low MIM capacitance and 44.7 deg at 105 C,
   under the plan's 45 deg. The lead's output load is now 0.98 pF per side
   (W 22 L 22, from 0.74 pF), which gave 46.8 and 49.1 deg there and 49.3 deg
   at ss_cold (``signoff sim ... stability``, extracted OTA). The offset and
   loop figures of the third redesign were taken again with this load. The
   cost is charge-amplifier settling, whose bench has the lead as its load:
   192.2 ns at ss_hot on the extracted core against 176.0 ns with 0.74 pF
   (``signoff sim signoff/chargeamp.toml settle --corner ss_hot``), within
   the 250 ns row.

1.19 Residual offset over its budget under mismatch
   Over 40 mismatch runs at ss_hot the offset at the comparator had a sigma
   of 2.73 mV (extracted OTA, schematic core), against the 1.5 mV of the
   density window's room. The budget by source (*titanratesense offset
   budget*) put the largest terms in the charge that switches leave on the
   high-impedance nodes: the lead's offset-storage switches, the banks'
   summing-node switches, the PMOS of the sense switches (8 x 5 um, whose
   channel in moderate inversion follows the 0.2 V common-mode step at the
   amplifier inputs), and the PMOS dummy of each reset switch, which stays on
   through that step. Cf under the common-mode step adds 0.9 mV at the
   architecture's MIM mismatch, but only 0.15 mV at the mismatch that the
   simulated models draw (2.10). Two redesigns were measured, each over 40 fixed-seed samples of
   ``front`` (``signoff sim ... front --samples 40``, schematic core,
   extracted OTA). Smaller bank and lead switches gave 2.21 mV at ss_hot.
   With the sense PMOS cut to 2 x 5 um and the reset switches without
   dummies as well, it gave 2.10 mV at ss_cold and 2.04 mV at ss_hot, and
   1.86 and 1.95 mV on the extracted core in the sign-off run. The third
   redesign, on the extracted core, took the dummies off the lead's reset
   switches (now the sampling switch, NMOS W 2 and PMOS W 3) and cut the
   sense PMOS to 1 x 5 um: 1.51 mV at ss_cold and 1.32 mV at ss_hot, and
   1.51 and 1.33 mV with the larger lead load of 1.20. The row is met at
   ss_hot and missed at ss_cold by 0.01 mV, so it stays in
   ``signoff/pending`` with that figure. At ss_cold the charge amplifier's
   null output (1.35 mV sigma) is nearly all of it: the input pair and the
   sense switch under the 0.2 V common-mode step, which only a change of
   architecture removes (*titanratesense offset budget*, section 7).

1.21 One loop mismatch sample below the density window
   Of the 40 loop samples at ss_hot (``make loop-mismatch``,
   *titanratesense loop mismatch record*), sample 21 gave 44 ones of 64
   (0.6875) against the window's 0.70; the other 39 lie from 45 to 48. The
   ten samples that the ``density_mismatch`` row takes are all met. The
   ideal loop's own static error leaves one to two counts of room on the low
   side (design review of the architecture, finding 22), and the offset
   sigma of 1.3 to 1.5 mV (1.19) spends most of it. Not fixed: it goes with
   the offset row, which stays in ``signoff/pending``.

1.22 Output common mode below vcm on the drawn core
   The ``cmfb`` bench now takes its error against vcm, with one charge
   amplifier and no twin, over the sixth period after the step outside the
   refresh window (start 30 to start 20). Both amplifiers sit in reset there
   with static phases, so the bench judges the CM loop alone and not the
   common mode where the amplifiers are in use, which 1.26 takes up.
   On the extracted core of revision 7ffe4b7 (``signoff sim
   signoff/titanratesense.toml cmfb --corner CORNER --samples 0``) the output
   common mode lay 19 to 40 mV below vcm: error 33.4 mV (tt), 39.9 mV
   (ss_cold), 27.5 mV (ss_hot), 39.5 mV (ff_cold) and 27.7 mV (ff_hot), with
   the excursion below vcm as large. Both CM rows missed.

   The SC CMFB settles with the sinks' gate (cmfb) where their current
   balances the fold, and stores nbias against vcm on Cs, so the output lands
   at vcm plus (cmfb - nbias), less the charge that the refresh switches leave
   on Cc. Two causes were found. The drawn sinks were one W 12 finger each,
   while the schematic and the nbias diode used W 1 units; the wide finger
   carries more current per width at the same gate voltage, so cmfb lay
   12 to 26 mV below nbias (0.3 mV above at ff_hot), against 2 to 4 mV with
   the schematic's units. The rest came from the refresh switches. The
   top-plate transmission gates (MR, MI) opened on the same edge as the
   cmfb-side switch MC, so part of their channel charge, about 6 fC in the
   W 4 L 0.35 PMOS halves, reached Cc through MC before it opened. Each
   refresh end then kicked the common mode by 5 to 16 mV.

   Attempts, each run at the five corners, first on the schematic path (the
   extracted ``chargeamp`` and ``ota_fc`` of the ``cmfb`` run folders replaced
   by their schematics in copies of the run decks, a throwaway script outside
   the repository), then drawn. Worst error against vcm and excursion below
   vcm, in mV:

   .. list-table::
      :header-rows: 1
      :widths: 52 12 12 12 12

      * - Design
        - tt
        - ss_cold
        - ff_cold
        - ff_hot
      * - 1. Bias units W 2 in the tail, the sinks and the nbias diodes,
          PMOS halves of the refresh gates W 1.75 (from 4) (schematic)
        - 2.6 / 4.4
        - 1.6 / 4.2
        - 9.0 / 1.6
        - 6.5 / 3.5
      * - 2. Bias units W 2, every refresh switch smaller (top-plate NMOS
          and PMOS W 0.42, MC and MB W 0.84, dummies W 0.42) (schematic)
        - 2.5 / 1.6
        - 2.1 / 1.4
        - 6.7 / 0.1
        - 6.6 / 1.2
      * - 3. Bias units W 2, top-plate switches on the refresh delayed by two
          inverters a side, MC and MB W 0.84 L 0.2 with W 0.42 L 0.2
          dummies (schematic)
        - 0.9 / 2.0
        - 2.0 / 1.6
        - 1.1 / 2.2
        - 2.2 / 3.2
      * - 3, drawn and extracted (revision ef3e692)
        - 1.7 / 1.7
        - 1.8 / 0.6
        - 3.3 / 3.3
        - 4.5 / 4.5

   Without the bottom-plate order no switch sizing held the fast corners,
   because the top-plate charge reached Cc whatever its size. The third
   design is drawn: the tail is ten W 2 fingers and each sink six, the unit
   of the nbias diodes in the bias tree (W 2, fed by two PMOS units), and a
   pair of single-finger inverters on each side of the CMFB row delays the
   top-plate phases by 0.35 to 0.38 ns at tt (half supply to half supply, on
the extracted core in the ``cmfb`` bench). At ss_hot the error is 1.1 mV. The fast
   corners keep the least room (4.5 mV of 5 at ff_hot), where the hold-side
   switches' channel charge is largest. The drawn OTA gains 16 MOSFETs in
   the channel (eight a cell) and its DC gain at ss_hot moves from 63.8 to
   63.3 dB.

1.23 Two loop mismatch samples below the density window
   After the common-mode fix (1.22), the route loads on the phase nets and
   the gated stator short, the ten ``density_mismatch`` samples at ss_hot
   (``signoff sim signoff/titanratesense.toml loop --corner ss_hot --samples
   10``, revision 3a695d0) gave 46, 47, 46, 45, 44, 46, 48, 44, 46 and 47 ones
   of 64: samples 5 and 8 lie at 0.6875 against the window's 0.70. The
   nominal loop gives 47 at ss_hot, 0.734 to 0.719 at the other corners, and
   the whole CI run of revision 85ecfed gave 45 to 48 over the same ten
   seeds of the older netlist. The counts do not follow the ``front``
   offsets of the same samples (sample 5: 0.29 and 1.37 mV in the two banks,
   sample 7, at 48, 1.74 and 0.42 mV), so one count of the 64 turns on more
   than the static offset. With the ideal loop's own error leaving one to two
   counts of room on the low side (design review of the architecture,
   finding 22), one count decides. The 40-sample record on the present
   design (``make loop-mismatch``, revision 3a1301f, *titanratesense loop
   mismatch record*) gives 44 ones in 2 samples (5 and 8), 45 in 4, 46 in
   17, 47 in 4 and 48 in 13, so about one sample in twenty misses and a set
   of ten holds a miss about four times in ten; the record of the earlier
   design had 1 of 40 below. After the common-mode fix of 1.26 the ten
   samples give 46, 45, 45, 45, 47, 47, 48, 46, 46 and 47 ones (``signoff run
   signoff/titanratesense.toml`` in the work tree of that fix), so the row
   is met with three samples at 45, one count inside the window, and it
   left ``signoff/pending``. The 40-sample record was not run again.

1.24 Stator short overlapping the end of feedback
   ``st_short`` rose on the edge on which ``fb`` fell, and the short's PMOS
   gate is one inverter from the phase bridge while the stator pull-downs
   turn off two stages and the pull-ups three stages after ``fb``. With the
   real driver in ``seqcheck`` the short's first gate crossed half supply
   0.23 to 0.44 ns before the last stator driver gate was off (-0.28 ns at
   tt, -0.61 ns at tt with the route loads of 1.25), so every period vdd
   reached vss through a pull-up, both stators and a pull-down. The driver
   now closes the short only when all four driver gates read off (a NOR of
   the pull-down gates, a four-input NAND with a weak NMOS stack, and an
   inverter). The gap is 0.27 ns (ff_cold) to 0.80 ns (ss_hot) on the
   schematic, held by ``short_after_feedback`` at 0.1 ns or more
   (*titanratesense phase timing*).

1.25 Phase nets without route load
   The schematics had no wire capacitance between the phase buffers and the
   blocks, so every phase edge was faster than drawn wires allow. Every phase
   and complement now carries an estimated 23, 46 or 69 fF at the buffers.
   At tt this moved b1 of ``front`` from -1.0038 to -1.0023 and the loop
   from 46 to 47 ones of 64, and added about 15 % to the loop's time points.

1.26 Output common mode off vcm where it is sampled
   The ``cm_channel`` bench runs the whole channel under its co-simulated
   sequencer with the mass held at null, puts 10 fC of each sign onto both
   CMFB nodes at mid 30, and reads each common mode against vcm where the
   next stage takes the output (mid 1 and start 9 for the charge amplifier,
   start 9 for the lead) in the fifth and sixth periods after each step. On
   the extracted core of revision e80ec85 (``signoff sim
   signoff/titanratesense.toml cm_channel --corner CORNER --samples 0``) it
   read 18.5 (tt), 13.8 (ss_cold), 14.2 (ss_hot), 23.0 (ff_cold) and
   26.4 mV (ff_hot) on the charge amplifier and 11.3, 7.3, 16.5, 11.4 and
   15.6 mV on the lead, against 5 mV. The ``cmfb`` bench gave 1.7 to 4.5 mV
   on the same design, because it has no electrodes, no rotor step and no
   phases but the refresh.

   Three causes were found. The electrodes went to vcm itself, so the
   rotor's charge pulled vcm down by 14 mV (tt) to 20 mV (ff_hot) at start
   19, one clock before the refresh stored it, and at ff_hot vcm rose by
   17 mV over CDS and feedback while the electrodes were driven, which
   stopped once they were held apart from vcm. The rotor step lifts the
   amplifier inputs by about 0.2 V, the tail then draws
   more current through its output conductance, and the sinks' gate must fall
   by 1.7 mV (DC, extracted OTA at tt), which cmfb, floating on Cc of 50 fF
   against about 150 fF of other capacitance (AC, extracted OTA at tt),
   reached only with the output 6 to 8 mV lower. Last, the SC CMFB leaves the output at vcm plus (cmfb - nbias),
   and the nbias unit ran at other drain voltages than the tail, the sinks
   and the fold sources, so cmfb - nbias spread from -0.8 (ff_hot) to
   +5.4 mV (ss_cold) at DC. The lead's nbias feed mirrored the charge
   amplifier's PMOS reference through a W 0.75 NMOS against W 1, and its
   spread reached -4.2 (ss_hot) to +8.8 mV (ff_cold).

   Attempts, on copies of the ``cm_channel`` run decks of revision e80ec85
   with the extracted netlists edited (a throwaway script outside the
   repository), then drawn. Worst charge-amplifier and lead figures in mV:

   .. list-table::
      :header-rows: 1
      :widths: 52 12 12 12 12 12

      * - Design
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - 1. Electrodes held on a divider of their own
        - 6.7 / 0.8
        - not run
        - not run
        - not run
        - not run
      * - 2. As 1, Cc and Cs three times larger
        - 1.9 / 2.9
        - 4.0 / 2.3
        - not run
        - not run
        - 4.7 / 3.0
      * - 3. As 1, Cc and Cs four times larger
        - 2.2 / 3.1
        - 4.3 / 2.6
        - not run
        - not run
        - 4.0 / 3.1
      * - 4. As 2, Cs across Cc between refreshes and off in the refresh
        - 2.3 / 3.4
        - 5.3 / 3.7
        - not run
        - not run
        - 4.2 / 2.7
      * - 5. As 2, cmfb also on the tail gates
        - 5.2 / 1.1
        - 3.7 / 0.6
        - not run
        - not run
        - 7.6 / 1.4
      * - 6. As 2, nbias diodes of both OTAs under an input-pair replica
          with its gate at vcm
        - 8.5 / 2.5
        - 10.2 / 6.6
        - not run
        - not run
        - 7.9 / 0.9
      * - 7. As 3, nbias diodes of both OTAs under an input-pair replica
          with its gate at vcm + 0.05 vdd, the charge amplifier's feed
          cascoded like the folds
        - 1.7 / 3.0
        - 3.0 / 2.7
        - 3.9 / 4.9
        - 3.4 / 8.6
        - 2.8 / 2.9
      * - 8. As 7, the lead fed from its own PMOS reference, cascoded, with
          a replica at vcm
        - 1.7 / 0.5
        - 3.0 / 1.4
        - 3.9 / 1.5
        - 3.5 / 2.3
        - 2.9 / 1.8
      * - 9. As 8, the sinks' cascode bias from an nbias unit fed its own
          current
        - 2.7 / 0.4
        - 2.9 / 1.4
        - 2.0 / 1.5
        - 2.7 / 2.4
        - 2.8 / 1.9
      * - 9, drawn, inputs down between Cs and Cc
        - 4.1 / 0.5
        - 4.0 / 1.3
        - 3.1 / 1.5
        - 4.7 / 2.4
        - 4.7 / 1.9
      * - 9, drawn, inputs on metal 5 over Cs
        - 3.4 / 0.4
        - 3.4 / 2.0
        - 2.5 / 2.2
        - 3.9 / 1.4
        - 3.8 / 0.9

   Attempt 5 raised the rotor shift, attempt 4 moved the static error the
   wrong way at ss_cold, and attempt 6 left the fold sources and their feed
   at different drain voltages, about 5 mV of cmfb at every corner. The first drawn design coupled each input to
   cmfb by 1.66 fF, which at the 0.2 V rotor rise cost about 1.5 mV, so the
   inputs now cross the capacitor row on metal 5 over Cs (0.08 fF). The fix
   is design 9, drawn: the electrodes hold at ``vcm_electrode``, a divider of
   10.6 kOhm units (8.5 uA) with 7 pF; Cc is 190 fF and Cs 590 fF; each
   nbias diode sits under an input-pair replica, at vcm + 0.05 vdd (half the
   rotor rise) for the charge amplifier and at vcm for the lead; both nbias
   feeds and the charge amplifier's ``ncas`` feed are cascoded at the fold
   density, and ``ncas_ca`` stands on an nbias unit, so the sinks sit at the
   diode's drain voltage. The rotor step still moves the charge amplifier's
   common mode by about 3.2 mV between its two samples, which is what is
   left of the 5 mV.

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

2.7 Co-simulation out of step at a 20 ns maximum step
   With the netlist in Verilator and a 20 ns maximum step, ngspice printed
   "XSPICE time is behind vtime" 30 to 70 times a ``front`` run. The analog
   step that crossed a clock edge was cut back to the edge after the logic had
   already run past it, so some phases moved a few nanoseconds early. The
   co-simulation's output delay is now 25 ns, longer than any step, so no
   output falls inside a step already taken and no step is cut back. Every
   phase now lags its clock edge by 25 ns, and the post-processing fails a
   run whose log holds any such message.

2.8 Device bypass changed the figures
   ngspice's device bypass cut the ``front`` run time by 16%, but moved the
   offset at tt from -0.004 to -1.85 mV and b0 from 1.994 to 2.295. It is not
   used.

2.9 Sequencer bench behind the sequencer ports
   ``seqcheck`` stopped before its first time step at every corner with "Too
   few parameters for subcircuit type sequencer", because its instance still
   had the port list from before the four bottom-plate sample phases. The
   eight ``smp_*_bot`` nets and their 5 fF loads are now in the bench, and it
   gives 8.00 feedback clocks and a 2133 ns period at tt.

2.10 MIM mismatch of the simulated models
   The Cf floor of 0.85 mV sigma in the architecture rests on the 2.8 % um
   of the kit's older library subcircuit for the MIM capacitor. The
   continuous models that every bench simulates draw sigma(C)/C = 0.47 % /
   sqrt(W L in um2) per capacitor (``sw_mm_cmim``, from the kit's CBCM
   data), so the mismatch runs carry a Cf term of only 0.15 mV and do not
   show that floor. The design is judged with the MIM mismatch that every
   bench simulates. The 2.8 % / sqrt(W L) of the library subcircuit, which
   the benches do not use, is kept as a sensitivity line in *titanratesense
   offset budget*, section 3.1. At that figure the offset sigma of the
   present design would be about 1.74 mV at ss_cold and 1.57 mV at ss_hot,
   as computed there from the budget's MIM terms.

2.11 Co-simulation step-backs inside the measured periods
   Both ``front`` runs with the stator hold switch PMOS moved by one sigma at
   ss_hot gave lead outputs that scatter by 0.3 mV from one null period to the
   next, where the other runs checked agree within about 0.03 mV. Only those
   two runs show step-backs of the co-simulation ("XSPICE time is behind
   vtime") inside the null periods, which the 1 ns Icarus grid accepts (2.5). These runs used the Icarus co-simulation, before 2.7.
   Not fixed: the offset budget lists every step-back with its time and leaves
   those two runs out.

2.12 Stability bench without an operating point on the extracted OTA
   With the extracted ``ota_fc`` the ``stability`` bench stopped at ss_cold
   with "singular matrix: check nodes dbp2 and ram1" after gmin and source
   stepping failed. Those nodes are bank plates of the replica loops that sit
   between two closed switches and see only capacitors. The schematic OTA
   had converged by chance. The bench now has ``rshunt`` of 1 TOhm, whose
   pole lies far below the 1 kHz start of its sweep, and runs in 19 s at
   ss_cold.

2.13 Stability replicas behind the product's switches
   The ``stability`` bench rebuilds both amplifier loops from their devices,
   and its replicas of the charge-amplifier reset switches and of the bank
   switches were still ``tgate`` (NMOS W 1.5, PMOS W 8, with dummies) after the
   product had moved them to ``tgate_sample`` (NMOS W 2, PMOS W 3, no
   dummies) in the second offset redesign (1.19). The off switches load the
   loops with their junctions, so the printed margins carried the larger
   switches. Every replica switch now names the cell that the product uses.

2.14 Stability operating point with the smaller replica switches
   With the replicas' switches as small as the product's, the operating point
   of ``stability`` failed at ss_cold, ff_cold and at ss, -40 C with low
   resistors and capacitors: gmin and source stepping failed and the
   transient fallback stopped with "timestep too small", after "singular
   matrix" at the drains of a bank switch of the reset-loop replica. A larger
   shunt (10 GOhm, then 1 GOhm) moved the failure from corner to corner. A
   ``.nodeset`` near the operating point at tt, with the common mode at 0.53
   vdd, now lets gmin stepping finish at all five corners and the six crossed
   ones, with the shunt back at 1 TOhm.

2.15 Planted bank fault that broke the layout
   The first patch for the bank-unit fault drew the four units of bank a
   10 um long in the unit procedure alone. The metal 4 stubs that reach each
   top plate are placed from the 11 um unit, so they ended beyond the
   shorter plates. Magic found 36 met4.2 spacing errors and LVS found the
   bank a plates open, so the fault was a layout fault and not the design
   slip it was meant to be. The patch now moves the top-plate pad with its
   unit, and the patched tree passes DRC and LVS (``signoff run
   signoff/chargeamp.toml --only drc,lvs``) with b1 of bank a at -0.915 in
   ``front`` at tt.

2.16 CI over its time target with the model bench
   The model bench runs ``front`` and ``loop`` again at each corner, which
   brings the sign-off run to 20 loop runs and 90 front runs. From the CPU
   times of the third whole CI run that came to about 21,600 CPU seconds,
   45 minutes of the 8 cores before any other check. In ``loop`` at tt a
   relative tolerance of 2e-3 took 222,555 Newton iterations against
   280,176, and in the sign-off run of revision ca16cab every loop density
   (five corners, ten mismatch runs) was the same count of 64 as before.
   Gear integration took 277,981 iterations and trtol 14 changed nothing.
   In ``front`` the same tolerance took 20% fewer iterations at tt, but in
   that sign-off run it moved b1 of single mismatch runs by up to 0.025 and
   their offset by up to 0.8 mV against the same seeds at 1e-3, so that
   b1 reached -1.0191 against -1.02 and the offset sigma at ss_cold fell
   from 1.512 to 1.49993 mV without any change of circuit. ``front`` stays
   at 1e-3, ``loop`` runs at 2e-3 and stops 0.5 us after its 96th decision
   instead of 4.5 us. The CPU time of a run also moved with the machine:
   ``front`` took 86 CPU s on average in that run with 20% fewer
   iterations, against 82 s in the third CI run. Listing the longest
   benches first in the configuration did not change the order in which
   signoff starts them, which follows the rows, so the five model runs
   start last.

2.17 Lead previous tap of bank a moves with the time steps
   Adding the threshold comparator to ``front`` moved b1 of bank a at tt from
   -1.0028 to -1.0046, though that comparator has its own supply, vcm and
   bias and no path back into the channel. A run with only pulse sources
   driving resistors added, and no comparator, gave -1.0061. The lead output
   after the dump of period 7 (bank a, the echo of the first step) settles
   0.12 mV differently between time-step sequences, while every other period
   agrees within 4 uV. At a relative tolerance of 1e-3, b1 of bank a
   therefore carries about 0.003 of numerical spread, and single mismatch
   samples move by up to 0.06 mV in offset. Not fixed. Over 80 mismatch
   samples the whole CI run of revision 85ecfed held b1 from -1.016 to
   -0.993 against -1.02 to -0.98, so the spread uses part of a small margin.

2.18 Injection edge read as overshoot in ``cmfb``
   With Cc at 190 fF the 1 ns injection edge of ``cmfb`` coupled straight
   across Cc and pulled both outputs 28 mV below vcm (ss_cold, schematic)
   before the CM loop could act, and the bench read that as an excursion
   past the target: ``cm_ringing`` 6.4 to 27.7 mV at the five corners. The
   injection now ramps over 20 ns, which gave 1.7 mV at ss_cold on the
   schematic, and its capacitor is 77 fF, which keeps the step at 181 mV
   (tt, whole CI run of revision 545a11f).

2.19 Stability operating point with the new bias-tree nodes
   After the common-mode fix of 1.26, ``stability`` at ss_cold gave no phase
   margin in ``signoff run``: dynamic gmin, true gmin and source stepping
   failed, and at the operating point of the transient fallback the charge
   amplifier's loop gain never crossed 0 dB. The same deck converged when ngspice ran
   it without the kit's initialisation (``ngbehavior=hsa``), which signoff
   loads. The ``.nodeset`` had no start for the seven nodes that the bias
   tree had gained (the replica and feed nodes and ``vcm_electrode``). With
   starts for them, true gmin stepping finishes at ss_cold, and the other
   four corners converge from the starts with no stepping (whole CI run of
   revision d62f78d).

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

3.6 Reset release early in Verilator
   In Verilator the synthesised netlist left reset one clock early (two in
   the co-simulation), because Verilator misreads the sequential UDPs of the
   kit's Verilog models and a reset release passed through both
   synchroniser flops at once. Icarus on the same netlist gave the right
   timing. The co-simulation now loads the netlist with each kit cell
   replaced by its Liberty function (``scripts/cosim_phase_seq.tcl``), which
   starts the first period at 2.033 us in both simulators, and ``make test``
   runs the sequencer testbench on that model too.

4. Layout
=========

Each failure below was met while drawing ``ota_fc`` (``layout/ota_fc.tcl``)
or the charge-amplifier core (``layout/chargeamp.tcl``) and checked with
``signoff run signoff/chargeamp.toml --only drc,lvs,pex``. Capacitances are
wiring capacitances of the extracted netlist (``signoff extract``). Figures
of the channel come from the ``front`` bench of ``signoff sim`` in the models
configuration at tt, with the extracted ``chargeamp`` in place of its
schematic.

4.1 Fold sources too wide for the latch-up rule
   M4 and M5 were first one row of eight fingers of W 55. DRC failed LU.3
   (P-diffusion more than 15 um from an n-tap) in the middle of the row,
   17.7 um from the sides of its ring. They are now two rows of four
   fingers, mirrored, sharing one ring side on the axis.

4.2 Pair dummies kept by LVS
   LVS found one ``nfet_01v8_lvt`` more in the layout than in the
   schematic. The dummies at the ends of the pair share their outer columns
   with the tail, so not all their terminals are shorted together and they
   are not dropped. The two dummies (W 6 L 0.75) are now in the schematic.

4.3 Input nets unequal
   With the fold collectors above the pair and the tail collector below it,
   inp coupled 0.22 fF more to foldm than inm to foldp, and 0.16 fF less to
   the tail. The collectors now have images on the other side of the row,
   so that a turn of 180 degrees maps inp to inm, and those couplings agree
   to 2 aF. inp then still had 0.22 fF more to vss (2.71 against
   2.49 fF), because the end fingers of M1 face the dummy gates, which were
   on vss. The dummy gates are now on the tail, which follows the input
   common mode. The two nets now have 2.349 and 2.346 fF to vss, and the
   0.22 fF excess of inp is to the tail.

4.4 Tail current raised by the finger split
   On the extracted OTA at tt the tail carried 62.5 uA against 50.3 uA in
   the schematic, and each output branch 25.5 uA against 31.1 uA (operating
   point of the ``ota`` bench from ``signoff sim`` at tt, extracted and
   ``--schematic``). The tail was two fingers of W 10, while the nbias diode
   of the bias tree is one W 1 unit, so the narrow-width difference of 1.2
   returned. The tail is now twenty fingers of W 1 L 1, the diode's own
   unit, and carries 50.4 uA at tt and 48.9 uA at ss_hot against 50.3 and
   48.8 uA in the schematic. The fold sources stay four fingers of W 55 for
   their 22 units of W 10, because they carry 0.8% (tt) and 1.4% (ss_hot)
   more than in the schematic. The sinks are single W 12 fingers, but the
   CMFB sets their gate.

4.5 Input routes shielding themselves
   In the first extracted core cap had 0.18 fF more to vss than cam. Both
   inputs leave the pair at the end of their bus and run to y = 0, cap down
   from above the row and cam up from below it, and then turned down 1.9 um
   further out. The down leg of cam therefore ran beside its own first leg,
   which screened part of the fringe field of both from the substrate. The
   routes now run out to 20 um before they turn down, and their parts to vss
   agree within 0.04 fF.

4.6 Offset from the switch-region tracks
   The channel showed an offset of 22.7 mV and a bank half-difference of
   9.8 mV. The summing nodes ran as tracks across the whole width, next to
   the outputs and the first clock track (15.1 fF from sumn to ca_rst_b).
   The units of the before banks now sit on the side of the summing node
   they dump into, so each summing node stays on its own half between two
   vss shields, and the outputs, which cross instead, lie either side of
   vcm. That left 6.4 mV and 3.3 mV. The control tracks still ran to the
   left edge only, so the plates on the left crossed more of them (0.52 fF
   from aba_p2 to dump_b, none on its mirror image). Every track that
   crosses the axis now runs to both edges, the dump lines run down both
   edges, and with the top contacts of 4.7 the offset is 0.08 mV and the
   bank half-difference 0.007 mV.

4.7 Metal over the MIM layer counted as plate coupling
   The channel gave b0 = 2.093 and b1 = -1.050 (limits 1.96 to 2.04 and
   -0.98 to -1.02). Magic counts metal 4 over the MIM layer as overlap with
   the bottom plate (84 aF/um2), 11.4 fF on a 250 fF unit whose top plate
   is fully contacted, in parallel with the device model, which already
   holds the whole capacitance. The lead's CL is still a schematic device,
   so every drawn unit read 4.5% large against it. The top plates are now
   contacted along a central strip about 0.5 um wide (the generator's
   ccov), and reached by metal 4 stubs from the strip ends to vias in the
   row gaps, so that no metal 5 runs over an active unit. The coupling
   left is 2.4 fF a unit, and b0 = 2.020, b1 = -1.012.

4.8 Ring strips against the rails of a short switch
   With the switches at N W 2 and P W 3, DRC failed met1.2 at the ring
   corners of ``tgate_sample``, 272 times in the core (KLayout deck). The
   side strips of the guard rings covered 90% of their side, which on these
   short rings left their ends 0.07 um (NMOS) and 0.12 um (PMOS) from the
   slice rails along the ring ends. The slice devices now have side strips
   of 70%.

4.9 Taps off centre with the core drawn and the lead not
   With the extracted core in the channel, ``front`` gave b0 = 2.016 to
   2.023 and b1 down to -1.014 at the five corners, 0.006 from the limit at
   ss_hot, because the drawn tap and bank units carry about 2.4 fF of
   top-contact capacitance each (4.7) while the lead's schematic CL carries
   none. The lead's CL now carries the same 2.4 fF as an estimated wire load
   until the lead is drawn, and the sign-off run gives b0 = 1.999 to 2.002 and
   b1 = -1.001 to -1.004.

4.10 Small guard rings and the core's vss landing
   The refresh-delay inverters of the OTA are single fingers in guard rings
   of about 1.6 x 2 um. With via strips over 90% of each side, as on the
   larger rings, the strips met at the corners (mcon spacing and metal 1
   spacing in Magic and KLayout). Their strips now cover 60%. The drawn core
   reaches the OTA's vss on metal 1 at y = -8 um from its outer edge, where
   the old W 12 sinks had their ring. With the sinks moved down as six W 2
   fingers, the OTA's vss joined the core's only through the substrate, which
   the LVS check of the core reported. A metal 1 strap from the sink ring up
   to y = -7.8 um at the old x restores the landing.

4.11 Kit inverters flattened into the OTA
   The refresh-delay inverters were first placed as sky130_fd_sc_hd cells
   (a tap cell and two ``inv_1``) and flattened with the OTA. The flat cell
   lost the standard-cell marker that Magic writes only for the cells' own
   boundaries, so the devices read back from GDS as ordinary transistors and
   Magic reported 36 diffusion contacts 0.05 um from a gate against 0.055 um
   (licon.11). The delay now uses single-finger devices from the kit's
   generators in guard rings (4.10).

4.12 CMFB riser on the tail's centre drain
   With the tail as ten W 2 fingers, its centre column at x = 0 became a
   drain with a via stack, and the metal 2 riser of cmfb ran over it at the
   same x. LVS found cmfb joined to the tail net. The riser now runs at
   x = 0.645, over a gate, and the cmfb port label moved with it.

5. Model
========

5.1 Noise margin from two records
   The first measure of the stretch row took the electronic noise as the
   in-band power that a record with comparator noise adds to one without,
   and gave 75.7 dB at tt. The quiet loop is a limit cycle with no power
   near 16.2 kHz (6e-16 against 2.3e-8 in the band), so the difference also
   held the quantization noise that the comparator noise spreads into the
   band. The figure now comes from the noisy record alone, with the
   comparator linearised, and is -11.4 dB at tt.

5.2 Model record read in quadratic time
   Reading a record of 2^16 decisions took 6 minutes, because each field was
   added to its column by copying the whole column. The columns are now
   appended in place, and the read takes about 1 s.

.. ------------------------------------------------------------------------------
.. design_review.rst  failing cases found in the plan, and their cover
.. ------------------------------------------------------------------------------

=======================================
titanratesense design review findings
=======================================

1. Findings
===========

The plan was reviewed before design work by reviewers who worked concrete cases
through it by hand and with short discrete-time loop models. A second reading of
the plan against the specification added findings 12 to 14. The following table
gives each failing case, its severity, the fix and the bench, row or run that
covers it. The last column says what that run has shown, from the sign-off
run of the present circuits at the five corners (the one *titanratesense*,
section Results, describes), with the charge-amplifier core and both OTAs
extracted. Rows that miss stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 16 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Shown so far
   * - 1
     - A parity chopper at the comparator leaves a dead zone, because an offset
       that alternates sign each period pulls the density toward 0.5 for either
       sign (about -0.06 at 4 mV). A 10-seed mismatch set at 1.62 V then fails
       with a probability of 0.85 or more.
     - high
     - No chopper. A preamplifier of gain 10 or more with output offset storage
       is zeroed against the lead's reset output during hold. The element mass
       is 0.08 ug, so a millivolt of offset moves the density by 0.0087 at
       1.62 V.
     - ``density_mismatch``, ``offset``
     - ``offset`` met in all 80 mismatch runs at 1.62 V, from -4.14 to 3.25
       mV; ``density_mismatch`` met in all 10 runs, 0.703 to 0.750; the
       model's offset sweep at 1.62 V keeps the density in the window from
       -1.75 to +6.0 mV, 87.6 to 90.7% of parts at the measured sigmas
       (*titanratesense loop model*, section 4)
   * - 2
     - The rotor step lifts the charge-amplifier input common mode by about
       0.2 V, which costs 12% of front-end gain and, through Cf mismatch and
       finite CMRR, 1.1 to 1.4 mV sigma of offset.
     - high
     - Compensation capacitors driven opposite to the rotor were planned. They
       are dropped by finding 12, so the input range of the OTA is designed for
       the step instead and the gain loss is accepted.
     - ``offset`` (mismatch), ``front`` b0, ``ota_gain_high_common_mode``
     - ``settle`` shows a 195 to 241 mV input rise, and ``ota`` gives 63.9 dB
       or more with the input 0.3 V above vcm at every corner
   * - 3
     - With beta x GBW of 4.5 MHz the charge amplifier needs 244 to 340 ns to
       settle to 0.1% after a 0.5 V step, against 250 ns.
     - high
     - beta x GBW of 6.5 MHz or more at ss_hot with the real load, budget
       180 ns.
     - ``chargeamp_settling``
     - 125 to 178 ns at the five corners, worst at ss_hot
   * - 4
     - One OTA sizing in both stages puts the lead crossover 3 to 4.7 times
       higher than the charge amplifier's, for about 24 deg of phase margin.
     - high
     - Same cell and sizing, with the lead's own output load and bias current.
     - ``lead_phase_margin``, ``chargeamp_phase_margin``
     - 97.5 deg or more (charge amplifier) and 86.1 deg or more (lead) at the
       five corners, reset margins 58.6 and 49.6 deg or more
   * - 5
     - A CMFB refresh ratio of 0.5 leaves 12.5 mV of a 200 mV step when only
       four refreshes fall in five periods.
     - medium
     - At least 0.7 of the error corrected per refresh, without ringing, and the
       bench steps the common mode just after a refresh.
     - ``cm_settling``, ``cm_ringing``
     - 0.24 mV or less after five periods and no overshoot, both against an
       undisturbed twin; against vcm the settled common mode lies 18 to 40
       mV low (whole CI run of revision be06ed6, *titanratesense design
       failures*, 1.6)
   * - 6
     - With the mass clamped at null the coefficients are 0/0, the first period
       dumps a bank never loaded, and one bank is never checked.
     - medium
     - The sequencer's reset clears both banks, the first period is discarded,
       and the clamp steps through both banks (finding 14).
     - ``lead_current_tap``, ``lead_previous_tap``, lead-ratio fault
     - b0 1.999 to 2.002 and b1 -1.001 to -1.004 at the five corners
   * - 7
     - The 1.8 V half-scale force at every corner moves the ideal density to
       0.81 at 1.62 V and 0.71 at 1.98 V.
     - medium
     - The force is (C0/g0) VDD^2 / 16 at each corner's own supply.
     - ``density``
     - the ``loop`` bench applies the force at each corner's own supply
   * - 8
     - Four independent CA samples reach the lead output and the wiring adds
       0.4 to 0.57 mV, for 1.23 to 1.43 mV against the 1.2 mV stretch limit.
     - medium
     - Budget rebuilt on a 250 fF unit. The row stays stretch and is printed
       unmet if missed.
     - ``noise``
     - estimate 2.35 mV at tt, 1.8 V, 105 C (sign-off run, extracted core), printed unmet
   * - 9
     - Faults rerun their rows after the main run on shared cores, and a loop
       run costs 6 to 11 CPU minutes rather than 4.
     - medium
     - The lead-ratio fault aims at the short ``front`` row, the master clock
       stays inside the co-simulation, and the loop run's CPU time is recorded.
     - CI timing
     - one ``loop`` run at tt cost 22 CPU minutes and one ``front`` run 212
       CPU seconds in the first sign-off run, both over the plan's budgets;
       with the model bench the whole CI run of revision 85ecfed took 61.8
       minutes, and its faults (``lead_ratio``, ``bank_unit`` on
       ``lead_previous_tap``, ``bank_b_reset`` on the logic bench) 257 s
       after the main run (finding 18)
   * - 10
     - MIM mismatch gives 0.34 to 0.40% ratio sigma at 200 fF, and below about
       150 fF a unit the 2% coefficient rows fail at 3 sigma.
     - medium
     - Unit capacitor of 250 fF.
     - ``lead_current_tap_mismatch``, ``lead_previous_tap_mismatch``
     - met over 80 mismatch runs, b0 1.995 to 2.007 and b1 -1.007 to -0.999
       (finding 15)
   * - 11
     - At ss, -40 C and 1.62 V a standard-threshold transmission gate near vcm
       may not conduct.
     - medium
     - Low-threshold devices in every switch near vcm.
     - ``cmfb``, ``settle``, ``front`` at ss_cold
     - all three meet their rows at ss_cold
   * - 12
     - Compensation capacitors of about 60 fF driven by VDD step between the
       two CDS samples, so their mismatch (0.43 fF sigma) is passed as signal:
       8.7 mV sigma at 1.62 V, 26 mV at three sigma against the 20 mV limit.
     - high
     - The compensation capacitors are removed. The input common mode rises by
       about 0.2 V on the rotor step, and the OTA input range covers it.
     - ``offset``, ``density_mismatch``, ``ota_gain_high_common_mode``
     - the capacitors are gone, see finding 2
   * - 13
     - The ``-1`` tap dumps banks referenced to vcm into summing nodes that
       carry the lead OTA's offset, after the comparator has stored it. A 3 mV
       lead offset adds 6 mV at the comparator (0.052 in density at 1.62 V).
     - high
     - Input offset storage in the lead: capacitors between the summing nodes
       and the OTA inputs are charged in lead reset with the summing nodes at
       vcm, so the banks dump into nodes free of offset.
     - ``offset``, ``density_mismatch``
     - ``front`` offset within 0.12 mV without mismatch and within 4.2 mV in
       all 80 mismatch runs
   * - 14
     - A clamp sequence 0, 0, X, 0, X, 0 stores X in the same bank twice, so the
       other bank's coefficient is never measured.
     - medium
     - The clamp is 0, 0, X, 0, 0, X, 0 over seven periods, b1 is taken from
       periods 4 and 7, and the bench prints the worse bank.
     - ``lead_previous_tap_bank_a``, ``lead_previous_tap_bank_b``,
       ``front`` measurement tests
     - each bank within 0.5% of -1 at the five corners, and the measurement
       tests pass on records with unequal banks in both orders

2. Findings on the first build
==============================

The schematic channel of the first build was read from its netlists and from
the records of a sign-off run on a clean clone, period by period where the
bench printed a figure that looked wrong. A last reading against the budgets
and the next stages added findings 22 to 25. The following table gives each
failing case, the fix, the cover and what that cover has shown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 16 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Shown so far
   * - 15
     - The lead taps under mismatch were solved with each bank's null lead
       output taken off but the raw CDS output kept, so a non-zero null CDS
       output was counted twice: b0 read 2.34 in one ss_cold sample and -32.0
       in another, where the circuit gave 1.964 to 2.022.
     - high
     - The null CDS output of each bank is taken off the CDS output too, by
       the same procedure that names the banks for every figure, and the
       clamp step is 16 nm.
     - ``lead_current_tap_mismatch``, ``lead_previous_tap_mismatch``;
       measurement tests with a non-zero null output in each bank, both
       orders
     - both tap mismatch rows met in the sign-off run on the extracted core:
       b0 1.995 to 2.004 and b1 -1.005 to -0.999 over 40 runs at ss_cold, b0
       1.987 to 2.003 and b1 -1.016 to -0.993 over 40 runs at ss_hot
   * - 16
     - The residual offset at the comparator has a sigma of 3.1 mV at ss_cold
       and 3.2 mV at ss_hot against the density window's 2.4 to 3.4 mV, so
       ``density_mismatch`` misses in 2 of 10 samples.
     - high
     - Offset budget by source (*titanratesense offset budget*), then the largest
       terms redesigned, with no trim and no chopper.
     - ``offset_sigma`` (own row, 1.5 mV), ``density_mismatch``
     - sigma 2.73 mV at ss_hot before the redesigns and 2.04 mV after the
       second (schematic core), 1.86 mV at ss_cold and 1.95 mV at ss_hot
       after the second on the extracted core (sign-off run), 1.51 and 1.33
       mV after the third (extracted core, 40 runs at each corner); missed at
       ss_cold by 0.01 mV and listed in ``signoff/pending``
   * - 17
     - Each femtofarad of difference between the two charge-amplifier input
       nets gives about 2 mV at its output (1.44 to 1.51 mV measured), an
       offset that no mismatch run shows.
     - high
     - Input nets, Cf and their routes drawn mirror-symmetric, and the
       extracted core's offset without mismatch checked.
     - ``front`` on the extracted core at nominal, 0.2 mV at most
     - ``cap`` and ``cam`` differ by 0.22 fF in the extracted core, and
       ``front`` without mismatch gives -0.09 mV at tt and -0.07 mV at ss_hot
       on it
   * - 18
     - A clean-clone CI run took 117 minutes against the 120-minute limit.
       One ``loop`` run cost 22 to 43 CPU minutes and one ``front`` run 70 to
       300 CPU seconds, with most points at the phase edges and the 2 ns step
       cap.
     - medium
     - The sequencer netlist runs in Verilator with an XSPICE clock, so clock
       edges that change no phase cost no analog point, the maximum step is
       20 ns, the co-simulation's output delay of 25 ns keeps it in step, and
       the Newton tolerances of ``front`` and ``loop`` are 0.1 nA and 10 uV.
     - CPU times in *titanratesense datasheet*, section 9.4, CI's own
       time
     - ``front`` at tt 187 CPU s and ``loop`` at tt 767 CPU s on the
       extracted core in the sign-off run, beside other runs on 8 cores (263 s
       and 937 s before on an idle machine), with half the time points and a
       third of the iterations; both over the budgets of 30 s and 5 minutes,
       and the CI run took 60.3 minutes with the loop mismatch record
       running beside it for 36 of them, and 45.2 and 42.9 minutes alone;
       with the model bench's five extra ``front`` and ``loop`` runs the
       whole CI run took 61.8 minutes (revision 85ecfed), over the 45-minute
       target, with ``front`` at 109 CPU s at tt on a slower machine, and
       the loop at a relative tolerance of 2e-3 took a fifth fewer
       iterations with the same decisions (*titanratesense design
       failures*, 2.16)
   * - 19
     - The stator pull-ups leaked 17 nA each into the charge-amplifier inputs
       at 105 C, about 90 mV of common-mode drift over the sense window.
     - medium
     - Pull-ups of W 2, L 0.5, which leak 5 pA when off at ff_hot.
     - ``front`` and ``noise`` at the hot corners
     - the off pull-up leaks 5 pA at ff_hot against 118 nA before
       (operating point of the device alone)
   * - 20
     - ``spice/phase_drive.spice`` came from a script that was not kept.
     - low
     - Rewritten by hand around one ``phase_buffer`` subcircuit of two kit
       inverters, one instance a phase.
     - reading
     - the file holds 21 buffer instances and no generated text
   * - 21
     - The noise estimate is 2.79 mV against the 1.2 mV stretch limit, with
       CMFB-driven sinks 44% of the variance and the lead's reset noise.
     - medium (stretch)
     - Sinks of L 3 tried on the schematic (2.19 mV against 2.47 mV), not
       adopted; the lead's output load rose to 0.98 pF for its reset margin.
     - ``noise`` (stretch)
     - 2.35 mV at tt, 1.8 V, 105 C with the extracted core (estimate, sign-off run),
       printed unmet
   * - 22
     - With an offset sigma of 1.5 mV, one of ten fixed seeds misses the
       density window with a probability of 12 to 44%, and an offset that
       differs between banks costs another half to one count.
     - high
     - The offset budget is taken from the row's room, the bank
       half-difference is printed (``front.bank_half_mv``) and budgeted, and
       the drawn core's systematic offset is held to 0.2 mV.
     - ``density_mismatch``, ``offset_sigma``, ``make loop-mismatch``
     - met in all 10 runs at ss_hot, 0.703 to 0.750 (sign-off run,
       extracted core), two of them one count from the limit; in the 40-run
       record of ``make loop-mismatch`` 39 are met and one gives 44 of 64
       (0.6875), with the offset sigma at 1.3 to 1.5 mV
   * - 23
     - Each finger of a multiplied device is extracted as a device, so an
       extracted OTA holds over 110 MOSFETs instead of 27 and a loop run
       grows by about half.
     - medium
     - Multiplied devices drawn as a few wide fingers where no unit mirror
       needs them.
     - extracted device count, CPU times on the extracted OTA
     - 60 MOSFETs in the extracted OTA (the tail keeps twenty W 1 units to
       match its bias diode) and 128 in the extracted core; ``front`` at tt
       costs 117 CPU s on it against 76 s on the schematic core
   * - 24
     - The analog configuration of the drawn core lists cells that are not
       drawn, which fail, or leaves the decks without subcircuits.
     - medium
     - Only drawn cells and the subcells of their schematics are listed,
       and the bias tree's netlist comes in through ``[spice] include``.
     - ``signoff run signoff/chargeamp.toml``
     - SIGNOFF PASS, with ``ota_gain`` 63.8 dB and ``chargeamp_settling``
       192.2 ns at worst (ss_hot), extracted
   * - 25
     - A swapped centroid unit that keeps its own net is invisible to DRC,
       LVS and mismatch runs, and a wrong Cf moves no figure of the model.
     - medium
     - The layout fault is a unit wired to the wrong net or a missing via,
       which LVS catches. The model's circuit fault is left to the model.
     - the ``[[fault]]`` entries
     - ``tap_via`` (a missing via on the 2C tap) is caught by LVS;
       ``bank_unit`` (bank a's units 10 um long in layout and schematic,
       DRC and LVS clean) moves the model's B1_A from -1.003 to -0.915 at tt
       and is caught by ``lead_previous_tap`` (whole CI run of revision
       85ecfed)

3. Findings on the release candidate
====================================

The drawn core, the model, the logic and the flow were read from their
netlists and benches and from the records of a sign-off run on a clean clone.
The following table gives each failing case or decision, the fix, the cover
and what that cover has shown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 16 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Shown so far
   * - 26
     - The ``cmfb`` bench took its error against an undisturbed twin, so it
       read 0.20 to 0.24 mV while the settled output common mode lay 18 to
       40 mV below vcm.
     - high
     - Error and excursion taken against vcm, outside the refresh window.
       Sinks and tail drawn in the W 2 unit of the nbias diodes, top-plate
       refresh switches opened after the cmfb-side ones (two inverters a
       side), smaller hold-side switches (*titanratesense design failures*,
       1.22).
     - ``cm_settling``, ``cm_ringing``
     - Extracted core, whole CI run of revision 545a11f: error 0.17 to
       1.89 mV, excursion below vcm 0 to 1.89 mV (worst ff_cold), against
       27.5 to 39.9 mV before; this bench holds the amplifiers in reset
       (finding 32)
   * - 27
     - ``offset_mv`` left out the StrongARM's own threshold referred through
       the preamplifier.
     - medium
     - A second comparator in ``front`` stores a zero input and sees a
       staircase ramp; its threshold, referred through the preamplifier
       gain, is added to each bank's offset (``strongarm_mv``).
     - ``offset``, ``offset_sigma``, the model's offsets
     - ``strongarm_mv`` sigma 0.136 mV (ss_cold) and 0.158 mV (ss_hot) over
       40 samples each before the CMFB fix; ``offset_sigma`` then 1.536 and
       1.380 mV, and 1.032 and 1.132 mV with it (``signoff sim ... front
       --corner ss_cold,ss_hot --samples 40``, revision bae9dbf, before the
       route loads); 1.285 and 1.281 mV in the whole CI run of revision
       71b31d7, with referred threshold sigmas of 0.21 and 0.25 mV
   * - 28
     - The stator short closed on the edge on which feedback ended, so a
       pull-up, both stators and a pull-down conducted for a gate delay
       every period.
     - low
     - The electrode driver closes the short only when all four stator
       driver gates read off (a NOR, a weak four-input NAND and an
       inverter); ``seqcheck`` prints ``gap_fb_short_ns`` and the row
       ``short_after_feedback`` holds it at 0.1 ns or more.
     - ``seqcheck``
     - Gap 0.27 ns (ff_cold) to 0.80 ns (ss_hot), against -0.23 to -0.44 ns
       before, on the schematic driver
   * - 29
     - The phase nets carried no route capacitance to the lead, the
       comparator and the driver.
     - low
     - 0.2 fF/um on every phase and complement at the phase buffers: 46 fF
       to the core, 23 fF to the lead, comparator and driver, 69 fF on
       ``cmfb_rfsh``.
     - ``seqcheck``, ``loop``
     - Loop at tt 47 of 64 (0.734) against 46 (0.719); 15 % more time
       points in the loop
   * - 30
     - The MIM mismatch that the kit's continuous models draw, 0.47 % um
       from the kit's CBCM data (``sw_mm_cmim``), is a sixth of the 2.8 % um
       of the older library subcircuit on which the plan's Cf floor rested.
     - decision
     - The design is judged with the MIM mismatch that every bench
       simulates. The offset budget keeps the 2.8 % um figure as a
       sensitivity line.
     - ``offset_sigma``, the sensitivity line of *titanratesense offset
       budget*, section 3.1
     - ``offset_sigma`` 1.285 mV at ss_cold and 1.281 mV at ss_hot, met
       (whole CI run of revision 71b31d7, extracted core); for the design of
       revision 85ecfed (1.512 and 1.326 mV) the 2.8 % um line gives about
       1.74 and 1.57 mV, computed from the budget's MIM terms and not
       simulated
   * - 31
     - signoff starts the runs in the order of the rows, so the twenty
       longest runs (``loop`` and ``model``) started after the 85 ``front``
       runs and left a tail on fewer than 8 cores.
     - medium
     - The locked rows list the longest benches first.
     - CI's own time
     - The whole CI run of revision 71b31d7, with the new order, took 19.9
       minutes on a clean clone, against 57.5 minutes for revision 7c9ecb4
       with the ``model`` runs last; most of the gain is the faster machine
       (*titanratesense datasheet*, section 9.4)
   * - 32
     - ``cmfb`` held both amplifiers in reset, so the sampled common mode
       lay 7 to 26 mV off vcm unseen.
     - high
     - Own electrode hold level, larger CMFB capacitors, Vds-matched nbias
       units (*titanratesense design failures*, 1.26).
     - ``cm_settling_chargeamp``, ``cm_settling_lead``
     - Met, 3.91 mV worst

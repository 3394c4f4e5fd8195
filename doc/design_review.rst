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
covers it. The last column says what that run has shown so far, from single runs of
each bench at the five corners on the schematic. The mismatch figures come
from the sign-off run and stand in ``signoff/pending`` where they miss.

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
     - ``offset`` met in all 80 mismatch runs at 1.62 V, from -6.5 to 7.6 mV
       (schematic); ``density_mismatch`` spans 0.672 to 0.781 over 10 runs and
       misses in 2, listed in ``signoff/pending``
   * - 2
     - The rotor step lifts the charge-amplifier input common mode by about
       0.2 V, which costs 12% of front-end gain and, through Cf mismatch and
       finite CMRR, 1.1 to 1.4 mV sigma of offset.
     - high
     - Compensation capacitors driven opposite to the rotor were planned. They
       are dropped by finding 12, so the input range of the OTA is designed for
       the step instead and the gain loss is accepted.
     - ``offset`` (mismatch), ``front`` b0, ``ota_gain_high_common_mode``
     - ``settle`` shows a 196 to 236 mV input rise, and ``ota`` gives 63.6 dB
       or more with the input 0.3 V above vcm at every corner (schematic)
   * - 3
     - With beta x GBW of 4.5 MHz the charge amplifier needs 244 to 340 ns to
       settle to 0.1% after a 0.5 V step, against 250 ns.
     - high
     - beta x GBW of 6.5 MHz or more at ss_hot with the real load, budget
       180 ns.
     - ``chargeamp_settling``
     - 112 to 161 ns at the five corners, worst at ss_hot (schematic)
   * - 4
     - One OTA sizing in both stages puts the lead crossover 3 to 4.7 times
       higher than the charge amplifier's, for about 24 deg of phase margin.
     - high
     - Same cell and sizing, with the lead's own output load and bias current.
     - ``lead_phase_margin``, ``chargeamp_phase_margin``
     - 96.5 deg or more (charge amplifier) and 84.8 deg or more (lead) at the
       five corners, reset margins 59.9 and 46.2 deg or more (schematic)
   * - 5
     - A CMFB refresh ratio of 0.5 leaves 12.5 mV of a 200 mV step when only
       four refreshes fall in five periods.
     - medium
     - At least 0.7 of the error corrected per refresh, without ringing, and the
       bench steps the common mode just after a refresh.
     - ``cm_settling``, ``cm_ringing``
     - 0.21 mV or less after five periods, no overshoot (schematic)
   * - 6
     - With the mass clamped at null the coefficients are 0/0, the first period
       dumps a bank never loaded, and one bank is never checked.
     - medium
     - The sequencer's reset clears both banks, the first period is discarded,
       and the clamp steps through both banks (finding 14).
     - ``lead_current_tap``, ``lead_previous_tap``, lead-ratio fault
     - b0 1.993 to 1.996 and b1 -0.995 to -1.004 at the five corners
       (schematic)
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
     - estimate 2.79 mV at tt, 1.8 V, 105 C (schematic), printed unmet
   * - 9
     - Faults rerun their rows after the main run on shared cores, and a loop
       run costs 6 to 11 CPU minutes rather than 4.
     - medium
     - The lead-ratio fault aims at the short ``front`` row, the master clock
       stays inside the co-simulation, and the loop run's CPU time is recorded.
     - CI timing
     - one ``loop`` run at tt costs 18 CPU minutes and one ``front`` run
       about 70 CPU seconds, both over the plan's budgets
   * - 10
     - MIM mismatch gives 0.34 to 0.40% ratio sigma at 200 fF, and below about
       150 fF a unit the 2% coefficient rows fail at 3 sigma.
     - medium
     - Unit capacitor of 250 fF.
     - ``lead_current_tap_mismatch``, ``lead_previous_tap_mismatch``
     - misses under mismatch (b0 from -32 to 3.97 at ss_cold), listed in
       ``signoff/pending``; the bench does not yet read the taps alone there
   * - 11
     - At ss, -40 C and 1.62 V a standard-threshold transmission gate near vcm
       may not conduct.
     - medium
     - Low-threshold devices in every switch near vcm.
     - ``cmfb``, ``settle``, ``front`` at ss_cold
     - all three meet their rows at ss_cold (schematic)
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
     - ``front`` offset below 0.02 mV without mismatch and within 7.6 mV in
       all 80 mismatch runs (schematic)
   * - 14
     - A clamp sequence 0, 0, X, 0, X, 0 stores X in the same bank twice, so the
       other bank's coefficient is never measured.
     - medium
     - The clamp is 0, 0, X, 0, 0, X, 0 over seven periods, b1 is taken from
       periods 4 and 7, and the bench prints the worse bank.
     - ``lead_previous_tap_bank_a``, ``lead_previous_tap_bank_b``,
       ``front`` measurement tests
     - each bank within 0.6% of -1 at the five corners (schematic), and the
       measurement tests pass on records with unequal banks in both orders

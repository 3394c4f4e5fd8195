.. ------------------------------------------------------------------------------
.. offset_budget.rst  residual offset at the comparator by source
.. ------------------------------------------------------------------------------

==================================
titanratesense offset budget
==================================

1. Method
=========

The residual offset is the differential level at the comparator input with
the mass clamped at null, after CDS and the preamplifier's output offset
storage, as the ``front`` bench prints it (``offset_mv`` for the worse bank,
``offset_bank_a_mv`` and ``offset_bank_b_mv`` for each). At 1.62 V the
density window leaves only 2.4 to 3.4 mV on its low side, so the spread of
this offset sets the yield of ``density_mismatch``.

Each term of the budget is one matched pair. One side of the pair is moved by
one sigma of the pair's difference, with no other mismatch, and ``front`` runs
at ss_cold and ss_hot. A MOSFET is moved by a gate source of sqrt(2) times
sigma(Vth) of its own size, from the mismatch parameters of the kit's models.
A MIM capacitor is widened by sqrt(2) times sigma(C)/C of its size. The change
of each bank's offset against the unmoved run is the term. The edits are made
on copies of the netlists, never in the product, by ``scripts/offset_budget.tcl``
(``make offset-budget``), which also writes ``budget.csv`` and the totals.

The figures in section 2 come from ``make offset-budget`` on the revision
before the switch redesign of section 3 (schematic core and OTA, 4 nm clamp
step, stator pull-ups of L 0.15), one run at each corner for each case.
Nothing here is extracted. Thirteen cases were not run (the dummies of the
lead reset switches and of the sense switches, the lead OTA's fold, cascode
and sink, the hold switches, and two linearity checks of the input pair).

2. Terms
========

The following table gives the terms over 0.1 mV at either corner, largest
first, as the change of the offset at the comparator input (mean of the two
banks) and of half the difference between the banks. Bank switch terms are
given for one side of one bank, and the other seven switches of the same
kind carry the same size with their own sign.

.. list-table::
   :header-rows: 1
   :widths: 30 20 12 12 12 12

   * - Source
     - Moved by
     - ss_cold (mV)
     - half, ss_cold
     - ss_hot (mV)
     - half, ss_hot
   * - Sense switch, PMOS (8 x 5 um)
     - 4.12 mV
     - 1.880
     - -0.012
     - 0.351
     - 0.000
   * - Charge-amplifier input pair
     - 1.82 mV
     - 1.057
     - -0.008
     - 0.258
     - -0.004
   * - Lead offset-storage switch, NMOS
     - 9.96 mV
     - -0.465
     - 0.001
     - -0.996
     - 0.001
   * - Stator pull-up, PMOS (W 5, L 0.15)
     - 5.52 mV
     - 0.000
     - 0.000
     - -0.928
     - -0.002
   * - Cf
     - 0.644 %
     - -0.911
     - 0.001
     - -0.877
     - 0.000
   * - Charge-amplifier reset switch, PMOS dummy
     - 13.02 mV
     - 0.698
     - 0.002
     - 0.540
     - -0.003
   * - Lead offset-storage switch, PMOS
     - 9.20 mV
     - -0.445
     - -0.003
     - -0.680
     - 0.001
   * - Lead summing-node reset switch, NMOS
     - 9.96 mV
     - -0.138
     - 0.001
     - -0.391
     - 0.001
   * - Bank dump switch, summing-node side, PMOS
     - 9.20 mV
     - 0.245
     - 0.245
     - 0.331
     - 0.334
   * - Charge-amplifier reset switch, PMOS
     - 9.20 mV
     - -0.080
     - -0.004
     - -0.282
     - 0.011
   * - Bank sample switch, vcm side, NMOS
     - 9.96 mV
     - 0.075
     - 0.067
     - 0.206
     - 0.124
   * - Lead summing-node reset switch, PMOS
     - 9.20 mV
     - -0.154
     - -0.001
     - -0.164
     - 0.001
   * - Charge-amplifier reset switch, NMOS
     - 9.96 mV
     - -0.043
     - -0.019
     - -0.159
     - 0.003
   * - Sense switch, NMOS
     - 9.96 mV
     - -0.126
     - 0.001
     - -0.063
     - 0.001
   * - Lead input pair
     - 1.82 mV
     - -0.026
     - 0.000
     - -0.107
     - 0.001

The preamplifier and StrongARM terms (input pairs, storage capacitors and
switches) are all below 0.03 mV, because the output offset storage removes
them. The 2C tap, Cos and CL are below 0.07 mV.

One femtofarad more on the ``cap`` input net moves the offset by -1.51 mV at
ss_cold and -1.44 mV at ss_hot. This is a layout term with no random sigma
and is kept out of the sums. The drawn core holds the two input nets within
0.22 fF of each other.

The root-sum-square of all run terms is 2.60 mV at ss_cold and 2.12 mV at
ss_hot for the mean of the banks, and 0.53 and 0.75 mV for the half
difference, against sigmas of 3.1 and 3.2 mV read from the sign-off records
of that revision (40 mismatch runs at each corner). The sums leave out the terms not run and the
interaction between terms.

3. Redesign
===========

The budget puts most of the offset in charge left by switches on
high-impedance nodes, and in devices whose channel follows the 0.2 V
common-mode step at the charge-amplifier inputs. Each redesign below was
measured as the sigma of ``offset_mv`` over 40 fixed-seed mismatch runs of
``front`` (``signoff sim signoff/titanratesense.toml front --samples 40``,
extracted OTA, schematic core, 16 nm clamp step), against the
``offset_sigma`` row of 1.5 mV.

The following table gives the measured sigmas.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 16

   * - Design
     - ss_cold (mV)
     - ss_hot (mV)
     - Bank half-difference, ss_hot (mV)
   * - Before (stator pull-ups of L 0.5 already in)
     - not run
     - 2.73
     - 0.69
   * - Bank switches NMOS W 2 and PMOS W 3 (from 4 and 8), lead and reset
       switch NMOS W 1.5 (from 4)
     - not run
     - 2.21
     - 0.44
   * - As above, sense PMOS 2 x 5 um (from 8 x 5 um), charge-amplifier
       reset switches without dummies
     - 2.10
     - 2.04
     - 0.47

The second redesign is the drawn design. Its figures on the extracted core
come from the sign-off run and are given in the README. The row is not met.
What remains acts mostly through the common-mode step: the input pair at
ss_cold, Cf under the step (about 0.9 mV, a floor of the architecture), and
the smaller sense switch. Removing the step needs a change of architecture,
which the plan's review would see first.

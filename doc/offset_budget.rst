.. ------------------------------------------------------------------------------
.. offset_budget.rst  comparator offset by matched pair, from the front bench
.. ------------------------------------------------------------------------------

==============================
titanratesense offset budget
==============================

1. Method
=========

The residual offset of the channel is the differential offset at the
comparator input with the mass clamped at null, after CDS and the
preamplifier's output offset storage. The ``front`` bench reads it as the
StrongARM input divided by the preamplifier gain, separately for the null
periods that dump bank a and bank b (``offset_bank_a_mv``,
``offset_bank_b_mv``), and reports the worse bank as ``offset_mv``. It also
gives the charge amplifier's CDS output in the same null periods
(``ca_null_mv``), so that each term can be placed before or after the
charge amplifier.

Each matched pair is budgeted by moving one side of it by one sigma of the
pair, which is sqrt(2) times the sigma of one device, and running ``front``
without mismatch at ss_cold and ss_hot (1.62 V, -40 C and 105 C). A MOSFET
gets a DC source in series with its gate, which raises the gate by the pair's
threshold sigma. A MIM capacitor is made wider, so that its area in the
simulated model grows by the pair's sigma. Where a side holds two units (the
``2C`` tap), both units of one side are moved by one unit sigma. The change
against an unperturbed run of the same netlist copies gives three figures per
pair and corner: the change of the mean of the two banks' offsets, the change
of their half difference ((a - b) / 2), and the change of the charge
amplifier's null output. A positive gate source lowers the threshold of an
NMOS and raises that of a PMOS. The side moved is always the ``p`` instance
of a pair (``XCfp``, ``Xrstp``, ``Xsabp2`` and so on), the ``inp`` device of an
input pair, the ``sa_p`` side of the comparator and the ``stator_p`` side of
the electrode driver. The null periods of one run scatter by about 0.03 mV,
which is the resolution of every figure.

The sigmas of one device are given in the following table. The MOSFET figures
are those of the continuous models, which every bench simulates. Devices drawn
with a multiplier share one draw, and the kit divides the sigma by the square
root of the multiplier as well.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Device
     - Sigma of one device
     - Note
   * - ``nfet_01v8``
     - 3.356 mV um / sqrt(W L m)
     - same in the binned library
   * - ``nfet_01v8_lvt``
     - 5.456 mV um / sqrt(W L m)
     - same in the binned library
   * - ``pfet_01v8``
     - 5.856 mV um / sqrt(W L m)
     - binned library 7.356 below L 0.5 um
   * - ``pfet_01v8_lvt``
     - 10.89 mV um / sqrt(W L m)
     - binned library 9.789 at L 0.35 um, 13.89 at L 4 um
   * - ``cap_mim_m3_1``
     - 2.8 % um / sqrt(W L)
     - library model of the kit's ngspice folder; the continuous model
       draws 0.47 % um / sqrt((W + 0.245) (L + 0.245)), six times less

The runs moved each MIM capacitor by the 2.8 % um of the library model, as
the architecture's budget does, and the MIM rows of section 2 give those
figures. The design is judged with the 0.47 % um that the continuous model
draws in every bench (*titanratesense design failures*, 2.10). Section 3
gives the totals both ways, and section 3.1 keeps the 2.8 % figure as a
sensitivity line.

2. Sensitivities
================

Every figure in this section is the change that one pair sigma makes, in mV
at the comparator input, from the schematic (``make offset-budget``, section
6). The mean is that of the two banks' offsets, and the half difference is
(a - b) / 2. "CA null" is the change of the charge amplifier's own CDS output,
so a term with the same figure there arises before the lead.

2.1 Charge amplifier and electrode driver
-----------------------------------------

The terms that arise at the charge-amplifier inputs are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 22 22 9 9 9 9 10 10

   * - Source
     - Device, pair sigma
     - Mean, ss_cold
     - Mean, ss_hot
     - Half diff., ss_cold
     - Half diff., ss_hot
     - CA null, ss_cold
     - CA null, ss_hot
   * - Cf
     - ``XCfp``, 0.644 %
     - -0.91
     - -0.88
     - 0.00
     - 0.00
     - -0.91
     - -0.88
   * - CA input pair
     - ``Xota.XM1``, 1.82 mV
     - 1.06
     - 0.26
     - -0.01
     - 0.00
     - 1.05
     - 0.26
   * - CA reset, NMOS
     - ``Xrstp.XM1``, 9.96 mV
     - -0.04
     - -0.16
     - -0.02
     - 0.00
     - -0.07
     - -0.19
   * - CA reset, PMOS
     - ``Xrstp.XM2``, 9.20 mV
     - -0.08
     - -0.28
     - 0.00
     - 0.01
     - -0.14
     - -0.35
   * - CA reset, NMOS dummy
     - ``Xrstp.XM3``, 14.09 mV
     - -0.06
     - 0.03
     - 0.00
     - 0.00
     - -0.03
     - 0.04
   * - CA reset, PMOS dummy
     - ``Xrstp.XM4``, 13.02 mV
     - 0.70
     - 0.54
     - 0.00
     - 0.00
     - 0.79
     - 0.63
   * - sense switch, NMOS
     - ``Xdriver.XM23``, 9.96 mV
     - -0.13
     - -0.06
     - 0.00
     - 0.00
     - -0.13
     - -0.06
   * - sense switch, PMOS
     - ``Xdriver.XM24``, 4.12 mV
     - 1.88
     - 0.35
     - -0.01
     - 0.00
     - 1.87
     - 0.35
   * - sense switch, NMOS dummy
     - ``Xdriver.XM25``, 14.09 mV
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - sense switch, PMOS dummy
     - ``Xdriver.XM26``, 5.82 mV
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - stator hold switch, NMOS
     - ``Xdriver.XM33``, 14.09 mV
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - stator hold switch, PMOS
     - ``Xdriver.XM34``, 13.02 mV
     - 0.00
     - void
     - 0.00
     - void
     - 0.00
     - void
   * - stator pull-up
     - ``Xdriver.XM17``, 5.52 mV
     - 0.00
     - -0.93
     - 0.00
     - 0.00
     - 0.00
     - -1.08
   * - stator pull-down
     - ``Xdriver.XM18``, 7.08 mV
     - 0.00
     - -0.02
     - 0.00
     - 0.00
     - 0.00
     - -0.02

2.2 Lead and comparator
-----------------------

The terms that arise in the lead, in the ``2C`` tap and in the comparator are
given in the following table. The preamplifier's output offset storage holds
every comparator term below 0.03 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 22 9 9 9 9 10 10

   * - Source
     - Device, pair sigma
     - Mean, ss_cold
     - Mean, ss_hot
     - Half diff., ss_cold
     - Half diff., ss_hot
     - CA null, ss_cold
     - CA null, ss_hot
   * - 2C tap, both units of a side
     - ``XC2pa``, 0.255 %; ``XC2pb``, 0.255 %
     - -0.06
     - -0.05
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - lead input pair
     - ``Xota.XM1``, 1.82 mV
     - -0.03
     - -0.11
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - lead OTA fold source
     - ``Xota.XM4``, 0.52 mV
     - -0.01
     - -0.04
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - lead OTA NMOS cascode
     - ``Xota.XM8``, 1.68 mV
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - lead OTA sink
     - ``Xota.XM10``, 1.37 mV
     - -0.03
     - -0.07
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - lead Cos
     - ``XCosp``, 0.208 %
     - 0.01
     - 0.03
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - lead CL
     - ``XCLp``, 0.360 %
     - -0.03
     - -0.01
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - lead summing-node reset, NMOS
     - ``Xrsp.XM1``, 9.96 mV
     - -0.14
     - -0.39
     - 0.00
     - 0.00
     - 0.00
     - 0.01
   * - lead summing-node reset, PMOS
     - ``Xrsp.XM2``, 9.20 mV
     - -0.15
     - -0.16
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - lead summing-node reset, NMOS dummy
     - ``Xrsp.XM3``, 14.09 mV
     - 0.06
     - 0.07
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - lead summing-node reset, PMOS dummy
     - ``Xrsp.XM4``, 13.02 mV
     - 0.33
     - 0.47
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - lead OTA input reset, NMOS
     - ``Xrip.XM1``, 9.96 mV
     - -0.47
     - -1.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - lead OTA input reset, PMOS
     - ``Xrip.XM2``, 9.20 mV
     - -0.45
     - -0.68
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - lead OTA input reset, NMOS dummy
     - ``Xrip.XM3``, 14.09 mV
     - 0.18
     - 0.21
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - lead OTA input reset, PMOS dummy
     - ``Xrip.XM4``, 13.02 mV
     - 0.83
     - 1.31
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - preamplifier input pair
     - ``Xcmp.XM1``, 1.50 mV
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - preamplifier storage capacitor
     - ``Xcmp.XC1``, 0.330 %
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - storage switch, NMOS
     - ``Xcmp.XM4``, 30.74 mV
     - -0.01
     - -0.01
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - storage switch, PMOS
     - ``Xcmp.XM5``, 40.17 mV
     - 0.02
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - StrongARM input pair
     - ``Xcmp.XM9``, 2.37 mV
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00

2.3 Ping-pong banks
-------------------

A bank switch moves mostly the offset of its own bank, so its mean and half
difference are close in size. At ss_hot the vcm-side sampling switches move
the other bank as well. The following table gives bank a, where
plate 1 is the output side and plate 2 the vcm side while sampling, and the
vcm side and the summing-node side while dumping. The switches of bank b give
the same figures within 0.01 mV, with the half difference reversed in sign.

.. list-table::
   :header-rows: 1
   :widths: 26 26 12 12 12 12

   * - Source
     - Device, pair sigma
     - Mean, ss_cold
     - Mean, ss_hot
     - Half diff., ss_cold
     - Half diff., ss_hot
   * - sample before, plate 1, NMOS
     - ``Xsabp1.XM1``, 9.96 mV
     - -0.01
     - -0.03
     - -0.01
     - -0.02
   * - sample before, plate 1, PMOS
     - ``Xsabp1.XM2``, 9.20 mV
     - 0.01
     - 0.01
     - 0.01
     - 0.01
   * - sample before, plate 2, NMOS
     - ``Xsabp2.XM1``, 9.96 mV
     - 0.07
     - 0.21
     - 0.07
     - 0.12
   * - sample before, plate 2, PMOS
     - ``Xsabp2.XM2``, 9.20 mV
     - 0.08
     - 0.10
     - 0.06
     - 0.06
   * - sample after, plate 1, NMOS
     - ``Xsaap1.XM1``, 9.96 mV
     - 0.01
     - 0.04
     - 0.01
     - 0.02
   * - sample after, plate 1, PMOS
     - ``Xsaap1.XM2``, 9.20 mV
     - -0.01
     - -0.02
     - -0.01
     - 0.00
   * - sample after, plate 2, NMOS
     - ``Xsaap2.XM1``, 9.96 mV
     - -0.07
     - -0.14
     - -0.07
     - -0.15
   * - sample after, plate 2, PMOS
     - ``Xsaap2.XM2``, 9.20 mV
     - -0.06
     - -0.08
     - -0.06
     - -0.08
   * - dump before, plate 1, NMOS
     - ``Xdabp1.XM1``, 9.96 mV
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - dump before, plate 1, PMOS
     - ``Xdabp1.XM2``, 9.20 mV
     - -0.01
     - 0.00
     - -0.01
     - 0.00
   * - dump before, plate 2, NMOS
     - ``Xdabp2.XM1``, 9.96 mV
     - -0.04
     - -0.05
     - -0.04
     - -0.05
   * - dump before, plate 2, PMOS
     - ``Xdabp2.XM2``, 9.20 mV
     - -0.25
     - -0.33
     - -0.25
     - -0.33
   * - dump after, plate 1, NMOS
     - ``Xdaap1.XM1``, 9.96 mV
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - dump after, plate 1, PMOS
     - ``Xdaap1.XM2``, 9.20 mV
     - 0.01
     - 0.00
     - 0.01
     - 0.00
   * - dump after, plate 2, NMOS
     - ``Xdaap2.XM1``, 9.96 mV
     - 0.04
     - 0.05
     - 0.04
     - 0.05
   * - dump after, plate 2, PMOS
     - ``Xdaap2.XM2``, 9.20 mV
     - 0.25
     - 0.33
     - 0.25
     - 0.33

2.4 Layout term and linearity
-----------------------------

A capacitance added on one charge-amplifier input has no kit sigma and is
left out of the totals. It stands for an unequal route of the drawn core. The
charge-amplifier input pair moved by minus one and by two sigmas checks that
a large transistor term is linear, and the hold switch PMOS moved the other
way checks its void ss_hot run (section 6). These runs are given in the
following table and are left out of the totals.

.. list-table::
   :header-rows: 1
   :widths: 22 22 9 9 9 9 10 10

   * - Source
     - Device, pair sigma
     - Mean, ss_cold
     - Mean, ss_hot
     - Half diff., ss_cold
     - Half diff., ss_hot
     - CA null, ss_cold
     - CA null, ss_hot
   * - CA input net, 1 fF
     - 1.0 fF on ``cap``
     - -1.51
     - -1.44
     - 0.00
     - 0.00
     - -1.51
     - -1.44
   * - CA input pair, +1
     - ``Xota.XM1``, 1.82 mV
     - 1.06
     - 0.26
     - -0.01
     - 0.00
     - 1.05
     - 0.26
   * - CA input pair, -1
     - ``Xota.XM1``, -1.82 mV
     - -1.05
     - -0.25
     - 0.01
     - 0.00
     - -1.05
     - -0.26
   * - CA input pair, +2
     - ``Xota.XM1``, 3.64 mV
     - 2.11
     - 0.51
     - -0.02
     - 0.01
     - 2.10
     - 0.52
   * - stator hold switch, PMOS, -1
     - ``Xdriver.XM34``, -13.02 mV
     - 0.00
     - void
     - 0.00
     - void
     - 0.00
     - void

3. Totals
=========

The root sums of squares over all pairs of sections 2.1 to 2.3 are given in
the following table, with the MIM terms at 2.8 % um as the runs applied them
and scaled to the 0.47 % um that the mismatch runs draw, on which the design
is judged. The measured sigmas are those of 40 fixed-seed mismatch runs at
1.62 V (design review of the architecture, finding 16). A sigma from 40
samples is uncertain by about 11 %.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (sigma, mV)
     - ss_cold, MIM 2.8 %
     - ss_hot, MIM 2.8 %
     - ss_cold, MIM 0.47 %
     - ss_hot, MIM 0.47 %
   * - Offset of bank a
     - 2.80
     - 2.65
     - 2.65
     - 2.50
   * - Offset of bank b
     - 2.81
     - 2.66
     - 2.66
     - 2.51
   * - Mean of the banks
     - 2.75
     - 2.55
     - 2.60
     - 2.39
   * - Half difference
     - 0.53
     - 0.75
     - 0.53
     - 0.75
   * - CA null output
     - 2.47
     - 1.64
     - 2.30
     - 1.39
   * - Measured offset, 40 runs
     - none
     - none
     - 3.1
     - 3.2
   * - Measured CA null output
     - none
     - none
     - 2.3
     - 1.4
   * - Measured half difference
     - none
     - none
     - 0.5 to 0.8
     - 0.5 to 0.8

With the mismatch runs' MIM sigma, the budget gives the charge amplifier's
null output as measured (2.30 against 2.3 mV at ss_cold and 1.39 against 1.4
mV at ss_hot), and the bank half difference within the measured 0.5 to 0.8 mV.
The charge-amplifier side is therefore complete. The total offset falls short
of the measured sigma by 1.6 mV at ss_cold and 2.0 mV at ss_hot in quadrature,
all of it after the charge amplifier, which points to pairs not run here (the
lead OTA's CMFB switches and capacitors, the remaining OTA devices, and the
bias and clock paths), to terms that do not add linearly, or to the
uncertainty of the 40-sample figure.

With Cf at 2.8 % um, Cf alone is 0.91 mV at ss_cold and 0.88 mV at ss_hot,
in line with the 0.86 and 0.83 mV measured earlier. In the mismatch runs it is
0.15 mV, so the Cf floor of the architecture is not what those runs contain.

3.1 MIM sensitivity line
------------------------

The line below gives the offset that would follow if every budgeted MIM
capacitor had the 2.8 % um of the library model instead of the 0.47 % um
that the benches simulate. It was computed from the recorded figures of this
document and the whole CI run of revision 85ecfed, and no simulation was run
for it.

The MIM terms are those of Cf, the ``2C`` tap, Cos, CL and the preamplifier's
storage capacitor (sections 2.1 and 2.2). Each was first taken to the 0.47 %
um that the runs draw, by the ratio of the continuous model's sigma, 0.47 %
um / sqrt((W + 0.245) (L + 0.245)), to the sigma the run applied, 2.8 % um /
sqrt(W L). For these square units (W of 6.15, 11, 19, 11 and 12 um) the
ratio is 0.161 to 0.166, so Cf gives 0.147 mV at ss_cold. The variance of
those terms was then scaled by (2.8 / 0.47)^2, and the difference added to
the variance of each total: sigma_2.8^2 = sigma^2 + ((2.8 / 0.47)^2 - 1)
m^2, where m is the root sum of squares of the MIM terms at 0.47 % um. The
following table gives the line.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure (sigma, mV)
     - ss_cold
     - ss_hot
   * - MIM terms at 0.47 % um, m
     - 0.147
     - 0.142
   * - MIM terms scaled to 2.8 % um
     - 0.88
     - 0.85
   * - Budget, worse bank (bank b), MIM at 0.47 % um
     - 2.66
     - 2.51
   * - Budget, worse bank, MIM scaled to 2.8 % um
     - 2.80
     - 2.65
   * - Present design, ``offset_sigma`` over 40 runs (whole CI run of
       revision 85ecfed)
     - 1.512
     - 1.326
   * - Present design, MIM scaled to 2.8 % um
     - 1.74
     - 1.57

The scaled budget agrees with the 2.8 % columns of the table above within
0.01 mV. The scaled terms are about 4 % smaller than those the runs applied,
because the continuous model takes its area with the 0.245 um width offset
of the ss corners. The line for the present design assumes that its MIM
terms equal the budget's. The redesigns of section 7 changed switches and
the lead's output load, not the budgeted capacitors, and the 0.2 V
common-mode step across Cf remains. MIM capacitors that the budget did not
run (the OTAs' CMFB capacitors and the lead's output load) are not in the
line. At 2.8 % um the ``offset_sigma`` row of 1.5 mV would be missed at both
corners.

4. Largest terms
================

The largest terms share a small number of causes, as follows.

- The rotor step lifts the charge-amplifier inputs by about 0.2 V between the
  two CDS samples. Any charge on the input nets that depends on that level
  and on a mismatched parameter survives CDS. The PMOS of the sense switch
  (``Xdriver.XM24``, eight fingers, W 5 L 0.35) sits near threshold at vcm at
  -40 C, and its channel charge follows the rise, so one sigma of it gives
  1.88 mV at ss_cold and 0.35 mV at ss_hot. The charge-amplifier input pair
  gives 1.06 and 0.26 mV: the offset held after the reset release is the full
  threshold difference, and it moves by 1.05 mV at the rotor step at ss_cold.
  Moved by -1 and +2 sigma it gives -1.05 and 2.11 mV, so the term is linear.
  Cf gives 0.91 and 0.88 mV at 2.8 % um.
- The PMOS dummies of the reset transmission gates turn on at the release and
  stay on into evaluation, again near threshold, on a node that is otherwise
  held only by capacitors. The one on the lead OTA input (``Xrip.XM4``) gives
  0.83 and 1.31 mV, the one on the charge-amplifier input (``Xrstp.XM4``) 0.70
  and 0.54 mV, and the one on the lead summing node (``Xrsp.XM4``) 0.33 and
  0.47 mV. On the charge-amplifier input, the dummy's charge is still
  settling at the before-sample (about 0.6 mV at mid 1 and 0.84 mV a clock
  later at ss_cold), which matches the drift after the reset release seen
  under mismatch (design failures, 1.16).
- The lead's offset storage switches leave their release charge on Cos and
  CL: the OTA input switch (``Xrip``) gives 0.47 and 1.00 mV for its NMOS and
  0.45 and 0.68 mV for its PMOS, and the summing-node switch (``Xrsp``) 0.14
  to 0.39 mV. The lead output steps at the release and is flat from start 5
  to evaluation at ss_hot, so leakage of the low-threshold switches between
  the release and evaluation is not a visible term, in the lead or in the
  comparator.
- The bank switch on the summing-node side (plate 2 while dumping) keeps its
  channel charge from mid 2 to evaluation. Its PMOS gives 0.25 mV at ss_cold
  and 0.33 mV at ss_hot, its NMOS 0.04 and 0.05 mV, and each bank has two
  such switches on each side.
- The stator pull-up (``Xdriver.XM17``) leaks into the charge-amplifier input
  through the sense window at 105 C, for 0.93 mV at ss_hot and nothing at
  ss_cold. The CA output ramps by 1.1 mV over the window.

The comparator's pairs, the lead OTA's devices, Cos, CL, the ``2C`` tap, the
stator hold switches and the plate-1 bank switches are each at most 0.11 mV.

5. Redesign candidates
======================

The candidates are given in the following table, ranked by the share of the
worse bank's total (MIM at 2.8 % um) that their terms make at the worse
corner. The share is the root-sum-square of the terms that a change would
remove entirely, so it bounds what the change can give, and the last two
columns give the total left when that change and all above it are made. A
real fix leaves part of its terms and can move others.

.. list-table::
   :header-rows: 1
   :widths: 4 36 24 9 9 9 9

   * - No.
     - Change
     - Terms
     - Share, ss_cold
     - Share, ss_hot
     - Left with 1 to No., ss_cold
     - Left with 1 to No., ss_hot
   * - 1
     - Hold the charge-amplifier inputs at one level through the rotor step
     - sense switch, CA input pair, Cf
     - 2.35
     - 0.98
     - 1.54
     - 2.47
   * - 2
     - No PMOS dummies on the reset gates of the CA input and the lead
     - ``Xrstp``, ``Xrip``, ``Xrsp`` PMOS dummies
     - 1.13
     - 1.49
     - 1.05
     - 1.97
   * - 3
     - Less release charge in the lead offset storage
     - ``Xrip``, ``Xrsp`` NMOS and PMOS
     - 0.67
     - 1.28
     - 0.80
     - 1.50
   * - 4
     - Bank switches on the summing nodes closed while the lead is in reset
     - dump plate 2, both banks
     - 0.70
     - 0.97
     - 0.37
     - 1.14
   * - 5
     - Stator pull-up that does not leak at 105 C
     - ``Xdriver.XM17``
     - 0.00
     - 0.93
     - 0.37
     - 0.67
   * - 6
     - Smaller vcm-side sampling switches
     - sample plate 2, both banks
     - 0.27
     - 0.51
     - 0.25
     - 0.44
   * - 7
     - Smaller main devices in the CA reset gate
     - ``Xrstp`` NMOS and PMOS
     - 0.08
     - 0.33
     - 0.22
     - 0.28

The first five changes together leave 0.37 mV at ss_cold and 0.67 mV at
ss_hot, inside the 1.0 mV goal. Notes on them follow.

1. The rise can be held off with an input common-mode loop on the charge
   amplifier, or with the compensation capacitors that the design review
   removed (finding 12 of the design review findings). Their mismatch cost
   8.7 mV sigma at 2.8 % um, but about 1.4 mV at the 0.47 % um of the
   simulated models, on which the design is judged (section 3.1). Without
   the rise, a smaller sense-switch PMOS or a sense switch driven further
   past threshold lowers the largest term on its own.
2. The dummies of the reset gates on these three nodes would become NMOS
   only, or go. Only their mismatch reaches the output, and the common-mode
   part of their charge is the same on both sides.
3. The lead's offset-storage switches inject onto Cos (0.74 pF) and CL
   (250 fF). Smaller switches, a larger Cos, or opening the OTA input switch
   before the summing-node switch are the options, none of them run yet.
4. If the summing-node switch of the dumped bank closes while the lead is
   still in reset, its channel charge comes from the reset switch and vcm,
   and only the vcm-side switch closes at mid 2, whose charge does not reach
   the summing node. An NMOS-only switch there is a smaller step.
5. A longer or stacked pull-up, as the design review asks (finding 19 of the
   design review of the architecture).

The bank half difference (0.53 mV at ss_cold, 0.75 mV at ss_hot) comes from
the bank switches. Changes 4 and 6 together leave 0.04 and 0.05 mV of it.

6. Runs
=======

Every budget figure above comes from the schematic (leaf cells netlisted from
xschem, estimated wire loads), run by ``make offset-budget``. The target
writes one copy of the SPICE levels, the channel wrapper and the ``front``
deck for each case under ``build/offset_budget``, edits the copy with
``scripts/offset_budget.tcl``, and runs ``signoff sim`` on a copy of
``signoff/titanratesense.toml`` whose ``front`` deck points at the copied deck,
at ss_cold and ss_hot with ``--samples 0``. signoff supplies the models,
corners and leaf cells as it does for the product. A device inside a leaf cell
is moved on a copy of that cell given to its one instance. The product files
are not changed. At most three runs go at once. ``tclsh
scripts/offset_budget.tcl report`` writes ``budget.txt``, ``budget.csv`` and
``summary.txt`` in the same folder.

The unperturbed copy reproduces the product run exactly at ss_cold (offset
0.0017 mV, b0 1.9938). Nine ss_hot runs show one co-simulation step-back each
(ngspice's "XSPICE time is behind vtime", which Icarus accepts within its 1 ns
unit), eight of them at 2.03 us before the settling periods and one at 21.40
us in a clamp-step period, and the null periods of each of them agree within
the usual scatter. Both runs of the stator hold switch PMOS at ss_hot show two
or three step-backs inside the null periods and a scatter of 0.3 mV from
period to period, so they are void and the term is not known at ss_hot. The
report lists every step-back with its time. Cases that move the charge
amplifier's null output make ``front`` miss the tap rows, because the tap
solve keeps the null output in s (design review of the architecture, finding
15). That has no bearing on the offset figures.

The budget ran on the design before the redesigns of section 7, and its
figures are those of that design. The redesigns removed the dummies of the
charge-amplifier and lead reset switches, so the six cases that moved them
are no longer in the script's list, and ``make offset-budget`` now runs the
other cases on the present design; it has not been run again.

The budget held 70 cases besides the unperturbed copy (the pairs and four
checks), each run at both corners. The CPU time of one run, as the bench
prints it (``cpu_s`` from ``rusage``), was 165 s at ss_cold and 277 s at
ss_hot for the unperturbed copy, and a median of 162 s (106 to 229 s) at
ss_cold and 270 s (193 to 350 s) at ss_hot over all cases, while the machine
ran 8 to 10 simulations on its 8 cores. Several runs were ended from outside
the project by a termination signal and were run again. No figure comes from a
cut run, because a run that prints no offset figures fails.

7. Redesign
===========

The three redesigns below take candidates 2 and 3 of section 5 and shrink
the sense-switch PMOS, which the budget ranks first at ss_cold. Each was
measured as the sigma of ``offset_mv`` over 40 fixed-seed mismatch runs of
``front`` (``signoff sim signoff/titanratesense.toml front --samples 40``,
16 nm clamp step; the first two with the extracted OTA in a schematic core,
the third on the extracted core), against the ``offset_sigma`` row of 1.5
mV.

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
   * - Same design, extracted core (sign-off run)
     - 1.86
     - 1.95
     - not read
   * - As above, lead reset switches without dummies (NMOS W 2, PMOS W 3,
       from W 1.5 and W 8 with dummies), sense PMOS 1 x 5 um, extracted core
     - 1.51
     - 1.32
     - 0.46
   * - As above, lead output load 0.98 pF (from 0.74 pF) for the reset
       margin (*titanratesense design failures*, 1.20)
     - 1.51
     - 1.33
     - 0.47
   * - As above, output common mode held at vcm: OTA tail and sinks in the
       W 2 unit of the nbias diodes, top-plate refresh switches delayed,
       smaller hold-side switches (*titanratesense design failures*, 1.22);
       StrongARM threshold added to the offset
     - 1.03
     - 1.13
     - not read
   * - As above, route loads on the phase nets and the stator short gated
       by the stator drivers
     - 1.29
     - 1.28
     - 0.56

The fourth redesign was not aimed at the offset. It holds the charge
amplifier's output common mode at vcm, 18 to 40 mV above where it had
settled, and with it the charge amplifier's null output fell from 1.35 to
0.88 mV sigma at ss_cold and from 0.63 to 0.52 mV at ss_hot. Its runs
(``signoff sim signoff/titanratesense.toml front --corner ss_cold,ss_hot
--samples 40``, extracted core, revisions bae9dbf and 3a695d0) include the
StrongARM's own threshold through the second comparator of ``front``, whose
referred sigma is 0.21 mV at ss_cold and 0.25 mV at ss_hot. In the last
row, the present design, the sigma of ``offset_mv`` is 1.29 mV at ss_cold
and 1.28 mV at ss_hot, and the row of 1.5 mV is met at both. Over the same
80 runs the offset lies from -2.32 to 2.66 mV, b0 from 1.995 to 2.002 and b1
from -1.004 to -0.998. The route loads slow the phase edges and cost about
0.2 mV of the sigma at each corner, which has not been traced to a term.

The paragraphs below describe the design of the third redesign.

The third redesign's 40 samples at each corner ran with
``signoff sim signoff/titanratesense.toml front --corner ss_cold,ss_hot
--samples 40 -j 3`` on the extracted core with a schematic lead, comparator
and electrode driver, beside other runs on the 8 cores; the row above ran
the same way with ``-j 7`` (92 s median elapsed time per run at ss_cold, 84
to 153 s, and 75 s at ss_hot, 61 to 106 s). The sigmas are 1.512 and 1.326
mV (1.508 and 1.323 mV with the smaller load). The row is met at ss_hot and
missed at ss_cold by 0.01 mV, inside the 11 % uncertainty of a 40-sample
sigma but missed all the same. The tap rows over the same 80 runs hold b0
from 1.987 to 2.004 and b1 from -1.016 to -0.993, and the offset lies from
-3.86 to 3.80 mV.

In those runs the charge amplifier's null output has a sigma of 1.35 mV at
ss_cold and 0.63 mV at ss_hot, against 1.36 and 1.04 mV (bank a) and 1.32
and 1.18 mV (bank b) at the comparator, and the bank half difference 0.34
and 0.47 mV. At ss_cold nearly all of what is left therefore arises in the
charge amplifier, where sections 2.1 and 4 put it in the input pair and the
sense switch under the 0.2 V common-mode step, with Cf small at the MIM
mismatch that the models draw. ``offset_mv`` is the worse bank of each run,
so its sigma lies above that of either bank. What the three redesigns have
not removed needs the step held off (candidate 1), which adds a loop or
capacitors to the charge amplifier and so changes the architecture; the
plan's review sees such a change first. Candidate 4 moves a phase edge of
the sequencer and is not tried either.

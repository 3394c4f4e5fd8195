.. ------------------------------------------------------------------------------
.. crossed_corners.rst  short benches at the crossed corners
.. ------------------------------------------------------------------------------

==================================
titanratesense crossed corners
==================================

1. Corners
==========

The locked sign-off corners pair the slow process with 1.62 V and high
resistors and capacitors, and the fast process with 1.98 V and low ones, at
-40 C and 105 C. The specification allows 1.62 to 1.98 V and -40 to 105 C
with any process, so the crossed corners below take the combinations that the
locked ones leave out. They are checked once, outside CI, and the locked
corners stay as they are.

The following table lists the crossed corners.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 20

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold_1v98``
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ``ff_hot_1v62``
     - ff
     - 1.62 V
     - 105 C
     - low
   * - ``ss_cold_rclow``
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ``ss_hot_rclow``
     - ss
     - 1.62 V
     - 105 C
     - low
   * - ``ff_cold_rchigh``
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ``ff_hot_rchigh``
     - ff
     - 1.98 V
     - 105 C
     - high

2. Run
======

Every figure in this document comes from ``make crossed`` on the design of
revision 8e5adb8, after the third offset redesign and before the common-mode
fix of *titanratesense design failures*, 1.22, which has not been run at the
crossed corners:
the charge-amplifier core and both OTAs extracted from their layouts, every
other cell a schematic with estimated wire loads, as in the sign-off run.
Nothing comes from the model. The target runs ``signoff sim`` with the
crossed configuration, which includes the project configuration and so its
locked limits and benches, and adds the six corners. Each corner is one
``signoff sim`` of the benches ``ota``, ``stability``, ``cmfb``, ``settle``,
``comparator``, ``seqcheck`` and ``noise`` on one thread, and three corners
run at once. The verdicts are those that ``signoff sim`` prints for each row,
gathered into the tables of section 3 by ``scripts/crossed_table.tcl``.

Each bench ran once at each corner, without mismatch samples. The ``noise``
estimate is taken at the temperature of the corner, through ``--at``, and
not at the 105 C of its row. The ``front`` and ``loop`` benches were not run,
so the lead taps, the residual offset, the bitstream density and the power
have no figure at the crossed corners.

The whole target took 1,320 CPU seconds (1,306 s user and 14 s system) and
823 s of elapsed time, with eleven other simulations on the 8 cores. A first
run, on the schematic before the core was drawn, and a second, after the
third offset redesign, found the lead's reset margin of section 4.2, and the
second also the operating-point failure of the ``stability`` bench that the
design failures give (2.14).

3. Results
==========

3.1 Rows of the specification
-----------------------------

The following table gives each figure that a row of the specification judges,
with the verdict of that row at each crossed corner. Both tables of this
section are copied from ``build/crossed/results.rst``, written by the run of
section 2.

+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| Bench     | Figure       | Limit       | ss_cold_1v98         | ff_hot_1v62          | ss_cold_rclow        | ss_hot_rclow         | ff_cold_rchigh       | ff_hot_rchigh        |
+===========+==============+=============+======================+======================+======================+======================+======================+======================+
| ota       | gain_db      | at least 60 | 71.71 pass           | 61.67 pass           | 69.51 pass           | 63.81 pass           | 71.36 pass           | 70.16 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| ota       | gain_hicm_db | at least 60 | 71.94 pass           | 61.66 pass           | 69.87 pass           | 63.91 pass           | 71.60 pass           | 70.22 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| stability | ca_pm_deg    | at least 55 | 102.2 pass           | 99.83 pass           | 105.9 pass           | 101.1 pass           | 101.3 pass           | 100.2 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| stability | lead_pm_deg  | at least 55 | 88.33 pass           | 87.31 pass           | 91.42 pass           | 88.19 pass           | 87.72 pass           | 87.25 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| cmfb      | error_mv     | at most 5   | 0.1737 pass          | 0.2187 pass          | 0.2189 pass          | 0.2204 pass          | 0.2248 pass          | 0.2366 pass          |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| cmfb      | overshoot_mv | at most 5   | 0.000 pass           | 0.000 pass           | 0.000 pass           | 0.000 pass           | 0.000 pass           | 0.000 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| settle    | settle_ns    | at most 250 | 154.6 pass           | 165.7 pass           | 150.5 pass           | 178.5 pass           | 147.1 pass           | 180.9 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| noise     | vn_mv        | at most 1.2 | 1.689 miss (stretch) | 2.570 miss (stretch) | 2.117 miss (stretch) | 2.633 miss (stretch) | 1.653 miss (stretch) | 2.121 miss (stretch) |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+

Every row is met at every crossed corner. The only misses are of the noise
row, which is a stretch row and gates nothing.

3.2 Figures without a row
-------------------------

The following table gives the other figures that the benches print, which
no row of the specification judges.

+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| Bench      | Figure                | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_cold_rclow | ss_hot_rclow | ff_cold_rchigh | ff_hot_rchigh |
+============+=======================+=======+==============+=============+===============+==============+================+===============+
| stability  | ca_reset_pm_deg       | none  | 69.29        | 55.37       | 52.21         | 54.62        | 66.60          | 63.20         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| stability  | lead_reset_pm_deg     | none  | 63.97        | 51.97       | 46.76         | 49.11        | 64.39          | 60.31         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | preamp_gain           | none  | 18.39        | 11.89       | 13.60         | 11.17        | 19.39          | 15.69         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | strongarm_offset_mv   | none  | 0.2140       | 0.1163      | 0.1346        | 0.1213       | 0.2352         | 0.1784        |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | stored_offset_mv      | none  | 0.007727     | 0.02523     | 0.007902      | 0.02524      | 0.007782       | 0.007744      |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | resolve_ns            | none  | 1.178        | 1.743       | 2.566         | 2.277        | 0.9060         | 1.037         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | comparator_current_ua | none  | 26.41        | 26.23       | 24.40         | 25.59        | 26.77          | 28.74         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | electrode_settle_ns   | none  | 19.19        | 22.22       | 26.30         | 26.10        | 17.87          | 18.85         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | electrode_droop_mv    | none  | 3.263e-06    | 9.345       | 2.075e-06     | 0.2920       | 0.004000       | 8.797         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | sense_ron_ohm         | none  | 1283         | 1496        | 4322          | 2272         | 969.5          | 1141          |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| seqcheck   | fb_clocks             | none  | 8.001        | 8.000       | 8.001         | 8.001        | 8.001          | 8.000         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| seqcheck   | period_ns             | none  | 2133         | 2133        | 2133          | 2133         | 2133           | 2133          |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| seqcheck   | gap_sense_fb_ns       | none  | 33.28        | 33.30       | 33.26         | 33.30        | 33.29          | 33.30         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+

4. Misses and margins
=====================

4.1 Noise
---------

The noise estimate is 1.65 to 2.63 mV rms against the stretch limit of
1.2 mV, as it is at the locked corners (2.35 mV at tt, 1.8 V and 105 C in the sign-off run). The
cause is the one given in the design failures (section 1.12). The charge
amplifier term dominates, and the estimate is highest at 105 C and with low
capacitors, where the noise gain of the charge amplifier grows as its MIM
feedback capacitor falls against the 300 fF element parasitic.

4.2 Reset-loop phase margin of the lead
---------------------------------------

The first run gave the lead reset loop 42.1 deg of phase margin at
``ss_cold_rclow`` and 42.3 deg at ``ss_hot_rclow``, against the plan's
45 deg, because low MIM capacitance moved its crossover from 46.7 to 58 MHz.
The lead's output load went to 0.74 pF per side (design failures, 1.18). The
third offset redesign then gave the lead the smaller sampling switch for its
reset, whose resistance sits in that loop, and the margin fell to 43.8 and
44.7 deg there; the load is now 0.98 pF (design failures, 1.20), and this run
gives 46.8 and 49.1 deg. The charge amplifier's reset loop has 52.2 deg at
``ss_cold_rclow``, lower than in the first runs because the bench's replica
of its reset switch is now the product's (design failures, 2.13). No row
judges either.

4.3 OTA gain at ff_hot_1v62
---------------------------

The OTA gain of 61.7 dB at ``ff_hot_1v62`` meets the 60 dB row with 1.7 dB to
spare, less than at any locked corner (63.8 dB at ss_hot). At 1.62 V the
PMOS cascodes of ``ota_fc`` have little more than their saturation voltage
across them. The resistor and capacitor corner does not move this figure.

4.4 Electrodes
--------------

The smaller stator pull-ups (W 2, L 0.5, which no longer leak into the
charge-amplifier inputs at 105 C) hold the driven stator 9.3 mV short of the
rail at the fast process and 105 C, against the off sense switches' leakage,
and settle it in 17.9 to 26.3 ns. The force of a feedback phase, which goes
with the square of the stator voltage, is then 1.1% low for its 8 clocks at
that corner. The sense switch reaches 4.3 kOhm at ``ss_cold_rclow``, since its
PMOS is 1 x 5 um now, in series with the element's 2.7 kOhm wiring. The
sequencer keeps 8.00 feedback clocks and a 2133 ns period at every crossed
corner.

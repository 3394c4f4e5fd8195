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

Every figure in this document comes from ``make crossed`` on this revision:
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

The whole target took 1,033 CPU seconds (1,020 s user and 13 s system) and
373 s of elapsed time. A first run, on the schematic before the core was
drawn, found the lead's reset margin of section 4.2.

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
| stability | ca_pm_deg    | at least 55 | 101.3 pass           | 97.96 pass           | 101.4 pass           | 98.62 pass           | 100.2 pass           | 99.03 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| stability | lead_pm_deg  | at least 55 | 88.06 pass           | 86.63 pass           | 89.17 pass           | 87.16 pass           | 87.31 pass           | 86.69 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| cmfb      | error_mv     | at most 5   | 0.1736 pass          | 0.2187 pass          | 0.2190 pass          | 0.2201 pass          | 0.2246 pass          | 0.2366 pass          |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| cmfb      | overshoot_mv | at most 5   | 0.000 pass           | 0.000 pass           | 0.000 pass           | 0.000 pass           | 0.000 pass           | 0.000 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| settle    | settle_ns    | at most 250 | 142.0 pass           | 155.5 pass           | 140.6 pass           | 167.9 pass           | 135.0 pass           | 166.9 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| noise     | vn_mv        | at most 1.2 | 1.717 miss (stretch) | 2.615 miss (stretch) | 2.137 miss (stretch) | 2.675 miss (stretch) | 1.682 miss (stretch) | 2.158 miss (stretch) |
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
| stability  | ca_reset_pm_deg       | none  | 69.44        | 58.57       | 57.64         | 59.20        | 67.49          | 64.61         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| stability  | lead_reset_pm_deg     | none  | 59.11        | 50.84       | 46.56         | 48.58        | 61.10          | 57.95         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | preamp_gain           | none  | 18.38        | 11.89       | 13.60         | 11.17        | 19.39          | 15.69         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | strongarm_offset_mv   | none  | 0.2094       | 0.1147      | 0.1359        | 0.1172       | 0.2351         | 0.1809        |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | stored_offset_mv      | none  | 0.007730     | 0.007791    | 0.007890      | 0.02521      | 0.007790       | 0.007742      |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | resolve_ns            | none  | 1.178        | 1.743       | 2.566         | 2.277        | 0.9060         | 1.036         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | comparator_current_ua | none  | 26.41        | 26.23       | 24.40         | 25.59        | 26.77          | 28.74         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | electrode_settle_ns   | none  | 19.24        | 21.74       | 26.42         | 26.16        | 17.89          | 18.54         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | electrode_droop_mv    | none  | 3.767e-06    | 12.87       | 2.559e-06     | 0.4150       | 0.006000       | 11.97         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | sense_ron_ohm         | none  | 700.7        | 754.3       | 2393          | 1377         | 486.9          | 596.8         |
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

The noise estimate is 1.68 to 2.68 mV rms against the stretch limit of
1.2 mV, as it is at the locked corners (2.39 mV at tt, 1.8 V and 105 C). The
cause is the one given in the design failures (section 1.12). The charge
amplifier term dominates, and the estimate is highest at 105 C and with low
capacitors, where the noise gain of the charge amplifier grows as its MIM
feedback capacitor falls against the 300 fF element parasitic.

4.2 Reset-loop phase margin of the lead
---------------------------------------

The first run gave the lead reset loop 42.1 deg of phase margin at
``ss_cold_rclow`` and 42.3 deg at ``ss_hot_rclow``, against the plan's
45 deg, because low MIM capacitance moved its crossover from 46.7 to 58 MHz.
The lead's output load is now 0.74 pF per side (design failures, 1.18), and
this run gives 46.6 and 48.6 deg there. No row judges it.

4.3 OTA gain at ff_hot_1v62
---------------------------

The OTA gain of 61.7 dB at ``ff_hot_1v62`` meets the 60 dB row with 1.7 dB to
spare, less than at any locked corner (63.8 dB at ss_hot). At 1.62 V the
PMOS cascodes of ``ota_fc`` have little more than their saturation voltage
across them. The resistor and capacitor corner does not move this figure.

4.4 Electrodes
--------------

The smaller stator pull-ups (W 2, L 0.5, which no longer leak into the
charge-amplifier inputs at 105 C) hold the driven stator 12.9 mV short of the
rail at the fast process and 105 C, against the off sense switches' leakage,
and settle it in 17.9 to 26.4 ns. The force of a feedback phase, which goes
with the square of the stator voltage, is then 1.6% low for its 8 clocks at
that corner. The sense switch reaches 2.4 kOhm at ``ss_cold_rclow``, since its
PMOS is 2 x 5 um now, in series with the element's 2.7 kOhm wiring. The
sequencer keeps 8.00 feedback clocks and a 2133 ns period at every crossed
corner.

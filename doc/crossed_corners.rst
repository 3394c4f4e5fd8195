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

Every figure in this document comes from the schematic (leaf cells netlisted
from xschem, junction areas on every MOSFET, estimated wire loads), simulated
by ``make crossed`` on this revision. Nothing here is extracted and nothing
comes from the model. The target runs ``signoff sim`` with the crossed
configuration, which includes the project configuration and so its locked
limits and benches, and adds the six corners. Each corner is one ``signoff
sim`` of the benches ``ota``, ``stability``, ``cmfb``, ``settle``,
``comparator``, ``seqcheck`` and ``noise`` on one thread, and three corners
run at once. The verdicts are those that ``signoff sim`` prints for each row,
gathered into the tables of section 3 by ``scripts/crossed_table.tcl``.

Each bench ran once at each corner, without mismatch samples. The ``noise``
estimate is taken at the temperature of the corner, through ``--at``, and
not at the 105 C of its row. The ``front`` and ``loop`` benches were not run,
so the lead taps, the residual offset, the bitstream density and the power
have no figure at the crossed corners.

The whole target took 955 CPU seconds (944.7 s user and 10.4 s system) and
336 s of elapsed time on a machine shared with other runs. An earlier run of
the same target gave identical tables in 980 CPU seconds.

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
| ota       | gain_db      | at least 60 | 71.44 pass           | 61.31 pass           | 69.23 pass           | 63.46 pass           | 70.79 pass           | 69.55 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| ota       | gain_hicm_db | at least 60 | 71.69 pass           | 61.33 pass           | 69.62 pass           | 63.58 pass           | 71.07 pass           | 69.65 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| stability | ca_pm_deg    | at least 55 | 100.3 pass           | 96.98 pass           | 99.80 pass           | 97.49 pass           | 99.47 pass           | 98.25 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| stability | lead_pm_deg  | at least 55 | 87.19 pass           | 85.47 pass           | 88.18 pass           | 85.98 pass           | 86.32 pass           | 85.55 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| cmfb      | error_mv     | at most 5   | 0.1688 pass          | 0.1757 pass          | 0.1776 pass          | 0.1779 pass          | 0.1874 pass          | 0.2004 pass          |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| cmfb      | overshoot_mv | at most 5   | 0.000 pass           | 0.000 pass           | 0.000 pass           | 0.000 pass           | 0.000 pass           | 0.000 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| settle    | settle_ns    | at most 250 | 125.2 pass           | 144.8 pass           | 124.8 pass           | 154.3 pass           | 119.7 pass           | 149.6 pass           |
+-----------+--------------+-------------+----------------------+----------------------+----------------------+----------------------+----------------------+----------------------+
| noise     | vn_mv        | at most 1.2 | 1.883 miss (stretch) | 3.445 miss (stretch) | 2.337 miss (stretch) | 3.000 miss (stretch) | 1.864 miss (stretch) | 2.854 miss (stretch) |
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
| stability  | ca_reset_pm_deg       | none  | 69.81        | 59.89       | 60.00         | 60.28        | 67.84          | 65.68         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| stability  | lead_reset_pm_deg     | none  | 53.73        | 44.99       | 42.13         | 42.31        | 55.80          | 53.81         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | preamp_gain           | none  | 18.39        | 11.89       | 13.60         | 11.17        | 19.39          | 15.69         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | strongarm_offset_mv   | none  | 0.2129       | 0.1152      | 0.1272        | 0.1214       | 0.2373         | 0.1822        |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | stored_offset_mv      | none  | 0.007726     | 0.007790    | 0.007860      | 0.02525      | 0.007793       | 0.007746      |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | resolve_ns            | none  | 1.178        | 1.741       | 2.566         | 2.277        | 0.9060         | 1.036         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | comparator_current_ua | none  | 26.41        | 26.24       | 24.40         | 25.59        | 26.77          | 28.74         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | electrode_settle_ns   | none  | 8.663        | 8.568       | 8.690         | 8.795        | 8.506          | 8.616         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | electrode_droop_mv    | none  | 8.882e-06    | 1.956       | 6.553e-06     | 0.05400      | 0.001000       | 1.963         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| comparator | sense_ron_ohm         | none  | 256.2        | 263.9       | 669.1         | 417.0        | 145.5          | 175.5         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| seqcheck   | fb_clocks             | none  | 7.998        | 7.996       | 7.985         | 7.997        | 7.997          | 7.996         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| seqcheck   | period_ns             | none  | 2133         | 2133        | 2133          | 2133         | 2133           | 2133          |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+
| seqcheck   | gap_sense_fb_ns       | none  | 33.83        | 33.93       | 34.65         | 33.89        | 33.86          | 33.91         |
+------------+-----------------------+-------+--------------+-------------+---------------+--------------+----------------+---------------+

4. Misses and margins
=====================

4.1 Noise
---------

The noise estimate is 1.86 to 3.44 mV rms against the stretch limit of
1.2 mV, as it is at the locked corners (2.79 mV at tt, 1.8 V and 105 C). The
cause is the one given in the design failures (section 1.12, noise estimate
over the stretch limit). The charge amplifier term dominates. At
``ff_hot_1v62``, the worst corner, it is 3.24 mV of the 3.44 mV, against
0.69 mV from the lead, 0.92 mV from the kT/C terms and 0.20 mV from the
comparator. The estimate is highest at 105 C and with low capacitors. This
fits the noise gain of the charge amplifier, which grows as its MIM feedback
capacitor falls against the 300 fF element parasitic that does not follow the
capacitor corner.

4.2 OTA gain at ff_hot_1v62
---------------------------

The OTA gain of 61.3 dB at ``ff_hot_1v62`` meets the 60 dB row with 1.3 dB to
spare, which is less than at any locked corner (63.5 dB at ss_hot). At
1.62 V the PMOS cascodes of ``ota_fc`` (``XM6`` and ``XM7``) are left with
vds of 0.31 V against a vdsat of 0.21 V, and their output conductance rises
from 4.2 uS at ``ff_hot`` (1.98 V) to 11.0 uS. These operating points come
from an ``op`` added to a copy of the ``ota`` deck that ``signoff sim`` wrote
for each corner, in a separate run that is not part of the target. The resistor and
capacitor corner does not move this figure (``ss_cold_rclow`` and
``ss_hot_rclow`` give the same gain as ss_cold and ss_hot).

4.3 Reset-loop phase margin of the lead
---------------------------------------

The lead reset loop has 42.1 deg of phase margin at ``ss_cold_rclow`` and
42.3 deg at ``ss_hot_rclow``, against 46.2 to 50.6 deg at the locked corners
(from ``signoff sim`` of ``stability`` at the five locked corners on the same
revision). No row judges it, and the bench prints it for the datasheet only.
Low MIM capacitance moves the crossover of this loop from 46.7 MHz at ss_cold
to 58.0 MHz at ``ss_cold_rclow``, where the non-dominant poles of the OTA take
more phase. High capacitance has the opposite effect (55.8 deg at
``ff_cold_rchigh``).

4.4 Other figures
-----------------

The charge amplifier settles in at most 154 ns (``ss_hot_rclow``), inside the
161 ns of the locked ss_hot. The sense switch resistance reaches 669 Ohm at
1.62 V with the slow process and cold, the same as at ss_cold. The driven
stator falls 1.96 mV short of the rail at the fast process and 105 C, from the
off-state leakage of the sense switches that the ``comparator`` bench already
allows for. The sequencer keeps 7.99 to 8.00 feedback clocks and a 2133 ns
period at every crossed corner.

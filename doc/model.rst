.. ------------------------------------------------------------------------------
.. model.rst  real-number model of the force-feedback loop
.. ------------------------------------------------------------------------------

==============================
titanratesense loop model
==============================

1. Structure
============

The loop model is written in SystemVerilog with real numbers, one module a
block, under ``model/``. It has no clock of its own. The sequencer's phases
drive it, and every phase edge moves the element to the present, so each
sample sees the displacement at its own instant. In the ``model`` bench and
the records the RTL of ``phase_seq`` drives it, and Verilator builds both
into one executable. The unit tests run the same sources in Icarus, and the
logic bench drives the model from the synthesised netlist. With ideal blocks
the two simulators gave the same 96 decisions at tt.

The following table gives each module and the equations it carries.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Module
     - Equations
     - Parameters
   * - ``sense_element``
     - ``m x'' + b x' + k x = F``, stepped exactly between phase edges with
       the force held at its value after the edge. Gap force
       ``0.5 C0 g0 (Vp^2 / (g0 - x)^2 - Vn^2 / (g0 + x)^2)``, with Vp and Vn
       the stator voltages against the rotor. The time integral of x is kept
       for the mean force balance.
     - m 0.08 ug, f0 16.2 kHz, Q 17.6, C0 60 fF, g0 1 um
   * - ``charge_amp``
     - Released at ``ca_rst`` low. Output
       ``(dC(x) (Vr - Vin) - Q_release) / Cf / (1 + 1/(A beta))`` with
       ``dC = C0 g0/(g0 - x) - C0 g0/(g0 + x)``. The rotor step lifts the
       input common mode Vin by ``C0 / Cnode`` of the step, with
       ``Cnode = Cf + C0 + Cpar + Cin``, and ``beta = Cf / Cnode``. After the
       step the output stays short by the settling error.
     - Cf 80 fF, Cpar 300 fF, Cin 25 fF, A and the settling error from
       block runs
   * - ``lead_stage``
     - Each bank holds the after-sample minus the before-sample, each plate
       following the amplifier while its bottom-plate switch is closed.
       Output ``b0 (Vca - Vca(release)) + b1,Y bank_Y`` while bank Y is
       dumped, zero in reset.
     - b0, b1 of bank a and of bank b from block runs
   * - ``comparator``
     - ``q = (Vlead + Vos,Y + n > 0)`` on the rising edge of ``cmp_clk``,
       with Vos,Y the residual offset of the periods that dump bank Y and n
       one Gaussian draw of the comparator-input noise.
     - offsets and noise from block runs, seed
   * - ``electrode_drive``
     - Rotor at vdd, vss or vcm and stators on the amplifier inputs, at
       vcm, shorted together or, in feedback, vdd on stator_n for a 1 and on
       stator_p for a 0, the other stator and the rotor at vss. An electrode
       whose switches are all open keeps its level.
     - vdd of the corner, vcm 0.55 vdd
   * - ``loop_model``
     - The blocks joined, and the external force applied at 1 us.
     - all of the above

2. Parameters from block runs
=============================

The ``model`` bench runs the project's ``ota``, ``settle``, ``noise`` and
``front`` decks again at its own corner, on signoff's header and cells (the
drawn charge-amplifier core and OTA extracted), and takes the parameters in
the following table from them.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Parameter
     - Figure
     - Use
   * - ``OTA_GAIN``
     - ``ota.gain_db``
     - ``A = 10^(gain_db / 20)``
   * - ``SETTLE_ERROR``
     - ``settle.settle_ns``
     - The after-sample opens 6.5 clocks after the rotor step, so a single
       pole leaves ``0.001^(433 ns / settle_ns)``.
   * - ``NOISE``
     - ``noise.vn_mv``
     - rms noise at the comparator input, one draw a decision
   * - ``B0``, ``B1_A``, ``B1_B``
     - ``front.b0``, ``front.b1_bank_a``, ``front.b1_bank_b``
     - lead taps
   * - ``OFFSET_A``, ``OFFSET_B``
     - ``front.offset_bank_a_mv``, ``front.offset_bank_b_mv``
     - residual offset at the comparator input by dumped bank

The external force is ``(C0/g0) VDD^2 / 16`` at the corner's supply and
starts at the sequencer's release, as in the ``loop`` bench. The bench writes
its parameters to ``model_parameters.txt`` in its run folder.

3. Agreement with the transistor loop
=====================================

The same bench runs the ``loop`` deck at its corner and the model with the
same external force, the same start from rest at the sequencer's release and
the same window (the last 64 of the first 96 decisions), and prints
``density_error``, the absolute difference of the two densities, for
``model_agreement``. The model runs without comparator noise here, because
ngspice's devices are silent in transient and the transistor loop carries no
noise either. The following table gives the figures of the sign-off run
inside the whole ``.ci/run`` of revision 71b31d7, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - Corner
     - Transistor loop
     - Model
     - ``density_error``
   * - tt
     - 0.734375 (47 of 64)
     - 0.734375 (47)
     - 0
   * - ss_cold
     - 0.734375 (47)
     - 0.734375 (47)
     - 0
   * - ss_hot
     - 0.734375 (47)
     - 0.734375 (47)
     - 0
   * - ff_cold
     - 0.71875 (46)
     - 0.734375 (47)
     - 0.015625
   * - ff_hot
     - 0.71875 (46)
     - 0.71875 (46)
     - 0

The row's limit is 0.04, and every corner is within one count of 64. The
same run gave ``noise_margin_db`` from -14.1 to -10.5 dB over the five
corners (-13.0 dB at tt). In the whole CI run of revision 85ecfed, before
the common-mode fix, the model gave 47 of 64 at every corner and the
transistor loop 46 at four of them.

The model follows the transistor loop's displacement at each decision to
within about 0.2 nm over the first 13 periods at tt, and the two bitstreams
part at the first decision whose lead output lies within a few tenths of a
millivolt of the threshold. From then on both stay in the same limit cycle
of the mass, one count of 64 apart at most.

4. Long records
===============

The records that are too long for CI are made by ``make model-records``
from the parameters that the bench wrote at tt and at ss_hot. The linearity
record and the spectra use tt, and the offset sweep the 1.62 V corner. They
are given in the following section, which the record script writes.

.. include:: model_records.rst

The density against force has a slope of 0.43 rather than the ideal 0.5,
because the loop holds the lead output, not the mean displacement, at null.
The mean displacement then grows with the force, and the spring takes part
of it, as the mean force balance test of section 5 shows. A half
full-scale force therefore gives about 0.72, as the transistor loop does.

The quiet record is a limit cycle with no power near 16.2 kHz. The noise
margin is therefore taken from the noisy record alone, with the comparator
linearised as ``y = K v + e`` by least squares. The comparator noise enters
beside the quantization error, so both see the same noise transfer, and
their ratio in the band at the comparator input is their ratio in the
bitstream. The stretch row ``model_quantization_noise`` asks for the
electronic noise to lie above the quantization noise there, and the model
puts it about 11 dB below, so that row is missed. The bench prints the figure
at every corner.

5. Tests
========

The unit tests (``tests/test_model.tcl``, in ``make test``) run the model in
Icarus against answers known without it. The following table lists them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Known answer
   * - Element ringing
     - From a velocity step the element rings at 16.2 kHz within 40 Hz, and
       the decay over ten cycles gives Q of 17.6 within 0.3.
   * - Charge amplifier gain
     - For 5 nm held, G equals ``VDD (1 - C0/Cnode) dC/dx / Cf / (1 +
       Cnode/(A Cf))`` within 0.01 %. A copy of the model with Cf halved in
       the output equation is caught.
   * - Mean force balance
     - Over 1024 periods with ideal blocks, the density equals
       ``0.5 + 2 (F - k mean(x)) / F_fb`` within 0.003, at 0.125 and
       -0.0625 of F_fb. A copy with the feedback stators swapped is caught.
   * - Records and parameters
     - The record and parameter readers, the block parameters from known
       figures, the band power of a tone, the noise margin in its limiting
       cases, the line fit, the normal distribution and the offset window,
       each with garbled or missing input that must fail.

6. Limits of the model
======================

The model lumps all electronic noise into one Gaussian draw at the
comparator input for each decision, with the rms value of the ``noise``
bench at its corner. In the circuit the charge amplifier's share reaches the
comparator through both taps, so it is correlated from one period to the
next, and the model leaves that out. The common mode vcm is taken as 0.55
VDD and the OTA input capacitance as 25 fF, neither from a block run. Both
only set the electrostatic forces of the sense phase and the gain G, which
moves the density only through the offset, by about 0.0087 a millivolt at
1.62 V. The force between two phase edges is held at its value after the
first edge, and no switch charge or leakage reaches the element. The
electrode voltages are ideal levels with no wiring delay.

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

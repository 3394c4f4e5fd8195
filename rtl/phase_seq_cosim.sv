// -----------------------------------------------------------------------------
// phase_seq_cosim.sv  phase_seq netlist wrapped for ngspice d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module phase_seq_cosim (
  input  logic [2:0]  controls,
  output logic [22:0] phases
);

  // The netlist runs in Verilator, which keeps no time of its own, so the
  // master clock arrives as an input from an XSPICE oscillator. Verilator's
  // generated interface reorders ports, hence one vector each way.

  phase_seq sequencer (
    .clk           (controls[2]),
    .rst_n         (controls[1]),
    .q             (controls[0]),
    .ca_rst        (phases[22]),
    .lead_rst      (phases[21]),
    .smp_bef_a     (phases[20]),
    .smp_bef_b     (phases[19]),
    .smp_aft_a     (phases[18]),
    .smp_aft_b     (phases[17]),
    .smp_bef_a_bot (phases[16]),
    .smp_bef_b_bot (phases[15]),
    .smp_aft_a_bot (phases[14]),
    .smp_aft_b_bot (phases[13]),
    .dump_a        (phases[12]),
    .dump_b        (phases[11]),
    .zero          (phases[10]),
    .cmp_clk       (phases[9]),
    .sense         (phases[8]),
    .fb            (phases[7]),
    .rotor_lo      (phases[6]),
    .rotor_hi      (phases[5]),
    .st_short      (phases[4]),
    .st_vcm        (phases[3]),
    .cmfb_rfsh     (phases[2]),
    .dout          (phases[1]),
    .dout_valid    (phases[0])
  );

endmodule

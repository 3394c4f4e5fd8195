// -----------------------------------------------------------------------------
// loop_model.sv  real-number model of the force-feedback loop
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module loop_model #(
  // supply and element
  parameter real    VDD          = 1.8,
  parameter real    VCM          = 0.99,
  parameter real    MASS         = 0.08e-9,
  parameter real    F0           = 16.2e3,
  parameter real    QUALITY      = 17.6,
  parameter real    C0           = 60e-15,
  parameter real    G0           = 1e-6,
  parameter real    F_EXTERNAL   = 60e-15 / 1e-6 * 1.8 * 1.8 / 16.0,
  parameter real    F_START      = 1e-6,
  // charge amplifier
  parameter real    CF           = 80e-15,
  parameter real    C_PARASITIC  = 300e-15,
  parameter real    C_INPUT      = 25e-15,
  parameter real    OTA_GAIN     = 3162.0,
  parameter real    SETTLE_ERROR = 0.0,
  // lead and comparator
  parameter real    B0           =  2.0,
  parameter real    B1_A         = -1.0,
  parameter real    B1_B         = -1.0,
  parameter real    OFFSET_A     = 0.0,
  parameter real    OFFSET_B     = 0.0,
  parameter real    NOISE        = 0.0,
  parameter integer SEED         = 1
) (
  input  logic ca_rst, lead_rst,
  input  logic smp_bef_a, smp_bef_b, smp_aft_a, smp_aft_b,
  input  logic smp_bef_a_bot, smp_bef_b_bot, smp_aft_a_bot, smp_aft_b_bot,
  input  logic dump_a, dump_b, zero, cmp_clk, sense, fb,
  input  logic rotor_lo, rotor_hi, st_short, st_vcm, cmfb_rfsh,
  output logic q
);

  real v_rotor, v_stator_p, v_stator_n, v_input;
  real f_external;
  real x, velocity, x_integral, net_force;
  real vca, vlead, bank_a, bank_b;

  // ---------------------------------------------------------------------------
  // External force
  // ---------------------------------------------------------------------------

  initial begin
    f_external = 0.0;
    #(F_START * 1e9) f_external = F_EXTERNAL;
  end

  // ---------------------------------------------------------------------------
  // Phase events
  // ---------------------------------------------------------------------------
  // Any phase edge moves the element to the present, so a sample sees x at
  // its own instant. The top-plate switches, zero and the CMFB refresh move
  // no charge that the model keeps, and only mark time here.

  logic tick = 1'b0;

  always @(ca_rst or lead_rst or smp_bef_a or smp_bef_b or smp_aft_a or smp_aft_b
           or smp_bef_a_bot or smp_bef_b_bot or smp_aft_a_bot or smp_aft_b_bot
           or dump_a or dump_b or zero or cmp_clk or sense or fb
           or rotor_lo or rotor_hi or st_short or st_vcm or cmfb_rfsh)
    tick = ~tick;

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------

  sense_element #(
    .MASS(MASS), .F0(F0), .QUALITY(QUALITY), .C0(C0), .G0(G0)
  ) element (
    .tick(tick), .v_rotor(v_rotor), .v_stator_p(v_stator_p), .v_stator_n(v_stator_n),
    .f_external(f_external), .x(x), .velocity(velocity), .x_integral(x_integral),
    .net_force(net_force)
  );

  charge_amp #(
    .VCM(VCM), .CF(CF), .C0(C0), .G0(G0), .C_PARASITIC(C_PARASITIC),
    .C_INPUT(C_INPUT), .OTA_GAIN(OTA_GAIN), .SETTLE_ERROR(SETTLE_ERROR)
  ) amplifier (
    .ca_rst(ca_rst), .x(x), .v_rotor(v_rotor), .v_input(v_input), .vout(vca)
  );

  lead_stage #(
    .B0(B0), .B1_A(B1_A), .B1_B(B1_B)
  ) lead (
    .lead_rst(lead_rst),
    .smp_bef_a_bot(smp_bef_a_bot), .smp_bef_b_bot(smp_bef_b_bot),
    .smp_aft_a_bot(smp_aft_a_bot), .smp_aft_b_bot(smp_aft_b_bot),
    .dump_a(dump_a), .dump_b(dump_b), .vca(vca),
    .bank_a(bank_a), .bank_b(bank_b), .vout(vlead)
  );

  comparator #(
    .OFFSET_A(OFFSET_A), .OFFSET_B(OFFSET_B), .NOISE(NOISE), .SEED(SEED)
  ) decision (
    .cmp_clk(cmp_clk), .dump_a(dump_a), .dump_b(dump_b), .vin(vlead), .q(q)
  );

  electrode_drive #(
    .VDD(VDD), .VCM(VCM)
  ) drive (
    .sense(sense), .fb(fb), .rotor_lo(rotor_lo), .rotor_hi(rotor_hi),
    .st_short(st_short), .st_vcm(st_vcm), .q(q), .v_input(v_input),
    .v_rotor(v_rotor), .v_stator_p(v_stator_p), .v_stator_n(v_stator_n)
  );

endmodule

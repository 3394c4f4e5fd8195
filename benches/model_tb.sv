// -----------------------------------------------------------------------------
// model_tb.sv  sequencer and real-number loop model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_tb #(
  parameter integer PERIODS      = 96,
  parameter real    VDD          = 1.8,
  parameter real    VCM          = 0.99,
  parameter real    F_EXTERNAL   = 60e-15 / 1e-6 * 1.8 * 1.8 / 16.0,
  parameter real    OTA_GAIN     = 3162.0,
  parameter real    SETTLE_ERROR = 0.0,
  parameter real    B0           =  2.0,
  parameter real    B1_A         = -1.0,
  parameter real    B1_B         = -1.0,
  parameter real    OFFSET_A     = 0.0,
  parameter real    OFFSET_B     = 0.0,
  parameter real    NOISE        = 0.0,
  parameter integer SEED         = 1
);

  // ---------------------------------------------------------------------------
  // Clock and reset as the loop bench makes them
  // ---------------------------------------------------------------------------
  // The clock rises at (k + 1/2) clocks and reset is released at 1 us, when
  // the external force is applied.

  localparam real CLOCK = 1000.0 / 15.0;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;

  always #(CLOCK / 2.0) clk = ~clk;
  initial #1000.5 rst_n = 1'b1;

  // ---------------------------------------------------------------------------
  // Sequencer and loop
  // ---------------------------------------------------------------------------

  logic q, dout, dout_valid;
  logic ca_rst, lead_rst, smp_bef_a, smp_bef_b, smp_aft_a, smp_aft_b;
  logic smp_bef_a_bot, smp_bef_b_bot, smp_aft_a_bot, smp_aft_b_bot;
  logic dump_a, dump_b, zero, cmp_clk, sense, fb;
  logic rotor_lo, rotor_hi, st_short, st_vcm, cmfb_rfsh;

  phase_seq sequencer (.*);

  loop_model #(
    .VDD(VDD), .VCM(VCM), .F_EXTERNAL(F_EXTERNAL), .F_START(1e-6),
    .OTA_GAIN(OTA_GAIN), .SETTLE_ERROR(SETTLE_ERROR),
    .B0(B0), .B1_A(B1_A), .B1_B(B1_B),
    .OFFSET_A(OFFSET_A), .OFFSET_B(OFFSET_B), .NOISE(NOISE), .SEED(SEED)
  ) loop (.*);

  // ---------------------------------------------------------------------------
  // Record
  // ---------------------------------------------------------------------------
  // One line a decision: the registered bit, x in nm at that moment and the
  // mean of x in nm since the decision before.

  integer record;
  integer decisions = 0;
  string  path;
  real    last_time = 0.0;
  real    last_integral = 0.0;

  initial begin
    if (!$value$plusargs("record=%s", path)) path = "model.dat";
    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "cannot open %s", path);
  end

  always @(posedge dout_valid) begin
    #1;
    $fdisplay(record, "%0d %.6e %.6e", dout, loop.x * 1e9,
              (loop.x_integral - last_integral) * 1e9 / ($realtime * 1e-9 - last_time));
    last_time     = $realtime * 1e-9;
    last_integral = loop.x_integral;
    decisions = decisions + 1;
    if (decisions == PERIODS) begin
      $fclose(record);
      $finish;
    end
  end

endmodule

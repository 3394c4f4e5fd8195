// -----------------------------------------------------------------------------
// comparator.sv  preamplifier, StrongARM and latch as one decision
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module comparator #(
  parameter real    OFFSET_A = 0.0,
  parameter real    OFFSET_B = 0.0,
  parameter real    NOISE    = 0.0,
  parameter integer SEED     = 1
) (
  input  logic cmp_clk,
  input  logic dump_a,
  input  logic dump_b,
  input  real  vin,
  output logic q
);

  // The residual offset at the comparator input depends on the bank that the
  // period dumps, as the front-end bench measures it. Noise is one Gaussian
  // draw a decision, in microvolts because $dist_normal is integer.

  integer seed;
  real    offset;
  real    noise;

  initial begin
    seed = SEED;
    q    = 1'b0;
  end

  // The input is read 1 ps after the clock so that a sample taken on the
  // same edge has settled.
  always @(posedge cmp_clk) begin
    #0.001;
    offset = dump_b ? OFFSET_B : OFFSET_A;
    noise  = (NOISE > 0.0) ? 1e-6 * $dist_normal(seed, 0, $rtoi(NOISE * 1e6)) : 0.0;
    q      = (vin + offset + noise) > 0.0;
  end

endmodule

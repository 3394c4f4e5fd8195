// -----------------------------------------------------------------------------
// lead_stage.sv  CDS banks and the 2 - z^-1 lead
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module lead_stage #(
  parameter real B0   =  2.0,
  parameter real B1_A = -1.0,
  parameter real B1_B = -1.0
) (
  input  logic lead_rst,
  input  logic smp_bef_a_bot,
  input  logic smp_bef_b_bot,
  input  logic smp_aft_a_bot,
  input  logic smp_aft_b_bot,
  input  logic dump_a,
  input  logic dump_b,
  input  real  vca,
  output real  bank_a,
  output real  bank_b,
  output real  vout
);

  // ---------------------------------------------------------------------------
  // Ping-pong banks
  // ---------------------------------------------------------------------------
  // Each bank holds after minus before. A plate follows the charge amplifier
  // while its bottom-plate switch is closed and keeps its level when it
  // opens, so the sequencer's reset, with every sample phase closed, leaves
  // both banks at zero.

  real before_a, before_b, after_a, after_b;
  real reference;

  always @(vca or smp_bef_a_bot or smp_aft_a_bot) begin
    if (smp_bef_a_bot) before_a = vca;
    if (smp_aft_a_bot) after_a  = vca;
    bank_a = after_a - before_a;
  end

  always @(vca or smp_bef_b_bot or smp_aft_b_bot) begin
    if (smp_bef_b_bot) before_b = vca;
    if (smp_aft_b_bot) after_b  = vca;
    bank_b = after_b - before_b;
  end

  // ---------------------------------------------------------------------------
  // Lead
  // ---------------------------------------------------------------------------
  // The 2C tap sees the charge amplifier from the lead's release, and the
  // dumped bank adds its own tap. B1 is named by the bank dumped.

  always @(vca or lead_rst or dump_a or dump_b or bank_a or bank_b) begin
    if (lead_rst) begin
      reference = vca;
      vout      = 0.0;
    end else begin
      vout = B0 * (vca - reference);
      if (dump_a) vout = vout + B1_A * bank_a;
      if (dump_b) vout = vout + B1_B * bank_b;
    end
  end

endmodule

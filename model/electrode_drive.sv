// -----------------------------------------------------------------------------
// electrode_drive.sv  rotor and stator levels from the phases
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module electrode_drive #(
  parameter real VDD = 1.8,
  parameter real VCM = 0.99
) (
  input  logic sense,
  input  logic fb,
  input  logic rotor_lo,
  input  logic rotor_hi,
  input  logic st_short,
  input  logic st_vcm,
  input  logic q,
  input  real  v_input,
  output real  v_rotor,
  output real  v_stator_p,
  output real  v_stator_n
);

  // A node whose switches are all open keeps its level. In feedback a
  // decision of 1 puts vdd on stator_n and pushes x negative.

  real shared;

  initial begin
    v_rotor    = VCM;
    v_stator_p = VCM;
    v_stator_n = VCM;
  end

  always @(rotor_lo or rotor_hi or st_vcm) begin
    if (rotor_hi)      v_rotor = VDD;
    else if (rotor_lo) v_rotor = 0.0;
    else if (st_vcm)   v_rotor = VCM;
  end

  always @(sense or fb or st_short or st_vcm or q or v_input) begin
    if (fb) begin
      v_stator_p = q ? 0.0 : VDD;
      v_stator_n = q ? VDD : 0.0;
    end else if (sense) begin
      v_stator_p = v_input;
      v_stator_n = v_input;
    end else if (st_vcm) begin
      v_stator_p = VCM;
      v_stator_n = VCM;
    end else if (st_short) begin
      shared     = 0.5 * (v_stator_p + v_stator_n);
      v_stator_p = shared;
      v_stator_n = shared;
    end
  end

endmodule

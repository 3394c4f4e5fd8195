// -----------------------------------------------------------------------------
// charge_amp.sv  charge amplifier with reset and sense step
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module charge_amp #(
  parameter real VCM          = 0.99,
  parameter real CF           = 80e-15,
  parameter real C0           = 60e-15,
  parameter real G0           = 1e-6,
  parameter real C_PARASITIC  = 300e-15,
  parameter real C_INPUT      = 25e-15,
  parameter real OTA_GAIN     = 3162.0,
  parameter real SETTLE_ERROR = 0.0
) (
  input  logic ca_rst,
  input  real  x,
  input  real  v_rotor,
  output real  v_input,
  output real  vout
);

  // ---------------------------------------------------------------------------
  // Gain
  // ---------------------------------------------------------------------------
  // Each summing node carries Cf, its gap, the stator parasitic and the OTA
  // gate. The rotor step lifts their common mode by the gap's share of it,
  // because the CMFB holds the output common mode, and the charge that reaches
  // Cf falls with it. The finite OTA gain takes 1/(A beta) more.

  localparam real C_NODE    = CF + C0 + C_PARASITIC + C_INPUT;
  localparam real CM_SHARE  = C0 / C_NODE;
  localparam real BETA      = CF / C_NODE;
  localparam real LOOP_GAIN = 1.0 / (1.0 + 1.0 / (OTA_GAIN * BETA));

  function automatic real gap_difference(input real position);
    return C0 * G0 / (G0 - position) - C0 * G0 / (G0 + position);
  endfunction

  // differential charge on the two gaps, sign chosen so that x > 0 gives vout > 0
  function automatic real gap_charge(input real position, input real rotor, input real node);
    return gap_difference(position) * (rotor - node);
  endfunction

  // ---------------------------------------------------------------------------
  // Reset and release
  // ---------------------------------------------------------------------------

  real rotor_at_release;
  real charge_at_release;

  always @(ca_rst or x or v_rotor) begin
    if (ca_rst) begin
      rotor_at_release  = v_rotor;
      v_input           = VCM;
      charge_at_release = gap_charge(x, v_rotor, VCM);
      vout              = 0.0;
    end else begin
      v_input = VCM + CM_SHARE * (v_rotor - rotor_at_release);
      vout    = LOOP_GAIN * (gap_charge(x, v_rotor, v_input) - charge_at_release) / CF;
      // After the rotor step the output stays short by what settling leaves
      // at the after-sample.
      if (v_rotor != rotor_at_release) vout = vout * (1.0 - SETTLE_ERROR);
    end
  end

endmodule

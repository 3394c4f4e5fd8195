// -----------------------------------------------------------------------------
// gain_tb.sv  charge amplifier output for a held displacement
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gain_tb;

  real  x = 0.0, v_rotor = 0.0, v_input, vout;
  logic ca_rst = 1'b1;

  charge_amp #(.VCM(0.99), .OTA_GAIN(1000.0), .SETTLE_ERROR(0.0)) amplifier (
    .ca_rst(ca_rst), .x(x), .v_rotor(v_rotor), .v_input(v_input), .vout(vout)
  );

  // released at rotor 0, then the rotor steps to vdd with x held at 5 nm
  initial begin
    x = 5e-9;
    #10 ca_rst = 1'b0;
    #10 v_rotor = 1.8;
    #10 $display("gain_mv_per_nm %.6e", vout * 1e3 / 5.0);
    $finish;
  end

endmodule

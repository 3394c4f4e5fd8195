// -----------------------------------------------------------------------------
// element_tb.sv  free ringing of the sense element
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module element_tb;

  // electrodes at one level, so only the mechanics act
  real  level = 0.9;
  real  x, velocity, x_integral, net_force;
  logic tick = 1'b0;

  sense_element element (
    .tick(tick), .v_rotor(level), .v_stator_p(level), .v_stator_n(level),
    .f_external(0.0), .x(x), .velocity(velocity), .x_integral(x_integral),
    .net_force(net_force)
  );

  // impulse of 1 mm/s at 1 us, then x every 200 ns for 2 ms
  initial begin
    #1000 element.velocity = 1e-3;
    repeat (10000) begin
      #200 tick = ~tick;
      #0.001 $display("%.4e %.6e", $realtime * 1e-9, x);
    end
    $finish;
  end

endmodule

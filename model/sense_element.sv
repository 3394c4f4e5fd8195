// -----------------------------------------------------------------------------
// sense_element.sv  parallel-plate proof mass of the bench
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sense_element #(
  parameter real MASS    = 0.08e-9,
  parameter real F0      = 16.2e3,
  parameter real QUALITY = 17.6,
  parameter real C0      = 60e-15,
  parameter real G0      = 1e-6
) (
  input  logic tick,
  input  real  v_rotor,
  input  real  v_stator_p,
  input  real  v_stator_n,
  input  real  f_external,
  output real  x,
  output real  velocity,
  output real  x_integral,
  output real  net_force
);

  // ---------------------------------------------------------------------------
  // Mechanics
  // ---------------------------------------------------------------------------
  // m x'' + b x' + k x = F, with F held over each interval between inputs.
  // Positive x closes the stator_p gap.

  localparam real PI        = 3.14159265358979;
  localparam real OMEGA0    = 2.0 * PI * F0;
  localparam real STIFFNESS = MASS * OMEGA0 * OMEGA0;
  localparam real DAMPING   = MASS * OMEGA0 / QUALITY;
  localparam real SIGMA     = DAMPING / (2.0 * MASS);
  localparam real OMEGA_D   = OMEGA0 * $sqrt(1.0 - 1.0 / (4.0 * QUALITY * QUALITY));

  // gap forces, positive toward stator_p
  function automatic real plate_force(input real position, input real rotor,
                                      input real stator_p, input real stator_n);
    real across_p, across_n;
    across_p = stator_p - rotor;
    across_n = stator_n - rotor;
    return 0.5 * C0 * G0 * (across_p * across_p / ((G0 - position) * (G0 - position))
                          - across_n * across_n / ((G0 + position) * (G0 + position)));
  endfunction

  real last_time;

  // Exact step of the damped oscillator under a constant force. The time
  // integral of x follows from u'' + 2 sigma u' + w0^2 u = 0 integrated once.
  task automatic advance(input real now);
    real dt, rest, u, decay, c, s, u_next, v_next;
    dt = now - last_time;
    if (dt > 0.0) begin
      rest   = net_force / STIFFNESS;
      u      = x - rest;
      decay  = $exp(-SIGMA * dt);
      c      = $cos(OMEGA_D * dt);
      s      = $sin(OMEGA_D * dt);
      u_next = decay * (u * c + (velocity + SIGMA * u) / OMEGA_D * s);
      v_next = decay * (velocity * c - (OMEGA0 * OMEGA0 * u + SIGMA * velocity) / OMEGA_D * s);
      x_integral = x_integral + rest * dt
                 - (v_next - velocity + 2.0 * SIGMA * (u_next - u)) / (OMEGA0 * OMEGA0);
      x        = rest + u_next;
      velocity = v_next;
    end
    last_time = now;
  endtask

  initial begin
    x          = 0.0;
    velocity   = 0.0;
    x_integral = 0.0;
    net_force  = 0.0;
    last_time  = 0.0;
  end

  // Every phase edge arrives on tick, so x is current whenever a switch moves.
  always @(tick or v_rotor or v_stator_p or v_stator_n or f_external) begin
    advance($realtime * 1e-9);
    net_force = f_external + plate_force(x, v_rotor, v_stator_p, v_stator_n);
  end

endmodule

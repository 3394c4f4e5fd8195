// -----------------------------------------------------------------------------
// logic_reset_tb.sv  unknown outputs of the sequencer netlist after reset
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_reset_tb;

  import phase_table::*;

  localparam real HALF_NS      = 33.333;
  localparam int  RESET_CLOCKS = 6;
  localparam int  AFTER_CLOCKS = 4 * 32;

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  wire  [OUTPUTS-1:0] phases;

  phase_seq_bus #(.LOOP_MODEL(1'b1)) dut (.clk(clk), .rst_n(rst_n), .q_bench(1'b0), .outputs(phases));

  always #(HALF_NS) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Watch window
  // ---------------------------------------------------------------------------
  // The netlist starts with every flop unknown and rst_n high. The window
  // opens at the first clock edge, rising or falling, after rst_n falls, and
  // closes AFTER_CLOCKS rising edges after the last release. From its opening
  // every output must be 0 or 1 at every instant, glitches within a time step
  // included. A second reset is asserted in the feedback of a bank-b period.
  // q is forced unknown while rst_n is low and given back at release.

  bit                 watching = 1'b0;
  logic [OUTPUTS-1:0] unknown  = '0;
  realtime            first_seen [OUTPUTS];

  always @(phases or watching)
    if (watching)
      for (int i = 0; i < OUTPUTS; i++)
        if ((phases[i] !== 1'b0 && phases[i] !== 1'b1) && !unknown[i]) begin
          unknown[i]    = 1'b1;
          first_seen[i] = $realtime;
        end

  task automatic assert_reset();
    rst_n = 1'b0;
    force dut.q = 1'bx;
    @(clk);
    watching = 1'b1;
    repeat (RESET_CLOCKS) @(posedge clk);
    @(negedge clk);
    #(HALF_NS / 2.0);
    rst_n = 1'b1;
    release dut.q;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // The second assertion falls 5 ns after start 12 of period 1: after release
  // two rising edges reach start 18, 14 more start period 0 and 44 more
  // start 12 of period 1.

  int count = 0;

  initial begin
    repeat (3) @(posedge clk);
    #(HALF_NS / 2.0);
    assert_reset();

    repeat (2 + 14 + 32 + 12) @(posedge clk);
    #(5.0);
    assert_reset();

    repeat (AFTER_CLOCKS) @(posedge clk);
    #(HALF_NS);
    watching = 1'b0;

    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) begin
        count++;
        $display("FAIL %s unknown at %.1f ns", name_of(i), first_seen[i]);
      end
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule

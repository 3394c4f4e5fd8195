// -----------------------------------------------------------------------------
// phase_seq_tb.sv  self-checking testbench of the phase sequencer
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module phase_seq_tb;

  import phase_table::*;

  localparam real HALF_NS   = 33.333;
  localparam real CLOCK_NS  = 2.0 * HALF_NS;
  localparam real SETTLE_NS = 10.0;
  localparam int  PERIODS   = 4;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic q = 1'b0;
  logic [OUTPUTS-1:0] outputs;

  phase_seq_bus dut (.clk(clk), .rst_n(rst_n), .q_bench(q), .outputs(outputs));

  always #(HALF_NS) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Bookkeeping
  // ---------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  task automatic check(bit condition, string message);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  // q pattern per period, chosen so that it matches neither bank nor parity
  bit q_pattern [PERIODS] = '{1'b1, 1'b0, 1'b0, 1'b1};

  // ---------------------------------------------------------------------------
  // Stimulus and checks
  // ---------------------------------------------------------------------------

  initial begin
    bit   match [OUTPUTS];
    bit   clean [OUTPUTS];
    bit   dout_match;
    int   half;

    // reset values while rst_n is low
    repeat (3) @(posedge clk);
    #(SETTLE_NS);
    for (int i = 0; i < OUTPUTS; i++)
      check(outputs[i] === RESET_VALUE[i],
            $sformatf("%s in reset: got %b, expected %b", name_of(i), outputs[i], RESET_VALUE[i]));

    // release between edges, then wait for the two synchroniser flops
    @(negedge clk);
    #(HALF_NS / 2.0);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(SETTLE_NS);

    // first half of clock 18 keeps the reset values
    for (int i = 0; i < OUTPUTS; i++) clean[i] = 1'b1;
    check(outputs === RESET_VALUE, $sformatf("outputs at start 18 after release: %b", outputs));

    // rest of the release period, from mid 18
    // st_vcm stays high from reset until its own start 19, so it never drops
    for (int i = 0; i < OUTPUTS; i++) match[i] = 1'b1;
    for (half = 37; half < 64; half++) begin
      @(clk);
      #(SETTLE_NS);
      for (int i = 0; i < OUTPUTS; i++)
        if ($isunknown(outputs[i])) clean[i] = 1'b0;
      for (int i = 0; i < DOUT; i++) begin
        if (outputs[i] !== expected_after_release(i, half)) begin
          if (match[i])
            $display("     %s before period 0 at %s: got %b", name_of(i), edge_name(half), outputs[i]);
          match[i] = 1'b0;
        end
      end
      if (half == 40) q = q_pattern[0];
    end
    for (int i = 0; i < DOUT; i++)
      check(match[i], $sformatf("%s from mid 18 to the end of the release period", name_of(i)));

    // full periods
    for (int period = 0; period < PERIODS; period++) begin
      for (int i = 0; i < OUTPUTS; i++) match[i] = 1'b1;
      dout_match = 1'b1;

      for (half = 0; half < 64; half++) begin
        @(clk);
        #(SETTLE_NS);
        for (int i = 0; i < OUTPUTS; i++) begin
          if ($isunknown(outputs[i])) clean[i] = 1'b0;
          if (i != DOUT && outputs[i] !== expected(i, period, half)) begin
            if (match[i])
              $display("     %s period %0d at %s: got %b", name_of(i), period, edge_name(half), outputs[i]);
            match[i] = 1'b0;
          end
        end
        if (half >= 20 && outputs[DOUT] !== q_pattern[period]) dout_match = 1'b0;
        if (half < 20 && period > 0 && outputs[DOUT] !== q_pattern[period - 1]) dout_match = 1'b0;
        if (half == 40 && period + 1 < PERIODS) q = q_pattern[period + 1];
      end

      for (int i = 0; i < OUTPUTS; i++)
        if (i != DOUT)
          check(match[i], $sformatf("%s edges in period %0d (bank %s)",
                                    name_of(i), period, (period % 2 == 0) ? "a" : "b"));
      check(dout_match, $sformatf("dout takes q of period %0d at start 10 and holds it", period));
    end

    for (int i = 0; i < OUTPUTS; i++)
      check(clean[i], $sformatf("%s never unknown after release", name_of(i)));

    // asynchronous reset in the middle of the feedback window
    wait (outputs[FB] === 1'b1);
    #(2.0 * CLOCK_NS + 5.0);
    rst_n = 1'b0;
    #(SETTLE_NS);
    check(outputs === RESET_VALUE, $sformatf("outputs after reset in feedback: %b", outputs));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sequencer checks failed");
    $finish(0);
  end

  // ---------------------------------------------------------------------------
  // Feedback width
  // ---------------------------------------------------------------------------

  real fb_start = -1.0;

  always @(outputs[FB]) begin
    if (outputs[FB] === 1'b1) fb_start = $realtime;
    else if (outputs[FB] === 1'b0 && fb_start >= 0.0 && rst_n) begin
      check(($realtime - fb_start) / CLOCK_NS > 7.999 && ($realtime - fb_start) / CLOCK_NS < 8.001,
            $sformatf("fb width %.3f clocks", ($realtime - fb_start) / CLOCK_NS));
    end
  end

endmodule

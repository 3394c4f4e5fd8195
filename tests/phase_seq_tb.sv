// -----------------------------------------------------------------------------
// phase_seq_tb.sv  self-checking testbench of the phase sequencer
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module phase_seq_tb;

  localparam real HALF_NS   = 33.333;
  localparam real CLOCK_NS  = 2.0 * HALF_NS;
  localparam real SETTLE_NS = 10.0;
  localparam int  PERIODS   = 4;
  localparam int  OUTPUTS   = 23;

  localparam int CA_RST = 0, LEAD_RST = 1, SMP_BEF_A = 2, SMP_BEF_B = 3,
                 SMP_AFT_A = 4, SMP_AFT_B = 5, SMP_BEF_A_BOT = 6,
                 SMP_BEF_B_BOT = 7, SMP_AFT_A_BOT = 8, SMP_AFT_B_BOT = 9,
                 DUMP_A = 10, DUMP_B = 11, ZERO = 12, CMP_CLK = 13, SENSE = 14,
                 FB = 15, ROTOR_LO = 16, ROTOR_HI = 17, ST_SHORT = 18,
                 ST_VCM = 19, CMFB_RFSH = 20, DOUT = 21, DOUT_VALID = 22;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic q = 1'b0;
  logic [OUTPUTS-1:0] outputs;

  phase_seq dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .q          (q),
    .ca_rst        (outputs[CA_RST]),
    .lead_rst      (outputs[LEAD_RST]),
    .smp_bef_a     (outputs[SMP_BEF_A]),
    .smp_bef_b     (outputs[SMP_BEF_B]),
    .smp_aft_a     (outputs[SMP_AFT_A]),
    .smp_aft_b     (outputs[SMP_AFT_B]),
    .smp_bef_a_bot (outputs[SMP_BEF_A_BOT]),
    .smp_bef_b_bot (outputs[SMP_BEF_B_BOT]),
    .smp_aft_a_bot (outputs[SMP_AFT_A_BOT]),
    .smp_aft_b_bot (outputs[SMP_AFT_B_BOT]),
    .dump_a        (outputs[DUMP_A]),
    .dump_b        (outputs[DUMP_B]),
    .zero          (outputs[ZERO]),
    .cmp_clk       (outputs[CMP_CLK]),
    .sense         (outputs[SENSE]),
    .fb            (outputs[FB]),
    .rotor_lo      (outputs[ROTOR_LO]),
    .rotor_hi      (outputs[ROTOR_HI]),
    .st_short      (outputs[ST_SHORT]),
    .st_vcm        (outputs[ST_VCM]),
    .cmfb_rfsh     (outputs[CMFB_RFSH]),
    .dout          (outputs[DOUT]),
    .dout_valid    (outputs[DOUT_VALID])
  );

  function automatic string name_of(int index);
    case (index)
      CA_RST:     return "ca_rst";
      LEAD_RST:   return "lead_rst";
      SMP_BEF_A:  return "smp_bef_a";
      SMP_BEF_B:  return "smp_bef_b";
      SMP_AFT_A:  return "smp_aft_a";
      SMP_AFT_B:  return "smp_aft_b";
      SMP_BEF_A_BOT: return "smp_bef_a_bot";
      SMP_BEF_B_BOT: return "smp_bef_b_bot";
      SMP_AFT_A_BOT: return "smp_aft_a_bot";
      SMP_AFT_B_BOT: return "smp_aft_b_bot";
      DUMP_A:     return "dump_a";
      DUMP_B:     return "dump_b";
      ZERO:       return "zero";
      CMP_CLK:    return "cmp_clk";
      SENSE:      return "sense";
      FB:         return "fb";
      ROTOR_LO:   return "rotor_lo";
      ROTOR_HI:   return "rotor_hi";
      ST_SHORT:   return "st_short";
      ST_VCM:     return "st_vcm";
      CMFB_RFSH:  return "cmfb_rfsh";
      DOUT:       return "dout";
      default:    return "dout_valid";
    endcase
  endfunction

  // ca_rst, lead_rst, zero, st_vcm and the eight sample phases are high
  localparam logic [OUTPUTS-1:0] RESET_VALUE = 23'h0813ff;

  always #(HALF_NS) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Expected waveforms
  // ---------------------------------------------------------------------------
  // Edges are in half clocks within a period: 2k starts clock k, 2k+1 is the
  // middle of clock k. Bank a samples in even periods and dumps in odd ones.

  function automatic bit inside_window(int half, int on, int off);
    return (on <= off) ? (half >= on && half < off) : (half >= on || half < off);
  endfunction

  function automatic bit expected(int index, int period, int half);
    bit bank_a;
    bank_a = (period % 2 == 0);
    case (index)
      CA_RST:     return inside_window(half, 20,  2);
      LEAD_RST:   return inside_window(half, 36,  3);
      SMP_BEF_A:  return inside_window(half,  1,  4) &&  bank_a;
      SMP_BEF_B:  return inside_window(half,  1,  4) && !bank_a;
      SMP_AFT_A:  return inside_window(half,  1, 19) &&  bank_a;
      SMP_AFT_B:  return inside_window(half,  1, 19) && !bank_a;
      SMP_BEF_A_BOT: return inside_window(half,  1,  3) &&  bank_a;
      SMP_BEF_B_BOT: return inside_window(half,  1,  3) && !bank_a;
      SMP_AFT_A_BOT: return inside_window(half,  1, 18) &&  bank_a;
      SMP_AFT_B_BOT: return inside_window(half,  1, 18) && !bank_a;
      DUMP_A:     return inside_window(half,  5, 36) && !bank_a;
      DUMP_B:     return inside_window(half,  5, 36) &&  bank_a;
      ZERO:       return inside_window(half, 37, 63);
      CMP_CLK:    return inside_window(half, 18, 19);
      SENSE:      return inside_window(half,  0, 19);
      FB:         return inside_window(half, 20, 36);
      ROTOR_LO:   return inside_window(half,  0,  4) || inside_window(half, 20, 36);
      ROTOR_HI:   return inside_window(half,  5, 19);
      ST_SHORT:   return inside_window(half, 36, 63);
      ST_VCM:     return inside_window(half, 38, 63);
      CMFB_RFSH:  return inside_window(half, 40, 60);
      DOUT_VALID: return inside_window(half, 20, 22);
      default:    return 1'b0;
    endcase
  endfunction

  function automatic string edge_name(int half);
    return $sformatf("%s %0d", (half % 2 == 0) ? "start" : "mid", half / 2);
  endfunction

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
        if (outputs[i] !== (expected(i, 1, half) || (i == ST_VCM && half == 37))) begin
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

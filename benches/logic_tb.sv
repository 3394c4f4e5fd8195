// -----------------------------------------------------------------------------
// logic_tb.sv  sequencer netlist closed around the loop model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

  import phase_table::*;

  localparam real HALF_NS      = 33.333;
  localparam real CLOCK_NS     = 2.0 * HALF_NS;
  localparam real SETTLE_NS    = 10.0;
  localparam int  RESET_CLOCKS = 6;
  localparam int  FIRST_RUN    = 401;
  localparam int  SECOND_RUN   = 400;
  localparam int  MESSAGES     = 40;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  wire  [OUTPUTS-1:0] phases;

  phase_seq_bus #(.LOOP_MODEL(1'b1)) dut (.clk(clk), .rst_n(rst_n), .q_bench(1'b0), .outputs(phases));

  always #(HALF_NS) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Tally
  // ---------------------------------------------------------------------------

  int checks   = 0;
  int failures = 0;

  task automatic check(bit condition, string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= MESSAGES) $display("FAIL %s", message);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Phase relations
  // ---------------------------------------------------------------------------
  // An APART pair is never high together, and each turns on at least half a
  // clock after the other turns off. st_short turns on at the edge that ends
  // fb, one AND gate later, so that pair is held to DISJOINT alone.
  // OPENS_AFTER: the first turns on only after the second has been off for
  // half a clock. CLOSES_BEFORE: the first is off at least half a clock
  // before the second turns off.

  localparam int APART = 0, DISJOINT = 1, OPENS_AFTER = 2, CLOSES_BEFORE = 3;
  localparam int RELATIONS = 34;

  function automatic int relation_kind(int k);
    if (k < 17)  return APART;
    if (k == 17) return DISJOINT;
    if (k < 26)  return OPENS_AFTER;
    return CLOSES_BEFORE;
  endfunction

  function automatic logic [15:0] pair(int first, int second);
    return {first[7:0], second[7:0]};
  endfunction

  function automatic logic [15:0] relation(int k);
    case (k)
      0:       return pair(SENSE,         FB);
      1:       return pair(ROTOR_LO,      ROTOR_HI);
      2:       return pair(CMP_CLK,       FB);
      3:       return pair(CMP_CLK,       ZERO);
      4:       return pair(SENSE,         ST_SHORT);
      5:       return pair(SENSE,         ST_VCM);
      6:       return pair(FB,            ST_VCM);
      7:       return pair(ROTOR_HI,      ST_VCM);
      8:       return pair(ROTOR_LO,      ST_VCM);
      9:       return pair(DUMP_A,        SMP_BEF_A);
      10:      return pair(DUMP_A,        SMP_AFT_A);
      11:      return pair(DUMP_A,        SMP_BEF_A_BOT);
      12:      return pair(DUMP_A,        SMP_AFT_A_BOT);
      13:      return pair(DUMP_B,        SMP_BEF_B);
      14:      return pair(DUMP_B,        SMP_AFT_B);
      15:      return pair(DUMP_B,        SMP_BEF_B_BOT);
      16:      return pair(DUMP_B,        SMP_AFT_B_BOT);
      17:      return pair(ST_SHORT,      FB);
      18:      return pair(CA_RST,        SMP_BEF_A);
      19:      return pair(CA_RST,        SMP_AFT_A);
      20:      return pair(CA_RST,        SMP_BEF_A_BOT);
      21:      return pair(CA_RST,        SMP_AFT_A_BOT);
      22:      return pair(CA_RST,        SMP_BEF_B);
      23:      return pair(CA_RST,        SMP_AFT_B);
      24:      return pair(CA_RST,        SMP_BEF_B_BOT);
      25:      return pair(CA_RST,        SMP_AFT_B_BOT);
      26:      return pair(CA_RST,        SMP_BEF_A_BOT);
      27:      return pair(CA_RST,        SMP_BEF_B_BOT);
      28:      return pair(SMP_BEF_A_BOT, SMP_BEF_A);
      29:      return pair(SMP_BEF_A,     SMP_AFT_A_BOT);
      30:      return pair(SMP_AFT_A_BOT, SMP_AFT_A);
      31:      return pair(SMP_BEF_B_BOT, SMP_BEF_B);
      32:      return pair(SMP_BEF_B,     SMP_AFT_B_BOT);
      default: return pair(SMP_AFT_B_BOT, SMP_AFT_B);
    endcase
  endfunction

  int first_of  [RELATIONS];
  int second_of [RELATIONS];
  int kind_of   [RELATIONS];

  initial
    for (int k = 0; k < RELATIONS; k++) begin
      logic [15:0] both;
      both         = relation(k);
      first_of[k]  = both[15:8];
      second_of[k] = both[7:0];
      kind_of[k]   = relation_kind(k);
    end

  function automatic string relation_name(int k);
    string words;
    case (kind_of[k])
      APART:       words = "half a clock apart from";
      DISJOINT:    words = "never high with";
      OPENS_AFTER: words = "on only after off of";
      default:     words = "off before off of";
    endcase
    return $sformatf("%s %s %s", name_of(first_of[k]), words, name_of(second_of[k]));
  endfunction

  // Rules at one clock edge: earlier is the settled state of the previous
  // half clock, later the settled state after this edge.
  bit relations_armed = 1'b0;
  bit relation_failed [RELATIONS];

  task automatic judge_relations(logic [OUTPUTS-1:0] earlier, logic [OUTPUTS-1:0] later);
    bit a_was, a_is, b_was, b_is, holds;
    for (int k = 0; k < RELATIONS; k++) begin
      a_was = (earlier[first_of[k]] === 1'b1);
      a_is  = (later[first_of[k]] === 1'b1);
      b_was = (earlier[second_of[k]] === 1'b1);
      b_is  = (later[second_of[k]] === 1'b1);
      case (kind_of[k])
        APART:       holds = !(a_is && b_is) && !(a_is && !a_was && b_was) && !(b_is && !b_was && a_was);
        DISJOINT:    holds = !(a_is && b_is);
        OPENS_AFTER: holds = !(a_is && !a_was && (b_was || b_is));
        default:     holds = !(b_was && !b_is && (a_was || a_is));
      endcase
      if (!holds) relation_failed[k] = 1'b1;
    end
  endtask

  // The pairs that must never be high together are also watched between
  // edges, once every change of a time step has landed.
  logic [OUTPUTS-1:0] landed;

  always @(phases) landed <= phases;

  always @(landed)
    if (relations_armed)
      for (int k = 0; k < 18; k++)
        if (landed[first_of[k]] === 1'b1 && landed[second_of[k]] === 1'b1)
          relation_failed[k] = 1'b1;

  // ---------------------------------------------------------------------------
  // Changes away from the clock edges
  // ---------------------------------------------------------------------------
  // An output may change once in the SETTLE_NS after an edge and never
  // between that and the next edge. An unknown change counts as stray.

  bit                 edges_armed = 1'b0;
  bit                 settling    = 1'b0;
  logic [OUTPUTS-1:0] toggled  = '0;
  logic [OUTPUTS-1:0] stray;
  logic [OUTPUTS-1:0] previous;

  always @(phases) begin
    if (edges_armed) begin
      stray   |= settling ? (toggled & (phases ^ previous)) : (phases ^ previous);
      toggled |= phases ^ previous;
    end
    previous = phases;
  end

  // ---------------------------------------------------------------------------
  // Feedback width
  // ---------------------------------------------------------------------------

  int  fb_rises  = 0;
  int  fb_falls  = 0;
  int  fb_clocks = 0;
  real fb_start  = 0.0;
  real fb_width  = 0.0;

  always @(phases[FB])
    if (relations_armed) begin
      if (phases[FB] === 1'b1) begin
        fb_rises++;
        fb_start = $realtime;
      end else begin
        fb_falls++;
        fb_width = ($realtime - fb_start) / CLOCK_NS;
      end
    end

  always @(posedge clk)
    if (relations_armed && phases[FB] === 1'b1) fb_clocks++;

  // ---------------------------------------------------------------------------
  // Edge stepping
  // ---------------------------------------------------------------------------

  logic q_at_edge;

  task automatic next_edge();
    @(clk);
    q_at_edge = dut.q;
    toggled   = '0;
    settling  = 1'b1;
    #(SETTLE_NS);
    settling  = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Expected outputs
  // ---------------------------------------------------------------------------
  // One word for each half clock of an even period, an odd period and the
  // release period. The dout bit is set by the run.

  logic [OUTPUTS-1:0] wanted [3 * 64];

  localparam int EVEN = 0, ODD = 64, RELEASE = 128;

  initial
    for (int half = 0; half < 64; half++)
      for (int i = 0; i < OUTPUTS; i++) begin
        wanted[EVEN + half][i]    = expected(i, 0, half);
        wanted[ODD + half][i]     = expected(i, 1, half);
        wanted[RELEASE + half][i] = expected_after_release(i, half);
      end

  // Outputs that differ from the word, unknown ones included
  function automatic logic [OUTPUTS-1:0] differences(logic [OUTPUTS-1:0] word);
    logic [OUTPUTS-1:0] result;
    if (phases === word) return '0;
    for (int i = 0; i < OUTPUTS; i++) result[i] = (phases[i] !== word[i]);
    return result;
  endfunction

  logic [OUTPUTS-1:0] reported = '0;

  task automatic compare(logic [OUTPUTS-1:0] word, string place, inout logic [OUTPUTS-1:0] wrong);
    logic [OUTPUTS-1:0] found;
    found = differences(word);
    if (found != '0)
      for (int i = 0; i < OUTPUTS; i++)
        if (found[i] && !wrong[i] && !reported[i]) begin
          $display("     %s %s: got %b", name_of(i), place, phases[i]);
          reported[i] = 1'b1;
        end
    wrong |= found;
  endtask

  // ---------------------------------------------------------------------------
  // Reset
  // ---------------------------------------------------------------------------
  // Checked at every edge while rst_n is low. Both banks are cleared when all
  // eight sample phases stay high and neither bank dumps.

  localparam logic [OUTPUTS-1:0] SAMPLES = (1 << SMP_BEF_A) | (1 << SMP_BEF_B) |
    (1 << SMP_AFT_A) | (1 << SMP_AFT_B) | (1 << SMP_BEF_A_BOT) | (1 << SMP_BEF_B_BOT) |
    (1 << SMP_AFT_A_BOT) | (1 << SMP_AFT_B_BOT);
  localparam logic [OUTPUTS-1:0] DUMPS = (1 << DUMP_A) | (1 << DUMP_B);

  task automatic hold_reset(string occasion);
    logic [OUTPUTS-1:0] wrong;
    bit                 cleared;
    wrong   = '0;
    cleared = 1'b1;
    for (int half = 0; half < 2 * RESET_CLOCKS; half++) begin
      next_edge();
      compare(RESET_VALUE, {"in ", occasion}, wrong);
      cleared &= ((phases & SAMPLES) === SAMPLES) && ((phases & DUMPS) === '0);
    end
    for (int i = 0; i < OUTPUTS; i++)
      check(!wrong[i], $sformatf("%s holds %b through %s", name_of(i), RESET_VALUE[i], occasion));
    check(cleared, $sformatf("both banks sampled and neither dumped through %s", occasion));
  endtask

  // Release falls a quarter clock after a falling edge. The second rising edge
  // after it starts clock 18 of the period ahead of period 0.
  task automatic release_reset();
    @(negedge clk);
    #(HALF_NS / 2.0);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
  endtask

  // ---------------------------------------------------------------------------
  // Periods
  // ---------------------------------------------------------------------------
  // Runs from start 18 after a release through the given number of full
  // periods and then stop_half edges of the next one. dout must hold the q of
  // start 10 from that edge to the next start 10, and 0 before the first.

  int decisions = 0;
  int ones      = 0;

  task automatic run(int periods, int stop_half);
    logic [OUTPUTS-1:0] wrong;
    logic [OUTPUTS-1:0] earlier;
    logic [OUTPUTS-1:0] word;
    logic               decision;
    bit                 sampled_a, sampled_b, dumped_a, dumped_b, last_sampled_a;
    int                 period, half;

    // start 18 to the end of the release period
    #(SETTLE_NS);
    wrong       = '0;
    stray       = '0;
    previous    = phases;
    edges_armed = 1'b1;
    compare(wanted[RELEASE + 36], "after release at start 18", wrong);
    for (half = 37; half < 64; half++) begin
      next_edge();
      compare(wanted[RELEASE + half], {"after release at ", edge_name(half)}, wrong);
    end
    for (int i = 0; i < OUTPUTS; i++)
      check(!wrong[i] && stray[i] === 1'b0, $sformatf("%s from release to period 0", name_of(i)));

    // full periods, then the start of the next one
    earlier         = phases;
    decision        = 1'b0;
    last_sampled_a  = 1'b0;
    relations_armed = 1'b1;
    for (period = 0; period <= periods; period++) begin
      wrong = '0;
      stray = '0;
      for (int k = 0; k < RELATIONS; k++) relation_failed[k] = 1'b0;
      {sampled_a, sampled_b, dumped_a, dumped_b} = 4'b0000;
      fb_rises  = 0;
      fb_falls  = 0;
      fb_clocks = 0;

      for (half = 0; half < 64 && (period < periods || half < stop_half); half++) begin
        next_edge();
        if (half == 20) begin
          decision = q_at_edge;
          if (period < periods && !$isunknown(decision)) begin
            decisions++;
            ones += decision;
          end
        end
        word       = wanted[(period % 2 == 0 ? EVEN : ODD) + half];
        word[DOUT] = decision;
        compare(word, $sformatf("period %0d at %s", period, edge_name(half)), wrong);
        if (half == 20 && $isunknown(decision)) wrong[DOUT] = 1'b1;
        if (phases !== earlier) judge_relations(earlier, phases);
        sampled_a |= (phases[SMP_BEF_A] | phases[SMP_AFT_A] | phases[SMP_BEF_A_BOT] | phases[SMP_AFT_A_BOT]) === 1'b1;
        sampled_b |= (phases[SMP_BEF_B] | phases[SMP_AFT_B] | phases[SMP_BEF_B_BOT] | phases[SMP_AFT_B_BOT]) === 1'b1;
        dumped_a  |= phases[DUMP_A] === 1'b1;
        dumped_b  |= phases[DUMP_B] === 1'b1;
        earlier = phases;
      end

      if (period == periods) begin
        for (int i = 0; i < OUTPUTS; i++)
          check(!wrong[i] && stray[i] === 1'b0,
                $sformatf("%s in period %0d up to %s", name_of(i), period, edge_name(half)));
        break;
      end

      for (int i = 0; i < OUTPUTS; i++)
        check(!wrong[i] && stray[i] === 1'b0, $sformatf("%s edges in period %0d", name_of(i), period));
      for (int k = 0; k < RELATIONS; k++)
        check(!relation_failed[k], $sformatf("%s in period %0d", relation_name(k), period));
      check(fb_rises == 1 && fb_falls == 1 && fb_clocks == 8 && fb_width > 7.999 && fb_width < 8.001,
            $sformatf("fb once for 8 clocks in period %0d: %0d on, %0d off, %0d rising edges, %.3f clocks",
                      period, fb_rises, fb_falls, fb_clocks, fb_width));
      check(sampled_a != sampled_b && dumped_a != dumped_b && sampled_a == dumped_b &&
            (period == 0 ? sampled_a : sampled_a != last_sampled_a),
            $sformatf("period %0d samples bank %s%s and dumps bank %s%s", period,
                      sampled_a ? "a" : "", sampled_b ? "b" : "", dumped_a ? "a" : "", dumped_b ? "b" : ""));
      last_sampled_a = sampled_a;
    end

    relations_armed = 1'b0;
    edges_armed     = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // Power-up reset, a first run, an asynchronous reset in the feedback of a
  // bank-b period, and a second run.

  initial begin
    hold_reset("power-up reset");
    release_reset();
    run(FIRST_RUN, 26);

    #(5.0);
    rst_n = 1'b0;
    #(SETTLE_NS);
    check(phases === RESET_VALUE, $sformatf("outputs on reset in feedback: %b", phases));
    hold_reset("reset in feedback");
    release_reset();
    run(SECOND_RUN, 0);

    $display("%0d checks over %0d periods, %0d of %0d decisions high",
             checks, FIRST_RUN + SECOND_RUN, ones, decisions);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

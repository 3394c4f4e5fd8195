// -----------------------------------------------------------------------------
// phase_seq.sv  phase sequencer of the sense channel
// -----------------------------------------------------------------------------

module phase_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic q,
  output logic ca_rst,
  output logic lead_rst,
  output logic smp_bef_a,
  output logic smp_bef_b,
  output logic smp_aft_a,
  output logic smp_aft_b,
  output logic smp_bef_a_bot,
  output logic smp_bef_b_bot,
  output logic smp_aft_a_bot,
  output logic smp_aft_b_bot,
  output logic dump_a,
  output logic dump_b,
  output logic zero,
  output logic cmp_clk,
  output logic sense,
  output logic fb,
  output logic rotor_lo,
  output logic rotor_hi,
  output logic st_short,
  output logic st_vcm,
  output logic cmfb_rfsh,
  output logic dout,
  output logic dout_valid
);

  // ---------------------------------------------------------------------------
  // Edge numbering
  // ---------------------------------------------------------------------------
  // Edges are counted in half clocks: 2k is the rising edge that starts clock
  // k and 2k+1 the falling edge in its middle. A window [on, off) wraps at 64.

  localparam int HALVES = 64;

  function automatic logic in_window(input int edge_index, input int on, input int off);
    int from_on, length;
    from_on = (edge_index - on + HALVES) % HALVES;
    length  = (off - on + HALVES) % HALVES;
    return from_on < length;
  endfunction

  // ---------------------------------------------------------------------------
  // Reset release
  // ---------------------------------------------------------------------------
  // Assertion is asynchronous, release is retimed by two rising-edge flops so
  // that every register leaves reset together and no phase starts with a runt.

  logic [1:0] release_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign run_n = release_sync[1];

  // ---------------------------------------------------------------------------
  // Clock counter and bank
  // ---------------------------------------------------------------------------
  // The counter waits at clock 18 during reset, so the first active rising
  // edge starts clock 19 and the first full period starts at clock 0 with
  // bank a. bank_b is high in periods that sample bank b.

  localparam logic [4:0] RESET_CLOCK = 5'd18;

  logic [4:0] count;
  logic [4:0] count_next;
  logic       bank_b;
  logic       bank_b_next;
  int         rise_edge;
  int         fall_edge;

  assign count_next  = count + 5'd1;
  assign bank_b_next = (count == 5'd31) ? ~bank_b : bank_b;
  assign rise_edge   = 2 * int'(count_next);
  assign fall_edge   = 2 * int'(count) + 1;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      count  <= RESET_CLOCK;
      bank_b <= 1'b1;
    end else begin
      count  <= count_next;
      bank_b <= bank_b_next;
    end

  // ---------------------------------------------------------------------------
  // Rising-edge phase registers
  // ---------------------------------------------------------------------------

  logic rise_lead_rst,  rise_st_short;
  logic rise_smp_bef_a, rise_smp_bef_b;
  logic rise_smp_aft_a, rise_smp_aft_b;
  logic rise_dump_a,    rise_dump_b;
  logic rise_cmp_clk,   rise_sense,   rise_st_vcm;

  // The charge amplifier returns to reset when feedback starts, because the
  // off sense switches leak the driven stator into its inputs at 105 C and an
  // amplifier left open would rail and pull the held bank charge with it.

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      ca_rst         <= 1'b1;
      rise_lead_rst  <= 1'b1;
      rise_st_short  <= 1'b1;
      fb             <= 1'b0;
      rotor_lo       <= 1'b0;
      cmfb_rfsh      <= 1'b0;
      rise_smp_bef_a <= 1'b1;
      rise_smp_bef_b <= 1'b1;
      rise_smp_aft_a <= 1'b1;
      rise_smp_aft_b <= 1'b1;
      rise_dump_a    <= 1'b0;
      rise_dump_b    <= 1'b0;
      rise_cmp_clk   <= 1'b0;
      rise_sense     <= 1'b0;
      rise_st_vcm    <= 1'b1;
    end else begin
      ca_rst         <= in_window(rise_edge, 20,  2);
      rise_lead_rst  <= in_window(rise_edge, 36,  4);
      rise_st_short  <= in_window(rise_edge, 36,  0);
      fb             <= in_window(rise_edge, 20, 36);
      rotor_lo       <= in_window(rise_edge,  0,  4) | in_window(rise_edge, 20, 36);
      cmfb_rfsh      <= in_window(rise_edge, 40, 60);
      rise_smp_bef_a <= in_window(rise_edge,  0,  4) & ~bank_b_next;
      rise_smp_bef_b <= in_window(rise_edge,  0,  4) &  bank_b_next;
      rise_smp_aft_a <= in_window(rise_edge,  0, 18) & ~bank_b_next;
      rise_smp_aft_b <= in_window(rise_edge,  0, 18) &  bank_b_next;
      rise_dump_a    <= in_window(rise_edge,  4, 36) &  bank_b_next;
      rise_dump_b    <= in_window(rise_edge,  4, 36) & ~bank_b_next;
      rise_cmp_clk   <= in_window(rise_edge, 18, 20);
      rise_sense     <= in_window(rise_edge,  0, 20);
      rise_st_vcm    <= in_window(rise_edge, 38,  0);
    end

  // ---------------------------------------------------------------------------
  // Falling-edge phase registers
  // ---------------------------------------------------------------------------

  logic fall_lead_rst, fall_st_short, fall_smp_bef, fall_smp_aft, fall_dump;
  logic fall_cmp_clk,  fall_sense,   fall_st_vcm;

  always_ff @(negedge clk or negedge run_n)
    if (!run_n) begin
      zero          <= 1'b1;
      rotor_hi      <= 1'b0;
      fall_st_short <= 1'b0;
      smp_bef_a_bot <= 1'b1;
      smp_bef_b_bot <= 1'b1;
      smp_aft_a     <= 1'b1;
      smp_aft_b     <= 1'b1;
      fall_lead_rst <= 1'b1;
      fall_smp_bef  <= 1'b1;
      fall_smp_aft  <= 1'b1;
      fall_dump     <= 1'b0;
      fall_cmp_clk  <= 1'b0;
      fall_sense    <= 1'b0;
      fall_st_vcm   <= 1'b1;
    end else begin
      zero          <= in_window(fall_edge, 37, 63);
      rotor_hi      <= in_window(fall_edge,  5, 19);
      fall_st_short <= in_window(fall_edge, 35, 63);
      smp_bef_a_bot <= in_window(fall_edge,  1,  3) & ~bank_b;
      smp_bef_b_bot <= in_window(fall_edge,  1,  3) &  bank_b;
      smp_aft_a     <= in_window(fall_edge,  1, 19) & ~bank_b;
      smp_aft_b     <= in_window(fall_edge,  1, 19) &  bank_b;
      fall_lead_rst <= in_window(fall_edge, 35,  3);
      fall_smp_bef  <= in_window(fall_edge,  1,  5);
      fall_smp_aft  <= in_window(fall_edge,  1, 19);
      fall_dump     <= in_window(fall_edge,  5, 37);
      fall_cmp_clk  <= in_window(fall_edge, 17, 19);
      fall_sense    <= in_window(fall_edge, 63, 19);
      fall_st_vcm   <= in_window(fall_edge, 37, 63);
    end

  // ---------------------------------------------------------------------------
  // Mixed-edge phases
  // ---------------------------------------------------------------------------
  // A phase that turns on at one clock edge and off at the other is the AND
  // of a rising-edge and a falling-edge register whose windows overlap by the
  // wanted interval. The two inputs never change on the same edge, so the
  // gate output cannot glitch.

  assign lead_rst      = rise_lead_rst  & fall_lead_rst;

  // The stators are shorted on the edge that ends feedback, so the driven
  // stator never floats at vdd into hold and the force lasts exactly 8
  // clocks. The electrode driver holds the short off until the gates of its
  // stator drivers read off.
  assign st_short      = rise_st_short  & fall_st_short;
  assign smp_bef_a     = rise_smp_bef_a & fall_smp_bef;
  assign smp_bef_b     = rise_smp_bef_b & fall_smp_bef;
  assign smp_aft_a_bot = rise_smp_aft_a & fall_smp_aft;
  assign smp_aft_b_bot = rise_smp_aft_b & fall_smp_aft;
  assign dump_a    = rise_dump_a    & fall_dump;
  assign dump_b    = rise_dump_b    & fall_dump;
  assign cmp_clk   = rise_cmp_clk   & fall_cmp_clk;
  assign sense     = rise_sense     & fall_sense;
  assign st_vcm    = rise_st_vcm    & fall_st_vcm;

  // ---------------------------------------------------------------------------
  // Decision output
  // ---------------------------------------------------------------------------
  // q is taken at the start of clock 10, one clock after evaluation, when the
  // latch has settled.

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      dout       <= 1'b0;
      dout_valid <= 1'b0;
    end else begin
      dout_valid <= (count_next == 5'd10);
      if (count_next == 5'd10) dout <= q;
    end

endmodule

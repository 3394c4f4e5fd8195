// -----------------------------------------------------------------------------
// phase_table.sv  phase table of the sequencer benches
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

package phase_table;

  localparam int OUTPUTS = 23;

  localparam int CA_RST = 0, LEAD_RST = 1, SMP_BEF_A = 2, SMP_BEF_B = 3,
                 SMP_AFT_A = 4, SMP_AFT_B = 5, SMP_BEF_A_BOT = 6,
                 SMP_BEF_B_BOT = 7, SMP_AFT_A_BOT = 8, SMP_AFT_B_BOT = 9,
                 DUMP_A = 10, DUMP_B = 11, ZERO = 12, CMP_CLK = 13, SENSE = 14,
                 FB = 15, ROTOR_LO = 16, ROTOR_HI = 17, ST_SHORT = 18,
                 ST_VCM = 19, CMFB_RFSH = 20, DOUT = 21, DOUT_VALID = 22;

  // ca_rst, lead_rst, zero, st_vcm and the eight sample phases are high
  localparam logic [OUTPUTS-1:0] RESET_VALUE = 23'h0813ff;

  function automatic string name_of(int index);
    case (index)
      CA_RST:        return "ca_rst";
      LEAD_RST:      return "lead_rst";
      SMP_BEF_A:     return "smp_bef_a";
      SMP_BEF_B:     return "smp_bef_b";
      SMP_AFT_A:     return "smp_aft_a";
      SMP_AFT_B:     return "smp_aft_b";
      SMP_BEF_A_BOT: return "smp_bef_a_bot";
      SMP_BEF_B_BOT: return "smp_bef_b_bot";
      SMP_AFT_A_BOT: return "smp_aft_a_bot";
      SMP_AFT_B_BOT: return "smp_aft_b_bot";
      DUMP_A:        return "dump_a";
      DUMP_B:        return "dump_b";
      ZERO:          return "zero";
      CMP_CLK:       return "cmp_clk";
      SENSE:         return "sense";
      FB:            return "fb";
      ROTOR_LO:      return "rotor_lo";
      ROTOR_HI:      return "rotor_hi";
      ST_SHORT:      return "st_short";
      ST_VCM:        return "st_vcm";
      CMFB_RFSH:     return "cmfb_rfsh";
      DOUT:          return "dout";
      default:       return "dout_valid";
    endcase
  endfunction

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
      CA_RST:        return inside_window(half, 20,  2);
      LEAD_RST:      return inside_window(half, 36,  3);
      SMP_BEF_A:     return inside_window(half,  1,  4) &&  bank_a;
      SMP_BEF_B:     return inside_window(half,  1,  4) && !bank_a;
      SMP_AFT_A:     return inside_window(half,  1, 19) &&  bank_a;
      SMP_AFT_B:     return inside_window(half,  1, 19) && !bank_a;
      SMP_BEF_A_BOT: return inside_window(half,  1,  3) &&  bank_a;
      SMP_BEF_B_BOT: return inside_window(half,  1,  3) && !bank_a;
      SMP_AFT_A_BOT: return inside_window(half,  1, 18) &&  bank_a;
      SMP_AFT_B_BOT: return inside_window(half,  1, 18) && !bank_a;
      DUMP_A:        return inside_window(half,  5, 36) && !bank_a;
      DUMP_B:        return inside_window(half,  5, 36) &&  bank_a;
      ZERO:          return inside_window(half, 37, 63);
      CMP_CLK:       return inside_window(half, 18, 19);
      SENSE:         return inside_window(half,  0, 19);
      FB:            return inside_window(half, 20, 36);
      ROTOR_LO:      return inside_window(half,  0,  4) || inside_window(half, 20, 36);
      ROTOR_HI:      return inside_window(half,  5, 19);
      ST_SHORT:      return inside_window(half, 36, 63);
      ST_VCM:        return inside_window(half, 38, 63);
      CMFB_RFSH:     return inside_window(half, 40, 60);
      DOUT_VALID:    return inside_window(half, 20, 22);
      default:       return 1'b0;
    endcase
  endfunction

  // Reset is released before start 18 of the period ahead of period 0. The
  // first half of clock 18 keeps the reset values, the falling-edge registers
  // leave reset at mid 18 and the rising-edge ones at start 19, so st_vcm
  // stays high from reset through mid 18.
  function automatic bit expected_after_release(int index, int half);
    if (half == 36) return RESET_VALUE[index];
    return expected(index, 1, half) || (index == ST_VCM && half == 37);
  endfunction

  function automatic string edge_name(int half);
    return $sformatf("%s %0d", (half % 2 == 0) ? "start" : "mid", half / 2);
  endfunction

endpackage

// -----------------------------------------------------------------------------
// Sequencer with its outputs on one bus
// -----------------------------------------------------------------------------
// With LOOP_MODEL set, the loop model takes the phases and drives q, and
// q_bench is not used.

module phase_seq_bus #(
  parameter bit LOOP_MODEL = 1'b0
) (
  input  logic                            clk,
  input  logic                            rst_n,
  input  logic                            q_bench,
  output wire  [phase_table::OUTPUTS-1:0] outputs
);

  wire q;
  wire ca_rst, lead_rst, smp_bef_a, smp_bef_b, smp_aft_a, smp_aft_b;
  wire smp_bef_a_bot, smp_bef_b_bot, smp_aft_a_bot, smp_aft_b_bot, dump_a, dump_b;
  wire zero, cmp_clk, sense, fb, rotor_lo, rotor_hi, st_short, st_vcm, cmfb_rfsh;
  wire dout, dout_valid;

  phase_seq sequencer (.*);

  if (LOOP_MODEL) begin : closed
    loop_model loop (.*);
  end else begin : open
    assign q = q_bench;
  end

  // bit i is the output whose index in phase_table is i
  assign outputs = {dout_valid, dout, cmfb_rfsh, st_vcm, st_short, rotor_hi, rotor_lo, fb,
                    sense, cmp_clk, zero, dump_b, dump_a, smp_aft_b_bot, smp_aft_a_bot,
                    smp_bef_b_bot, smp_bef_a_bot, smp_aft_b, smp_aft_a, smp_bef_b, smp_bef_a,
                    lead_rst, ca_rst};

endmodule

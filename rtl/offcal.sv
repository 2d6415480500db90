// Offset calibration. One slicer at a time, its input shorted to its reference (cal
// high): the even and odd slicers at dref code 28, then the monitor at mref 8, 24, 40 and
// 56, a trim for each band (R8). From mid-scale the trim walks toward the code where the
// decision toggles; the code kept is the lowest at which the decision reads 0 (q falls as
// the trim rises). No toggle within the range, or the time-out, leaves 32 and sets that
// slicer's fail bit.
module offcal import erdwin_pkg::*; #(
  parameter int unsigned CalWords      = 4,
  parameter int unsigned TimeoutCycles = 2048
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             run_i,

  input  logic [31:0]      raw_i,
  input  logic             raw_valid_i,
  input  logic [15:0]      mon_i,
  input  logic             mon_valid_i,
  input  logic             data_settled_i,
  input  logic             mon_settled_i,

  output logic [CodeW-1:0] trim_e_o,
  output logic [CodeW-1:0] trim_o_o,
  output logic [3:0][CodeW-1:0] trim_band_o,
  output logic             cal_e_o,
  output logic             cal_o_o,
  output logic             cal_m_o,
  output logic [CodeW-1:0] mref_o,

  output logic             fail_e_o,
  output logic             fail_o_o,
  output logic [3:0]       fail_m_o,
  output logic             done_o
);

  localparam int unsigned Slicers = 6;  // even, odd, monitor bands 0..3
  localparam int unsigned TimerW  = $clog2(TimeoutCycles + 1);

  typedef enum logic [2:0] {
    CalIdle, CalSettle, CalObserve, CalNext, CalDone
  } cal_state_e;

  cal_state_e       st_q, st_d;
  logic [2:0]       slicer_q, slicer_d;
  logic [Slicers-1:0][CodeW-1:0] trim_q, trim_d;
  logic [Slicers-1:0] fail_q, fail_d;
  logic             first_q, first_d;
  logic             up_q, up_d;
  logic [2:0]       words_q, words_d;
  logic [6:0]       ones_q, ones_d;
  logic [TimerW-1:0] timer_q, timer_d;

  // observed bits of the slicer under calibration
  logic        is_data, settled, obs_valid;
  logic [15:0] obs_bits;

  always_comb begin
    is_data = (slicer_q < 3'd2);
    settled = is_data ? data_settled_i : mon_settled_i;
    for (int i = 0; i < 16; i++) begin
      unique case (slicer_q)
        3'd0:    obs_bits[i] = raw_i[2*i+1];
        3'd1:    obs_bits[i] = raw_i[2*i];
        default: obs_bits[i] = mon_i[i];
      endcase
    end
    obs_valid = is_data ? raw_valid_i : mon_valid_i;
  end

  always_comb begin
    logic [CodeW-1:0] trim;
    logic             q;
    st_d     = st_q;
    slicer_d = slicer_q;
    trim_d   = trim_q;
    fail_d   = fail_q;
    first_d  = first_q;
    up_d     = up_q;
    words_d  = words_q;
    ones_d   = ones_q;
    timer_d  = (timer_q == '1) ? timer_q : timer_q + 1'b1;
    trim     = trim_q[slicer_q];
    q        = 1'b0;
    unique case (st_q)
      CalIdle: if (run_i) begin
        slicer_d = '0;
        fail_d   = '0;
        for (int k = 0; k < int'(Slicers); k++) trim_d[k] = TrimMid;
        first_d  = 1'b1;
        timer_d  = '0;
        st_d     = CalSettle;
      end
      CalSettle: if (settled) begin
        words_d = '0;
        ones_d  = '0;
        st_d    = CalObserve;
      end
      CalObserve: if (obs_valid) begin
        ones_d  = ones_q + 7'($countones(obs_bits));
        words_d = words_q + 1'b1;
        if (words_q == 3'(CalWords - 1)) begin
          // decision read as 1 when at least half the bits are 1
          q       = (ones_d >= 7'(CalWords * 8));
          st_d    = CalSettle;
          first_d = 1'b0;
          if (first_q) begin
            up_d = q;
            if (q) begin
              trim_d[slicer_q] = trim + 1'b1;
            end else begin
              trim_d[slicer_q] = trim - 1'b1;
            end
          end else if (up_q) begin
            if (!q)                    st_d = CalNext;  // toggled: keep this code
            else if (trim == CodeMax)  begin fail_d[slicer_q] = 1'b1; st_d = CalNext; end
            else                       trim_d[slicer_q] = trim + 1'b1;
          end else begin
            if (q)                     begin trim_d[slicer_q] = trim + 1'b1; st_d = CalNext; end
            else if (trim == '0)       begin fail_d[slicer_q] = 1'b1; st_d = CalNext; end
            else                       trim_d[slicer_q] = trim - 1'b1;
          end
        end
      end
      CalNext: begin
        if (fail_q[slicer_q]) trim_d[slicer_q] = TrimMid;
        timer_d = '0;
        first_d = 1'b1;
        if (slicer_q == 3'(Slicers - 1)) st_d = CalDone;
        else begin
          slicer_d = slicer_q + 1'b1;
          st_d     = CalSettle;
        end
      end
      CalDone: ;
      default: st_d = CalIdle;
    endcase
    // time-out of one slicer's walk
    if ((st_q == CalSettle || st_q == CalObserve) && timer_q >= TimerW'(TimeoutCycles)) begin
      fail_d[slicer_q] = 1'b1;
      st_d             = CalNext;
    end
    if (!run_i) st_d = CalIdle;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_q     <= CalIdle;
      slicer_q <= '0;
      for (int k = 0; k < int'(Slicers); k++) trim_q[k] <= TrimMid;
      fail_q   <= '0;
      first_q  <= 1'b1;
      up_q     <= 1'b0;
      words_q  <= '0;
      ones_q   <= '0;
      timer_q  <= '0;
    end else begin
      st_q     <= st_d;
      slicer_q <= slicer_d;
      trim_q   <= trim_d;
      fail_q   <= fail_d;
      first_q  <= first_d;
      up_q     <= up_d;
      words_q  <= words_d;
      ones_q   <= ones_d;
      timer_q  <= timer_d;
    end
  end

  logic active;
  assign active = (st_q == CalSettle) || (st_q == CalObserve) || (st_q == CalNext);

  assign trim_e_o = trim_q[0];
  assign trim_o_o = trim_q[1];
  for (genvar b = 0; b < 4; b++) begin : g_band
    assign trim_band_o[b] = trim_q[b+2];
  end
  assign cal_e_o  = active && (slicer_q == 3'd0);
  assign cal_o_o  = active && (slicer_q == 3'd1);
  assign cal_m_o  = active && (slicer_q >= 3'd2);
  // band middle codes 8, 24, 40, 56
  assign mref_o   = is_data ? DrefMid : {slicer_q[1:0] - 2'd2, 4'd8};
  assign fail_e_o = fail_q[0];
  assign fail_o_o = fail_q[1];
  assign fail_m_o = fail_q[5:2];
  assign done_o   = (st_q == CalDone);

`include "erdwin_assert.svh"
  `ASSERT(OneGroupAtATime, int'(cal_e_o) + int'(cal_o_o) + int'(cal_m_o) <= 1, clk_i, rst_ni)
  `ASSERT(WordsFitCounter, CalWords >= 1 && CalWords <= 7, clk_i, rst_ni)

endmodule

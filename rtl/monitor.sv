// Monitor path. At 2 GHz it packs four monitor decisions a cycle into 16-bit words for a
// Gray-pointer FIFO. At 500 MHz it compares each monitor word, delayed two words, with the
// data bits at a rotation offset from the last six data words: the aligned even bits and
// their four neighbours (even bits two UI and odd bits one UI either side), so any monitor
// phase of the line's range (under 2 UI from the aligned code) meets the bit it samples. It
// counts the disagreements of each and the even bits that differ from the bit before and
// after them. The rotation search, run at equal codes on the aligned comparison, steps the
// offset from its last value until AlignWords words agree within AlignMaxErrors.
module monitor import erdwin_pkg::*; #(
  parameter int unsigned FifoDepth      = 8,
  parameter int unsigned StartLevel     = 2,
  parameter int unsigned AlignWords     = 4,
  parameter int unsigned AlignMaxErrors = 2
) (
  input  logic        clk500_i,
  input  logic        rst500_ni,
  input  logic        ck2g_i,
  input  logic        rst2g_ni,
  input  logic [3:0]  rxm_i,

  input  logic [31:0] raw_i,
  input  logic        raw_valid_i,

  input  logic        align_run_i,
  input  logic        settled_i,
  output logic        align_done_o,
  output logic        align_ok_o,

  output logic [15:0] mon_o,
  output logic        mon_valid_o,

  output logic        cmp_valid_o,
  output logic [Neighbours-1:0][4:0] disagree_o,  // bits -2 .. +2 UI; [Aligned] the even bit
  output logic [4:0]  trans_before_o,
  output logic [4:0]  trans_after_o
);

  // one word of history below the rotation window for the neighbours two UI earlier
  localparam int unsigned HistWords = 6;
  localparam int unsigned OffsetMax = 63;
  localparam int unsigned Base      = 16;
  localparam int unsigned SkipWords = 2;

  // ---- 2 GHz words to 500 MHz
  logic        fifo_full, fifo_rd;
  logic [15:0] fifo_rdata;

  pack_cdc #(.Width(4), .FifoDepth(FifoDepth), .StartLevel(StartLevel)) u_cdc (
    .ck2g_i   (ck2g_i),
    .rst2g_ni (rst2g_ni),
    .d_i      (rxm_i),
    .clk500_i (clk500_i),
    .rst500_ni(rst500_ni),
    .rd_o     (fifo_rd),
    .rdata_o  (fifo_rdata),
    .full_o   (fifo_full)
  );

  // ---- histories
  logic [15:0]             mon_q, mon_del1_q, mon_del2_q;
  logic                    mon_valid_q;
  logic [16*HistWords-1:0] even_hist_q, odd_hist_q;   // odd bit k: the bit before even bit k
  logic [31:0]             raw_cur_q, raw_prev_q;
  logic                    both_q;

  logic [15:0] even_now, odd_now;
  always_comb begin
    for (int i = 0; i < 16; i++) begin
      even_now[i] = raw_i[2*i+1];
      odd_now[i]  = raw_i[2*i];
    end
  end

  always_ff @(posedge clk500_i or negedge rst500_ni) begin
    if (!rst500_ni) begin
      mon_q       <= '0;
      mon_valid_q <= 1'b0;
      mon_del1_q  <= '0;
      mon_del2_q  <= '0;
      even_hist_q <= '0;
      odd_hist_q  <= '0;
      raw_cur_q   <= '0;
      raw_prev_q  <= '0;
      both_q      <= 1'b0;
    end else begin
      mon_valid_q <= fifo_rd;
      if (fifo_rd) mon_q <= fifo_rdata;
      if (mon_valid_q) begin
        mon_del1_q <= mon_q;
        mon_del2_q <= mon_del1_q;
      end
      if (raw_valid_i) begin
        even_hist_q <= {even_now, even_hist_q[16*HistWords-1:16]};
        odd_hist_q  <= {odd_now, odd_hist_q[16*HistWords-1:16]};
        raw_cur_q   <= raw_i;
        raw_prev_q  <= raw_cur_q;
      end
      both_q <= mon_valid_q && raw_valid_i;
    end
  end

  assign mon_o       = mon_q;
  assign mon_valid_o = mon_valid_q;

  // ---- comparison
  logic [5:0]  offset_q, offset_d;
  logic [Neighbours-1:0][15:0] diff;
  logic [15:0] even_prev, prev_bit, next_bit;
  logic [6:0]  at;

  always_comb begin
    at      = 7'(Base) + {1'b0, offset_q};
    diff[0] = mon_del2_q ^ even_hist_q[at - 7'd1 +: 16];   // even bits two UI earlier
    diff[1] = mon_del2_q ^ odd_hist_q[at +: 16];           // odd bits one UI earlier
    diff[2] = mon_del2_q ^ even_hist_q[at +: 16];          // aligned even bits
    diff[3] = mon_del2_q ^ odd_hist_q[at + 7'd1 +: 16];    // odd bits one UI later
    diff[4] = mon_del2_q ^ even_hist_q[at + 7'd1 +: 16];   // even bits two UI later
    for (int i = 0; i < 16; i++) begin
      even_prev[i] = raw_prev_q[2*i+1];
      prev_bit[i]    = raw_prev_q[2*i];
      next_bit[i]     = (i < 15) ? raw_prev_q[2*i+2] : raw_cur_q[0];
    end
  end

  logic                        cmp_valid_q;
  logic [Neighbours-1:0][4:0] disagree_q;
  logic [4:0]                  trans_before_q, trans_after_q;

  always_ff @(posedge clk500_i or negedge rst500_ni) begin
    if (!rst500_ni) begin
      cmp_valid_q    <= 1'b0;
      disagree_q     <= '0;
      trans_before_q <= '0;
      trans_after_q  <= '0;
    end else begin
      cmp_valid_q <= both_q;
      if (both_q) begin
        for (int k = 0; k < int'(Neighbours); k++) disagree_q[k] <= 5'($countones(diff[k]));
        trans_before_q <= 5'($countones(even_prev ^ prev_bit));
        trans_after_q  <= 5'($countones(even_prev ^ next_bit));
      end
    end
  end

  assign cmp_valid_o    = cmp_valid_q;
  assign disagree_o     = disagree_q;
  assign trans_before_o = trans_before_q;
  assign trans_after_o  = trans_after_q;

  // ---- rotation search
  typedef enum logic [2:0] {
    AlIdle, AlWait, AlSkip, AlCount, AlOk, AlFail
  } align_state_e;

  align_state_e al_q, al_d;
  logic [1:0]   skip_q, skip_d;
  logic [2:0]   words_q, words_d;
  logic [6:0]   errors_q, errors_d;
  logic [6:0]   tried_q, tried_d;

  always_comb begin
    al_d     = al_q;
    skip_d   = skip_q;
    words_d  = words_q;
    errors_d = errors_q;
    tried_d  = tried_q;
    offset_d = offset_q;
    unique case (al_q)
      AlIdle: if (align_run_i) begin
        tried_d = '0;
        al_d    = AlWait;
      end
      AlWait: if (settled_i) begin
        skip_d = 2'(SkipWords);
        al_d   = AlSkip;
      end
      // the offset feeds a registered comparison: drop the words in flight
      AlSkip: if (cmp_valid_q) begin
        skip_d = skip_q - 1'b1;
        if (skip_q == 2'd1) begin
          words_d  = '0;
          errors_d = '0;
          al_d     = AlCount;
        end
      end
      AlCount: if (cmp_valid_q) begin
        errors_d = errors_q + 7'(disagree_q[Aligned]);
        words_d  = words_q + 1'b1;
        if (words_q == 3'(AlignWords - 1)) begin
          if (errors_d <= 7'(AlignMaxErrors)) begin
            al_d = AlOk;
          end else if (tried_q == 7'(OffsetMax)) begin
            al_d = AlFail;
          end else begin
            tried_d  = tried_q + 1'b1;
            offset_d = (offset_q == 6'(OffsetMax)) ? '0 : offset_q + 1'b1;
            skip_d   = 2'(SkipWords);
            al_d     = AlSkip;
          end
        end
      end
      AlOk, AlFail: ;
      default: al_d = AlIdle;
    endcase
    if (!align_run_i) al_d = AlIdle;
  end

  always_ff @(posedge clk500_i or negedge rst500_ni) begin
    if (!rst500_ni) begin
      al_q     <= AlIdle;
      skip_q   <= '0;
      words_q  <= '0;
      errors_q <= '0;
      tried_q  <= '0;
      offset_q <= '0;
    end else begin
      al_q     <= al_d;
      skip_q   <= skip_d;
      words_q  <= words_d;
      errors_q <= errors_d;
      tried_q  <= tried_d;
      offset_q <= offset_d;
    end
  end

  assign align_done_o = (al_q == AlOk) || (al_q == AlFail);
  assign align_ok_o   = (al_q == AlOk);

`include "erdwin_assert.svh"
  `ASSERT(MonFifoNeverFull, !fifo_full, ck2g_i, rst2g_ni)
  `ASSERT(OffsetInHistory, int'(Base) + int'(offset_q) + 1 + 16 <= 16 * int'(HistWords) &&
          int'(Base) >= 1, clk500_i, rst500_ni)
  `ASSERT(FiveNeighbours, Neighbours == 5 && Aligned == 2, clk500_i, rst500_ni)
  `ASSERT(AlignWordsFit, AlignWords >= 1 && AlignWords <= 8 && AlignWords * 16 < 128, clk500_i, rst500_ni)

endmodule

// Eye scan. The monitor's phase sweeps one code a column, 0 to 63 and back on the next
// scan, never jumping. In each column the threshold starts at the centre of the column
// before (or dref) and walks out to the lowest and highest open code, starting each edge
// at the previous column's edge; a point is open when the disagreements of one of the
// monitor's five comparisons (the data bits -2 .. +2 UI) over scan_words words are at most
// open_max, so every eye in the line's range is mapped. Counts start once the codes have
// settled. A column whose window had too few even-bit transitions keeps its old entry
// (second review, case 2); the column at the data code reading closed on the aligned
// comparison triggers a monitor re-alignment. A point, pre-walk or re-alignment that counts
// no word for PointTimeout cycles ends the scan as timed out, the map keeping its columns.
module eyescan import erdwin_pkg::*; #(
  parameter int unsigned MinTransPerWord = 2,
  parameter int unsigned PointTimeout    = 4096
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             run_i,
  input  logic             clear_i,

  input  logic [15:0]      scan_words_i,
  input  logic [7:0]       open_max_i,
  input  logic [CodeW-1:0] ddly_i,
  input  logic [CodeW-1:0] dref_i,
  input  logic [CodeW-1:0] mdly_i,
  input  logic             settled_i,

  input  logic             cmp_valid_i,
  input  logic [Neighbours-1:0][4:0] disagree_i,
  input  logic [4:0]       trans_before_i,
  input  logic [4:0]       trans_after_i,

  output logic [CodeW-1:0] mdly_o,
  output logic [CodeW-1:0] mref_o,

  output logic             realign_run_o,
  input  logic             realign_done_i,
  input  logic             realign_ok_i,

  output logic             done_o,
  output logic             timed_out_o,
  output logic             starved_o,
  output logic             realigned_o,
  output logic             align_fail_o,

  input  logic [CodeW-1:0] map_sel_i,
  output logic [CodeW-1:0] map_lo_o,
  output logic [CodeW-1:0] map_hi_o,
  output logic             map_open_o,
  output logic             map_valid_o,

  input  logic [CodeW-1:0] find_idx_i,
  output logic [CodeW-1:0] find_lo_o,
  output logic [CodeW-1:0] find_hi_o,
  output logic [63:0]      col_open_o
);

  typedef enum logic [2:0] {
    EsIdle, EsPrewalk, EsColumn, EsMeasure, EsRealign, EsWrite, EsDone
  } scan_state_e;

  // where the threshold walk is within a column
  typedef enum logic [2:0] {
    PtSeed, PtUpProbe, PtUpOut, PtUpIn, PtLoProbe, PtLoOut, PtLoIn
  } point_e;

  scan_state_e      st_q, st_d;
  point_e           pt_q, pt_d;
  logic             up_dir_q, up_dir_d;            // sweep direction of this scan
  logic [CodeW-1:0] phase_q, phase_d;
  logic [CodeW-1:0] thr_q, thr_d;
  logic [CodeW-1:0] seed_q, seed_d;
  logic [CodeW-1:0] lo_q, lo_d, hi_q, hi_d;
  logic             col_open_q, col_open_d;
  logic             col_starved_q, col_starved_d;
  logic             realigned_q, realigned_d;      // this column already re-aligned
  logic             prev_open_q, prev_open_d;
  logic [CodeW-1:0] prev_lo_q, prev_lo_d, prev_hi_q, prev_hi_d;
  logic             starved_any_q, starved_any_d;
  logic [15:0]      words_q, words_d;
  logic [Neighbours-1:0][20:0] dis_q, dis_d;
  logic [20:0]      tb_q, tb_d, ta_q, ta_d;
  logic             timed_out_q, timed_out_d;
  localparam int unsigned IdleW = $clog2(PointTimeout + 1);
  logic [IdleW-1:0] idle_q;                        // cycles with no counted word
  logic             realigned_pulse, align_fail_pulse;

  // map: 64 x 12 bits, with open and valid flags
  logic [CodeW-1:0] map_lo_q [64];
  logic [CodeW-1:0] map_hi_q [64];
  logic [63:0]      map_open_q, map_valid_q;
  logic             map_we;

  logic [15:0] words_needed;
  logic [20:0] trans_needed;
  logic        mid_lsb;
  assign words_needed = (scan_words_i == '0) ? 16'd1 : scan_words_i;
  assign trans_needed = 21'(words_needed) * 21'(MinTransPerWord);

  logic unused_mid;
  assign unused_mid = mid_lsb;

  logic [CodeW-1:0] start_code, end_code;
  assign start_code = up_dir_q ? '0 : CodeMax;
  assign end_code   = up_dir_q ? CodeMax : '0;

  always_comb begin
    logic             point_done, open, open_aligned, lower, write;
    logic [CodeW:0]   mid;
    st_d          = st_q;
    pt_d          = pt_q;
    up_dir_d      = up_dir_q;
    phase_d       = phase_q;
    thr_d         = thr_q;
    seed_d        = seed_q;
    lo_d          = lo_q;
    hi_d          = hi_q;
    col_open_d    = col_open_q;
    col_starved_d = col_starved_q;
    realigned_d   = realigned_q;
    prev_open_d   = prev_open_q;
    prev_lo_d     = prev_lo_q;
    prev_hi_d     = prev_hi_q;
    starved_any_d = starved_any_q;
    words_d       = words_q;
    dis_d         = dis_q;
    tb_d          = tb_q;
    ta_d          = ta_q;
    timed_out_d   = timed_out_q;
    map_we        = 1'b0;
    realigned_pulse  = 1'b0;
    align_fail_pulse = 1'b0;
    point_done    = 1'b0;
    open          = 1'b0;
    open_aligned  = 1'b0;
    lower         = 1'b0;
    write         = 1'b0;
    mid           = '0;
    mid_lsb       = 1'b0;

    unique case (st_q)
      EsIdle: if (run_i) begin
        timed_out_d = 1'b0;
        st_d        = EsPrewalk;
      end

      // walk the monitor phase to this scan's first code, not counting
      EsPrewalk: if (mdly_i == start_code) begin
        phase_d       = start_code;
        prev_open_d   = 1'b0;
        starved_any_d = 1'b0;
        st_d          = EsColumn;
      end

      EsColumn: begin
        mid           = {1'b0, prev_lo_q} + {1'b0, prev_hi_q};
        seed_d        = prev_open_q ? mid[CodeW:1] : dref_i;
        mid_lsb       = mid[0];
        thr_d         = seed_d;
        pt_d          = PtSeed;
        col_starved_d = 1'b0;
        col_open_d    = 1'b0;
        words_d       = '0;
        dis_d         = '0;
        tb_d          = '0;
        ta_d          = '0;
        st_d          = EsMeasure;
      end

      EsMeasure: if (settled_i && cmp_valid_i) begin
        for (int k = 0; k < int'(Neighbours); k++) dis_d[k] = dis_q[k] + 21'(disagree_i[k]);
        tb_d    = tb_q + 21'(trans_before_i);
        ta_d    = ta_q + 21'(trans_after_i);
        words_d = words_q + 1'b1;
        if (words_d == words_needed) begin
          point_done = 1'b1;
          for (int k = 0; k < int'(Neighbours); k++) open = open || (dis_d[k] <= 21'(open_max_i));
          open_aligned = (dis_d[Aligned] <= 21'(open_max_i));
          if (tb_d < trans_needed || ta_d < trans_needed) col_starved_d = 1'b1;
          words_d = '0;
          dis_d   = '0;
          tb_d    = '0;
          ta_d    = '0;
        end
      end

      EsRealign: if (realign_done_i) begin
        realigned_d = 1'b1;
        if (realign_ok_i) begin
          realigned_pulse = 1'b1;
          st_d            = EsColumn;
        end else begin
          align_fail_pulse = 1'b1;
          col_open_d       = 1'b0;
          st_d             = EsWrite;
        end
      end

      EsWrite: begin
        map_we        = !col_starved_q;
        prev_open_d   = col_open_q;
        prev_lo_d     = lo_q;
        prev_hi_d     = hi_q;
        starved_any_d = starved_any_q || col_starved_q;
        realigned_d   = 1'b0;
        if (phase_q == end_code) begin
          up_dir_d = !up_dir_q;
          st_d     = EsDone;
        end else begin
          phase_d = up_dir_q ? phase_q + 1'b1 : phase_q - 1'b1;
          st_d    = EsColumn;
        end
      end

      EsDone: ;
      default: st_d = EsIdle;
    endcase

    // threshold walk: decide the next point of the column
    if (point_done) begin
      unique case (pt_q)
        PtSeed: begin
          if (!open_aligned && phase_q == ddly_i && !realigned_q) begin
            st_d = EsRealign;
          end else if (!open) begin
            write = 1'b1;
          end else begin
            col_open_d = 1'b1;
            lo_d       = seed_q;
            hi_d       = seed_q;
            if (seed_q == CodeMax) begin
              lower = 1'b1;
            end else if (prev_open_q && prev_hi_q > seed_q) begin
              thr_d = prev_hi_q;
              pt_d  = PtUpProbe;
            end else begin
              thr_d = seed_q + 1'b1;
              pt_d  = PtUpOut;
            end
          end
        end
        PtUpProbe: begin
          if (open) begin
            hi_d = thr_q;
            if (thr_q == CodeMax) lower = 1'b1;
            else begin thr_d = thr_q + 1'b1; pt_d = PtUpOut; end
          end else if (thr_q - 1'b1 == seed_q) begin
            lower = 1'b1;
          end else begin
            thr_d = thr_q - 1'b1;
            pt_d  = PtUpIn;
          end
        end
        PtUpOut: begin
          if (open) begin
            hi_d = thr_q;
            if (thr_q == CodeMax) lower = 1'b1;
            else                  thr_d = thr_q + 1'b1;
          end else begin
            lower = 1'b1;
          end
        end
        PtUpIn: begin
          if (open) begin
            hi_d  = thr_q;
            lower = 1'b1;
          end else if (thr_q - 1'b1 == seed_q) begin
            lower = 1'b1;
          end else begin
            thr_d = thr_q - 1'b1;
          end
        end
        PtLoProbe: begin
          if (open) begin
            lo_d = thr_q;
            if (thr_q == '0) write = 1'b1;
            else begin thr_d = thr_q - 1'b1; pt_d = PtLoOut; end
          end else if (thr_q + 1'b1 == seed_q) begin
            write = 1'b1;
          end else begin
            thr_d = thr_q + 1'b1;
            pt_d  = PtLoIn;
          end
        end
        PtLoOut: begin
          if (open) begin
            lo_d = thr_q;
            if (thr_q == '0) write = 1'b1;
            else             thr_d = thr_q - 1'b1;
          end else begin
            write = 1'b1;
          end
        end
        PtLoIn: begin
          if (open) begin
            lo_d  = thr_q;
            write = 1'b1;
          end else if (thr_q + 1'b1 == seed_q) begin
            write = 1'b1;
          end else begin
            thr_d = thr_q + 1'b1;
          end
        end
        default: write = 1'b1;
      endcase

      // lower edge, from the previous column's lowest open code when below the seed
      if (lower) begin
        if (seed_q == '0) begin
          write = 1'b1;
        end else if (prev_open_q && prev_lo_q < seed_q) begin
          thr_d = prev_lo_q;
          pt_d  = PtLoProbe;
        end else begin
          thr_d = seed_q - 1'b1;
          pt_d  = PtLoOut;
        end
      end
      if (write) st_d = EsWrite;
    end

    // no counted word for PointTimeout cycles: the scan ends, the map keeps its columns
    if ((st_q == EsPrewalk || st_q == EsMeasure || st_q == EsRealign) &&
        idle_q >= IdleW'(PointTimeout)) begin
      timed_out_d = 1'b1;
      st_d        = EsDone;
    end

    if (!run_i) st_d = EsIdle;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_q          <= EsIdle;
      pt_q          <= PtSeed;
      up_dir_q      <= 1'b1;
      phase_q       <= '0;
      thr_q         <= DrefMid;
      seed_q        <= DrefMid;
      lo_q          <= '0;
      hi_q          <= '0;
      col_open_q    <= 1'b0;
      col_starved_q <= 1'b0;
      realigned_q   <= 1'b0;
      prev_open_q   <= 1'b0;
      prev_lo_q     <= '0;
      prev_hi_q     <= '0;
      starved_any_q <= 1'b0;
      words_q       <= '0;
      dis_q         <= '0;
      tb_q          <= '0;
      ta_q          <= '0;
      timed_out_q   <= 1'b0;
      idle_q        <= '0;
    end else begin
      st_q          <= st_d;
      pt_q          <= pt_d;
      up_dir_q      <= up_dir_d;
      phase_q       <= phase_d;
      thr_q         <= thr_d;
      seed_q        <= seed_d;
      lo_q          <= lo_d;
      hi_q          <= hi_d;
      col_open_q    <= col_open_d;
      col_starved_q <= col_starved_d;
      realigned_q   <= realigned_d;
      prev_open_q   <= prev_open_d;
      prev_lo_q     <= prev_lo_d;
      prev_hi_q     <= prev_hi_d;
      starved_any_q <= starved_any_d;
      words_q       <= words_d;
      dis_q         <= dis_d;
      tb_q          <= tb_d;
      ta_q          <= ta_d;
      timed_out_q   <= timed_out_d;
      idle_q        <= (st_d != st_q || (st_q == EsMeasure && settled_i && cmp_valid_i)) ? '0 :
                       (idle_q == '1 ? idle_q : idle_q + 1'b1);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int i = 0; i < 64; i++) begin
        map_lo_q[i] <= '0;
        map_hi_q[i] <= '0;
      end
      map_open_q  <= '0;
      map_valid_q <= '0;
    end else if (clear_i) begin
      map_open_q  <= '0;
      map_valid_q <= '0;
    end else if (map_we) begin
      map_lo_q[phase_q]    <= col_open_q ? lo_q : '0;
      map_hi_q[phase_q]    <= col_open_q ? hi_q : '0;
      map_open_q[phase_q]  <= col_open_q;
      map_valid_q[phase_q] <= 1'b1;
    end
  end

  // the monitor codes: during re-alignment mref sits at the data reference
  assign mdly_o        = (st_q == EsPrewalk) ? start_code : phase_q;
  assign mref_o        = (st_q == EsRealign) ? dref_i : thr_q;
  assign realign_run_o = (st_q == EsRealign);
  assign done_o        = (st_q == EsDone);
  assign timed_out_o   = timed_out_q;
  assign starved_o     = starved_any_q;
  assign realigned_o   = realigned_pulse;
  assign align_fail_o  = align_fail_pulse;

  assign map_lo_o    = map_lo_q[map_sel_i];
  assign map_hi_o    = map_hi_q[map_sel_i];
  assign map_open_o  = map_open_q[map_sel_i];
  assign map_valid_o = map_valid_q[map_sel_i];
  assign find_lo_o   = map_lo_q[find_idx_i];
  assign find_hi_o   = map_hi_q[find_idx_i];
  assign col_open_o  = map_open_q & map_valid_q;

`include "erdwin_assert.svh"
  `ASSERT(OpenRangeOrdered, !(st_q == EsWrite && col_open_q) || lo_q <= hi_q, clk_i, rst_ni)
  `ASSERT(PhaseOneStep, !(st_q == EsWrite && st_d == EsColumn) ||
          (up_dir_q ? phase_q != CodeMax : phase_q != '0), clk_i, rst_ni)

endmodule

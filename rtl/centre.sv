// Data slicer placement and eye centring. Placement walks ddly from 0 in four-code
// strides until the even-bit checker is clean over two windows in a row, one stride apart,
// so the slicer starts a stride inside the eye's wall (R1, second review case 4);
// a move of one UI strides the same way until the checker fails and then reads clean
// twice. The run finder goes once over the map's open columns and keeps the best run:
// in training the nearest to mid-code among runs that touch no code end, else any run;
// in live mode the nearest to the data code. Its centre threshold is the middle of the
// open range at the centre column.
module centre import erdwin_pkg::*; #(
  parameter int unsigned PlaceWords  = 16,
  parameter int unsigned Stride      = 4,
  parameter int unsigned MinRunWidth = 3
) (
  input  logic             clk_i,
  input  logic             rst_ni,

  // placement and one-UI moves
  input  logic             place_run_i,
  input  logic             move_run_i,
  input  logic             move_up_i,
  input  logic [CodeW-1:0] ddly_i,
  input  logic             settled_i,
  input  logic             chk_valid_i,
  input  logic [4:0]       even_errors_i,
  input  logic [4:0]       even_ones_i,
  output logic [CodeW-1:0] ddly_o,
  output logic             walk_done_o,
  output logic             walk_ok_o,

  // run finder
  input  logic             find_run_i,
  input  logic             find_live_i,
  input  logic [63:0]      col_open_i,
  output logic [CodeW-1:0] find_idx_o,
  input  logic [CodeW-1:0] find_lo_i,
  input  logic [CodeW-1:0] find_hi_i,
  output logic             find_done_o,
  output logic             found_o,
  output logic [CodeW-1:0] centre_phase_o,
  output logic [CodeW-1:0] centre_thr_o,
  output logic             touch_lo_o,
  output logic             touch_hi_o,
  output logic [CodeW:0]   width_o
);

  // ---- placement and moves
  typedef enum logic [2:0] {
    WkIdle, WkGo, WkWindow, WkOk, WkFail
  } walk_state_e;

  walk_state_e      wk_q, wk_d;
  logic [CodeW-1:0] target_q, target_d;
  logic             failed_once_q, failed_once_d;  // a move has left its eye
  logic             clean_once_q, clean_once_d;    // placement: the last stride was clean
  logic [4:0]       words_q, words_d;
  logic [8:0]       errors_q, errors_d, ones_q, ones_d;

  logic running;
  assign running = place_run_i || move_run_i;

  // next stride: saturates at a code end, fails when already there
  logic [CodeW:0] stride_next;
  logic           at_end;
  always_comb begin
    if (place_run_i || move_up_i) begin
      stride_next = {1'b0, target_q} + (CodeW+1)'(Stride);
      at_end      = (target_q == CodeMax) || (place_run_i && stride_next > (CodeW+1)'(CodeMax));
      if (stride_next > (CodeW+1)'(CodeMax)) stride_next = (CodeW+1)'(CodeMax);
    end else begin
      stride_next = {1'b0, target_q} - (CodeW+1)'(Stride);
      at_end      = (target_q == '0);
      if (target_q < CodeW'(Stride)) stride_next = '0;
    end
  end

  always_comb begin
    logic clean;
    wk_d          = wk_q;
    target_d      = target_q;
    failed_once_d = failed_once_q;
    clean_once_d  = clean_once_q;
    words_d       = words_q;
    errors_d      = errors_q;
    ones_d        = ones_q;
    clean         = 1'b0;
    unique case (wk_q)
      WkIdle: if (running) begin
        failed_once_d = 1'b0;
        clean_once_d  = 1'b0;
        if (place_run_i) begin
          target_d = '0;
          wk_d     = WkGo;
        end else if (at_end) begin
          wk_d = WkFail;
        end else begin
          target_d = stride_next[CodeW-1:0];
          wk_d     = WkGo;
        end
      end
      WkGo: if (settled_i && ddly_i == target_q) begin
        words_d  = '0;
        errors_d = '0;
        ones_d   = '0;
        wk_d     = WkWindow;
      end
      // clean: no checker flag and at least a quarter of the bits 1 (a dead lane is not clean)
      WkWindow: if (chk_valid_i) begin
        errors_d = errors_q + 9'(even_errors_i);
        ones_d   = ones_q + 9'(even_ones_i);
        words_d  = words_q + 1'b1;
        if (words_q == 5'(PlaceWords - 1)) begin
          clean = (errors_d == '0) && (ones_d >= 9'(PlaceWords * 4));
          // placement and moves take the second clean stride in a row (a move only after it
          // has left its eye), or a clean one at the code end
          if (clean && (place_run_i || failed_once_q) && (clean_once_q || at_end)) begin
            wk_d = WkOk;
          end else begin
            if (!clean) failed_once_d = 1'b1;
            clean_once_d = clean;
            if (at_end) wk_d = WkFail;
            else begin
              target_d = stride_next[CodeW-1:0];
              wk_d     = WkGo;
            end
          end
        end
      end
      WkOk, WkFail: ;
      default: wk_d = WkIdle;
    endcase
    if (!running) wk_d = WkIdle;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      wk_q          <= WkIdle;
      target_q      <= '0;
      failed_once_q <= 1'b0;
      clean_once_q  <= 1'b0;
      words_q       <= '0;
      errors_q      <= '0;
      ones_q        <= '0;
    end else begin
      wk_q          <= wk_d;
      target_q      <= (wk_q == WkIdle && !running) ? ddly_i : target_d;
      failed_once_q <= failed_once_d;
      clean_once_q  <= clean_once_d;
      words_q       <= words_d;
      errors_q      <= errors_d;
      ones_q        <= ones_d;
    end
  end

  assign ddly_o      = target_q;
  assign walk_done_o = (wk_q == WkOk) || (wk_q == WkFail);
  assign walk_ok_o   = (wk_q == WkOk);

  // ---- run finder
  typedef enum logic [1:0] {
    FdIdle, FdScan, FdDone
  } find_state_e;

  find_state_e      fd_q, fd_d;
  logic [CodeW-1:0] col_q, col_d;
  logic             in_run_q, in_run_d;
  logic [CodeW-1:0] start_q, start_d;
  logic             best_q, best_d;
  logic [CodeW-1:0] best_c_q, best_c_d, best_thr_q, best_thr_d;
  logic             best_tlo_q, best_tlo_d, best_thi_q, best_thi_d;
  logic [CodeW:0]   best_w_q, best_w_d;
  logic             best_cat_q, best_cat_d;
  logic [CodeW+1:0] best_dist_q, best_dist_d;

  // candidate ending at this column
  logic             cand_end;
  logic [CodeW-1:0] cand_start, cand_stop, cand_c;
  logic [CodeW:0]   cand_w, cand_sum;
  logic             cand_tlo, cand_thi, cand_cat;
  logic [CodeW+1:0] cand_dist;
  logic [CodeW:0]   thr_sum;

  always_comb begin
    logic open;
    open       = col_open_i[col_q];
    cand_start = in_run_q ? start_q : col_q;
    cand_end   = (fd_q == FdScan) &&
                 ((in_run_q && !open) || (open && col_q == CodeMax));
    cand_stop  = open ? col_q : col_q - 1'b1;
    cand_w     = {1'b0, cand_stop} - {1'b0, cand_start} + 1'b1;
    cand_sum   = {1'b0, cand_start} + {1'b0, cand_stop};
    cand_c     = cand_sum[CodeW:1];
    cand_tlo   = (cand_start == '0);
    cand_thi   = (cand_stop == CodeMax);
    cand_cat   = !find_live_i && (cand_tlo || cand_thi);
    // distances doubled: |2c - 63| to mid-code, |2c - 2 ddly| to the data code
    if (find_live_i) begin
      cand_dist = (cand_c >= ddly_i) ? (CodeW+2)'({cand_c - ddly_i, 1'b0})
                                     : (CodeW+2)'({ddly_i - cand_c, 1'b0});
    end else begin
      cand_dist = ({cand_c, 1'b0} >= 7'd63) ? (CodeW+2)'({cand_c, 1'b0} - 7'd63)
                                            : (CodeW+2)'(7'd63 - {cand_c, 1'b0});
    end
    thr_sum = {1'b0, find_lo_i} + {1'b0, find_hi_i};
  end

  assign find_idx_o = cand_c;

  logic unused_lsb;
  assign unused_lsb = cand_sum[0] ^ thr_sum[0];

  always_comb begin
    logic better;
    fd_d        = fd_q;
    col_d       = col_q;
    in_run_d    = in_run_q;
    start_d     = start_q;
    best_d      = best_q;
    best_c_d    = best_c_q;
    best_thr_d  = best_thr_q;
    best_tlo_d  = best_tlo_q;
    best_thi_d  = best_thi_q;
    best_w_d    = best_w_q;
    best_cat_d  = best_cat_q;
    best_dist_d = best_dist_q;
    better      = 1'b0;
    unique case (fd_q)
      FdIdle: if (find_run_i) begin
        col_d    = '0;
        in_run_d = 1'b0;
        best_d   = 1'b0;
        fd_d     = FdScan;
      end
      FdScan: begin
        if (cand_end && cand_w >= (CodeW+1)'(MinRunWidth)) begin
          better = !best_q || (cand_cat < best_cat_q) ||
                   (cand_cat == best_cat_q && (cand_dist < best_dist_q ||
                    (cand_dist == best_dist_q && cand_w > best_w_q)));
        end
        if (better) begin
          best_d      = 1'b1;
          best_c_d    = cand_c;
          best_thr_d  = thr_sum[CodeW:1];
          best_tlo_d  = cand_tlo;
          best_thi_d  = cand_thi;
          best_w_d    = cand_w;
          best_cat_d  = cand_cat;
          best_dist_d = cand_dist;
        end
        if (col_open_i[col_q]) begin
          if (!in_run_q) start_d = col_q;
          in_run_d = 1'b1;
        end else begin
          in_run_d = 1'b0;
        end
        if (col_q == CodeMax) fd_d = FdDone;
        else                  col_d = col_q + 1'b1;
      end
      FdDone: ;
      default: fd_d = FdIdle;
    endcase
    if (!find_run_i) fd_d = FdIdle;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fd_q        <= FdIdle;
      col_q       <= '0;
      in_run_q    <= 1'b0;
      start_q     <= '0;
      best_q      <= 1'b0;
      best_c_q    <= '0;
      best_thr_q  <= DrefMid;
      best_tlo_q  <= 1'b0;
      best_thi_q  <= 1'b0;
      best_w_q    <= '0;
      best_cat_q  <= 1'b0;
      best_dist_q <= '0;
    end else begin
      fd_q        <= fd_d;
      col_q       <= col_d;
      in_run_q    <= in_run_d;
      start_q     <= start_d;
      best_q      <= best_d;
      best_c_q    <= best_c_d;
      best_thr_q  <= best_thr_d;
      best_tlo_q  <= best_tlo_d;
      best_thi_q  <= best_thi_d;
      best_w_q    <= best_w_d;
      best_cat_q  <= best_cat_d;
      best_dist_q <= best_dist_d;
    end
  end

  assign find_done_o    = (fd_q == FdDone);
  assign found_o        = best_q;
  assign centre_phase_o = best_c_q;
  assign centre_thr_o   = best_thr_q;
  assign touch_lo_o     = best_tlo_q;
  assign touch_hi_o     = best_thi_q;
  assign width_o        = best_w_q;

`include "erdwin_assert.svh"
  `ASSERT(StrideInRange, stride_next <= (CodeW+1)'(CodeMax), clk_i, rst_ni)
  `ASSERT(OneWalker, !(place_run_i && move_run_i), clk_i, rst_ni)
  `ASSERT(WindowFits, PlaceWords >= 1 && PlaceWords <= 31, clk_i, rst_ni)
  `ASSERT(RunInRange, !cand_end || cand_stop >= cand_start, clk_i, rst_ni)

endmodule

// Data slicer placement and eye centring. Placement walks ddly from 0 in two-code
// strides, checking the even-bit checker over a window at each, and stops in the middle of
// the first MinStrides or more clean strides in a row (R1, second review case 4): the data
// slicers, the monitor's reference during the scan, then sit inside an eye, not on the
// tail of one beyond a UI boundary. The run
// finder goes twice over the map's open columns: first for the widest run, then for the
// best candidate. A run's centre is its midpoint, or for a run cut at a code end its far
// wall less half the eye's width (the widest run in training, the trained width live).
// Training prefers uncut runs of at least MinEyeWidth codes, then cut runs, then narrow
// ones, each by the most room to both code ends; live mode takes only the run that holds
// the data code, so tracking never crosses a closed column into another eye. A run open
// from code 0 to 63 resolves no eye and is no candidate. The threshold is the middle of the
// open range at the centre column.
module centre import erdwin_pkg::*; #(
  parameter int unsigned PlaceWords  = 16,
  // A stride wider than the closed gap between two eyes (2 to 3 codes of the one-chain line
  // at ss_hot) can step over it, and the middle of the merged run is a bit boundary.
  parameter int unsigned Stride      = 2,
  parameter int unsigned MinStrides  = 5,  // a run of at least 8 codes
  parameter int unsigned MinRunWidth = 3,
  parameter int unsigned MinEyeWidth = 8
) (
  input  logic             clk_i,
  input  logic             rst_ni,

  // placement
  input  logic             place_run_i,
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
  input  logic [CodeW:0]   trained_width_i,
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
  output logic [CodeW:0]   width_o,
  output logic [CodeW:0]   widest_o
);

  // ---- placement
  typedef enum logic [2:0] {
    WkIdle, WkGo, WkWindow, WkCentre, WkOk, WkFail
  } walk_state_e;

  walk_state_e      wk_q, wk_d;
  logic [CodeW-1:0] target_q, target_d;
  logic [CodeW-1:0] run_start_q, run_start_d;    // first clean stride of this run
  logic [3:0]       run_len_q, run_len_d;        // clean strides in a row
  logic [4:0]       words_q, words_d;
  logic [8:0]       errors_q, errors_d, ones_q, ones_d;

  logic running;
  assign running = place_run_i;

  // next stride up; the walk ends at the code end
  logic [CodeW:0] stride_next;
  logic           at_end;
  always_comb begin
    stride_next = {1'b0, target_q} + (CodeW+1)'(Stride);
    at_end      = stride_next > (CodeW+1)'(CodeMax);
    if (at_end) stride_next = (CodeW+1)'(CodeMax);
  end

  // middle of the clean strides: start + (len - 1) * Stride / 2
  function automatic logic [CodeW-1:0] run_mid(logic [CodeW-1:0] start, logic [3:0] len);
    logic [CodeW-1:0] half_span;   // at most 15 strides: 28 codes
    half_span = CodeW'(((CodeW+4)'(len - 1'b1) * (CodeW+4)'(Stride)) >> 1);
    return start + half_span;
  endfunction

  always_comb begin
    logic clean;
    wk_d        = wk_q;
    target_d    = target_q;
    run_start_d = run_start_q;
    run_len_d   = run_len_q;
    words_d     = words_q;
    errors_d    = errors_q;
    ones_d      = ones_q;
    clean       = 1'b0;
    unique case (wk_q)
      WkIdle: if (running) begin
        run_len_d = '0;
        target_d  = '0;
        wk_d      = WkGo;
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
          if (clean) begin
            if (run_len_q == '0) run_start_d = target_q;
            if (run_len_q != '1) run_len_d = run_len_q + 1'b1;
          end
          // an eye: MinStrides clean strides ended by an unclean one, or any clean run
          // at the code end; a shorter run is the tail of an eye beyond a UI boundary
          if ((!clean && run_len_q >= 4'(MinStrides)) || (at_end && run_len_d != '0)) begin
            target_d = run_mid(run_start_d, run_len_d);
            wk_d     = WkCentre;
          end else begin
            if (!clean) run_len_d = '0;
            if (at_end) wk_d = WkFail;
            else begin
              target_d = stride_next[CodeW-1:0];
              wk_d     = WkGo;
            end
          end
        end
      end
      WkCentre: if (settled_i && ddly_i == target_q) wk_d = WkOk;
      WkOk, WkFail: ;
      default: wk_d = WkIdle;
    endcase
    if (!running) wk_d = WkIdle;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      wk_q        <= WkIdle;
      target_q    <= '0;
      run_start_q <= '0;
      run_len_q   <= '0;
      words_q     <= '0;
      errors_q    <= '0;
      ones_q      <= '0;
    end else begin
      wk_q        <= wk_d;
      target_q    <= (wk_q == WkIdle && !running) ? ddly_i : target_d;
      run_start_q <= run_start_d;
      run_len_q   <= run_len_d;
      words_q     <= words_d;
      errors_q    <= errors_d;
      ones_q      <= ones_d;
    end
  end

  assign ddly_o      = target_q;
  assign walk_done_o = (wk_q == WkOk) || (wk_q == WkFail);
  assign walk_ok_o   = (wk_q == WkOk);

  // ---- run finder: pass 0 finds the widest run, pass 1 chooses
  typedef enum logic [1:0] {
    FdIdle, FdScan, FdDone
  } find_state_e;

  find_state_e      fd_q, fd_d;
  logic             pass_q, pass_d;
  logic [CodeW-1:0] col_q, col_d;
  logic             in_run_q, in_run_d;
  logic [CodeW-1:0] start_q, start_d;
  logic [CodeW:0]   widest_q, widest_d;
  logic             best_q, best_d;
  logic [CodeW-1:0] best_c_q, best_c_d, best_thr_q, best_thr_d;
  logic             best_tlo_q, best_tlo_d, best_thi_q, best_thi_d;
  logic [CodeW:0]   best_w_q, best_w_d;
  logic [1:0]       best_cat_q, best_cat_d;
  logic [CodeW:0]   best_score_q, best_score_d;

  // candidate ending at this column
  logic             cand_end;
  logic [CodeW-1:0] cand_start, cand_stop, cand_c;
  logic [CodeW:0]   cand_w, cand_sum, eye_w;
  logic             cand_tlo, cand_thi;
  logic [1:0]       cand_cat;
  logic [CodeW:0]   cand_score;
  logic [CodeW+1:0] cut_c;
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
    cand_tlo   = (cand_start == '0);
    cand_thi   = (cand_stop == CodeMax);
    eye_w      = find_live_i ? trained_width_i : widest_q;
    // centre: midpoint, or the far wall less half the eye's width when cut, clamped
    cut_c = '0;
    if (cand_tlo && !cand_thi) begin
      cut_c  = {2'b0, cand_stop} - (CodeW+2)'(eye_w[CodeW:1]);
      cand_c = cut_c[CodeW+1] ? '0 : cut_c[CodeW-1:0];
    end else if (cand_thi && !cand_tlo) begin
      cut_c  = {2'b0, cand_start} + (CodeW+2)'(eye_w[CodeW:1]);
      cand_c = (cut_c > (CodeW+2)'(CodeMax)) ? CodeMax : cut_c[CodeW-1:0];
    end else begin
      cand_c = cand_sum[CodeW:1];
    end
    // training: uncut eyes, then cut runs, then narrow runs; the most room to both ends
    // (score = room, larger is better); live: nearest the data code (score = 63 - distance)
    if (find_live_i) begin
      cand_cat   = 2'd0;
      cand_score = (CodeW+1)'(CodeMax) - ((cand_c >= ddly_i) ? {1'b0, cand_c - ddly_i}
                                                               : {1'b0, ddly_i - cand_c});
    end else begin
      cand_cat   = (cand_tlo || cand_thi)                    ? 2'd1 :
                   (cand_w < (CodeW+1)'(MinEyeWidth))        ? 2'd2 : 2'd0;
      cand_score = (cand_c <= CodeMax - cand_c) ? {1'b0, cand_c} : {1'b0, CodeMax - cand_c};
    end
    thr_sum = {1'b0, find_lo_i} + {1'b0, find_hi_i};
  end

  assign find_idx_o = cand_c;

  logic unused_lsb;
  assign unused_lsb = cand_sum[0] ^ thr_sum[0] ^ eye_w[0] ^ cut_c[CodeW];

  always_comb begin
    logic better, valid;
    fd_d         = fd_q;
    pass_d       = pass_q;
    col_d        = col_q;
    in_run_d     = in_run_q;
    start_d      = start_q;
    widest_d     = widest_q;
    best_d       = best_q;
    best_c_d     = best_c_q;
    best_thr_d   = best_thr_q;
    best_tlo_d   = best_tlo_q;
    best_thi_d   = best_thi_q;
    best_w_d     = best_w_q;
    best_cat_d   = best_cat_q;
    best_score_d = best_score_q;
    better       = 1'b0;
    valid        = cand_end && cand_w >= (CodeW+1)'(MinRunWidth) && !(cand_tlo && cand_thi) &&
                   (!find_live_i || (cand_start <= ddly_i && ddly_i <= cand_stop));
    unique case (fd_q)
      FdIdle: if (find_run_i) begin
        pass_d   = 1'b0;
        col_d    = '0;
        in_run_d = 1'b0;
        widest_d = '0;
        best_d   = 1'b0;
        fd_d     = FdScan;
      end
      FdScan: begin
        if (!pass_q) begin
          if (valid && cand_w > widest_q) widest_d = cand_w;
        end else if (valid) begin
          better = !best_q || (cand_cat < best_cat_q) ||
                   (cand_cat == best_cat_q && (cand_score > best_score_q ||
                    (cand_score == best_score_q && cand_w > best_w_q)));
        end
        if (better) begin
          best_d       = 1'b1;
          best_c_d     = cand_c;
          best_thr_d   = thr_sum[CodeW:1];
          best_tlo_d   = cand_tlo;
          best_thi_d   = cand_thi;
          best_w_d     = cand_w;
          best_cat_d   = cand_cat;
          best_score_d = cand_score;
        end
        if (col_open_i[col_q]) begin
          if (!in_run_q) start_d = col_q;
          in_run_d = 1'b1;
        end else begin
          in_run_d = 1'b0;
        end
        if (col_q == CodeMax) begin
          col_d    = '0;
          in_run_d = 1'b0;
          if (pass_q) fd_d = FdDone;
          pass_d = 1'b1;
        end else begin
          col_d = col_q + 1'b1;
        end
      end
      FdDone: ;
      default: fd_d = FdIdle;
    endcase
    if (!find_run_i) fd_d = FdIdle;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fd_q         <= FdIdle;
      pass_q       <= 1'b0;
      col_q        <= '0;
      in_run_q     <= 1'b0;
      start_q      <= '0;
      widest_q     <= '0;
      best_q       <= 1'b0;
      best_c_q     <= '0;
      best_thr_q   <= DrefMid;
      best_tlo_q   <= 1'b0;
      best_thi_q   <= 1'b0;
      best_w_q     <= '0;
      best_cat_q   <= '0;
      best_score_q <= '0;
    end else begin
      fd_q         <= fd_d;
      pass_q       <= pass_d;
      col_q        <= col_d;
      in_run_q     <= in_run_d;
      start_q      <= start_d;
      widest_q     <= widest_d;
      best_q       <= best_d;
      best_c_q     <= best_c_d;
      best_thr_q   <= best_thr_d;
      best_tlo_q   <= best_tlo_d;
      best_thi_q   <= best_thi_d;
      best_w_q     <= best_w_d;
      best_cat_q   <= best_cat_d;
      best_score_q <= best_score_d;
    end
  end

  assign find_done_o    = (fd_q == FdDone);
  assign found_o        = best_q;
  assign centre_phase_o = best_c_q;
  assign centre_thr_o   = best_thr_q;
  assign touch_lo_o     = best_tlo_q;
  assign touch_hi_o     = best_thi_q;
  assign width_o        = best_w_q;
  assign widest_o       = widest_q;

`include "erdwin_assert.svh"
  `ASSERT(StrideInRange, stride_next <= (CodeW+1)'(CodeMax), clk_i, rst_ni)
  `ASSERT(WindowFits, PlaceWords >= 1 && PlaceWords <= 31, clk_i, rst_ni)
  `ASSERT(RunInRange, !cand_end || cand_stop >= cand_start, clk_i, rst_ni)

endmodule

// erdwin-scan logic. Bring-up runs on CTRL.start: offset calibration, placement of the data
// slicer, monitor alignment, eye scan, centring, the duty-cycle loop at the trained ddly, word
// alignment on the training word, then scanning under live traffic. Every code output comes
// from its own clk500 flop; the delay lines move one enable per update, and the DAC, trim
// and cal codes start a settling blank of SettleCycles before any count that depends on them.
//
// Bring-up time at the reset settings (scan_words 8, open_max 0), clk500 cycles of 2 ns, as
// the loopback smoke test measured it (tests/logic_reset/tb_loopback.sv: ideal lane, 3 ps a
// delay code, eye 0.8 UI wide and 36 reference codes high, five lanes):
//   cal          6 walks from trim 32, 22 cycles a step       610 (1,282 with one slicer failing)
//   place        strides of 2 codes to the first 5 clean, 38 cycles each, then their middle   230 to 528
//   mon align    mdly walk to ddly, 6 cycles an offset tried   272 to 342
//   scan         64 columns, every eye in the range            10,374 to 11,582
//   centre       two 64-cycle passes over the map              130
//   set codes, final mon align, word align                     36 to 86 each
//   dcc          from code 16, 92 cycles a step                92 to 1,564 (the smoke test runs without it)
// Total 11,879 to 13,291 cycles (24 to 27 us), under the 150,000 cycles (300 us) that the
// model allows. A scan takes about points x (scan_words + 26) cycles.
module erdwin_logic import erdwin_pkg::*; #(
  parameter int unsigned SettleCycles = 18,   // 20 ns DAC settling + 8 cycles from slicer to word
  parameter int unsigned FifoDepth    = 8
) (
  input  logic          clk500_i,
  input  logic          rst_ni,
  input  logic          ck2g_tx_i,
  input  logic          ck2g_rx_i,
  input  logic          ck2g_mon_i,

  input  logic [31:0]   tx_word_i,
  output logic [31:0]   rx_word_o,
  output logic [7:0]    txd_o,
  input  logic [7:0]    rxd_i,
  input  logic [3:0]    rxm_i,

  output logic [62:0]   ddly_en_o,
  output logic [62:0]   mdly_en_o,
  output logic [5:0]    dref_o,
  output logic [5:0]    mref_o,
  output logic [5:0]    trim_e_o,
  output logic [5:0]    trim_o_o,
  output logic [5:0]    trim_m_o,
  output logic          cal_e_o,
  output logic          cal_o_o,
  output logic          cal_m_o,
  output logic [4:0]    dcc_o,
  output logic          dcc_ck_o,
  input  logic          dcc_up_i,

  input  logic [7:0]    reg_addr_i,
  input  logic [31:0]   reg_wdata_i,
  input  logic          reg_we_i,
  input  logic          reg_re_i,
  output logic [31:0]   reg_rdata_o,
  output logic          reg_rvalid_o
);

  // ---- resets, one synchroniser a domain
  // The assertions' disable iff reads each reset synchronously; Verilator counts that.
  /* verilator lint_off SYNCASYNCNET */
  logic rst500_n, rst_tx_n, rst_rx_n, rst_mon_n;
  /* verilator lint_on SYNCASYNCNET */

  rst_sync u_rst500 (.clk_i(clk500_i),   .rst_ni(rst_ni), .rst_no(rst500_n));
  rst_sync u_rsttx  (.clk_i(ck2g_tx_i),  .rst_ni(rst_ni), .rst_no(rst_tx_n));
  rst_sync u_rstrx  (.clk_i(ck2g_rx_i),  .rst_ni(rst_ni), .rst_no(rst_rx_n));
  rst_sync u_rstmon (.clk_i(ck2g_mon_i), .rst_ni(rst_ni), .rst_no(rst_mon_n));

  // ---- registers
  logic             start, dcc_en, track_en, live_en, chk_mode, override_en, clear_counts;
  tx_src_e          tx_mode;
  logic             codes_we, trims_we, trims_m_we, dcc_we;
  logic [15:0]      scan_words;
  logic [7:0]       open_max;
  logic [CodeW-1:0] retrain_room;
  logic [CodeW-1:0] map_sel;
  logic [31:0]      status_word, codes_word, trims_word, trims_m_word, map_word, centre_word, dcc_word;

  // ---- sequencer outputs
  seq_state_e       state;
  logic             seq_done, place_fail, scan_fail, centre_fail, align_fail, drift, code_end;
  logic             retrain;
  logic             mon_realign, mon_align_fail;
  logic [15:0]      scans;
  logic [CodeW-1:0] centre_phase, centre_thr;
  logic [CodeW-1:0] ddly_req, dref_req, mdly_req, mref_req;
  logic             sel_cal, sel_ovr, seq_idle;
  tx_src_e          tx_src;
  logic             chk_prbs31, count_en, seq_clear;
  logic [4:0]       slip;

  // ---- codes
  logic [CodeW-1:0] ddly_code, mdly_code;
  logic [CodeW-1:0] dref_q, dref_d, mref_q, mref_d;
  logic [CodeW-1:0] trim_e_q, trim_e_d, trim_o_q, trim_o_d, trim_m_q, trim_m_d;
  logic [3:0][CodeW-1:0] band_q, band_d;
  logic             cal_e_q, cal_e_d, cal_o_q, cal_o_d, cal_m_q, cal_m_d;
  logic [CodeW-1:0] ovr_ddly_q, ovr_dref_q, ovr_mdly_q, ovr_mref_q;

  // receive path outputs
  logic [31:0] raw, rx_word, err_even, err_odd, bits;
  logic        raw_valid, rx_word_valid, chk_valid;
  logic [4:0]  even_errors, even_ones;

  regs u_regs (
    .clk_i         (clk500_i),
    .rst_ni        (rst500_n),
    .addr_i        (reg_addr_i),
    .wdata_i       (reg_wdata_i),
    .we_i          (reg_we_i),
    .re_i          (reg_re_i),
    .rdata_o       (reg_rdata_o),
    .rvalid_o      (reg_rvalid_o),
    .start_o       (start),
    .dcc_en_o      (dcc_en),
    .track_en_o    (track_en),
    .live_en_o     (live_en),
    .tx_mode_o     (tx_mode),
    .chk_mode_o    (chk_mode),
    .override_o    (override_en),
    .clear_counts_o(clear_counts),
    .status_i      (status_word),
    .codes_i       (codes_word),
    .trims_i       (trims_word),
    .trims_m_i     (trims_m_word),
    .codes_we_o    (codes_we),
    .trims_we_o    (trims_we),
    .trims_m_we_o  (trims_m_we),
    .dcc_i         (dcc_word),
    .dcc_we_o      (dcc_we),
    .slip_i        (slip),
    .err_even_i    (err_even),
    .err_odd_i     (err_odd),
    .bits_i        (bits),
    .scan_words_o  (scan_words),
    .open_max_o    (open_max),
    .retrain_room_o(retrain_room),
    .map_sel_o     (map_sel),
    .map_data_i    (map_word),
    .scans_i       (scans),
    .centre_i      (centre_word)
  );

  // ---- data paths

  tx_path #(.FifoDepth(FifoDepth)) u_tx (
    .clk500_i (clk500_i),
    .rst500_ni(rst500_n),
    .ck2g_i   (ck2g_tx_i),
    .rst2g_ni (rst_tx_n),
    .src_i    (tx_src),
    .word_i   (tx_word_i),
    .txd_o    (txd_o)
  );

  rx_path #(.FifoDepth(FifoDepth)) u_rx (
    .clk500_i     (clk500_i),
    .rst500_ni    (rst500_n),
    .ck2g_i       (ck2g_rx_i),
    .rst2g_ni     (rst_rx_n),
    .rxd_i        (rxd_i),
    .prbs31_i     (chk_prbs31),
    .slip_i       (slip),
    .count_en_i   (count_en),
    .clear_i      (clear_counts || seq_clear),
    .raw_o        (raw),
    .raw_valid_o  (raw_valid),
    .word_o       (rx_word),
    .word_valid_o (rx_word_valid),
    .chk_valid_o  (chk_valid),
    .even_errors_o(even_errors),
    .even_ones_o  (even_ones),
    .err_even_o   (err_even),
    .err_odd_o    (err_odd),
    .bits_o       (bits)
  );

  assign rx_word_o = rx_word;

  // ---- monitor
  logic [15:0] mon_word;
  logic        mon_valid, cmp_valid, align_done, align_ok, align_run, seq_align_run;
  logic [Neighbours-1:0][4:0] disagree;
  logic [4:0]  trans_before, trans_after;
  logic        data_settled, mon_settled;

  monitor #(.FifoDepth(FifoDepth)) u_monitor (
    .clk500_i      (clk500_i),
    .rst500_ni     (rst500_n),
    .ck2g_i        (ck2g_mon_i),
    .rst2g_ni      (rst_mon_n),
    .rxm_i         (rxm_i),
    .raw_i         (raw),
    .raw_valid_i   (raw_valid),
    .align_run_i   (align_run),
    .settled_i     (mon_settled),
    .align_done_o  (align_done),
    .align_ok_o    (align_ok),
    .mon_o         (mon_word),
    .mon_valid_o   (mon_valid),
    .cmp_valid_o   (cmp_valid),
    .disagree_o    (disagree),
    .trans_before_o(trans_before),
    .trans_after_o (trans_after)
  );

  // ---- offset calibration
  logic [CodeW-1:0] cal_trim_e, cal_trim_o, cal_mref;
  logic [3:0][CodeW-1:0] cal_band;
  logic             cal_e, cal_o, cal_m, cal_run, cal_done, cal_fail_e, cal_fail_o;
  logic [3:0]       cal_fail_m;

  offcal u_offcal (
    .clk_i         (clk500_i),
    .rst_ni        (rst500_n),
    .run_i         (cal_run),
    .raw_i         (raw),
    .raw_valid_i   (raw_valid),
    .mon_i         (mon_word),
    .mon_valid_i   (mon_valid),
    .data_settled_i(data_settled),
    .mon_settled_i (mon_settled),
    .trim_e_o      (cal_trim_e),
    .trim_o_o      (cal_trim_o),
    .trim_band_o   (cal_band),
    .cal_e_o       (cal_e),
    .cal_o_o       (cal_o),
    .cal_m_o       (cal_m),
    .mref_o        (cal_mref),
    .fail_e_o      (cal_fail_e),
    .fail_o_o      (cal_fail_o),
    .fail_m_o      (cal_fail_m),
    .done_o        (cal_done)
  );

  // ---- eye scan
  logic             scan_run, scan_done, scan_timed_out, scan_starved, scan_realigned, scan_align_fail;
  logic             realign_run;
  logic [CodeW-1:0] scan_mdly, scan_mref, map_lo, map_hi, find_idx, find_lo, find_hi;
  logic             map_open, map_valid;
  logic [63:0]      col_open;

  eyescan u_eyescan (
    .clk_i         (clk500_i),
    .rst_ni        (rst500_n),
    .run_i         (scan_run),
    .clear_i       (seq_clear),
    .scan_words_i  (scan_words),
    .open_max_i    (open_max),
    .ddly_i        (ddly_code),
    .dref_i        (dref_q),
    .mdly_i        (mdly_code),
    .settled_i     (mon_settled),
    .cmp_valid_i   (cmp_valid),
    .disagree_i    (disagree),
    .trans_before_i(trans_before),
    .trans_after_i (trans_after),
    .mdly_o        (scan_mdly),
    .mref_o        (scan_mref),
    .realign_run_o (realign_run),
    .realign_done_i(align_done),
    .realign_ok_i  (align_ok),
    .done_o        (scan_done),
    .timed_out_o   (scan_timed_out),
    .starved_o     (scan_starved),
    .realigned_o   (scan_realigned),
    .align_fail_o  (scan_align_fail),
    .map_sel_i     (map_sel),
    .map_lo_o      (map_lo),
    .map_hi_o      (map_hi),
    .map_open_o    (map_open),
    .map_valid_o   (map_valid),
    .find_idx_i    (find_idx),
    .find_lo_o     (find_lo),
    .find_hi_o     (find_hi),
    .col_open_o    (col_open)
  );

  assign align_run = seq_align_run || realign_run;

  // ---- placement and centring
  logic             place_run, walk_done, walk_ok;
  logic             find_run, find_live, find_done, found, touch_lo, touch_hi;
  logic [CodeW-1:0] walk_ddly, found_phase, found_thr;
  logic [CodeW:0]   found_width, widest, trained_width;

  centre u_centre (
    .clk_i         (clk500_i),
    .rst_ni        (rst500_n),
    .place_run_i   (place_run),
    .ddly_i        (ddly_code),
    .settled_i     (data_settled),
    .chk_valid_i   (chk_valid),
    .even_errors_i (even_errors),
    .even_ones_i   (even_ones),
    .ddly_o        (walk_ddly),
    .walk_done_o   (walk_done),
    .walk_ok_o     (walk_ok),
    .find_run_i    (find_run),
    .find_live_i   (find_live),
    .trained_width_i(trained_width),
    .col_open_i    (col_open),
    .find_idx_o    (find_idx),
    .find_lo_i     (find_lo),
    .find_hi_i     (find_hi),
    .find_done_o   (find_done),
    .found_o       (found),
    .centre_phase_o(found_phase),
    .centre_thr_o  (found_thr),
    .touch_lo_o    (touch_lo),
    .touch_hi_o    (touch_hi),
    .width_o       (found_width),
    .widest_o      (widest)
  );

  // ---- duty-cycle loop: one walk in bring-up at the trained ddly, then the code holds
  logic            dcc_run, dcc_done, dcc_fail;
  logic [DccW-1:0] dcc_code, ovr_dcc_q;

  dcc u_dcc (
    .clk_i      (clk500_i),
    .rst_ni     (rst500_n),
    .clear_i    (start),
    .run_i      (dcc_run),
    .load_i     (sel_ovr),
    .load_code_i(ovr_dcc_q),
    .strobe_o   (dcc_ck_o),
    .up_i       (dcc_up_i),
    .code_o     (dcc_code),
    .done_o     (dcc_done),
    .fail_o     (dcc_fail)
  );

  assign dcc_o = dcc_code;

  // ---- sequencer
  seq u_seq (
    .clk_i            (clk500_i),
    .rst_ni           (rst500_n),
    .start_i          (start),
    .dcc_en_i         (dcc_en),
    .track_en_i       (track_en),
    .live_en_i        (live_en),
    .tx_mode_i        (tx_mode),
    .chk_mode_i       (chk_mode),
    .override_i       (override_en),
    .retrain_room_i   (retrain_room),
    .ddly_i           (ddly_code),
    .dref_i           (dref_q),
    .mdly_i           (mdly_code),
    .mref_i           (mref_q),
    .data_settled_i   (data_settled),
    .ovr_ddly_i       (ovr_ddly_q),
    .ovr_dref_i       (ovr_dref_q),
    .ovr_mdly_i       (ovr_mdly_q),
    .ovr_mref_i       (ovr_mref_q),
    .dcc_run_o        (dcc_run),
    .dcc_done_i       (dcc_done),
    .cal_run_o        (cal_run),
    .cal_done_i       (cal_done),
    .cal_mref_i       (cal_mref),
    .place_run_o      (place_run),
    .walk_ddly_i      (walk_ddly),
    .walk_done_i      (walk_done),
    .walk_ok_i        (walk_ok),
    .find_run_o       (find_run),
    .find_live_o      (find_live),
    .find_done_i      (find_done),
    .found_i          (found),
    .centre_phase_i   (found_phase),
    .centre_thr_i     (found_thr),
    .touch_lo_i       (touch_lo),
    .touch_hi_i       (touch_hi),
    .width_i          (found_width),
    .widest_i         (widest),
    .trained_width_o  (trained_width),
    .align_run_o      (seq_align_run),
    .align_done_i     (align_done),
    .align_ok_i       (align_ok),
    .scan_run_o       (scan_run),
    .scan_done_i      (scan_done),
    .scan_timed_out_i (scan_timed_out),
    .scan_starved_i   (scan_starved),
    .scan_realigned_i (scan_realigned),
    .scan_align_fail_i(scan_align_fail),
    .scan_mdly_i      (scan_mdly),
    .scan_mref_i      (scan_mref),
    .word_i           (rx_word),
    .word_valid_i     (rx_word_valid),
    .slip_o           (slip),
    .ddly_o           (ddly_req),
    .dref_o           (dref_req),
    .mdly_o           (mdly_req),
    .mref_o           (mref_req),
    .sel_cal_o        (sel_cal),
    .sel_ovr_o        (sel_ovr),
    .idle_o           (seq_idle),
    .tx_src_o         (tx_src),
    .chk_prbs31_o     (chk_prbs31),
    .count_en_o       (count_en),
    .clear_o          (seq_clear),
    .state_o          (state),
    .done_o           (seq_done),
    .place_fail_o     (place_fail),
    .scan_fail_o      (scan_fail),
    .centre_fail_o    (centre_fail),
    .align_fail_o     (align_fail),
    .drift_o          (drift),
    .code_end_o       (code_end),
    .retrain_o        (retrain),
    .mon_realign_o    (mon_realign),
    .mon_align_fail_o (mon_align_fail),
    .scans_o          (scans),
    .centre_phase_o   (centre_phase),
    .centre_thr_o     (centre_thr)
  );

  // ---- delay lines
  dly_therm u_ddly (
    .clk_i   (clk500_i),
    .rst_ni  (rst500_n),
    .target_i(ddly_req),
    .en_o    (ddly_en_o),
    .code_o  (ddly_code)
  );

  dly_therm u_mdly (
    .clk_i   (clk500_i),
    .rst_ni  (rst500_n),
    .target_i(mdly_req),
    .en_o    (mdly_en_o),
    .code_o  (mdly_code)
  );

  // ---- reference, trim and cal codes
  always_comb begin
    dref_d  = dref_req;
    mref_d  = mref_req;
    trim_e_d = trim_e_q;
    trim_o_d = trim_o_q;
    band_d   = band_q;
    if (sel_cal) begin
      trim_e_d = cal_trim_e;
      trim_o_d = cal_trim_o;
      band_d   = cal_band;
    end else if (sel_ovr) begin
      if (trims_we) begin
        trim_e_d = reg_wdata_i[5:0];
        trim_o_d = reg_wdata_i[13:8];
      end
      if (trims_m_we) begin
        band_d[0] = reg_wdata_i[5:0];
        band_d[1] = reg_wdata_i[13:8];
        band_d[2] = reg_wdata_i[21:16];
        band_d[3] = reg_wdata_i[29:24];
      end
    end
    // the scan applies the trim of the band that mref lies in (R8)
    trim_m_d = band_d[mref_d[CodeW-1 -: 2]];
    cal_e_d  = sel_cal && cal_e;
    cal_o_d  = sel_cal && cal_o;
    cal_m_d  = sel_cal && cal_m;
  end

  always_ff @(posedge clk500_i or negedge rst500_n) begin
    if (!rst500_n) begin
      dref_q   <= DrefMid;
      mref_q   <= DrefMid;
      trim_e_q <= TrimMid;
      trim_o_q <= TrimMid;
      trim_m_q <= TrimMid;
      for (int b = 0; b < 4; b++) band_q[b] <= TrimMid;
      cal_e_q  <= 1'b0;
      cal_o_q  <= 1'b0;
      cal_m_q  <= 1'b0;
    end else begin
      dref_q   <= dref_d;
      mref_q   <= mref_d;
      trim_e_q <= trim_e_d;
      trim_o_q <= trim_o_d;
      trim_m_q <= trim_m_d;
      band_q   <= band_d;
      cal_e_q  <= cal_e_d;
      cal_o_q  <= cal_o_d;
      cal_m_q  <= cal_m_d;
    end
  end

  // override targets: follow the codes until override holds with the sequencer idle
  always_ff @(posedge clk500_i or negedge rst500_n) begin
    if (!rst500_n) ovr_dcc_q <= DccMid;
    else if (!sel_ovr) ovr_dcc_q <= dcc_code;
    else if (dcc_we) ovr_dcc_q <= reg_wdata_i[4:0];
  end

  always_ff @(posedge clk500_i or negedge rst500_n) begin
    if (!rst500_n) begin
      ovr_ddly_q <= '0;
      ovr_dref_q <= DrefMid;
      ovr_mdly_q <= '0;
      ovr_mref_q <= DrefMid;
    end else if (!sel_ovr) begin
      ovr_ddly_q <= ddly_code;
      ovr_dref_q <= dref_q;
      ovr_mdly_q <= mdly_code;
      ovr_mref_q <= mref_q;
    end else if (codes_we) begin
      ovr_ddly_q <= reg_wdata_i[5:0];
      ovr_dref_q <= reg_wdata_i[13:8];
      ovr_mdly_q <= reg_wdata_i[21:16];
      ovr_mref_q <= reg_wdata_i[29:24];
    end
  end

  assign dref_o   = dref_q;
  assign mref_o   = mref_q;
  assign trim_e_o = trim_e_q;
  assign trim_o_o = trim_o_q;
  assign trim_m_o = trim_m_q;
  assign cal_e_o  = cal_e_q;
  assign cal_o_o  = cal_o_q;
  assign cal_m_o  = cal_m_q;

  // ---- settling: a code about to change reloads the blank, so no count straddles it
  localparam int unsigned BlankW = $clog2(SettleCycles + 1);
  logic              data_pending, mon_pending;
  logic [BlankW-1:0] data_blank_q, mon_blank_q;

  logic [DccW-1:0] dcc_prev_q;
  always_ff @(posedge clk500_i or negedge rst500_n) begin
    if (!rst500_n) dcc_prev_q <= DccMid;
    else           dcc_prev_q <= dcc_code;
  end

  // a dcc step moves the odd slicer's clock
  assign data_pending = (ddly_req != ddly_code) || (dref_d != dref_q) || (trim_e_d != trim_e_q) ||
                        (trim_o_d != trim_o_q) || (cal_e_d != cal_e_q) || (cal_o_d != cal_o_q) ||
                        (dcc_code != dcc_prev_q);
  assign mon_pending  = (mdly_req != mdly_code) || (mref_d != mref_q) || (trim_m_d != trim_m_q) ||
                        (cal_m_d != cal_m_q);

  always_ff @(posedge clk500_i or negedge rst500_n) begin
    if (!rst500_n) begin
      data_blank_q <= BlankW'(SettleCycles);
      mon_blank_q  <= BlankW'(SettleCycles);
    end else begin
      data_blank_q <= data_pending ? BlankW'(SettleCycles) :
                      (data_blank_q != '0 ? data_blank_q - 1'b1 : '0);
      mon_blank_q  <= mon_pending ? BlankW'(SettleCycles) :
                      (mon_blank_q != '0 ? mon_blank_q - 1'b1 : '0);
    end
  end

  assign data_settled = !data_pending && (data_blank_q == '0);
  assign mon_settled  = !mon_pending && (mon_blank_q == '0);

  // ---- read-back words
  assign status_word  = {10'b0, dcc_done, dcc_fail, retrain, mon_align_fail, mon_realign, code_end, drift, align_fail,
                         centre_fail, scan_fail, place_fail, cal_fail_m, cal_fail_o, cal_fail_e,
                         seq_done, state};
  assign codes_word   = {2'b0, mref_q, 2'b0, mdly_code, 2'b0, dref_q, 2'b0, ddly_code};
  assign trims_word   = {18'b0, trim_o_q, 2'b0, trim_e_q};
  assign trims_m_word = {2'b0, band_q[3], 2'b0, band_q[2], 2'b0, band_q[1], 2'b0, band_q[0]};
  assign map_word     = {14'b0, map_valid, map_open, 2'b0, map_hi, 2'b0, map_lo};
  assign centre_word  = {18'b0, centre_thr, 2'b0, centre_phase};
  assign dcc_word     = {27'b0, dcc_code};

  logic unused;
  assign unused = ^{seq_idle, reg_wdata_i[31:30], reg_wdata_i[23:22], reg_wdata_i[15:14],
                    reg_wdata_i[7:6]};

`include "erdwin_assert.svh"
  `ASSERT(SettleCoversDac, SettleCycles >= 10, clk500_i, rst500_n)
  `ASSERT(CalOnlyInCal, !(cal_e_q || cal_o_q || cal_m_q) || state == StCal || state == StPlace,
          clk500_i, rst500_n)
  `ASSERT(DelayCodesInRange, int'(ddly_code) <= 63 && int'(mdly_code) <= 63, clk500_i, rst500_n)
  `ASSERT(TrimBandApplied, trim_m_q == band_q[mref_q[CodeW-1 -: 2]], clk500_i, rst500_n)

endmodule

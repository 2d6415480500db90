// Bring-up sequencer: cal -> place -> monitor align -> scan -> centre (rescanning while no
// run is found, at most MaxScans scans) -> set codes -> duty-cycle loop (with CTRL.dcc_en) ->
// monitor align -> word alignment on the training word -> live scanning. Each step has a
// time-out (the loop's is its own step limit) and its own status bit. It
// chooses the TX source and checker mode in training, drives the code requests of each
// step, and in live mode tracks the mapped centre one ddly code a scan, raising drift and
// code_end. Retrain rises before the lane runs out of margin: the centre within
// retrain_room codes of a code end, the centre LagCodes or more from ddly (tracking falls
// behind), the data code's eye lost from the map, or StaleScans live scans in a row that
// could not refresh the map (R12, L2, T1). A live scan that times out keeps its columns,
// and tracking goes on (T2).
module seq import erdwin_pkg::*; #(
  parameter int unsigned MaxScans          = 4,
  parameter int unsigned MatchWords        = 16,
  parameter int unsigned PlaceTimeout      = 4096,
  parameter int unsigned AlignTimeout      = 4096,
  parameter int unsigned CentreTimeout     = 256,
  parameter int unsigned SetTimeout        = 512,
  parameter int unsigned LagCodes          = 6,    // live centre this far from ddly: retrain
  parameter int unsigned StaleScans        = 16,   // live scans in a row starved or timed out
  parameter int unsigned WordAlignTimeout  = 4096
) (
  input  logic             clk_i,
  input  logic             rst_ni,

  // control
  input  logic             start_i,
  input  logic             dcc_en_i,
  input  logic             track_en_i,
  input  logic             live_en_i,
  input  tx_src_e          tx_mode_i,
  input  logic             chk_mode_i,
  input  logic             override_i,
  input  logic [CodeW-1:0] retrain_room_i,

  // driven codes and their settling
  input  logic [CodeW-1:0] ddly_i,
  input  logic [CodeW-1:0] dref_i,
  input  logic [CodeW-1:0] mdly_i,
  input  logic [CodeW-1:0] mref_i,
  input  logic             data_settled_i,

  // override targets
  input  logic [CodeW-1:0] ovr_ddly_i,
  input  logic [CodeW-1:0] ovr_dref_i,
  input  logic [CodeW-1:0] ovr_mdly_i,
  input  logic [CodeW-1:0] ovr_mref_i,

  // duty-cycle loop
  output logic             dcc_run_o,
  input  logic             dcc_done_i,

  // offcal
  output logic             cal_run_o,
  input  logic             cal_done_i,
  input  logic [CodeW-1:0] cal_mref_i,

  // centre: placement and finder
  output logic             place_run_o,
  input  logic [CodeW-1:0] walk_ddly_i,
  input  logic             walk_done_i,
  input  logic             walk_ok_i,
  output logic             find_run_o,
  output logic             find_live_o,
  input  logic             find_done_i,
  input  logic             found_i,
  input  logic [CodeW-1:0] centre_phase_i,
  input  logic [CodeW-1:0] centre_thr_i,
  input  logic             touch_lo_i,
  input  logic             touch_hi_i,
  input  logic [CodeW:0]   width_i,
  input  logic [CodeW:0]   widest_i,
  output logic [CodeW:0]   trained_width_o,

  // monitor alignment
  output logic             align_run_o,
  input  logic             align_done_i,
  input  logic             align_ok_i,

  // eye scan
  output logic             scan_run_o,
  input  logic             scan_done_i,
  input  logic             scan_timed_out_i,
  input  logic             scan_starved_i,
  input  logic             scan_realigned_i,
  input  logic             scan_align_fail_i,
  input  logic [CodeW-1:0] scan_mdly_i,
  input  logic [CodeW-1:0] scan_mref_i,

  // word alignment
  input  logic [31:0]      word_i,
  input  logic             word_valid_i,
  output logic [4:0]       slip_o,

  // code requests
  output logic [CodeW-1:0] ddly_o,
  output logic [CodeW-1:0] dref_o,
  output logic [CodeW-1:0] mdly_o,
  output logic [CodeW-1:0] mref_o,
  output logic             sel_cal_o,
  output logic             sel_ovr_o,
  output logic             idle_o,

  // sources and counting
  output tx_src_e          tx_src_o,
  output logic             chk_prbs31_o,
  output logic             count_en_o,
  output logic             clear_o,

  // status
  output seq_state_e       state_o,
  output logic             done_o,
  output logic             place_fail_o,
  output logic             scan_fail_o,
  output logic             centre_fail_o,
  output logic             align_fail_o,
  output logic             drift_o,
  output logic             code_end_o,
  output logic             retrain_o,
  output logic             mon_realign_o,
  output logic             mon_align_fail_o,
  output logic [15:0]      scans_o,
  output logic [CodeW-1:0] centre_phase_o,
  output logic [CodeW-1:0] centre_thr_o
);

  // the steps' time-outs; the scan's own is per point (eyescan)
  function automatic int unsigned max2(int unsigned a, int unsigned b);
    return (a > b) ? a : b;
  endfunction
  localparam int unsigned TimerMax = max2(max2(PlaceTimeout, AlignTimeout),
                                          max2(max2(CentreTimeout, SetTimeout), WordAlignTimeout));
  localparam int unsigned TimerW   = $clog2(TimerMax + 1);

  seq_state_e       st_q, st_d;
  logic [TimerW-1:0] timer_q;
  logic             final_q, final_d;        // next monitor alignment precedes word alignment
  logic             park_q, park_d;          // codes walk back to their reset values
  logic [2:0]       scan_n_q, scan_n_d;
  logic [CodeW-1:0] chosen_c_q, chosen_c_d, chosen_thr_q, chosen_thr_d;
  logic [CodeW:0]   trained_w_q, trained_w_d;  // eye width at training, for cut live runs
  logic [4:0]       slip_q, slip_d;
  logic [4:0]       match_q, match_d;
  logic             skip_q, skip_d;
  logic             frozen_q, frozen_d;      // starved live scan: no tracking this round
  logic [4:0]       stale_q, stale_d;        // live scans in a row starved or timed out
  logic [CodeW-1:0] track_q, track_d;        // ddly held between tracking steps
  logic             done_q, done_d;
  logic             place_fail_q, place_fail_d, scan_fail_q, scan_fail_d;
  logic             centre_fail_q, centre_fail_d, align_fail_q, align_fail_d;
  logic             drift_q, drift_d, code_end_q, code_end_d, retrain_q, retrain_d;
  logic             mon_realign_q, mon_realign_d, mon_align_fail_q, mon_align_fail_d;
  logic [15:0]      scans_q, scans_d;

  logic [CodeW-1:0] centre_c_q, centre_c_d, centre_thr_q, centre_thr_d;

  // room of the mapped centre to the nearer code end
  logic [CodeW-1:0] room;
  assign room = (centre_phase_i <= CodeMax - centre_phase_i) ? centre_phase_i : CodeMax - centre_phase_i;

  logic idle;
  assign idle = (st_q == StIdle) || (st_q == StDone) || (st_q == StFail);

  // time-out of the present step
  logic timed_out;
  always_comb begin
    unique case (st_q)
      StPlace:              timed_out = timer_q >= TimerW'(PlaceTimeout);
      StMonAlign:           timed_out = timer_q >= TimerW'(AlignTimeout);
      StCentre, StLiveTrack: timed_out = timer_q >= TimerW'(CentreTimeout);
      StSetCodes:           timed_out = timer_q >= TimerW'(SetTimeout);
      StWordAlign:          timed_out = timer_q >= TimerW'(WordAlignTimeout);
      default:              timed_out = 1'b0;
    endcase
  end

  function automatic logic [CodeW-1:0] absdiff(logic [CodeW-1:0] a, logic [CodeW-1:0] b);
    return (a >= b) ? a - b : b - a;
  endfunction

  always_comb begin
    st_d             = st_q;
    final_d          = final_q;
    park_d           = park_q;
    scan_n_d         = scan_n_q;
    chosen_c_d       = chosen_c_q;
    chosen_thr_d     = chosen_thr_q;
    trained_w_d      = trained_w_q;
    slip_d           = slip_q;
    match_d          = match_q;
    skip_d           = skip_q;
    frozen_d         = frozen_q;
    stale_d          = stale_q;
    track_d          = track_q;
    done_d           = done_q;
    place_fail_d     = place_fail_q;
    scan_fail_d      = scan_fail_q;
    centre_fail_d    = centre_fail_q;
    align_fail_d     = align_fail_q;
    drift_d          = drift_q;
    code_end_d       = code_end_q;
    retrain_d        = retrain_q;
    mon_realign_d    = mon_realign_q || scan_realigned_i;
    mon_align_fail_d = mon_align_fail_q || scan_align_fail_i;
    scans_d          = scans_q;
    centre_c_d       = centre_c_q;
    centre_thr_d     = centre_thr_q;

    unique case (st_q)
      StIdle, StDone, StFail: ;

      // the trained ddly is set: the loop's code is the one for it
      StDcc: if (dcc_done_i) st_d = StMonAlign;

      StCal: if (cal_done_i) st_d = StPlace;

      StPlace: begin
        if (walk_done_i) begin
          if (walk_ok_i) st_d = StMonAlign;
          else begin place_fail_d = 1'b1; park_d = 1'b1; st_d = StFail; end
        end else if (timed_out) begin
          place_fail_d = 1'b1; park_d = 1'b1; st_d = StFail;
        end
      end

      StMonAlign: begin
        if (align_done_i) begin
          if (!align_ok_i)   begin mon_align_fail_d = 1'b1; st_d = StFail; end
          else if (final_q)  begin
            slip_d  = '0;
            match_d = '0;
            skip_d  = 1'b1;
            st_d    = StWordAlign;
          end
          else               st_d = StScan;
        end else if (timed_out) begin
          mon_align_fail_d = 1'b1; st_d = StFail;
        end
      end

      StScan: begin
        if (scan_done_i) begin
          if (scan_timed_out_i) begin
            scan_fail_d = 1'b1; st_d = StFail;
          end else begin
            scan_n_d = scan_n_q + 1'b1;
            if (scans_q != '1) scans_d = scans_q + 1'b1;
            st_d     = StCentre;
          end
        end
      end

      // the map holds every eye in the line's range: the finder's choice is final; a cut
      // run's width is a lower bound, so the widest run stands for the eye's width
      StCentre: begin
        if (find_done_i) begin
          if (!found_i) begin
            // nothing open: rescan while scans remain
            if (scan_n_q < 3'(MaxScans)) st_d = StMonAlign;
            else begin centre_fail_d = 1'b1; park_d = 1'b1; st_d = StFail; end
          end else begin
            chosen_c_d   = centre_phase_i;
            chosen_thr_d = centre_thr_i;
            trained_w_d  = (touch_lo_i || touch_hi_i) ? widest_i : width_i;
            st_d         = StSetCodes;
          end
        end else if (timed_out) begin
          centre_fail_d = 1'b1; park_d = 1'b1; st_d = StFail;
        end
      end

      StSetCodes: begin
        centre_c_d   = chosen_c_q;
        centre_thr_d = chosen_thr_q;
        if (ddly_i == chosen_c_q && dref_i == chosen_thr_q && data_settled_i) begin
          final_d = 1'b1;
          if (dcc_en_i) st_d = StDcc;
          else          st_d = StMonAlign;
        end else if (timed_out) begin
          centre_fail_d = 1'b1; park_d = 1'b1; st_d = StFail;
        end
      end

      // 16 training words in a row at one slip; a mismatch tries the next slip
      StWordAlign: begin
        if (word_valid_i) begin
          if (skip_q) skip_d = 1'b0;
          else if (word_i == TrainWord) begin
            match_d = match_q + 1'b1;
            if (match_q == 5'(MatchWords - 1)) begin
              done_d  = 1'b1;
              track_d = ddly_i;
              if (live_en_i) st_d = StLiveScan;
              else           st_d = StDone;
            end
          end else begin
            match_d = '0;
            slip_d  = slip_q + 1'b1;
            skip_d  = 1'b1;
          end
        end
        if (timed_out && st_d == StWordAlign) begin
          align_fail_d = 1'b1; st_d = StFail;
        end
      end

      // a timed-out scan keeps the columns it measured; the others keep their last entry
      StLiveScan: begin
        if (!live_en_i) st_d = StDone;
        else if (scan_done_i) begin
          if (scans_q != '1) scans_d = scans_q + 1'b1;
          if (scan_timed_out_i) scan_fail_d = 1'b1;
          frozen_d = scan_starved_i;
          stale_d  = !(scan_starved_i || scan_timed_out_i) ? '0 :
                     (stale_q == '1 ? stale_q : stale_q + 1'b1);
          if (stale_d >= 5'(StaleScans)) retrain_d = 1'b1;
          st_d     = StLiveTrack;
        end
      end

      // idle traffic (a starved column) freezes drift and tracking (second review, case 2);
      // retrain rises before the centre runs out of room, or when the eye is lost
      StLiveTrack: begin
        if (find_done_i || timed_out) begin
          if (find_done_i && !found_i && !frozen_q) retrain_d = 1'b1;
          if (find_done_i && found_i && !frozen_q) begin
            centre_c_d   = centre_phase_i;
            centre_thr_d = centre_thr_i;
            drift_d      = (absdiff(centre_phase_i, ddly_i) >= 6'd2) ||
                           (absdiff(centre_thr_i, dref_i) >= 6'd2);
            if (centre_phase_i == '0 || centre_phase_i == CodeMax ||
                centre_thr_i == '0 || centre_thr_i == CodeMax) begin
              code_end_d = 1'b1;
            end
            if (room < retrain_room_i || absdiff(centre_phase_i, ddly_i) >= 6'(LagCodes)) retrain_d = 1'b1;
            if (track_en_i) begin
              if (centre_phase_i > ddly_i)      track_d = ddly_i + 1'b1;
              else if (centre_phase_i < ddly_i) track_d = ddly_i - 1'b1;
            end
          end
          if (live_en_i) st_d = StLiveScan;
          else           st_d = StDone;
        end
      end

      default: st_d = StIdle;
    endcase

    // start: from any state, all status cleared
    if (start_i) begin
      st_d             = StCal;
      final_d          = 1'b0;
      park_d           = 1'b0;
      scan_n_d         = '0;
      done_d           = 1'b0;
      place_fail_d     = 1'b0;
      scan_fail_d      = 1'b0;
      centre_fail_d    = 1'b0;
      align_fail_d     = 1'b0;
      drift_d          = 1'b0;
      code_end_d       = 1'b0;
      retrain_d        = 1'b0;
      mon_realign_d    = 1'b0;
      mon_align_fail_d = 1'b0;
      scans_d          = '0;
      frozen_d         = 1'b0;
      stale_d          = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_q             <= StIdle;
      timer_q          <= '0;
      final_q          <= 1'b0;
      park_q           <= 1'b0;
      scan_n_q         <= '0;
      chosen_c_q       <= '0;
      chosen_thr_q     <= DrefMid;
      trained_w_q      <= '0;
      slip_q           <= '0;
      match_q          <= '0;
      skip_q           <= 1'b0;
      frozen_q         <= 1'b0;
      stale_q          <= '0;
      track_q          <= '0;
      done_q           <= 1'b0;
      place_fail_q     <= 1'b0;
      scan_fail_q      <= 1'b0;
      centre_fail_q    <= 1'b0;
      align_fail_q     <= 1'b0;
      drift_q          <= 1'b0;
      code_end_q       <= 1'b0;
      retrain_q        <= 1'b0;
      mon_realign_q    <= 1'b0;
      mon_align_fail_q <= 1'b0;
      scans_q          <= '0;
      centre_c_q       <= '0;
      centre_thr_q     <= DrefMid;
    end else begin
      st_q             <= st_d;
      timer_q          <= (st_d != st_q) ? '0 : (timer_q == '1 ? timer_q : timer_q + 1'b1);
      final_q          <= final_d;
      park_q           <= park_d;
      scan_n_q         <= scan_n_d;
      chosen_c_q       <= chosen_c_d;
      chosen_thr_q     <= chosen_thr_d;
      trained_w_q      <= trained_w_d;
      slip_q           <= slip_d;
      match_q          <= match_d;
      skip_q           <= skip_d;
      frozen_q         <= frozen_d;
      stale_q          <= stale_d;
      track_q          <= track_d;
      done_q           <= done_d;
      place_fail_q     <= place_fail_d;
      scan_fail_q      <= scan_fail_d;
      centre_fail_q    <= centre_fail_d;
      align_fail_q     <= align_fail_d;
      drift_q          <= drift_d;
      code_end_q       <= code_end_d;
      retrain_q        <= retrain_d;
      mon_realign_q    <= mon_realign_d;
      mon_align_fail_q <= mon_align_fail_d;
      scans_q          <= scans_d;
      centre_c_q       <= centre_c_d;
      centre_thr_q     <= centre_thr_d;
    end
  end

  // ---- engines
  assign dcc_run_o   = (st_q == StDcc);
  assign cal_run_o   = (st_q == StCal);
  assign place_run_o = (st_q == StPlace);
  assign find_run_o  = (st_q == StCentre) || (st_q == StLiveTrack);
  assign find_live_o = (st_q == StLiveTrack);
  assign scan_run_o  = (st_q == StScan) || (st_q == StLiveScan);
  // monitor alignment at equal codes, once the monitor line has reached the data code
  assign align_run_o = (st_q == StMonAlign) && (mdly_i == ddly_i) && (mref_i == dref_i);

  // ---- code requests
  logic ovr;
  assign ovr = idle && override_i;

  always_comb begin
    ddly_o = ddly_i;
    dref_o = dref_i;
    mdly_o = mdly_i;
    mref_o = mref_i;
    unique case (st_q)
      StCal:                 begin dref_o = DrefMid; mref_o = cal_mref_i; end
      StPlace:               begin ddly_o = walk_ddly_i; dref_o = DrefMid; end
      StMonAlign:            begin mdly_o = ddly_i; mref_o = dref_i; end
      StScan:                begin mdly_o = scan_mdly_i; mref_o = scan_mref_i; end
      StLiveScan:            begin mdly_o = scan_mdly_i; mref_o = scan_mref_i; ddly_o = track_q; end
      StSetCodes:            begin ddly_o = chosen_c_q; dref_o = chosen_thr_q; end
      StLiveTrack:           ddly_o = track_q;
      StFail: if (park_q && !ovr) begin
        ddly_o = '0; dref_o = DrefMid; mdly_o = '0; mref_o = DrefMid;
      end
      default: ;
    endcase
    if (ovr) begin
      ddly_o = ovr_ddly_i;
      dref_o = ovr_dref_i;
      mdly_o = ovr_mdly_i;
      mref_o = ovr_mref_i;
    end
  end

  assign sel_cal_o = (st_q == StCal);
  assign sel_ovr_o = ovr;
  assign idle_o    = idle;

  // ---- sources and counting
  logic training;
  assign training = !idle && (st_q != StLiveScan) && (st_q != StLiveTrack);

  always_comb begin
    if (st_q == StWordAlign) tx_src_o = TxTrain;
    else if (training)       tx_src_o = TxPrbs7;
    else                     tx_src_o = tx_mode_i;
  end
  assign chk_prbs31_o = training ? 1'b0 : chk_mode_i;
  assign count_en_o   = !training;
  assign clear_o      = start_i;
  assign slip_o       = slip_q;

  // ---- status
  assign state_o          = st_q;
  assign done_o           = done_q;
  assign place_fail_o     = place_fail_q;
  assign scan_fail_o      = scan_fail_q;
  assign centre_fail_o    = centre_fail_q;
  assign align_fail_o     = align_fail_q;
  assign drift_o          = drift_q;
  assign code_end_o       = code_end_q;
  assign retrain_o        = retrain_q;
  assign trained_width_o  = trained_w_q;
  assign mon_realign_o    = mon_realign_q;
  assign mon_align_fail_o = mon_align_fail_q;
  assign scans_o          = scans_q;
  assign centre_phase_o   = centre_c_q;
  assign centre_thr_o     = centre_thr_q;

`include "erdwin_assert.svh"
  `ASSERT(TrackOneStep, absdiff(track_q, ddly_i) <= 6'd1 || (st_q != StLiveScan && st_q != StLiveTrack),
          clk_i, rst_ni)
  `ASSERT(ScansBounded, scan_n_q <= 3'(MaxScans), clk_i, rst_ni)
  `ASSERT(MatchFits, MatchWords >= 1 && MatchWords <= 31, clk_i, rst_ni)
  `ASSERT(StaleFits, StaleScans >= 1 && StaleScans <= 31, clk_i, rst_ni)

endmodule

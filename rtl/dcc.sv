// Duty-cycle loop stepping: the 6-bit trim on the data line's dckb path, from the sensor's
// up decisions (up = 1: dck-rise to dckb-rise short of half a period, code must go up).
// In bring-up it walks from code 32 one code a step, four decisions a step after the
// sensor's settle time, until the majority reverses or ties; of the two codes around a
// reversal it keeps the one whose majority was weaker (nearer the crossing), the later one
// on equal majorities. A walk past either end or longer than MaxSteps stops at the end it
// reached and sets the sticky fail bit. In operation it steps only when a window of Window
// decisions holds DeadBand more of one sign than the other, and a step back the way the
// last step came waits HoldDecisions decisions after that step, so a settled code holds.
module dcc import erdwin_pkg::*; #(
  parameter int unsigned SettleCycles = 64,  // sensor's RC average after a step: 128 ns
  parameter int unsigned HighCycles   = 4,   // strobe high, up read at its end
  parameter int unsigned LowCycles    = 4,   // comparator reset between decisions
  parameter int unsigned Votes        = 4,   // decisions a bring-up step
  // A walk ends at its first reversal, so from 32 it meets an end within 32 steps (63
  // after 31, 0 after 32) and the limit is a backstop above that. Longest walk: 33
  // steps' decisions at 92 cycles, 3,036 cycles (6.1 us).
  parameter int unsigned MaxSteps     = 40,
  parameter int unsigned Window       = 16,  // decisions a tracking window
  parameter int unsigned DeadBand     = 8,
  parameter int unsigned HoldDecisions = 1024  // before a step back: about 16 us
) (
  input  logic                clk_i,
  input  logic                rst_ni,
  input  logic                clear_i,     // bring-up start: status cleared
  input  logic                run_i,       // bring-up walk
  input  logic                track_i,     // operation
  input  logic                load_i,      // override holds the code
  input  logic [DccW-1:0]     load_code_i,

  output logic                strobe_o,    // dcc_ck
  input  logic                up_i,        // comparator, not synchronous

  output logic [DccW-1:0]     code_o,
  output logic                done_o,
  output logic                fail_o
);

  typedef enum logic [1:0] {
    DccIdle, DccSettle, DccHigh, DccLow
  } phase_e;

  localparam int unsigned TimerW = $clog2(SettleCycles + HighCycles + LowCycles + 1);
  localparam int unsigned VoteW  = $clog2(Votes + 1);
  localparam int unsigned StepW  = $clog2(MaxSteps + 1);
  localparam int unsigned WinW   = $clog2(Window + 1);
  localparam logic signed [WinW:0] BandUp   = (WinW + 1)'(DeadBand);
  localparam logic signed [WinW:0] BandDown = -BandUp;
  localparam int unsigned         HoldW    = $clog2(HoldDecisions + 1);

  // up through two flops: the comparator's latch has no phase relation to clk500
  logic up;
  sync_2ff u_sync (.clk_i(clk_i), .rst_ni(rst_ni), .d_i(up_i), .q_o(up));

  phase_e             phase_q, phase_d;
  logic [TimerW-1:0]  timer_q, timer_d;
  logic [DccW-1:0]    code_q, code_d;
  logic [VoteW-1:0]   votes_q, votes_d, ups_q, ups_d;
  logic [VoteW-1:0]   prev_ups_q, prev_ups_d;       // the last step's ups
  logic               stepped_q, stepped_d;         // a step taken since the walk began
  logic               dir_up_q, dir_up_d;           // its direction
  logic [StepW-1:0]   steps_q, steps_d;
  logic [WinW-1:0]    seen_q, seen_d;               // tracking window
  logic signed [WinW:0] net_q, net_d;               // ups less downs in it
  logic [HoldW-1:0]   hold_q, hold_d;               // decisions left before a step back
  logic               walking_q, walking_d;
  logic               run_q, track_q;
  logic               done_q, done_d, fail_q, fail_d;
  logic               strobe_q;                     // dcc_ck from its own flop: it clocks the comparator

  // weight of a majority: distance of the ups from a tie
  function automatic logic [VoteW-1:0] strength(logic [VoteW-1:0] ups);
    return (ups >= VoteW'(Votes / 2)) ? ups - VoteW'(Votes / 2) : VoteW'(Votes / 2) - ups;
  endfunction

  logic [VoteW-1:0] ups_now;
  logic             maj_up, maj_down, at_top, at_bottom;
  assign ups_now   = ups_q + VoteW'(up);
  assign maj_up    = 32'(ups_now) * 2 > Votes;
  assign maj_down  = 32'(ups_now) * 2 < Votes;
  assign at_top    = code_q == DccMax;
  assign at_bottom = code_q == '0;

  logic signed [WinW:0] net_now;
  logic                 back, past_band;
  assign net_now   = up ? net_q + 1'b1 : net_q - 1'b1;
  // A sensor quieter than a code reads every decision one way on both codes around the
  // crossing, so no dead band stops a cycle between them; the step back waits instead.
  assign back      = stepped_q && ((net_now > 0) != dir_up_q);
  assign past_band = (net_now >= BandUp || net_now <= BandDown) && !(back && hold_q != '0);

  always_comb begin
    phase_d    = phase_q;
    timer_d    = timer_q + 1'b1;
    code_d     = code_q;
    votes_d    = votes_q;
    ups_d      = ups_q;
    prev_ups_d = prev_ups_q;
    stepped_d  = stepped_q;
    dir_up_d   = dir_up_q;
    steps_d    = steps_q;
    seen_d     = seen_q;
    net_d      = net_q;
    hold_d     = hold_q;
    walking_d  = walking_q;
    done_d     = done_q;
    fail_d     = fail_q;

    unique case (phase_q)
      DccIdle: timer_d = '0;

      DccSettle: if (timer_q == TimerW'(SettleCycles - 1)) begin
        phase_d = DccHigh;
        timer_d = '0;
      end

      DccLow: if (timer_q == TimerW'(LowCycles - 1)) begin
        phase_d = DccHigh;
        timer_d = '0;
      end

      // the decision, read at the end of the strobe
      DccHigh: if (timer_q == TimerW'(HighCycles - 1)) begin
        phase_d = DccLow;
        timer_d = '0;
        if (walking_q) begin
          votes_d = votes_q + 1'b1;
          ups_d   = ups_now;
          if (votes_q == VoteW'(Votes - 1)) begin
            votes_d = '0;
            ups_d   = '0;
            if (!maj_up && !maj_down) begin
              // a tie: this code sits at the crossing
              walking_d = 1'b0;
              done_d    = 1'b1;
              phase_d   = DccIdle;
            end else if (stepped_q && maj_up != dir_up_q) begin
              // reversal: step back when the last code's majority was the weaker
              if (strength(prev_ups_q) < strength(ups_now)) begin
                code_d   = dir_up_q ? code_q - 1'b1 : code_q + 1'b1;
                dir_up_d = !dir_up_q;
              end
              walking_d = 1'b0;
              done_d    = 1'b1;
              phase_d   = DccIdle;
            end else if ((maj_up && at_top) || (maj_down && at_bottom) || steps_q == StepW'(MaxSteps)) begin
              walking_d = 1'b0;
              done_d    = 1'b1;
              fail_d    = 1'b1;
              phase_d   = DccIdle;
            end else begin
              code_d     = maj_up ? code_q + 1'b1 : code_q - 1'b1;
              stepped_d  = 1'b1;
              dir_up_d   = maj_up;
              prev_ups_d = ups_now;
              steps_d    = steps_q + 1'b1;
              phase_d    = DccSettle;
            end
          end
        end else begin
          // tracking: a step only past the dead band, then a fresh window
          seen_d = seen_q + 1'b1;
          net_d  = net_now;
          if (hold_q != '0) hold_d = hold_q - 1'b1;
          if (past_band) begin
            seen_d = '0;
            net_d  = '0;
            if ((net_now > 0 && at_top) || (net_now < 0 && at_bottom)) fail_d = 1'b1;
            else begin
              code_d    = (net_now > 0) ? code_q + 1'b1 : code_q - 1'b1;
              stepped_d = 1'b1;
              dir_up_d  = net_now > 0;
              hold_d    = HoldW'(HoldDecisions);
              phase_d   = DccSettle;
            end
          end else if (seen_q == WinW'(Window - 1)) begin
            seen_d = '0;
            net_d  = '0;
          end
        end
      end

      default: phase_d = DccIdle;
    endcase

    // a walk starts from code 32; tracking starts a fresh window after a settle
    if (run_i && !run_q) begin
      code_d     = DccMid;
      phase_d    = DccSettle;
      timer_d    = '0;
      votes_d    = '0;
      ups_d      = '0;
      stepped_d  = 1'b0;
      steps_d    = '0;
      walking_d  = 1'b1;
      done_d     = 1'b0;
    end else if (track_i && !track_q) begin
      phase_d = DccSettle;
      timer_d = '0;
      seen_d  = '0;
      net_d   = '0;
      hold_d  = '0;
    end
    if (!run_i && !track_i) begin
      phase_d   = DccIdle;
      walking_d = 1'b0;
    end
    if (load_i) begin
      code_d  = load_code_i;
      phase_d = DccIdle;
    end
    if (clear_i) begin
      done_d = 1'b0;
      fail_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q    <= DccIdle;
      timer_q    <= '0;
      code_q     <= DccMid;
      votes_q    <= '0;
      ups_q      <= '0;
      prev_ups_q <= '0;
      stepped_q  <= 1'b0;
      dir_up_q   <= 1'b0;
      steps_q    <= '0;
      seen_q     <= '0;
      net_q      <= '0;
      hold_q     <= '0;
      walking_q  <= 1'b0;
      run_q      <= 1'b0;
      track_q    <= 1'b0;
      done_q     <= 1'b0;
      fail_q     <= 1'b0;
      strobe_q   <= 1'b0;
    end else begin
      phase_q    <= phase_d;
      timer_q    <= timer_d;
      code_q     <= code_d;
      votes_q    <= votes_d;
      ups_q      <= ups_d;
      prev_ups_q <= prev_ups_d;
      stepped_q  <= stepped_d;
      dir_up_q   <= dir_up_d;
      steps_q    <= steps_d;
      seen_q     <= seen_d;
      net_q      <= net_d;
      hold_q     <= hold_d;
      walking_q  <= walking_d;
      run_q      <= run_i;
      track_q    <= track_i;
      done_q     <= done_d;
      fail_q     <= fail_d;
      strobe_q   <= (phase_d == DccHigh);
    end
  end

  assign strobe_o = strobe_q;
  assign code_o   = code_q;
  assign done_o   = done_q;
  assign fail_o   = fail_q;

`include "erdwin_assert.svh"
  `ASSERT(DccOneStep, code_d == code_q || load_i || (run_i && !run_q) ||
          code_d == code_q + 1'b1 || code_d == code_q - 1'b1, clk_i, rst_ni)
  `ASSERT(DccCounts, Votes >= 2 && DeadBand >= 1 && DeadBand <= Window, clk_i, rst_ni)

endmodule

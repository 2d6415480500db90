// Duty-cycle loop stepping: the 5-bit trim on the data line's dckb path, from the sensor's
// up decisions (up = 1: dck-rise to dckb-rise short of half a period, code must go up).
// It runs once in bring-up, after the data codes are set to the trained centre and before
// word alignment, and walks from code 16 one code a step, four decisions a step after the
// sensor's settle time, until the majority reverses or ties; of the two codes around a
// reversal it keeps the one whose majority was weaker (nearer the crossing), the later one
// on equal majorities. A walk past either end or longer than MaxSteps sets the sticky fail
// bit and restores code 16. Outside the walk the code holds and the strobe stays low.
module dcc import erdwin_pkg::*; #(
  parameter int unsigned SettleCycles = 64,  // sensor's RC average after a step: 128 ns
  parameter int unsigned HighCycles   = 4,   // strobe high, up read at its end
  parameter int unsigned LowCycles    = 4,   // comparator reset between decisions
  parameter int unsigned Votes        = 4,   // decisions a step
  // A walk ends at its first reversal, so from 16 it meets an end within 16 steps (31
  // after 15, 0 after 16) and the limit is a backstop above that. Longest walk: 17
  // steps' decisions at 92 cycles, 1,564 cycles (3.1 us).
  parameter int unsigned MaxSteps     = 20
) (
  input  logic                clk_i,
  input  logic                rst_ni,
  input  logic                clear_i,     // bring-up start: code 16, status cleared
  input  logic                run_i,       // the walk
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
  logic               run_q;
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
        votes_d = votes_q + 1'b1;
        ups_d   = ups_now;
        if (votes_q == VoteW'(Votes - 1)) begin
          votes_d = '0;
          ups_d   = '0;
          if (!maj_up && !maj_down) begin
            // a tie: this code sits at the crossing
            done_d  = 1'b1;
            phase_d = DccIdle;
          end else if (stepped_q && maj_up != dir_up_q) begin
            // reversal: step back when the last code's majority was the weaker
            if (strength(prev_ups_q) < strength(ups_now)) code_d = dir_up_q ? code_q - 1'b1 : code_q + 1'b1;
            done_d  = 1'b1;
            phase_d = DccIdle;
          end else if ((maj_up && at_top) || (maj_down && at_bottom) || steps_q == StepW'(MaxSteps)) begin
            code_d  = DccMid;
            done_d  = 1'b1;
            fail_d  = 1'b1;
            phase_d = DccIdle;
          end else begin
            code_d     = maj_up ? code_q + 1'b1 : code_q - 1'b1;
            stepped_d  = 1'b1;
            dir_up_d   = maj_up;
            prev_ups_d = ups_now;
            steps_d    = steps_q + 1'b1;
            phase_d    = DccSettle;
          end
        end
      end

      default: phase_d = DccIdle;
    endcase

    // a walk starts from code 16
    if (run_i && !run_q) begin
      code_d    = DccMid;
      phase_d   = DccSettle;
      timer_d   = '0;
      votes_d   = '0;
      ups_d     = '0;
      stepped_d = 1'b0;
      steps_d   = '0;
      done_d    = 1'b0;
    end
    if (!run_i) phase_d = DccIdle;
    if (load_i) begin
      code_d  = load_code_i;
      phase_d = DccIdle;
    end
    // Start loads code 16, so calibration, scan and centring of a retrain run at the
    // nominal trim and not at the last run's code.
    if (clear_i) begin
      code_d = DccMid;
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
      run_q      <= 1'b0;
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
      run_q      <= run_i;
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
  // one code a step; a jump only on load, start, a walk's start or a fail's restore
  `ASSERT(DccOneStep, code_d == code_q || load_i || clear_i || (run_i && !run_q) || code_d == DccMid ||
          code_d == code_q + 1'b1 || code_d == code_q - 1'b1, clk_i, rst_ni)
  `ASSERT(DccHoldsOutsideWalk, code_d == code_q || run_i || load_i || clear_i, clk_i, rst_ni)
  `ASSERT(DccCounts, Votes >= 2 && MaxSteps >= 16, clk_i, rst_ni)

endmodule

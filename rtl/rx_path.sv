// Receive path. At 2 GHz it captures rxd (time order; odd indices are even-slicer bits)
// and packs four bytes into a word for a Gray-pointer FIFO. At 500 MHz it reads one word a
// cycle, applies the bit slip 0..31 across two words, and checks the even-slicer and the
// odd-slicer bits with separate self-synchronising checkers, whose flags and the bits
// checked add into saturating counters while counting is enabled. A self-synchronising
// checker reads an all-zero stream as clean, so each slicer's ones are also counted over
// windows of BalanceWords words, and a window whose ones fall outside a quarter to three
// quarters of its bits adds all its bits to that slicer's error count (T3).
module rx_path import erdwin_pkg::*; #(
  parameter int unsigned FifoDepth    = 8,
  parameter int unsigned StartLevel   = 2,
  parameter int unsigned BalanceWords = 256   // 4,096 bits a slicer (doc/notes/logic-balance-window.md)
) (
  input  logic        clk500_i,
  input  logic        rst500_ni,
  input  logic        ck2g_i,
  input  logic        rst2g_ni,
  input  logic [7:0]  rxd_i,

  input  logic        prbs31_i,
  input  logic [4:0]  slip_i,
  input  logic        count_en_i,
  input  logic        clear_i,

  output logic [31:0] raw_o,          // word before the slip, bit 0 earliest
  output logic        raw_valid_o,
  output logic [31:0] word_o,         // word after the slip
  output logic        word_valid_o,
  output logic        chk_valid_o,    // even checker counts of the last word are valid
  output logic [4:0]  even_errors_o,
  output logic [4:0]  even_ones_o,
  output logic [31:0] err_even_o,
  output logic [31:0] err_odd_o,
  output logic [31:0] bits_o
);


  // ---- 2 GHz words to 500 MHz
  logic        fifo_full, fifo_rd;
  logic [31:0] fifo_rdata;

  pack_cdc #(.Width(8), .FifoDepth(FifoDepth), .StartLevel(StartLevel)) u_cdc (
    .ck2g_i   (ck2g_i),
    .rst2g_ni (rst2g_ni),
    .d_i      (rxd_i),
    .clk500_i (clk500_i),
    .rst500_ni(rst500_ni),
    .rd_o     (fifo_rd),
    .rdata_o  (fifo_rdata),
    .full_o   (fifo_full)
  );

  logic [31:0] raw_q, prev_q, word_q;
  logic        raw_valid_q, word_valid_q;
  logic [63:0] pair;

  assign pair = {raw_q, prev_q};

  always_ff @(posedge clk500_i or negedge rst500_ni) begin
    if (!rst500_ni) begin
      raw_q        <= '0;
      prev_q       <= '0;
      raw_valid_q  <= 1'b0;
      word_q       <= '0;
      word_valid_q <= 1'b0;
    end else begin
      raw_valid_q  <= fifo_rd;
      word_valid_q <= raw_valid_q;
      if (fifo_rd) begin
        raw_q  <= fifo_rdata;
        prev_q <= raw_q;
      end
      if (raw_valid_q) word_q <= pair[{1'b0, slip_i} +: 32];
    end
  end

  assign raw_o        = raw_q;
  assign raw_valid_o  = raw_valid_q;
  assign word_o       = word_q;
  assign word_valid_o = word_valid_q;

  // ---- checkers: even slicer on odd indices, odd slicer on even indices
  logic [15:0] even_bits, odd_bits;
  always_comb begin
    for (int i = 0; i < 16; i++) begin
      even_bits[i] = raw_q[2*i+1];
      odd_bits[i]  = raw_q[2*i];
    end
  end

  logic       even_valid, odd_valid;
  logic [4:0] even_errors, odd_errors, even_ones, odd_ones;

  prbs_check #(.Width(16)) u_check_even (
    .clk_i   (clk500_i),
    .rst_ni  (rst500_ni),
    .valid_i (raw_valid_q),
    .bits_i  (even_bits),
    .prbs31_i(prbs31_i),
    .valid_o (even_valid),
    .errors_o(even_errors),
    .ones_o  (even_ones)
  );

  prbs_check #(.Width(16)) u_check_odd (
    .clk_i   (clk500_i),
    .rst_ni  (rst500_ni),
    .valid_i (raw_valid_q),
    .bits_i  (odd_bits),
    .prbs31_i(prbs31_i),
    .valid_o (odd_valid),
    .errors_o(odd_errors),
    .ones_o  (odd_ones)
  );

  assign chk_valid_o   = even_valid;
  assign even_errors_o = even_errors;
  assign even_ones_o   = even_ones;

  // ---- balance windows: ones of each slicer over BalanceWords checked words
  localparam int unsigned WindowBits = 16 * BalanceWords;
  localparam int unsigned OnesW      = $clog2(WindowBits + 1);
  localparam int unsigned WordsW     = $clog2(BalanceWords);

  logic [WordsW-1:0] win_words_q;
  logic [OnesW-1:0]  win_even_q, win_odd_q, win_even_d, win_odd_d;
  logic              win_end, dead_even, dead_odd, checked;

  assign checked    = even_valid && odd_valid;
  assign win_even_d = win_even_q + OnesW'(even_ones);
  assign win_odd_d  = win_odd_q + OnesW'(odd_ones);
  assign win_end    = checked && (win_words_q == WordsW'(BalanceWords - 1));
  assign dead_even  = win_end && (win_even_d < OnesW'(WindowBits / 4) ||
                                  win_even_d > OnesW'(3 * WindowBits / 4));
  assign dead_odd   = win_end && (win_odd_d < OnesW'(WindowBits / 4) ||
                                  win_odd_d > OnesW'(3 * WindowBits / 4));

  always_ff @(posedge clk500_i or negedge rst500_ni) begin
    if (!rst500_ni) begin
      win_words_q <= '0;
      win_even_q  <= '0;
      win_odd_q   <= '0;
    end else if (clear_i) begin
      win_words_q <= '0;
      win_even_q  <= '0;
      win_odd_q   <= '0;
    end else if (checked) begin
      win_words_q <= win_end ? '0 : win_words_q + 1'b1;
      win_even_q  <= win_end ? '0 : win_even_d;
      win_odd_q   <= win_end ? '0 : win_odd_d;
    end
  end

  // ---- saturating counters
  function automatic logic [31:0] sat_add(logic [31:0] a, logic [31:0] b);
    logic [32:0] s;
    s = {1'b0, a} + {1'b0, b};
    return s[32] ? '1 : s[31:0];
  endfunction

  logic [31:0] err_even_q, err_odd_q, bits_q;

  always_ff @(posedge clk500_i or negedge rst500_ni) begin
    if (!rst500_ni) begin
      err_even_q <= '0;
      err_odd_q  <= '0;
      bits_q     <= '0;
    end else if (clear_i) begin
      err_even_q <= '0;
      err_odd_q  <= '0;
      bits_q     <= '0;
    end else if (count_en_i && checked) begin
      err_even_q <= sat_add(err_even_q, 32'(even_errors) + (dead_even ? 32'(WindowBits) : 32'd0));
      err_odd_q  <= sat_add(err_odd_q, 32'(odd_errors) + (dead_odd ? 32'(WindowBits) : 32'd0));
      bits_q     <= sat_add(bits_q, 32'd32);
    end
  end

  assign err_even_o = err_even_q;
  assign err_odd_o  = err_odd_q;
  assign bits_o     = bits_q;


`include "erdwin_assert.svh"
  `ASSERT(RxFifoNeverFull, !fifo_full, ck2g_i, rst2g_ni)
  `ASSERT(CheckersInStep, even_valid == odd_valid, clk500_i, rst500_ni)
  `ASSERT(BalanceWindowPow2, BalanceWords >= 2 && (BalanceWords & (BalanceWords - 1)) == 0,
          clk500_i, rst500_ni)

endmodule

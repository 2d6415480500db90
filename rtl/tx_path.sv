// Transmit path. At 500 MHz it makes one 32-bit word a cycle from the selected source
// (bench word, PRBS-7 x^7+x^6+1, PRBS-31 x^31+x^28+1, or the training word), bit 0 first
// on the wire, and writes it into a Gray-pointer FIFO. The 2 GHz side starts once
// StartLevel words are in and sends each word as four bytes, txd[0] first.
module tx_path import erdwin_pkg::*; #(
  parameter int unsigned FifoDepth  = 8,
  parameter int unsigned StartLevel = 2
) (
  input  logic        clk500_i,
  input  logic        rst500_ni,
  input  logic        ck2g_i,
  input  logic        rst2g_ni,
  input  tx_src_e     src_i,
  input  logic [31:0] word_i,
  output logic [7:0]  txd_o
);

  localparam int unsigned LevelW = $clog2(FifoDepth) + 1;

  // ---- generators, 32 bits a cycle; b[n] = b[n-6] ^ b[n-7] and b[n-28] ^ b[n-31]
  logic [6:0]  prbs7_q, prbs7_d;
  logic [30:0] prbs31_q, prbs31_d;
  logic [31:0] prbs7_word, prbs31_word;

  always_comb begin
    logic [38:0] x7;
    logic [62:0] x31;
    x7  = {32'b0, prbs7_q};
    x31 = {32'b0, prbs31_q};
    for (int i = 0; i < 32; i++) begin
      x7[7+i]   = x7[1+i] ^ x7[i];
      x31[31+i] = x31[3+i] ^ x31[i];
    end
    prbs7_word  = x7[38:7];
    prbs7_d     = x7[38:32];
    prbs31_word = x31[62:31];
    prbs31_d    = x31[62:32];
  end

  logic [31:0] word_q, word_d;

  always_comb begin
    unique case (src_i)
      TxBench:  word_d = word_i;
      TxPrbs7:  word_d = prbs7_word;
      TxPrbs31: word_d = prbs31_word;
      default:  word_d = TrainWord;
    endcase
  end

  always_ff @(posedge clk500_i or negedge rst500_ni) begin
    if (!rst500_ni) begin
      prbs7_q  <= '1;
      prbs31_q <= '1;
      word_q   <= '0;
    end else begin
      prbs7_q  <= prbs7_d;
      prbs31_q <= prbs31_d;
      word_q   <= word_d;
    end
  end

  // ---- crossing
  logic              fifo_full, fifo_empty, fifo_rd;
  logic [31:0]       fifo_rdata;
  logic [LevelW-1:0] fifo_level;

  gray_fifo #(.Width(32), .Depth(FifoDepth)) u_fifo (
    .wclk_i  (clk500_i),
    .wrst_ni (rst500_ni),
    .wr_i    (1'b1),
    .wdata_i (word_q),
    .full_o  (fifo_full),
    .rclk_i  (ck2g_i),
    .rrst_ni (rst2g_ni),
    .rd_i    (fifo_rd),
    .rdata_o (fifo_rdata),
    .empty_o (fifo_empty),
    .rlevel_o(fifo_level)
  );

  // ---- 2 GHz: four bytes a word
  logic        primed_q, primed_d;
  logic [1:0]  byte_q, byte_d;
  logic [31:0] cur_q, cur_d;
  logic [7:0]  txd_q, txd_d;

  always_comb begin
    primed_d = primed_q;
    byte_d   = byte_q;
    cur_d    = cur_q;
    txd_d    = '0;
    fifo_rd  = 1'b0;
    if (primed_q) begin
      txd_d  = cur_q[8*byte_q +: 8];
      byte_d = byte_q + 1'b1;
      if (byte_q == 2'd3) begin
        if (!fifo_empty) begin
          cur_d   = fifo_rdata;
          fifo_rd = 1'b1;
        end else begin
          primed_d = 1'b0;
        end
      end
    end else if (fifo_level >= LevelW'(StartLevel)) begin
      cur_d    = fifo_rdata;
      fifo_rd  = 1'b1;
      primed_d = 1'b1;
      byte_d   = '0;
    end
  end

  always_ff @(posedge ck2g_i or negedge rst2g_ni) begin
    if (!rst2g_ni) begin
      primed_q <= 1'b0;
      byte_q   <= '0;
      cur_q    <= '0;
      txd_q    <= '0;
    end else begin
      primed_q <= primed_d;
      byte_q   <= byte_d;
      cur_q    <= cur_d;
      txd_q    <= txd_d;
    end
  end

  assign txd_o = txd_q;

`include "erdwin_assert.svh"
  // the two sides run at one word rate, so the FIFO never fills
  `ASSERT(TxFifoNeverFull, !fifo_full, clk500_i, rst500_ni)
  `ASSERT(Prbs7NotStuck, prbs7_q != '0, clk500_i, rst500_ni)
  `ASSERT(Prbs31NotStuck, prbs31_q != '0, clk500_i, rst500_ni)

endmodule

// 2 GHz to 500 MHz word crossing. Four samples, captured on ck2g's rising edges, are packed
// in time order (the first in the low bits) and cross to clk500 in a Gray-pointer FIFO.
// Once StartLevel words wait, the reader takes one word a cycle (rd_o, rdata_o) and primes
// again if the FIFO runs empty.
module pack_cdc #(
  parameter int unsigned Width      = 8,
  parameter int unsigned FifoDepth  = 8,
  parameter int unsigned StartLevel = 2
) (
  input  logic               ck2g_i,
  input  logic               rst2g_ni,
  input  logic [Width-1:0]   d_i,

  input  logic               clk500_i,
  input  logic               rst500_ni,
  output logic               rd_o,      // rdata_o holds a new word this cycle
  output logic [4*Width-1:0] rdata_o,
  output logic               full_o     // FIFO full, ck2g domain
);

  localparam int unsigned LevelW = $clog2(FifoDepth) + 1;

  // ---- 2 GHz: capture and pack
  logic [Width-1:0]   d_q;
  logic [3*Width-1:0] pack_q;
  logic [1:0]         slot_q;
  logic               push_q;
  logic [4*Width-1:0] push_word_q;

  always_ff @(posedge ck2g_i or negedge rst2g_ni) begin
    if (!rst2g_ni) begin
      d_q         <= '0;
      pack_q      <= '0;
      slot_q      <= '0;
      push_q      <= 1'b0;
      push_word_q <= '0;
    end else begin
      d_q    <= d_i;
      slot_q <= slot_q + 1'b1;
      push_q <= (slot_q == 2'd3);
      if (slot_q == 2'd3) push_word_q <= {d_q, pack_q};
      else                pack_q[Width*slot_q +: Width] <= d_q;
    end
  end

  // ---- crossing
  logic              fifo_empty;
  logic [LevelW-1:0] fifo_level;

  gray_fifo #(.Width(4 * Width), .Depth(FifoDepth)) u_fifo (
    .wclk_i  (ck2g_i),
    .wrst_ni (rst2g_ni),
    .wr_i    (push_q),
    .wdata_i (push_word_q),
    .full_o  (full_o),
    .rclk_i  (clk500_i),
    .rrst_ni (rst500_ni),
    .rd_i    (rd_o),
    .rdata_o (rdata_o),
    .empty_o (fifo_empty),
    .rlevel_o(fifo_level)
  );

  // ---- 500 MHz: one word a cycle once primed
  logic primed_q, primed_d;

  always_comb begin
    primed_d = primed_q;
    rd_o     = 1'b0;
    if (primed_q) begin
      if (fifo_empty) primed_d = 1'b0;
      else            rd_o     = 1'b1;
    end else if (fifo_level >= LevelW'(StartLevel)) begin
      primed_d = 1'b1;
      rd_o     = 1'b1;
    end
  end

  always_ff @(posedge clk500_i or negedge rst500_ni) begin
    if (!rst500_ni) primed_q <= 1'b0;
    else            primed_q <= primed_d;
  end

endmodule

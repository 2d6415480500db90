// Asynchronous FIFO with Gray-coded pointers, each crossing through a two-flop
// synchroniser. The read side also gives its fill level, from which the readers of this
// design start once a few words are in, since both sides run at one word rate.
module gray_fifo #(
  parameter int unsigned Width = 32,
  parameter int unsigned Depth = 8,
  localparam int unsigned AddrW = $clog2(Depth)
) (
  input  logic             wclk_i,
  input  logic             wrst_ni,
  input  logic             wr_i,
  input  logic [Width-1:0] wdata_i,
  output logic             full_o,

  input  logic             rclk_i,
  input  logic             rrst_ni,
  input  logic             rd_i,
  output logic [Width-1:0] rdata_o,
  output logic             empty_o,
  output logic [AddrW:0]   rlevel_o
);

  function automatic logic [AddrW:0] to_gray(logic [AddrW:0] b);
    return b ^ (b >> 1);
  endfunction

  function automatic logic [AddrW:0] to_bin(logic [AddrW:0] g);
    logic [AddrW:0] b;
    b[AddrW] = g[AddrW];
    for (int i = int'(AddrW) - 1; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  logic [Width-1:0] mem_q [Depth];
  logic [AddrW:0]   wbin_q, wgray_q, rbin_q, rgray_q;
  logic [AddrW:0]   rgray_w, wgray_r;

  // write side
  logic wr_ok;
  assign full_o = (wgray_q == {~rgray_w[AddrW:AddrW-1], rgray_w[AddrW-2:0]});
  assign wr_ok  = wr_i && !full_o;

  always_ff @(posedge wclk_i or negedge wrst_ni) begin
    if (!wrst_ni) begin
      wbin_q  <= '0;
      wgray_q <= '0;
      for (int i = 0; i < int'(Depth); i++) mem_q[i] <= '0;
    end else if (wr_ok) begin
      mem_q[wbin_q[AddrW-1:0]] <= wdata_i;
      wbin_q  <= wbin_q + 1'b1;
      wgray_q <= to_gray(wbin_q + 1'b1);
    end
  end

  sync_2ff #(.Width(AddrW + 1)) u_sync_rptr (
    .clk_i (wclk_i),
    .rst_ni(wrst_ni),
    .d_i   (rgray_q),
    .q_o   (rgray_w)
  );

  // read side
  logic rd_ok;
  assign rlevel_o = to_bin(wgray_r) - rbin_q;
  assign empty_o  = (wgray_r == rgray_q);
  assign rd_ok    = rd_i && !empty_o;
  assign rdata_o  = mem_q[rbin_q[AddrW-1:0]];

  always_ff @(posedge rclk_i or negedge rrst_ni) begin
    if (!rrst_ni) begin
      rbin_q  <= '0;
      rgray_q <= '0;
    end else if (rd_ok) begin
      rbin_q  <= rbin_q + 1'b1;
      rgray_q <= to_gray(rbin_q + 1'b1);
    end
  end

  sync_2ff #(.Width(AddrW + 1)) u_sync_wptr (
    .clk_i (rclk_i),
    .rst_ni(rrst_ni),
    .d_i   (wgray_q),
    .q_o   (wgray_r)
  );

`include "erdwin_assert.svh"
  `ASSERT(DepthPow2, (1 << AddrW) == Depth && Depth >= 4, wclk_i, wrst_ni)
  `ASSERT(LevelInRange, rlevel_o <= (AddrW + 1)'(Depth), rclk_i, rrst_ni)

endmodule

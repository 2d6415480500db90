// Reset test: the four clocks run at their nominal rates with unrelated phases, reset is
// held and released, the data lane is looped back, bring-up is started through the
// register bus, and every output bit that is x or z at the check points is counted.
`timescale 1ps / 1ps
module tb_reset;

  logic        clk500 = 1'b0, ck2g_tx = 1'b0, ck2g_rx = 1'b0, ck2g_mon = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] tx_word = 32'hA5C3_0F96;
  logic [7:0]  rxd = '0;
  logic [3:0]  rxm = '0;
  logic [7:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic        reg_we = 1'b0, reg_re = 1'b0;

  logic [31:0] rx_word, reg_rdata;
  logic [7:0]  txd;
  logic [62:0] ddly_en, mdly_en;
  logic [5:0]  dref, mref, trim_e, trim_o, trim_m;
  logic        cal_e, cal_o, cal_m, reg_rvalid;
  logic [4:0]  dcc;
  logic        dcc_ck;

  // 2 ns and 0.5 ns periods, phases unrelated
  always #1000 clk500   = ~clk500;
  initial begin #37  forever #250 ck2g_tx  = ~ck2g_tx;  end
  initial begin #113 forever #250 ck2g_rx  = ~ck2g_rx;  end
  initial begin #191 forever #250 ck2g_mon = ~ck2g_mon; end

  // lane looped back: rxd one 2 GHz cycle behind txd, the monitor on the even bits
  always @(posedge ck2g_rx)  rxd <= txd;
  always @(posedge ck2g_mon) rxm <= {txd[7], txd[5], txd[3], txd[1]};

  erdwin_logic dut (
    .clk500_i    (clk500),
    .rst_ni      (rst_n),
    .ck2g_tx_i   (ck2g_tx),
    .ck2g_rx_i   (ck2g_rx),
    .ck2g_mon_i  (ck2g_mon),
    .tx_word_i   (tx_word),
    .rx_word_o   (rx_word),
    .txd_o       (txd),
    .rxd_i       (rxd),
    .rxm_i       (rxm),
    .ddly_en_o   (ddly_en),
    .mdly_en_o   (mdly_en),
    .dref_o      (dref),
    .mref_o      (mref),
    .trim_e_o    (trim_e),
    .trim_o_o    (trim_o),
    .trim_m_o    (trim_m),
    .cal_e_o     (cal_e),
    .cal_o_o     (cal_o),
    .cal_m_o     (cal_m),
    .dcc_o       (dcc),
    .dcc_ck_o    (dcc_ck),
    .dcc_up_i    (1'b0),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_we_i    (reg_we),
    .reg_re_i    (reg_re),
    .reg_rdata_o (reg_rdata),
    .reg_rvalid_o(reg_rvalid)
  );

  integer total = 0;
  integer checks = 0;

  function automatic integer unknown_bits(input logic [255:0] v, input integer width);
    integer n;
    n = 0;
    for (int i = 0; i < width; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  task automatic check(input string where);
    integer n;
    n = unknown_bits(256'(rx_word), 32) + unknown_bits(256'(txd), 8) +
        unknown_bits(256'(ddly_en), 63) + unknown_bits(256'(mdly_en), 63) +
        unknown_bits(256'(dref), 6) + unknown_bits(256'(mref), 6) +
        unknown_bits(256'(trim_e), 6) + unknown_bits(256'(trim_o), 6) +
        unknown_bits(256'(trim_m), 6) + unknown_bits(256'({cal_e, cal_o, cal_m}), 3) +
        unknown_bits(256'(dcc), 5) + unknown_bits(256'(dcc_ck), 1) +
        unknown_bits(256'(reg_rdata), 32) + unknown_bits(256'(reg_rvalid), 1);
    $display("check %-24s t = %0d ns: %0d unknown output bits", where, $time / 1000, n);
    total  += n;
    checks += 1;
  endtask

  task automatic reg_write(input logic [7:0] addr, input logic [31:0] data);
    @(negedge clk500);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk500);
    reg_we    = 1'b0;
  endtask

  task automatic reg_read(input logic [7:0] addr);
    @(negedge clk500);
    reg_addr = addr;
    reg_re   = 1'b1;
    @(negedge clk500);
    reg_re   = 1'b0;
  endtask

  initial begin
    #20000 check("in reset");
    rst_n = 1'b1;
    #100000 check("0.1 us after release");
    reg_read(8'h04);
    #1 check("status read");
    // start bring-up: CTRL.start with the reset settings
    reg_write(8'h00, 32'h0000_0027);
    #1000000 check("1 us after release");
    reg_read(8'h08);
    #2000000 check("3 us after release");
    reg_read(8'h2C);
    #1 check("map read");
    $display("checks = %0d", checks);
    $display("reset_unknown_bits = %0d", total);
    $finish;
  end

endmodule

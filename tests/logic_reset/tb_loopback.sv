// Loopback smoke test: an ideal lane around erdwin_logic. The wire carries txd; the even
// slicer samples bit x = base + 2p + 1 + phase + ddly * step (in UI), and decides right
// when x lies within the eye's width of a bit centre, at random otherwise; the odd slicer
// samples one UI earlier. The monitor does the same with mdly, and also needs mref inside
// a diamond of EyeHeight codes around EyeMid. With cal high a slicer reads 1 below its
// toggle code. Bring-up must reach live scanning with no fail bit, the PRBS-31 counters
// must read no error, and the bench's word must come back whole at one latency.
//   plusargs: +phase=<UI> (clock arrival, default 0.0), +toggle_e=<code> (70: no toggle),
//   +lat_data=<bits> (default 27), +lat_mon=<bits> (default 21, same parity)
`timescale 1ps / 1ps
module tb_loopback;

  localparam real StepUi      = 3.0 / 62.5;  // 3 ps a delay code
  localparam real EyeWidthUi  = 0.8;
  localparam real EyeMid      = 27.0;        // reference codes
  localparam real EyeHalf     = 18.0;
  int             LatData     = 27;          // wire bits from txd to rxd
  int             LatMon      = 21;          // the monitor path 3 even bits shorter
  localparam int  TimeoutUs   = 300;

  logic        clk500 = 1'b0, ck2g_tx = 1'b0, ck2g_rx = 1'b0, ck2g_mon = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] tx_word = '0;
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

  always #1000 clk500 = ~clk500;
  initial begin #37  forever #250 ck2g_tx  = ~ck2g_tx;  end
  initial begin #113 forever #250 ck2g_rx  = ~ck2g_rx;  end
  initial begin #191 forever #250 ck2g_mon = ~ck2g_mon; end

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

  // ---- lane
  real phase = 0.0;
  int  toggle_e = 30, toggle_o = 27;
  int  toggle_m [4] = '{33, 31, 29, 35};
  bit  wire_bits [$];
  int  failures = 0;

  function automatic int code_of(logic [62:0] en);
    return $countones(en);
  endfunction

  function automatic bit sample(real x, bit need_level, real level);
    int  n;
    real f, h;
    n = $rtoi($floor(x));
    f = x - n;
    if (n < 0 || n >= wire_bits.size()) return 1'($urandom_range(1));
    if (f - 0.5 > EyeWidthUi / 2 || 0.5 - f > EyeWidthUi / 2) return 1'($urandom_range(1));
    if (need_level) begin
      h = EyeHalf * (1.0 - ((f > 0.5) ? f - 0.5 : 0.5 - f) / (EyeWidthUi / 2));
      if (level - EyeMid >= h || EyeMid - level >= h) return 1'($urandom_range(1));
    end
    return wire_bits[n];
  endfunction

  always @(posedge ck2g_tx) begin
    for (int j = 0; j < 8; j++) wire_bits.push_back(txd[j]);
  end

  always @(posedge ck2g_rx) begin
    int  base;
    real x;
    base = wire_bits.size() - LatData;
    for (int p = 0; p < 4; p++) begin
      x = base + 2 * p + 1 + phase + code_of(ddly_en) * StepUi;
      rxd[2*p+1] <= cal_e ? (int'(trim_e) < toggle_e) : sample(x, 1'b0, 0.0);
      rxd[2*p]   <= cal_o ? (int'(trim_o) < toggle_o) : sample(x - 1.0, 1'b0, 0.0);
    end
  end

  always @(posedge ck2g_mon) begin
    int  base;
    real x;
    base = wire_bits.size() - LatMon;
    for (int p = 0; p < 4; p++) begin
      x = base + 2 * p + 1 + phase + code_of(mdly_en) * StepUi;
      rxm[p] <= cal_m ? (int'(trim_m) < toggle_m[mref[5:4]]) : sample(x, 1'b1, real'(mref));
    end
  end

  // ---- register bus
  task automatic reg_write(input logic [7:0] addr, input logic [31:0] data);
    @(negedge clk500);
    reg_addr = addr; reg_wdata = data; reg_we = 1'b1;
    @(negedge clk500);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [7:0] addr, output logic [31:0] data);
    @(negedge clk500);
    reg_addr = addr; reg_re = 1'b1;
    @(negedge clk500);
    reg_re = 1'b0;
    data = reg_rdata;
    if (!reg_rvalid) begin
      $display("FAIL: no rvalid the cycle after a read");
      failures++;
    end
  endtask

  // bench word: a counter, and its history for the latency search
  logic [31:0] sent [$];
  always @(posedge clk500) begin
    tx_word <= tx_word + 32'h0101_0103;
    sent.push_back(tx_word);
  end

  // ---- the run
  string names [13] = '{"idle", "cal", "place", "mon_align", "scan", "centre", "unused6",
                        "set_codes", "word_align", "live_scan", "live_track", "done", "fail"};
  initial begin
    logic [31:0] status, codes, trims, value;
    int          last_state, t_state, cycles, lat, good;
    if ($value$plusargs("phase=%f", phase)) ;
    if ($value$plusargs("toggle_e=%d", toggle_e)) ;
    if ($value$plusargs("lat_data=%d", LatData)) ;
    if ($value$plusargs("lat_mon=%d", LatMon)) ;
    $display("lane: phase %0.2f UI, toggle_e %0d, latency %0d/%0d bits, 3 ps a code, eye %0.1f UI x %0d codes",
             phase, toggle_e, LatData, LatMon, EyeWidthUi, int'(2 * EyeHalf));
    #20000 rst_n = 1'b1;
    #200000;
    reg_write(8'h00, 32'h0000_0067);  // start; track, live, PRBS-31, PRBS-31 checkers
    last_state = 1;
    t_state    = $time / 2000;
    forever begin
      reg_read(8'h04, status);
      cycles = $time / 2000;
      if (int'(status[3:0]) != last_state) begin
        $display("  %-10s %6d cycles", names[last_state], cycles - t_state);
        last_state = status[3:0];
        t_state    = cycles;
      end
      if (status[3:0] == 4'd9 || status[3:0] == 4'd12 || status[3:0] == 4'd11) break;
      if ($time > TimeoutUs * 1000000) break;
    end
    $display("bring_up_cycles = %0d", cycles - 100);
    reg_read(8'h04, status);
    reg_read(8'h08, codes);
    reg_read(8'h0C, trims);
    $display("status 0x%08h: state %0d done %0d cal_fail e%0d o%0d m%04b place %0d scan %0d centre %0d align %0d",
             status, status[3:0], status[4], status[5], status[6], status[10:7], status[11],
             status[12], status[13], status[14]);
    $display("codes: ddly %0d dref %0d mdly %0d mref %0d; trims e %0d o %0d",
             codes[5:0], codes[13:8], codes[21:16], codes[29:24], trims[5:0], trims[13:8]);
    reg_read(8'h34, value);
    $display("centre: phase %0d threshold %0d", value[5:0], value[13:8]);
    for (int c = 0; c < 64; c += 4) begin
      reg_write(8'h28, c);
      reg_read(8'h2C, value);
      $display("  map[%2d] lo %2d hi %2d open %0d valid %0d", c, value[5:0], value[13:8], value[16], value[17]);
    end
    if (status[4] != 1'b1 || status[3:0] != 4'd9 && status[3:0] != 4'd10) begin
      $display("FAIL: bring-up did not reach live scanning"); failures++;
    end
    if (toggle_e > 63) begin
      if (status[5] != 1'b1 || trims[5:0] != 6'd32) begin
        $display("FAIL: the even slicer's cal should fail and leave trim 32"); failures++;
      end
      if (status[18:6] != '0) begin
        $display("FAIL: a fail bit other than cal_fail_e"); failures++;
      end
    end else if (status[18:5] & 14'b11_1000_0111_1111) begin
      $display("FAIL: a fail bit is set"); failures++;
    end
    if (toggle_e <= 63 && trims[5:0] != 6'(toggle_e)) begin
      $display("FAIL: trim_e %0d, the toggle is at %0d", trims[5:0], toggle_e); failures++;
    end
    // PRBS-31 live: counters from clear
    reg_write(8'h00, 32'h0000_0166);
    #10000000;
    reg_read(8'h18, value); $display("err_even = %0d", value);
    if (value != 0) failures++;
    reg_read(8'h1C, value); $display("err_odd = %0d", value);
    if (value != 0) failures++;
    reg_read(8'h20, value); $display("bits = %0d", value);
    if (value < 100000) failures++;
    reg_read(8'h30, value); $display("scans = %0d", value);
    // bench word: search one latency, then every word must match
    reg_write(8'h00, 32'h0000_0046);
    #2000000;
    lat = -1;
    for (int l = 0; l < 64 && lat < 0; l++) begin
      @(posedge clk500);
      #1;
      for (int k = 0; k < 64; k++) if (sent[sent.size() - 1 - k] == rx_word) lat = k;
    end
    good = 0;
    if (lat >= 0) begin
      for (int w = 0; w < 2000; w++) begin
        @(posedge clk500);
        #1;
        if (sent[sent.size() - 1 - lat] == rx_word) good++;
      end
    end
    $display("word_latency = %0d clk500 cycles, words_matched = %0d of 2000", lat, good);
    if (good != 2000) begin
      $display("FAIL: the word is not aligned"); failures++;
    end
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", failures == 0 ? 1 : 0, failures == 0 ? 0 : 1);
    $finish;
  end

endmodule

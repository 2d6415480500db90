// Register block, written directly from erdwin.rdl, not generated (PeakRDL-regblock's output does not
// pass Verilator -Wall: doc/notes/rtl-regs.md). Byte addresses, one access a cycle; read
// data is valid the cycle after reg_re. CODES, TRIMS, TRIMS_M and DCC read the codes driven;
// their writes go out as strobes that the top accepts only with override set and the
// sequencer idle.
module regs import erdwin_pkg::*; (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic [7:0]  addr_i,
  input  logic [31:0] wdata_i,
  input  logic        we_i,
  input  logic        re_i,
  output logic [31:0] rdata_o,
  output logic        rvalid_o,

  // CTRL
  output logic        start_o,
  output logic        dcc_en_o,
  output logic        track_en_o,
  output logic        live_en_o,
  output tx_src_e     tx_mode_o,
  output logic        chk_mode_o,
  output logic        override_o,
  output logic        clear_counts_o,

  // read-back and write strobes
  input  logic [31:0] status_i,
  input  logic [31:0] codes_i,
  input  logic [31:0] trims_i,
  input  logic [31:0] trims_m_i,
  output logic        codes_we_o,
  output logic        trims_we_o,
  output logic        trims_m_we_o,
  input  logic [31:0] dcc_i,
  output logic        dcc_we_o,
  input  logic [4:0]  slip_i,
  input  logic [31:0] err_even_i,
  input  logic [31:0] err_odd_i,
  input  logic [31:0] bits_i,
  output logic [15:0] scan_words_o,
  output logic [7:0]  open_max_o,
  output logic [CodeW-1:0] retrain_room_o,
  output logic [CodeW-1:0] map_sel_o,
  input  logic [31:0] map_data_i,
  input  logic [15:0] scans_i,
  input  logic [31:0] centre_i
);

  localparam logic [7:0] AddrCtrl    = 8'h00;
  localparam logic [7:0] AddrStatus  = 8'h04;
  localparam logic [7:0] AddrCodes   = 8'h08;
  localparam logic [7:0] AddrTrims   = 8'h0C;
  localparam logic [7:0] AddrTrimsM  = 8'h10;
  localparam logic [7:0] AddrSlip    = 8'h14;
  localparam logic [7:0] AddrErrEven = 8'h18;
  localparam logic [7:0] AddrErrOdd  = 8'h1C;
  localparam logic [7:0] AddrBits    = 8'h20;
  localparam logic [7:0] AddrScanCfg = 8'h24;
  localparam logic [7:0] AddrMapSel  = 8'h28;
  localparam logic [7:0] AddrMapData = 8'h2C;
  localparam logic [7:0] AddrScans   = 8'h30;
  localparam logic [7:0] AddrCentre  = 8'h34;
  localparam logic [7:0] AddrDcc     = 8'h38;

  logic        start_q, clear_q, track_q, live_q, chk_q, override_q, dcc_en_q;
  tx_src_e     tx_mode_q;
  logic [15:0] scan_words_q;
  logic [7:0]  open_max_q;
  logic [CodeW-1:0] retrain_room_q;
  logic [CodeW-1:0] map_sel_q;
  logic [31:0] rdata_q;
  logic        rvalid_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q      <= 1'b0;
      clear_q      <= 1'b0;
      track_q      <= 1'b1;
      live_q       <= 1'b1;
      tx_mode_q    <= TxPrbs31;
      chk_q        <= 1'b1;
      override_q   <= 1'b0;
      dcc_en_q     <= 1'b1;
      scan_words_q <= 16'd8;
      open_max_q   <= 8'd0;
      retrain_room_q <= 6'd8;
      map_sel_q    <= '0;
    end else begin
      start_q <= 1'b0;
      clear_q <= 1'b0;
      if (we_i) begin
        unique case (addr_i)
          AddrCtrl: begin
            start_q    <= wdata_i[0];
            track_q    <= wdata_i[1];
            live_q     <= wdata_i[2];
            tx_mode_q  <= tx_src_e'(wdata_i[5:4]);
            chk_q      <= wdata_i[6];
            override_q <= wdata_i[7];
            clear_q    <= wdata_i[8];
            dcc_en_q   <= wdata_i[9];
          end
          AddrScanCfg: begin
            scan_words_q <= wdata_i[15:0];
            open_max_q   <= wdata_i[23:16];
            retrain_room_q <= wdata_i[29:24];
          end
          AddrMapSel: map_sel_q <= wdata_i[5:0];
          default: ;
        endcase
      end
    end
  end

  assign codes_we_o   = we_i && (addr_i == AddrCodes);
  assign trims_we_o   = we_i && (addr_i == AddrTrims);
  assign trims_m_we_o = we_i && (addr_i == AddrTrimsM);
  assign dcc_we_o     = we_i && (addr_i == AddrDcc);

  // read
  logic [31:0] rvalue;
  always_comb begin
    unique case (addr_i)
      AddrCtrl:    rvalue = {22'b0, dcc_en_q, 1'b0, override_q, chk_q, tx_mode_q, 1'b0, live_q, track_q, 1'b0};
      AddrStatus:  rvalue = status_i;
      AddrCodes:   rvalue = codes_i;
      AddrTrims:   rvalue = trims_i;
      AddrTrimsM:  rvalue = trims_m_i;
      AddrSlip:    rvalue = {27'b0, slip_i};
      AddrErrEven: rvalue = err_even_i;
      AddrErrOdd:  rvalue = err_odd_i;
      AddrBits:    rvalue = bits_i;
      AddrScanCfg: rvalue = {2'b0, retrain_room_q, open_max_q, scan_words_q};
      AddrMapSel:  rvalue = {26'b0, map_sel_q};
      AddrMapData: rvalue = map_data_i;
      AddrScans:   rvalue = {16'b0, scans_i};
      AddrCentre:  rvalue = centre_i;
      AddrDcc:     rvalue = dcc_i;
      default:     rvalue = '0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q  <= '0;
      rvalid_q <= 1'b0;
    end else begin
      rvalid_q <= re_i;
      if (re_i) rdata_q <= rvalue;
    end
  end

  logic unused_wdata;
  assign unused_wdata = ^wdata_i[31:30];

  assign rdata_o        = rdata_q;
  assign rvalid_o       = rvalid_q;
  assign start_o        = start_q;
  assign dcc_en_o       = dcc_en_q;
  assign clear_counts_o = clear_q;
  assign track_en_o     = track_q;
  assign live_en_o      = live_q;
  assign tx_mode_o      = tx_mode_q;
  assign chk_mode_o     = chk_q;
  assign override_o     = override_q;
  assign scan_words_o   = scan_words_q;
  assign open_max_o     = open_max_q;
  assign retrain_room_o = retrain_room_q;
  assign map_sel_o      = map_sel_q;

`include "erdwin_assert.svh"
  `ASSERT(OneAccessACycle, !(we_i && re_i), clk_i, rst_ni)
  `ASSERT(WordAligned, !(we_i || re_i) || addr_i[1:0] == 2'b00, clk_i, rst_ni)

endmodule

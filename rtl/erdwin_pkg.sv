// Constants and types shared by the erdwin-scan logic.
package erdwin_pkg;

  localparam int unsigned CodeW    = 6;
  localparam int unsigned NumCells = 63;  // delay-line unit cells, one enable each

  localparam logic [CodeW-1:0] CodeMax  = 6'd63;
  localparam logic [CodeW-1:0] DrefMid  = 6'd28;  // 100 mV, mid-swing
  localparam logic [CodeW-1:0] TrimMid  = 6'd32;

  // duty-cycle trim on the data line's dckb path, offset-binary
  localparam int unsigned    DccW   = 5;
  localparam logic [DccW-1:0] DccMid = 5'd16;
  localparam logic [DccW-1:0] DccMax = 5'd31;

  // monitor comparisons: the data bits -2 .. +2 UI from the aligned even bit
  localparam int unsigned Neighbours = 5;
  localparam int unsigned Aligned    = 2;

  // training word: its halves differ, so it equals none of its 31 rotations (R7)
  localparam logic [31:0] TrainWord = 32'h4E5A_1F36;

  // TX sources, the encoding of CTRL.tx_mode
  typedef enum logic [1:0] {
    TxBench  = 2'd0,
    TxPrbs7  = 2'd1,
    TxPrbs31 = 2'd2,
    TxTrain  = 2'd3
  } tx_src_e;

  // sequencer states, the encoding of STATUS.state
  typedef enum logic [3:0] {
    StIdle      = 4'd0,
    StCal       = 4'd1,
    StPlace     = 4'd2,
    StMonAlign  = 4'd3,
    StScan      = 4'd4,
    StCentre    = 4'd5,
    // 6 unused (was a move of one UI)
    StSetCodes  = 4'd7,
    StWordAlign = 4'd8,
    StLiveScan  = 4'd9,
    StLiveTrack = 4'd10,
    StDone      = 4'd11,
    StFail      = 4'd12,
    StDcc       = 4'd13
  } seq_state_e;


endpackage

// Self-synchronising PRBS checker on one slicer's bits: each bit is predicted from the
// received bits 6 and 7 (PRBS-7) or 28 and 31 (PRBS-31) before it. Every second bit of an
// m-sequence is the same m-sequence, so the even and the odd slicer are checked apart.
// A lone bit error flags three times. Counts are valid PrimeWords words after a reset or
// a change of mode, once the history holds received bits only.
module prbs_check #(
  parameter int unsigned Width      = 16,
  parameter int unsigned PrimeWords = 2,
  localparam int unsigned CountW    = $clog2(Width + 1)
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              valid_i,
  input  logic [Width-1:0]  bits_i,    // bit 0 earliest
  input  logic              prbs31_i,
  output logic              valid_o,
  output logic [CountW-1:0] errors_o,
  output logic [CountW-1:0] ones_o
);

  localparam int unsigned Hist = 31;

  logic [Hist-1:0]   hist_q, hist_d;
  logic [Width-1:0]  flags;
  logic              mode_q;
  logic [1:0]        prime_q;
  logic              valid_q;
  logic [CountW-1:0] errors_q, ones_q;

  always_comb begin
    logic [Hist+Width-1:0] x;
    x = {bits_i, hist_q};
    for (int i = 0; i < int'(Width); i++) begin
      if (prbs31_i) flags[i] = x[Hist+i] ^ x[Hist+i-28] ^ x[Hist+i-31];
      else          flags[i] = x[Hist+i] ^ x[Hist+i-6]  ^ x[Hist+i-7];
    end
    hist_d = x[Hist+Width-1 -: Hist];
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q   <= '0;
      mode_q   <= 1'b0;
      prime_q  <= '0;
      valid_q  <= 1'b0;
      errors_q <= '0;
      ones_q   <= '0;
    end else begin
      valid_q <= 1'b0;
      mode_q  <= prbs31_i;
      if (mode_q != prbs31_i) begin
        prime_q <= '0;
      end else if (valid_i) begin
        hist_q   <= hist_d;
        errors_q <= CountW'($countones(flags));
        ones_q   <= CountW'($countones(bits_i));
        if (prime_q == 2'(PrimeWords)) valid_q <= 1'b1;
        else                           prime_q <= prime_q + 1'b1;
      end
    end
  end

  assign valid_o  = valid_q;
  assign errors_o = errors_q;
  assign ones_o   = ones_q;

`include "erdwin_assert.svh"
  `ASSERT(PrimeFitsCounter, PrimeWords <= 3 && Width * PrimeWords >= Hist, clk_i, rst_ni)

endmodule

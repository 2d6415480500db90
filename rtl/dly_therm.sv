// Delay-line enables: 63 thermometer bits, each its own flop (second review, case 1).
// Each update moves the code one step toward its target, so exactly one bit changes;
// code c drives en[0..c-1] high.
module dly_therm import erdwin_pkg::*; #(
  parameter int unsigned Cells = NumCells
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [CodeW-1:0] target_i,
  output logic [Cells-1:0] en_o,
  output logic [CodeW-1:0] code_o
);

  logic [Cells-1:0] en_q, en_d;
  logic [CodeW-1:0] code_q, code_d;

  always_comb begin
    en_d   = en_q;
    code_d = code_q;
    if (target_i > code_q) begin
      en_d[code_q] = 1'b1;
      code_d       = code_q + 1'b1;
    end else if (target_i < code_q) begin
      en_d[code_q - 1'b1] = 1'b0;
      code_d              = code_q - 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      en_q   <= '0;
      code_q <= '0;
    end else begin
      en_q   <= en_d;
      code_q <= code_d;
    end
  end

  assign en_o   = en_q;
  assign code_o = code_q;

  function automatic logic [Cells-1:0] therm(logic [CodeW-1:0] c);
    logic [Cells-1:0] t;
    for (int i = 0; i < int'(Cells); i++) t[i] = (i < int'(c));
    return t;
  endfunction

`include "erdwin_assert.svh"
  `ASSERT(OneBitPerUpdate, $countones(en_q ^ en_d) <= 1, clk_i, rst_ni)
  `ASSERT(Thermometer, en_q == therm(code_q), clk_i, rst_ni)
  `ASSERT(CodeInRange, int'(code_q) <= int'(Cells), clk_i, rst_ni)

endmodule

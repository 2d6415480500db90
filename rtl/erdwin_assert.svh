// Assertion macro in the lowRISC manner: a concurrent property checked on each rising
// clock edge out of reset, compiled out under SYNTHESIS. Icarus skips it
// (-gsupported-assertions); Verilator checks it with --assert.
`ifndef ERDWIN_ASSERT_SVH
`define ERDWIN_ASSERT_SVH
`ifdef SYNTHESIS
`define ASSERT(name, prop, clk, rst_n)
`else
`define ASSERT(name, prop, clk, rst_n) \
  name: assert property (@(posedge clk) disable iff (!(rst_n)) (prop)) \
    else $error("%m: assertion failed");
`endif
`endif

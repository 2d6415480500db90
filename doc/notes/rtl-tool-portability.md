# Logic: constructs that one of the three tools refused

**What failed.** The first compile of rtl/ stopped in each tool in turn: Verilator on
signals named `before` (an SV keyword); Yosys read_slang on identifiers used before their
declaration in the top; Icarus 13 on a part-select of a concatenation
(`{a, b}[i +: 32]`) and on whole unpacked-array assignments (trim and band arrays);
Verilator -Wall flagged each reset as both synchronous and asynchronous because the
assertions' `disable iff` reads it.
**Fix.** Signals renamed (prev_bit, next_bit); declarations moved above their first use; the
slip reads a named 64-bit pair; trims and bands are packed arrays; the assertion macro
(rtl/erdwin_assert.svh) is a concurrent property that Icarus skips under
`-gsupported-assertions`, and a commented lint_off SYNCASYNCNET sits around the four reset
nets in the top only.
**Run.** `make rtl-lint` (0 warnings, read_slang 0 errors), `make logic-reset` and
`make logic-smoke` after the changes.

**Later.** The sequencer's start state written as `st_d = dcc_en_i ? StDcc : StCal` passed
Verilator and read_slang, but Icarus 13 stopped the reset test's elaboration ("This
assignment requires an explicit cast"), so `make logic-bench` ran its cases and then failed
in the reset test. Fix: an if and else, each assigning one enum constant (0d91e54);
`make logic-reset` prints reset_unknown_bits = 0 again.
The same mistake came back when the duty-cycle loop moved after set codes
(`st_d = dcc_en_i ? StDcc : StMonAlign`, c5e0935): the reset test failed to elaborate
again, with the same message. Fix: an if and else (6f894a0). No enum in rtl/ is now
assigned from a conditional.

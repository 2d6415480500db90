# dline: node swing at ss_hot limits how many units a node can carry

**What failed (1).** The plan's budget (~160 devices a line) leaves room for about 8
inverters a chain next to the 63 units. With 8 loaded nodes (8 units a node), 10 nodes
and 12 nodes, the chains worked at tt and ff. At ss_hot and full code, though, some node
stopped reaching the rails (n3 peaked at 0.52 V, n9 stuck below 0.22 V) and y stopped
toggling. The 12-node line with 2-fin units and wire-loaded sources (real netlist) failed
from code 62 at ss_hot. At ss_cold its delay went non-monotonic at the top codes (code 63
came before code 62; chain b read 369 ps against 244 ps).

**What failed (2).** 16 nodes with 4 units of 6 fins (198 devices) met the span at every
corner (106.9 ps ff_cold, 112.6 ps ff_hot, 108.1 ps tt) and was monotonic at tt, ff and
ss_cold. At ss_hot it showed 8 reversals (4 a chain) and a largest step of 3.7 ps: from
code 48 on, each fourth unit on a node that falls with y's rising edge shortened the
delay by up to 0.4 ps (tb_dline at ss_hot, 16-node cell kept as
build/run/rxclk/dline_v2_final_p1n2.sp; runs in build/run/rxclk/tb_dline_m16/).

**Why.** At 8 GHz every node has to finish its swing within 62.5 ps. The unit charge sits
low in the swing. At ss_hot a node carrying 24 fins of units no longer rose fully, through
its single P fin, before it had to fall again. Its next fall then started lower and
crossed the threshold sooner, so adding load made the edge earlier. A stronger pull-down
(1 P + 3 N fins) made this worse, not better, and cut the ff span to 96 ps.

**Fix.** 22 loaded nodes with 3 units of 6 fins (2 on the last three nodes), at most 18
fins a node. An even node count keeps 32 units on nodes that rise with y and 31 on nodes
that fall, so y's rising and falling delays stay within 2 ps of each other (21 nodes,
with 33 and 30 units, left 18 ps between them at ss_hot). Spot runs: 107.4 ps span at
ff_cold and 119.3 ps at ss_hot, monotonic, steps up to 3.0 ps. The full corner runs are in
doc/rxclk.md. Cost: 2 x (22 + 2) inverters + 126 units = 222 devices, 39 % above the
plan's ~160, and 24 stages of delay at code 0. That is what a 105-ps span costs at 8 GHz
with one device a unit and this unit's load range. Meeting only the locked row (>= 75 ps at ff) might allow 16
nodes with 5-fin units: about 90 ps and 198 devices in lumped runs, not verified at
ss_hot on the real netlist.

# refdac: full-scale step not settled in 20 ns

**What failed.** With tree switches of 32, 48, 64, 96, 128, 192 fins (level 0 to 5), a step
from code 0 to 63 left ref 1.89 mV from its final value 20 ns later, more than half an LSB
(1.75 mV) (benches/tb_refdac.sp, tt, err20_0_63_mv).

**Why.** At code 63 the ladder's own Thevenin resistance is 2.2 k || 4.8 k = 1.5 kohm at
100 uA (it cannot drop without more ladder current, and 100 uA is the budget), plus
~0.57 kohm of six switches in series: tau = 2.1 kohm x 2 pF = 4.2 ns, and 20 ns is 4.8 tau.
The downward steps and single-code steps settle far sooner (tap 0 is 20 ohm).

**Fix.** Switch fins x 1.5 (48 .. 288): ~0.38 kohm, tau ~3.8 ns. Rerun (tb_refdac, tt):
err20_0_63_mv = 1.35 mV; 63 -> 0, 31 -> 32 and 32 -> 31 are below 0.02 mV. Still 138
transistors; only at tt so far, and the ss corners (cscale 1.15, weaker switches) will be
slower.

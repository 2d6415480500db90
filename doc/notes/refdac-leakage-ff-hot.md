# refdac: off-switch leakage reversed the ladder at ff_hot

**What failed.** The blocks bench's DAC deck (model seed 1, CI run of b8ba2e7) read the
monitor ladder at ff_hot as 115.62 mV at code 31 and 114.88 mV at code 32, a fall of
0.73 mV where the ladder steps +3.68 mV, and then a 4.16 mV step from 32 to 33: both
mdac_monotonic and mdac_step would fail there. At ss_hot the 31 -> 32 step was 0.68 mV, at
tt 3.14 mV.

**Why.** At codes from 32 up, the lower half of the tree selects tap (code - 32), so the off
level-5 switch (288 slvt fins) sees about 2 mV on its lower side and 120 mV on ref with its
gate at 0: Vgs is about 0 and it leaks about 4 uA at ff_hot, which pulls ref down through
the tap's Thevenin resistance and the tree (about 1.1 kohm). At code 63 the same switch's
lower side sits at tap 31 (116 mV), Vgs is -116 mV and the leakage is small, so the error
is largest just above the middle code.

**Fix.** lvt switches in the two levels nearest ref (192 and 288 fins), slvt below. One
ladder, no mismatch, one operating point per code: ff_hot steps 2.91 to 3.78 mV, ss_hot
2.89 to 3.38, tt 3.46 to 3.51, ss_cold 3.32 to 3.33, ff_cold 3.66 to 3.68; no reversal;
code 0 2.67 mV at ff_hot. Settling is unchanged: a 0 -> 63 step at ss_hot is 4.76 mV
from its final value 20 ns later with lvt and 4.72 mV with slvt (a 70 ns settling deck,
schematic), since the ladder's Thevenin resistance and 2 pF x cscale set it, not the
tree. That full-scale figure is over half a step (1.7 mV at ss) in both versions; one-code
steps settle within 0.06 mV (tb_refdac at ss_hot, lvt).

# refdac: the ladder steps back at 31 -> 32 at ff_hot with low vdd or slow passives

**What failed.** tb_refdac at ff_hot with vdd = 0.665 V, vddq = 0.38 V: ref falls 0.77 mV from
code 31 to 32 (one reversal), code 0 reads 3.62 mV. At ff_hot with R and C x 1.15 it falls
1.67 mV, and the largest step is 4.27 mV, above the 4 mV of the mdac_step row. The locked
ff_hot shows the same fall, smaller (0.51 mV, doc/notes/refdac-leakage-ff-hot.md), with a
largest step of 4.14 mV; at the locked ss_hot the 31 -> 32 step is down to 0.82 mV.

**Why.** Leakage of the off tree switches. At code 31 the upper half of the tree sits on
tap 63 and its level-5 switch (288 fins, slvt, off) leaks into ref from about 107 mV above;
at code 32 the lower half leaks from tap 0, below. Through the tap's Thevenin resistance
(about 0.95 kohm x rscale at mid-code) and the tree, the difference outgrows a 3.3 mV step
at 105 C. Lower vdd shrinks the step; rscale 1.15 raises the resistance the leakage works
into. The level-4 switches (192 fins) do the same at 15 -> 16 and 47 -> 48 (2.0 and 2.7 mV
steps at ff_hot with vdd 0.665 V).

**Fix (built in cells/refdac.sp).** Levels 4 and 5 (the four 192-fin and the two
288-fin switches) as nmos_lvt instead of nmos_slvt, same fins. Operating point of both
cells at all 64 codes (scratch deck, not committed; the present cell's steps match
tb_refdac's):

| run | cells/refdac.sp: smallest, largest step | levels 4 and 5 lvt |
|---|---|---|
| ff_hot (locked) | -0.51, 4.14 mV | 2.91, 3.78 mV |
| ff_hot, vdd 0.665 V | -0.77, 3.74 mV | 2.59, 3.42 mV |
| ff_hot, R and C x 1.15 | -1.67, 4.27 mV | 2.68, 3.81 mV |
| ss_hot (locked) | 0.82, 3.59 mV | 2.89, 3.38 mV |
| ss_cold (locked) | 3.24, 3.34 mV | 3.32, 3.33 mV |

A 0 -> 63 step's error after 20 ns moves from 4.47 to 4.51 mV (ss_cold at vdd 0.735 V) and
from 4.72 to 4.77 mV (ss_hot): the tap resistance, not these switches, sets the settling
(doc/notes/refdac-settling-ss.md). A Gray-ordered tree (the off half parks on the mirrored
tap) also removes the reversal, but leaves steps of 2.1 to 4.5 mV and needs Gray codes
from the logic; not proposed.

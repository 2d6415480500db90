# Blocks: even/odd skew over twenty seeds is 41.6 ps at ss_hot against 3 ps

**What failed.** even_odd_skew (max 3 ps): `benches/blocks_dline.py --corner ss_hot` over
seeds 1 to 20 (run A of doc/notes/blocks-dline-corners.md; schematic, ckamp and both delay
lines on transistors, equivalent gate loads, ideal supply) prints even_odd_skew_ps = 41.59
(seed 14, code 55); over the seeds the worst per seed has mean 10.56 ps and sigma 9.75 ps,
and 14 of the 20 seeds exceed 3 ps. Seed 1, the model's, reads 10.23 ps at code 63.

**Two parts.** ckamp's own skew (t(ckab rise) - t(cka rise) - 62.5 ps, settled, same runs)
and the skew at the data line's output, at codes 0 and 63 (ps, signed):

| seed | ckamp | dck/dckb, code 0 | code 63 | | seed | ckamp | code 0 | code 63 |
|---|---|---|---|---|---|---|---|---|
| 1 | +4.00 | +5.36 | +10.23 | | 11 | -5.00 | -1.26 | -0.87 |
| 2 | -7.95 | -6.84 | -18.20 | | 12 | -3.92 | +0.75 | +0.15 |
| 3 | +1.26 | +0.47 | +2.61 | | 13 | +3.23 | +5.98 | +10.32 |
| 4 | -0.38 | -0.35 | -0.12 | | 14 | +6.75 | +8.75 | dck lost |
| 5 | -5.83 | -10.27 | -19.79 | | 15 | +3.40 | +5.70 | +8.79 |
| 6 | +1.79 | -0.68 | -1.55 | | 16 | -8.81 | -13.39 | -21.74 |
| 7 | +3.32 | +0.34 | +4.08 | | 17 | +0.79 | +5.22 | +10.77 |
| 8 | -6.13 | -5.55 | -8.15 | | 18 | -0.28 | +1.20 | +1.60 |
| 9 | -4.44 | -8.33 | -15.70 | | 19 | -8.12 | -8.83 | -14.13 |
| 10 | +0.31 | -1.79 | -7.37 | | 20 | -0.61 | -1.53 | -10.20 |

**Why.** (1) ckamp has no duty-cycle correction yet (pending ckamp_dcc). Its skew over the
seeds has sigma 4.6 ps and mean -1.3 ps at ss_hot, about three times the 1.6 ps sigma that
the cell's comment estimates from its two input pairs alone (6.4 mV at 0.25 ps/mV), so the
later stages' mismatch is not negligible as assumed there. (2) The lines add their own
share, which grows with code and mostly takes ckamp's sign: at ss_hot the loaded nodes do
not settle within a half period at high codes, so a short half reaches the next edge with
its node still short of the rail, and the short half shortens further along the line (seed
5: -10.3 ps at code 0, -19.8 ps at code 63). At seed 14 dck's short half vanishes from code
57 on (doc/notes/blocks-dline-lost-pulses.md). The mismatch between the two chains of a line
(code 0 against ckamp, up to 4.7 ps either way) adds to it.

**Fix.** None in the bench: this is the design's. ckamp's correction loop, sensed behind the
data line (architecture: dck - dckb, so it corrects the line's share too), is the planned
cure; with a skew of 10 to 20 ps at code 63 to correct at ss_hot, its range has to cover
that, not the 5 ps of the cell's estimate. The bench's pad clock has an exact 50 % duty at
mid-swing; the model bench's pad clock is 0.2 to 0.9 ps off that (v(ckr)), which the row
would add.

# slicer: calibration through the series gate used in operation

The slicer's input (cells/slicer.sp) was a series gate Nms from the pad to the pair's in gate
and a shunt Nmsh from that gate to ref: with cal on, the pair saw ref through the shunt, in
operation the pad through the series gate, two 4-fin lvt NMOS with 0.19 to 0.2 V on their
sources at the monitor's upper bands. Their mismatch moves the kickback's settling and so the
toggle point between the two modes, which the trim cannot see.

**Change (commit 849cb03).** An isolation gate Nmi (slvt, 4 fins) from the pad and the shunt
Nmsh (slvt, 4 fins) from ref meet on the pad side of Nms, now always on. The pair's in gate
reaches its source through Nms in both modes; only Nmi against Nmsh differs, both slvt for
a lower resistance than Nms's lvt (not measured apart). The ref side carries the same two gates in series (Nmri slvt,
Nmsr lvt). 46 transistors, two more than before (the cell's budget line said 45).

**Failure on the way: a one-sided series gate.** The first version had Nmi and Nmsh but the
ref side kept its single gate. At seed 11, ss_hot, the single calibration deck of ee960a1
at four words kept 37, 36 and 56, 52, 47, 44 (even, odd, bands 0 to 3) in 55.4 ns of walks:
the extra source resistance on the in side moved every toggle point by about 15 mV, and band
0 stopped 7 codes from the end of the trim. *Fix:* Nmri on the ref side, so that the two
sides match with cal off and on; the same deck then kept 27, 26 and 40, 40, 39, 38 in 31.6 ns.

**Cell benches** (`benches/run_deck.sh benches/tb_slicer.sp C`, `benches/cal_slicer.sp C`;
after: commit 849cb03; before at ss_hot: ee960a1; before at tt: the cell's figures at
ee960a1, not rerun; schematic):

| figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| capacitance on the pad, fF | 0.71 | 1.12 | 0.68 | 1.07 |
| ck-to-q at 2 mV, ps | 44 | 43.9 | 61.7 | 62.0 |
| ck-to-q at 50 mV, ps | 29 to 36 | 29.8 to 36.0 | 41.4 to 50.0 | 41.8 to 50.2 |
| toggle point at code 31 / 32, mV | +1.44 / +1.88 | +1.44 / +1.36 | +0.70 / +4.06 | +0.70 / +4.06 |
| toggle point at code 0, mV | -42.7 | -47.7 | -45.0 | -49.2 |
| zero-offset code (tb_slicer) | 30 | 31 | 30 | 30 |
| cal_slicer: code found, offset left | 30, +0.99 mV | 30, +0.78 mV | not run | 31, +0.96 mV |

The pad carries three slicers: 3.4 fF against 2.1 fF beside its 120 fF. At tt the step from
code 31 to 32 fell from +0.44 to -0.08 mV (the bench reads toggle points to 0.25 mV), so the
trim's largest carry is now flat within the bench's resolution; the bit weights were set
with the old input (doc/notes/slicer-trim-weights.md) and were not reset.

**Offset after trim, ss_hot, twenty seeds** (`python3 benches/bench.py offset --corner
ss_hot`, commit c8be72f, schematic, offcal with four words a decision; offset in mV, pad
minus ref pin at the toggle):

| seed | trims even, odd | band trims 0 to 3 | even | odd | monitor 10 mV | 100 mV | 200 mV |
|---|---|---|---|---|---|---|---|
| 1 | 35, 36 | 40, 38, 36, 36 | +0.66 | +0.70 | -0.39 | +2.19 | +3.47 |
| 2 | 28, 30 | 16, 21, 24, 25 | +1.32 | +1.69 | +2.75 | -1.79 | -1.39 |
| 3 | 36, 24 | 42, 40, 38, 37 | +0.98 | +0.95 | -1.24 | +4.67 | +1.38 |
| 4 | 35, 20 | 40, 39, 37, 36 | +0.70 | +2.53 | +0.46 | +1.36 | +1.73 |
| 5 | 38, 29 | 32, 32, 32, 32 | +1.69 | +0.54 | +3.17 | +2.04 | -0.36 |
| 6 | 25, 37 | 41, 40, 37, 36 | +0.31 | +0.47 | -2.09 | +7.12 | +2.64 |
| 7 | 36, 26 | 16, 22, 26, 28 | +1.69 | +1.01 | +4.35 | -1.42 | +2.94 |
| 8 | 24, 24 | 38, 36, 36, 36 | +0.65 | +0.92 | -0.39 | +1.35 | +4.74 |
| 9 | 20, 41 | 20, 24, 24, 27 | +0.66 | +1.08 | +4.45 | +3.46 | +0.32 |
| 10 | 44, 28 | 20, 24, 24, 27 | +3.38 | +1.34 | +4.77 | +3.45 | +0.68 |
| 11 | 27, 26 | 40, 40, 38, 37 | +0.67 | +0.26 | -1.45 | +5.90 | +1.73 |
| 12 | 32, 36 | 44, 41, 39, 37 | +2.66 | +2.73 | -0.75 | +2.04 | +1.38 |
| 13 | 28, 28 | 36, 36, 36, 36 | +0.66 | +1.99 | +0.99 | +2.13 | +3.46 |
| 14 | 27, 32 | 32, 32, 32, 32 | +0.22 | +2.88 | +2.73 | +2.93 | +1.38 |
| 15 | 27, 35 | 24, 28, 29, 30 | +0.49 | +0.66 | +4.14 | +2.00 | -0.59 |
| 16 | 22, 31 | 32, 33, 34, 34 | +1.30 | +0.65 | +1.70 | +0.13 | -0.30 |
| 17 | 28, 26 | 44, 40, 36, 36 | +1.01 | +0.07 | -3.53 | +4.46 | +5.55 |
| 18 | 36, 40 | 49, 42, 40, 38 | +2.72 | +6.66 | -3.92 | +2.69 | +2.32 |
| 19 | 20, 24 | 40, 37, 36, 36 | +4.23 | +3.74 | +1.96 | +1.07 | +2.77 |
| 20 | 24, 37 | 28, 30, 32, 32 | +1.08 | +1.30 | +2.55 | -0.37 | +0.97 |

Worst: even 4.23, odd 6.66, monitor 4.77 at 10 mV, 7.12 at 100 mV, 5.55 at 200 mV;
offset_trimmed_mv = 7.118 (row slicer_offset at most 10). Seed 11, band 3: 1.73 mV at 200
mV. At ff_hot (same command and commit): 6.91 mV, the monitor at 100 mV.

**What the change did not show.** V4's 13.1 mV at seed 11 came from the bench's one decision
a code, not from the input: with the old slicer and the old single deck, seed 11's band 3
kept code 40 with one decision a code (13.09 mV at 200 mV) and 38 with four (3.23 mV). The
same twenty seeds with the old slicer and the three decks at four words
(`benches/blocks_offset.py --corner ss_hot` at 2114572 on the cells of ee960a1, schematic):

| worst over twenty seeds, mV | even | odd | monitor 10 mV | 100 mV | 200 mV |
|---|---|---|---|---|---|
| old input (ee960a1) | 2.74 (seed 9) | 5.16 (18) | 5.55 (15) | 6.80 (4) | 3.49 (8) |
| new input (849cb03) | 4.23 (19) | 6.66 (18) | 4.77 (10) | 7.12 (6) | 5.55 (17) |

So the new input is not shown to lower the offset after trim: both meet the 10 mV row with
the largest share at 100 mV, where band 1 is trimmed at 81.7 mV (R8's common-mode shift).
At seed 11 the residual at each band's own calibration voltage and trim (bands 0, 1, 3) was
+3.38, +2.95, +2.69 mV with the old input and +0.25, +4.72, +3.39 mV with the new one. What
the new input costs: 0.41 fF more on the pad for each slicer, two transistors, and the flat
31 -> 32 carry at tt. Keeping it or going back to the old input (a revert of 849cb03 and a
rerun of the offset bench, the cell benches and the model's pad load in
benches/model_decks.py) is open.

**Not kept.** Over the twenty seeds at ss_hot (`python3 benches/bench.py offset --corner
ss_hot`, four words a decision, schematic) the input through the series gate left worst
offsets of 4.23 / 6.66 mV (even / odd) and 4.77 / 7.12 / 5.55 mV (monitor at 10 / 100 /
200 mV), against 2.74 / 5.16 and 5.55 / 6.80 / 3.49 mV with the input as drawn before, and it
added 0.41 fF a slicer on the pad and two transistors. The 13.1 mV of seed 11 came from the
bench's one decision a code: at four words the same seed's band 3 stops at code 38 and
leaves 3.23 mV with the input as drawn. So cells/slicer.sp keeps its shunt behind the series
gate, and the offset bench loads the pad with 0.71 fF a slicer not under calibration.

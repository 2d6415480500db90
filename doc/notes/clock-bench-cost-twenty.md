# Clock bench: the twenty seeds at under half the CPU time

Since the data line's six-bit trim and the loop's settled skew (69c65de) the bench costs
40.10 CPU minutes at ss_hot: doc/notes/clock-bench-dcc-settled.md. The figures below are
those of the line before the trim.

The clock bench (`benches/bench.py clock`) now runs the twenty seeds in CI (CLOCK_SEEDS):
first blocks_scan.py's slips deck over the seeds, then blocks_dline.py's line deck, each
module with BLOCK_JOBS (2) ngspice processes. Side by side, the slips module (a third of
the time) left one process idle for most of the run.

| deck | now | before (ee960a1) |
|---|---|---|
| line, a seed | pad at its mean until its first rise, code 0 held 16 periods, 3 pad half periods a code: 14.6 ns, 7,347 points | pad low before its first rise, 28 periods, 4 half periods a code: 20.1 ns, 10,097 points |
| line, placement run (one a duty sign) | 24 periods, 1,534 points | 36 periods, 2,284 points |
| slips, a seed | from an operating point, updates 0.382 periods apart from 1.2 ns: 7.6 ns; ckamp, monitor line, divider and the loads of the slicer and demux clock pins | from uic, updates 0.618 periods apart from 2.4 ns: 12.5 ns; with the monitor slicer on traffic and the demux |

## Savings

Schematic, ss_hot, seeds 1 and 2, ngspice's analysis time a seed on the shared machine
(load average 6 to 8 on its 8 cores, which puts CPU seconds about 1.8 times above an idle
machine's: the run of ee960a1 below printed cpu_min_clock = 5.39 for seeds 1 and 2 where
doc/notes/blocks-clock-bench.md has 3.05). Each deck's first row is ee960a1's deck run
the same hour (`python3 benches/bench.py clock --corner ss_hot --seeds 1,2`).

| deck | change | CPU s a seed | figures against the row above |
|---|---|---|---|
| line | ee960a1 | 84.7 (placement runs 19.2, 22.6) | |
| line | pad at its mean, 16 settling periods, 3 half periods a code (578be2c) | 50.5, 52.6 (placement runs 10.5, 10.9); 50.0 over the twenty | every row within 0.03 ps: span 211.96 / 213.58, step 3.88 / 3.88, mismatch 2.66 / 0.55, skew 1.45 / 4.08 (ee960a1: 211.95 / 213.61, 3.88 / 3.88, 2.67 / 0.56, 1.43 / 4.10); narrowest half 59.05 both |
| slips | ee960a1 | 52.8, 60.4 | |
| slips | operating point, updates from 1.2 ns, 0.382 periods apart | 32.3, 33.0 | no slip, no lost pulse; narrowest mck / mckb pulse 52.88 / 53.00 ps against 53.85 / 55.53, widest 76.31 / 76.17 against 69.21 / 68.94 (up to three units switch between two edges, not two) |
| slips | slicer and demux as their clock pins' gate loads (f29028e) | 22.7, 23.6 | widths and delay spans within 0.06 ps; the divider's largest delay deviation 0.28 / 0.59 ps (c4m / ck2g_mon) against 0.46 / 1.70 |

The settling periods come from the line deck held at code 0 for 30 periods (ss_hot, seed
1, schematic; the deck of ee960a1's blocks_dline.py with its units held off, written from
a script in build/, not committed): ckamp's skew, ckd's insertion and dck's and dckb's delays settled within
0.05 ps of their final values after 12 pad periods with the pad held at its mean, after
22 with it held low (it did not toggle for the first 3); 16 leaves 4 periods of margin.
Three half periods a code keep one edge of history before each measured edge: with two
(one period a code) dck read up to 1.9 ps off (doc/notes/blocks-dline-cost.md), while an
edge with one edge of history before it read within 0.08 ps; the codes now measure rise
then fall and fall then rise in turn, and a fall read before the rise stands for its twin
one period later (the pad is periodic and the line holds its code). The narrowest half's
mean moved by 0.13 ps over the twenty (its worst not at all): the units now switch before
rises and before falls in turn, so other output halves carry a switch.

The slips deck's updates 0.382 periods apart land at the same spread phases as 0.618
periods apart (mirrored), in 62 % of the time. They are far faster than the logic (one
update per 2 ns at most), which makes the pulses while stepping wider and narrower than
before; the runt limit (40 % of a period, 50 ps) is unchanged, so nothing that was counted
before is hidden. The divider's smaller deviation is the demux's data-dependent load on
c4m and ck2g_mon, which the slip count (5 ps off the median) does not need.

Tried and not kept:

| deck | change | result |
|---|---|---|
| line | trap at 3 ps, not 2 (ee960a1's module, seed 1) | 57.4 s against 75.6 s a seed, but insertion 2.8 ps longer, span 2.05 ps shorter, largest step 3.91 against 3.88 (row ≤ 4) |
| line | reltol 2e-3, not 1e-3 (578be2c's module, seeds 1 and 2) | rows within 0.01 ps, iterations a point 3.62 against 3.70: no saving |
| slips | gear at 3 ps, not 2 | 13.4 s a seed at ss_hot against 16.7, widths within 0.3 ps, but it stops at ff_cold (failure 2 below) |

## Failures

**1. The slips deck from an operating point read as failed.** *Why:* ngspice reached the
operating point by source stepping after gmin stepping failed, and its "singular matrix"
warnings on the way matched blocks_scan.py's failure pattern (model_decks.BAD). *Fix:* the
slips decks are read with the line deck's pattern, which leaves out the stepping messages,
and must show the transient's start ("Initial Transient Solution").

**2. At 3 ps steps the slips deck stopped at ff_cold.** *Why:* 18 of the 20 seeds stopped
on "timestep too small" at the RX bumps' node xrxb.bv (30 pH with 20 mohm), from 0.27 to
6.9 ns into the run; seed 1 ran through at 2.5 and 2 ps. *Fix:* the slips deck keeps the
2 ps of the run lines (d0eef0e); `bench.py clock --corner ff_cold` failed at 66f698b and
passed at 58adbfc.

## The twenty seeds

`python3 benches/bench.py clock --corner ss_hot` and `--corner ff_cold` at 58adbfc
(schematic, CLOCK_SEEDS = the twenty, one run after the other, two ngspice processes, load
average about 8 on the 8 cores). Each cell: worst over the seeds (mean, sigma). Every row
is within 0.05 ps of the run before at the same seeds.

| figure | ss_hot | ss_hot, 03818d5 (doc/blocks_seeds.md) | ff_cold | ff_cold, seeds 1 to 10: this run / CI at 751e266 (doc/blocks_rows.md) |
|---|---|---|---|---|
| dline_span_ps (row ≥ 75) | 211.96 (212.85, 0.55) | 211.95 (212.85, 0.56) | 79.14 (79.45, 0.16) | 79.14 / 79.14 |
| dline_step_max_ps (row ≤ 4) | 3.88 (3.86, 0.01) | 3.88 (3.87, 0.01) | 1.67 (1.63, 0.01) | 1.65 / 1.64 |
| dline_reversals (row 0) | 0 | 0 | 0 | 0 / 0 |
| dline_mismatch_ps (row ≤ 3) | 2.82 (1.36, 0.80) | 2.82 (1.36, 0.80) | 1.09 (0.57, 0.27) | 1.09 / 1.09 |
| even_odd_skew_ps (row ≤ 3) | 4.52 (2.26, 1.25) | 4.57 (2.27, 1.27) | 3.46 (2.03, 0.81) | 3.46 / 3.51 |
| dline_lost_pulses (row 0) | 0 | 0 | 0 | 0 / 0 |
| dline_half_min_ps | 57.98 (59.97, 0.93) | 57.98 (59.84, 0.95) | 59.54 (60.15, 0.40) | 59.54 / 59.54 |
| mdly_slips (row 0) | 0 | 0 | 0 | 0 / 0 |
| clock_seeds (row ≥ 20) | 20 | 20 | 20 | |
| cpu_min_clock | 21.38 (line 15.78, slips 5.57) | 26.5 | 22.35 (line 16.02, slips 6.29) | |

A seed now costs 48.4 s in the line deck and 16.7 s in the slips deck at ss_hot (50.8 and
18.9 at ff_cold), placement runs 9 to 15 s. Even/odd skew still fails its row at both
corners, as before: nothing corrects ckamp's own skew (up to 6.59 ps at ss_hot) until the
duty-cycle loop is built.

The printed 19.3 to 22.4 at the five corners are not the 13 aimed at, on this machine at
this load. Against the run of
ee960a1 the same hour (84.7 s and 56.6 s a seed, placement runs 21 s), the twenty would
have cost 47.8 CPU minutes here, so the bench now takes 45 % of it; on the load of the
earlier notes (26.5 minutes at ss_hot) that is 11.9 minutes. That figure is a scaling, not
a run: the bench was not run on an idle machine.

At the other corners (`bench.py clock --corner C`, ss_cold at 58adbfc, tt and ff_hot at
8c53e3e, which changes only comments; schematic, same machine):

| figure | ss_cold | ss_cold, 03818d5 | tt | tt, seeds 1 to 10: this run / CI at 751e266 | ff_hot | ff_hot, seeds 1 to 10: this run / CI at 751e266 |
|---|---|---|---|---|---|---|
| dline_span_ps | 196.33 (197.13, 0.46) | 196.32 (197.12, 0.46) | 129.46 (129.93, 0.25) | 129.46 / 129.46 | 87.02 (87.25, 0.14) | 87.02 / 87.01 |
| dline_step_max_ps | 3.77 (3.75, 0.01) | 3.77 (3.74, 0.01) | 2.55 (2.52, 0.02) | 2.54 / 2.54 | 1.74 (1.71, 0.02) | 1.73 / 1.73 |
| dline_reversals | 0 | 0 | 0 | 0 / 0 | 0 | 0 / 0 |
| dline_mismatch_ps | 2.39 (1.24, 0.69) | 2.39 (1.24, 0.69) | 1.63 (0.83, 0.43) | 1.63 / 1.63 | 1.13 (0.60, 0.28) | 1.13 / 1.13 |
| even_odd_skew_ps | 3.10 (1.69, 0.75) | 3.11 (1.69, 0.77) | 3.29 (1.73, 0.72) | 3.29 / 3.26 | 3.98 (2.12, 1.09) | 3.98 / 4.00 |
| dline_lost_pulses | 0 | 0 | 0 | 0 / 0 | 0 | 0 / 0 |
| dline_half_min_ps | 58.64 (60.28, 0.76) | 58.64 (60.26, 0.74) | 59.77 (60.47, 0.54) | 59.83 / 59.83 | 58.95 (59.98, 0.51) | 58.95 / 58.95 |
| mdly_slips | 0 | 0 | 0 | 0 / 0 | 0 | 0 / 0 |
| cpu_min_clock | 20.83 (line 15.15, slips 5.65) | 27.4 | 19.26 (line 13.74, slips 5.49) | | 20.84 (line 15.61, slips 5.20) | |

## Second pass: the data line at its trim codes

`benches/blocks_dline.py --line data` runs ckamp and the data line alone in its loads
(benches/blocks_dline_data.sp: the monitor line's input stage and dummy stay on ckm and
ckmb as gate loads), on the same schedule from its own placement runs, each code at a trim
code from `--trims` (64 codes, 16 each without it). Trim code c switches at the line's
output between code c - 1's last measured edge and code c's first. The trim's nets
dcc0 .. dcc4 are driven in both decks (16 in the first pass and on the monitor line); the
pins join the line instances from one tuple, DCC_PINS in blocks_dline.py, once
cells/dline.sp has them after en62.

| run (`blocks_dline.py --line data --corner ss_hot --only 1,2 --trims F`, F: 15, 16, 17 in turn; schematic, 58adbfc) | CPU s a seed | placement runs | figures |
|---|---|---|---|
| `--line data`, cells as they are (pins not on the cell, dcc_pins = 0) | 27.5, 25.5 | 5.9, 4.8 | span 213.82 / 213.59, skew 1.45 / 4.08, halves 62.04 / 59.57 ps: the first pass's data line to 0.01 ps |
| the same at seed 1 with DCC_PINS set, on a stand-in copy of the seed's netlist whose dline__xddly takes five unused pins after en62 (build/ only) | 21.7 | 8.8 | the same figures, dcc_pins = 5 |

So the second pass costs about 55 % of the first pass's line deck a seed: about 9 CPU
minutes for the twenty at this load, 5 on the scaling above, which with the 11.9 keeps
the clock bench inside the 20 a corner.

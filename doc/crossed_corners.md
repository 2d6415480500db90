# Crossed corners: each block's own deck where the ranges cross

The five locked corners move process, supply, temperature and passives together. The
specification's ranges (vdd 0.70 V ± 5 %, 0 to 105 °C, vddq 0.40 V ± 5 %, R and C ± 15 %)
also allow the crossings below (Specification, What the IP is and Loads, passives and
mismatch; the driver rail's ± 5 % is in the comment above the locked corners). Each
block's own deck was run once at each, with `make crossed`, outside CI, and set against the same
deck at the locked corners and against the design targets of the Architecture's Blocks
table. Every figure here is schematic: cells/ as they stood before the ladder's mend (the
refdac rows are the slvt tree's; see the failures below), estimated wire loads (wscale = 1), no mismatch, ngspice 45 with the ASAP7 BSIM-CMG cards.

| crossing | corner | overrides |
|---|---|---|
| ss_cold_vhigh | ss_cold | vdd 0.735 V, vddq 0.42 V |
| ff_hot_vlow | ff_hot | vdd 0.665 V, vddq 0.38 V |
| ss_hot_pfast | ss_hot | R and C × 0.85 |
| ss_cold_pfast | ss_cold | R and C × 0.85 |
| ff_hot_pslow | ff_hot | R and C × 1.15 |
| ff_cold_pslow | ff_cold | R and C × 1.15 |
| tt_vdd_high_vddq_low | tt | vdd 0.735 V, vddq 0.38 V |
| tt_vdd_low_vddq_high | tt | vdd 0.665 V, vddq 0.42 V |

## Running it

    benches/crossed_corners.sh                       # every crossing, 13 decks each
    DECKS="tb_refdac tb_slicer" JOBS=2 benches/crossed_corners.sh ss_hot ff_hot   # a choice

Each run lands in build/run/crossed/<crossing>/<deck>; the script prints each deck's
figures or its failure and the CPU seconds. The decks are the blocks' tb_*.sp and the two
margin decks (margin_tx for ser4 + mux2, margin_rx for slicer + rxclkdiv + demux4). The
sweep of the eight crossings (104 runs) took 25,365 CPU s, 14,624 of them in tb_dline's
64-code sweeps, 2 h 37 min on three processes. No run failed in ngspice. The locked
corners of the decks that no document gave at every corner were run the same way: tt (12
decks; tb_dline there was stopped half-way, Receive clock path gives it), ss_hot, ss_cold,
ff_hot and ff_cold (32 runs, 3,356 CPU s) and margin_rx at ss_cold and ff_hot (555 CPU s). tb_dline
now holds one code (the one-chain line), 121 CPU s for the eight crossings, so a whole
sweep is about 3 CPU hours.

## Results

Bold: misses the target or row named in the first column. Locked: the five locked corners,
from Receive clock path (its dline, ckamp and rxclkdiv tables), Transmit side: setup and
hold margins (margin_tx), Slicer to demux4: setup and hold (margin_rx at ff_cold and
ss_hot) and the runs above (the rest). The ckamp and dline rows are those cells before the
RX clock path changed; RX clock path as changed, below, gives the present ckamp, line, trim
and sensor.

| block, deck: figure (target) | locked | ss_cold_vhigh | ff_hot_vlow | ss_hot_pfast | ss_cold_pfast | ff_hot_pslow | ff_cold_pslow | tt_vdd_high_vddq_low | tt_vdd_low_vddq_high |
|---|---|---|---|---|---|---|---|---|---|
| txclkbuf, tb_txclkbuf: i duty error / I-to-Q skew, ps (≤ 1 / ≤ 1) | 0.04–0.31 / 0.00 | 0.07 / 0.00 | 0.28 / 0.00 | 0.17 / 0.00 | 0.21 / 0.00 | 0.19 / 0.00 | 0.24 / 0.00 | 0.19 / 0.00 | 0.17 / 0.00 |
| txclkdiv, tb_txclkdiv: c2 period from its .ic / self-started, ps (500) | 500 / 500 | 500 / 500 | 500 / 500 | 500 / 500 | 500 / 500 | 500 / 500 | 500 / 500 | 500 / 500 | 500 / 500 |
| ser4, tb_ser4: bits wrong of 20 (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mux2, tb_mux2: even / odd bit at the data pad, ps | 59.6–61.5 / 62.3–62.9 | 60.4 / 62.6 | 61.1 / 62.5 | 58.7 / 63.9 | 59.1 / 64.1 | 61.9 / 61.5 | 61.9 / 61.8 | 61.9 / 61.6 | 59.6 / 63.7 |
| txdrv, tb_txdrv: R_out high / low, ohm (45–55 at tt); swing into 50 ohm × rscale, mV | tt 51.4 / 50.9; ss 60.0–66.7, ff 40.3–44.9; 176–216 | 59.2 / 58.1; 207 | 45.4 / 46.2; 184 | 60.0 / 62.0; 157 | 57.3 / 56.3; 162 | 49.0 / 50.1; 227 | 46.6 / 46.8; 232 | 46.2 / 49.6; 197 | **59.2** / 52.4; 192 |
| ckamp + bias, tb_ckamp: ck duty error / even-odd skew, ps (≤ 1 nominal) | **0.21–1.11** / 0.17–0.55 | **1.02** / 0.24 | 0.29 / 0.44 | 0.31 / 0.08 | 0.05 / 0.12 | **1.09** / 0.70 | 0.78 / 0.22 | 0.48 / 0.33 | 0.40 / 0.20 |
| dline, tb_dline: span / largest step, ps (≥ 105 at ff / ≤ 3.5 at ss); edge moved by a unit switched mid-edge, ps (≤ one step) | 107.5–119.3 / 2.61–3.01; **2.44–3.08** | 108.4 / 2.68; 2.61 | 116.5 / 2.80; 2.59 | 119.9 / 2.98; **3.21** | 111.8 / 2.77; 2.72 | 113.5 / 2.71; 2.50 | 107.5 / 2.61; 2.43 | 107.8 / 2.63; 2.45 | 111.1 / 2.72; 2.55 |
| slicer, tb_slicer: ck-to-q at 2 mV, ps (≤ 40 at ss) | **33.1–61.7** | **48.4** | 41.3 | **57.1** | **52.8** | 39.2 | 35.3 | 40.7 | 47.2 |
| slicer, tb_slicer: toggle point at code 0 / 63, mV (∓ 47); steps at the three carries, mV (> 0) | −41.3 to −47.7 / 47.6 to > 55; **−1.66** to +3.36 | −40.8 / 49.7; +2.02 to +3.08 | −47.4 / 54.7; **−1.66 to −0.61** | −55.5 / 66.7; **−2.74 to −1.58** | −50.8 / > 55; **−4.03 to −2.19** | **−36.3** / 47.4; +3.04 to +4.96 | **−32.5 / 40.1**; +1.50 to +3.04 | −42.7 / 50.5; +0.71 to +1.76 | −43.0 / 48.9; **−0.34** to +0.71 |
| refdac, tb_refdac: smallest / largest step, mV (> 0, rows mdac_monotonic / mdac_step ≤ 4) | **−0.51** to 3.51 / 3.36 to **4.14** | 3.59 / 3.71 | **−0.77** / 3.74 | 1.32 / 3.53 | 3.26 / 3.33 | **−1.67 / 4.27** | 3.46 / 3.71 | 3.34 / 3.72 | 2.99 / 3.37 |
| refdac, tb_refdac: 0 → 63, off final after 20 ns, mV (≤ 1.75) | 0.23 to **4.72** | **4.47** | 0.26 | 0.39 | 0.32 | **4.13** | **3.82** | 1.38 | 1.33 |
| rxclkdiv, tb_rxclkdiv: c4 / c2 period, ps (250 / 500); ck to c4, ps | 250 / 500; 21.9–42.5 | 250 / 500; 34.5 | 250 / 500; 26.5 | 250 / 500; 37.1 | 250 / 500; 33.8 | 250 / 500; 27.0 | 250 / 500; 24.6 | 250 / 500; 27.9 | 250 / 500; 31.2 |
| demux4, tb_demux4: bits wrong of 56 (0); c2b to outputs settled, ps | 0; 10.2–18.6 | 0; 15.1 | 0; 12.3 | 0; 16.8 | 0; 15.9 | 0; 11.9 | 0; 11.0 | 0; 12.5 | 0; 14.4 |
| ser4 + mux2, margin_tx: worst setup / hold, ps (> 0); pad bits wrong of 56 | 11.7–34.0 / 9.6–17.5; 0 | 20.7 / 14.4; 0 | 28.5 / 11.4; 0 | 16.8 / 15.3; 0 | 20.3 / 14.1; 0 | 28.7 / 11.7; 0 | 31.4 / 10.8; 0 | 27.5 / 11.9; 0 | 23.6 / 13.3; 0 |
| slicer + rxclkdiv + demux4, margin_rx: worst setup / hold, ps (> 0) | 50.2–51.2 / 53.0–60.9 | 52.3 / 55.2 | 49.9 / 60.3 | 46.9 / 57.9 | 47.5 / 58.5 | 52.2 / 58.4 | 52.8 / 58.5 | 51.7 / 58.4 | 50.5 / 57.7 |

Notes on the table:

- Every block still works at every crossing: both dividers divide and self-start, no
  serializer or demux bit is wrong, no margin is negative, no delay line reverses, and no
  run stopped or printed a failed measure (but see the slicer trim and the two edge counts
  below).
- mux2's bit widths and txdrv's delays are timed at vddq/4, which is not the
  pad's middle once the swing leaves 200 mV. Timed at the pad's mean (the level ckamp
  slices at; a copy of tb_mux2), the clock lane's duty error is 0.02 to 0.77 ps at the
  crossings against 0.01 to 0.86 ps at the locked corners.
- The pfast swing (157 mV at ss_hot_pfast) is R_out against a 42.5-ohm termination; the
  slow corner's lane eye rows are run at the locked corners only.
- Slicer trim: where a toggle point fell outside tb_slicer's ± 8 mV window the deck reads
  another code's (note "tb_slicer: a toggle point outside its window"). ss_hot_pfast,
  ff_hot_pslow and ff_cold_pslow are from a copy with ± 24 mV windows; "> 55" is outside
  the window.
- tb_ser4 prints a latency of −183 to −186 ps at ss_cold_vhigh, ss_cold_pfast and the
  locked ss_cold, and tb_dline a mid-edge step of 122.5 ps at ss_cold_vhigh: both are the
  decks' edge counting (notes "tb_ser4: latency and q timing counted the power-up
  crossing" and "tb_dline: mid-edge reference one period off"), not the blocks.

## What fails, and the proposed mends

| block | where | cause | proposed mend | note (doc/notes) |
|---|---|---|---|---|
| refdac | 31 → 32 falls 0.77 mV (ff_hot_vlow), 1.67 mV with a 4.27 mV step (ff_hot_pslow); locked ff_hot 0.51 mV and 4.14 mV | leakage of the off level-5 and level-4 tree switches (288 and 192 fins, slvt) into the tap resistance at 105 °C | mended: levels 4 and 5 are nmos_lvt in cells/refdac.sp now; one ladder, an operating point a code: steps 2.59 to 3.42 mV (ff_hot_vlow), 2.68 to 3.81 mV (ff_hot_pslow), no reversal; settling unchanged (+0.05 mV) | refdac: the ladder steps back at 31 -> 32 |
| refdac | 0 → 63 off by 3.8 to 4.5 mV after 20 ns with rscale × cscale = 1.32 (ss_cold_vhigh, ff_hot_pslow, ff_cold_pslow; locked ss_hot 4.72, ss_cold 4.27) | tau = tap Thevenin (1.5 kohm × rscale) × 2 pF × cscale, ~5 ns | SettleCycles 18 → 22 in the logic (28 ns for the DAC): 0.97 mV at ss_cold_vhigh, 1.09 mV at ss_hot | refdac: full-scale step 4 mV off after 20 ns |
| slicer | trim steps back at the carries with the fast passives (to −4.0 mV at ss_cold_pfast; locked ff corners too); reach −32.5 / +40.1 mV with the slow ones | the low trim bits are resistor branches, the high bits and the fixed branch half switch: their weights follow rscale and the switches differently | switch fins as the branch conductance (1, 1, 3, 5, 9, 19, fixed 19) so every branch is ~10 % switch, resistors re-set from measured weights, unit centred for ± 47 mV at rscale 1.15 | slicer: trim not monotonic with the fast passives |
| txdrv | R_out 59.2 ohm driving high at tt_vdd_low_vddq_high | the pull-up is a source follower: overdrive vdd − vddq/2 − Vt loses both rails' 5 % | more of R_out in Rs: Rs 30 ohm, Nmpu 480, Nmpd 290 fins gives 56.5 ohm (not enough); ~35 ohm with ~600 fins would hold, at about twice the pre-driver energy, or state the target at nominal rails | txdrv: R_out 59 ohm at tt with vdd low and vddq high |
| ckamp | duty error 1.02 ps (ss_cold_vhigh), 1.09 ps (ff_hot_pslow) | the single-ended residue known at ss_hot (1.11 ps) | the R5 correction loop (pending ckamp_dcc) | ckamp: duty error just over 1 ps at two crossings |
| dline | mid-edge move 3.21 ps, 1.15 steps (ss_hot_pfast) | en's ramp coupling, as at ss_hot (3.08 ps) | with the line's redesign (pending) | dline: edge in flight moves 1.15 units |
| slicer | ck-to-q 48 to 57 ps at the ss crossings | the SR latch, as at ss_hot (61.7 ps) | pending slicer_speed_ss | slicer: 2 mV resolved in 48 to 57 ps |

Deck faults met on the way, each with its note: benches/header.py accepted `vdd=` and
dropped it, so a crossing would have run at the corner's own supply (fixed here);
tb_slicer's windows; tb_ser4's power-up edge; tb_dline's mid-edge edge count.

None of these is kept as a row: the blocks bench now prints the ladder rows at the locked
corners (at the model's seed), but a row at a crossing would rerun the blocks bench there
(about 10 CPU minutes a run, and again under each circuit fault) while CI is over its time;
each open case is listed in signoff/pending (crossed_rows and the rows named above). The
ladder's case is mended in the cell.

## RX clock path as changed

Since the rows above, ckamp's stages after the input pairs were resized (one buffer pair a
line), the delay line became one chain of 22 loaded nodes and one free with a splitter to
y and yb, and the duty-cycle loop was added: yb's five-bit trim (`dline_trim`), y's matching
load (`dline_tref`) and the sensor (`dccsense`), doc/notes/dcc-loop.md. This section gives
those blocks at the same eight crossings. Every figure is schematic, wscale 1, no mismatch,
on commit c6d5037 (cells as at 9b0e8cb), except ckamp's, which are commit ee960a1's
(cells/ckamp.sp and benches/tb_ckamp.sp are unchanged since), and the loop's, which are
commit d4c6b35's (cells as at 9b0e8cb).

| part | run with | runs |
|---|---|---|
| ckamp | `DECKS="tb_ckamp" benches/crossed_corners.sh`, the crossings and the five locked corners | 13 |
| line, code 63 | `DECKS="tb_dline" JOBS=2 benches/crossed_corners.sh` | 8 |
| line, codes 0 to 62 | `benches/run_deck.sh benches/tb_dline.sp CORNER DIR OVERRIDES`, the deck's `.param code` set for each code | 374 |
| line, swing | the same at code 63, with max and min measures of y and yb from tk to the end added to the run's copy of the deck | 8 |
| line, mid-edge | the same at code 55 with `swk=55`, tsw at eight phases of one period (1600 to 1709 ps), xpre = vdd (unit 55's x started high, the worst case of doc/notes/dline-onechain-midedge-turn-on.md); codes 55 and 56 unswitched as references; the locked ss_hot too | 90 |
| trim | `benches/dcc_runs.py trim CORNER ends OVERRIDES` (codes 0, 16 and 31 at line code 0) | 24 |
| sensor | `benches/dcc_runs.py sense CORNER OVERRIDES` (ideal clocks) | 48 |
| sensor on the path | `benches/dcc_runs.py zero CORNER 15 16 17 OVERRIDES`, 18 added where 15 to 17 do not bracket the zero; `zero ss_hot 16 17 18` | 31 |
| loop | `benches/dcc_runs.py loop CORNER 16 OVERRIDES` at ff_cold_pslow and ss_cold_vhigh | 5 |

OVERRIDES are the crossing's, as in the first table (`vdd=0.735 vddq=0.42` and so on). In
`make crossed`, tb_dline is now one run at code 63 (16 CPU s); the code sweeps above replace
the 64-code sweeps the rows above were made with. The locked corners' line was rerun at
codes 0 and 63 on the same commit (the swing run's copy of the deck): spans of 81.9 ps
(ff_cold) to 215.4 ps (ss_hot) as in doc/rxclk.md, and an insertion 15 to 28 ps above its
table, the trim stages'.

### ckamp

High is ckd's high time less 62.5 ps; skew is ckdb's rise against ckd's, less 62.5 ps; ins
is the pad to ckd. Locked: −2.97 to −0.53 / −0.37 to 0.02 / 22.2 to 40.9 ps.

| crossing | high, ps | skew, ps | ins, ps |
|---|---|---|---|
| ss_cold_vhigh | −2.61 | −0.05 | 30.6 |
| ff_hot_vlow | −0.35 | −0.28 | 28.9 |
| ss_hot_pfast | −0.05 | −0.12 | 43.4 |
| ss_cold_pfast | −0.11 | −0.09 | 34.4 |
| ff_hot_pslow | −1.76 | 0.05 | 27.0 |
| ff_cold_pslow | −1.99 | −0.03 | 23.8 |
| tt_vdd_high_vddq_low | −1.38 | −0.19 | 27.0 |
| tt_vdd_low_vddq_high | −1.45 | −0.13 | 29.2 |

Every run ended. The skew stays within 0.28 ps of nominal (target ≤ 2 ps at 3 sigma before
correction). ckd's high time is short by up to 2.61 ps at ss_cold_vhigh and by 1.76 and
1.99 ps at the ff crossings with slow passives, against 0.53 and 0.66 ps at the locked ff
corners: the duty-cycle loop takes it (doc/notes/ckamp-high-time-rf.md), and its trim covers
it at every crossing (below).

### Delay line

Span is code 63's delay less code 0's; step and reversals over the 64 codes where they were
swept; settle is the slowest node's 10 to 90 % at code 63; half is the narrowest half period
at y or yb at code 63; swing is y's and yb's lowest and highest level at code 63; mid-edge
is the largest move of an edge by unit 55 turned on, against that edge's own step from code
55 to 56, and the edges of the 80 that land outside the old and new codes' times (± 0.05 ps).
Targets: span ≥ 75 ps at ff, step ≤ 4 ps at ss, no reversal, settle ≤ 19 ps at ss_hot,
a mid-edge move within one step.

| crossing | insertion, code 0, ps | span, ps | largest step, ps (codes) / reversals | settle, ps | half, ps | swing, V (vdd) | mid-edge: move / step, ps; outside |
|---|---|---|---|---|---|---|---|
| locked | 79.0 to 130.0 | 81.9 to 215.4 | 1.55 to 3.84 / 0 (doc/rxclk.md) | 13.1 to 27.9 | 57.6 to 59.9 | −0.009 .. 0.672 (0.665) at ss_hot | 6.85 / 3.26; 10 (ss_hot) |
| ss_cold_vhigh | 107.8 | 180.5 | 3.38 (57 → 58) / 0 | **23.4** | 59.8 | −0.014 .. 0.744 (0.735) | **6.38 / 2.70**; 9 |
| ff_hot_vlow | 93.4 | 97.7 | 1.77 (59 → 60) / 0 | 15.4 | 59.6 | −0.013 .. 0.675 (0.665) | **1.89 / 1.48**; 3 |
| ss_hot_pfast | 122.4 | 158.7 | 2.82 (45 → 46) / 0 | **21.7** | 58.7 | −0.011 .. 0.674 (0.665) | **4.69 / 2.44**; 8 |
| ss_cold_pfast | 110.4 | 146.6 | 2.70 (51 → 52) / 0 | **19.1** | 59.4 | −0.016 .. 0.676 (0.665) | **3.83 / 2.20**; 5 |
| ff_hot_pslow | 91.8 | 121.8 | 2.25 (45 → 46) / 0 | 18.7 | 60.0 | −0.012 .. 0.744 (0.735) | **2.97 / 1.85**; 4 |
| ff_cold_pslow | 83.0 | 111.6 | 2.13 (61 → 62) / 0 | 16.5 | 60.1 | −0.016 .. 0.746 (0.735) | **3.57 / 1.65**; 4 |
| tt_vdd_high_vddq_low | 93.9 | 126.4 | not run | 18.0 | 59.9 | −0.015 .. 0.746 (0.735) | **2.88 / 1.89**; 5 |
| tt_vdd_low_vddq_high | 101.4 | 139.2 | not run | 18.8 | 59.6 | −0.015 .. 0.675 (0.665) | **4.56 / 2.09**; 5 |

### Trim and sensor

Trim: dck rise to dckb rise at line code 0, from code 16 down to 0 and up to 31, the mean
step from 0 to 31, the largest difference between the rise's and the fall's moves from code
0, and dck's and dckb's highest low and lowest high over the three codes. Sensor: the flip
point on ideal clocks (dckb rise − dck rise − 62.5 ps), the phase latch's own share and the
load on dck. Locked: 7.40 / 6.95 ps (ff_cold) to 16.39 / 15.32 ps (ss_hot), steps 0.463 to
1.023 ps, flip points −0.029 to 0.004 ps (doc/notes/dcc-loop.md).

| crossing | below / above 16, ps | step, ps | rise − fall, ps | dck, dckb: low .. high, V (vdd) | flip point, ps | phase latch, ps | load, fF |
|---|---|---|---|---|---|---|---|
| ss_cold_vhigh | **12.86 / 12.48** | 0.817 | −1.26 | −0.010 .. 0.741 (0.735) | −0.017 | 0.003 | 0.44 |
| ff_hot_vlow | **9.32 / 8.67** | 0.580 | −0.75 | −0.009 .. 0.672 (0.665) | −0.012 | 0.003 | 0.54 |
| ss_hot_pfast | **13.25 / 12.46** | 0.829 | −1.04 | −0.008 .. 0.671 (0.665) | −0.033 | −0.001 | 0.45 |
| ss_cold_pfast | **11.55 / 10.80** | 0.721 | −1.23 | −0.012 .. 0.673 (0.665) | −0.042 | −0.001 | 0.44 |
| ff_hot_pslow | **10.33 / 9.92** | 0.653 | −0.71 | −0.008 .. 0.741 (0.735) | −0.002 | 0.004 | 0.55 |
| ff_cold_pslow | **9.04 / 8.62** | 0.570 | −0.96 | −0.012 .. 0.743 (0.735) | −0.004 | 0.005 | 0.56 |
| tt_vdd_high_vddq_low | **10.12 / 9.72** | 0.640 | −0.95 | −0.011 .. 0.742 (0.735) | −0.014 | 0.003 | 0.49 |
| tt_vdd_low_vddq_high | **11.22 / 10.55** | 0.702 | −1.16 | −0.010 .. 0.672 (0.665) | −0.029 | 0.002 | 0.48 |

Every run ended; dck moves by 0.015 ps at most with the trim, and dck and dckb swing rail
to rail. Bold: the range is short of the architecture's ±15 ps at every crossing, as at
every locked corner but ss_hot; 8.62 ps at ff_cold_pslow is the least. The cover the loop
needs in the direction of a short ckd high time is about 4.9 ps there
(doc/notes/dcc-trim-range-crossed.md), so the range holds it. The sensor's flip point stays
within 0.042 ps of zero.

### Loop

The sensor on the rx clock path, tb_dcc.sp part 3: the pad clock's high time 5 ps over half
a period, ckamp, the data line at code 0 with its trim at dcc, the monitor line at trim 16,
the sensor on dck and dckb, 23 ns a run with strobes at 20 and 22 ns. Spacing is dck rise
to dckb rise over four periods from 19 ns; up is the decision at both strobes; the zero is
the spacing less 62.5 ps at which the means' difference at 20 ns crosses zero, interpolated
between the two codes around it.

| crossing | spacing at dcc 15 / 16 / 17 / 18, ps | up at 15 / 16 / 17 / 18 | zero, ps | slope, mV a ps | CPU s |
|---|---|---|---|---|---|
| ss_hot (locked) | — / 61.06 / 62.13 / 63.18 | — / 1 / 1 / 0 | +0.126 | 11.17 | 540 |
| ss_cold_vhigh | 60.72 / 61.56 / 62.40 / 63.25 | 1 / 1 / 1 / 0 | +0.127 | 12.21 | 733 |
| ff_hot_vlow | 61.96 / **62.54** / 63.12 / — | 1 / 1 / 0 / — | +0.179 | 11.27 | 592 |
| ss_hot_pfast | 60.32 / 61.17 / 62.00 / 62.85 | 1 / 1 / 1 / 0 | +0.114 | 11.52 | 686 |
| ss_cold_pfast | 61.29 / 62.02 / 62.75 / — | 1 / 1 / 0 / — | +0.175 | 11.58 | 619 |
| ff_hot_pslow | 61.18 / 61.85 / **62.52** / 63.18 | 1 / 1 / 1 / 0 | +0.094 | 12.13 | 720 |
| ff_cold_pslow | 61.57 / 62.14 / 62.72 / — | 1 / 1 / 0 / — | +0.153 | 12.36 | 591 |
| tt_vdd_high_vddq_low | 61.47 / 62.13 / 62.78 / — | 1 / 1 / 0 / — | +0.147 | 12.34 | 646 |
| tt_vdd_low_vddq_high | 61.16 / 61.87 / **62.58** / 63.30 | 1 / 1 / 1 / 0 | +0.168 | 11.61 | 791 |

The two strobes agree at every code, and the decision flips once, between the two codes
around the sensor's zero on the path. That zero is +0.09 to +0.18 ps at the crossings and
+0.13 ps at ss_hot, against the comparator's own −0.04 to 0 ps on ideal clocks (above); the
difference was not traced here. Bold: a code past half a period by less than the zero,
which still reads up, so the flip is one code above the two codes that bracket zero skew. At the
other five crossings the flip lies between those two codes, as at ss_hot.

The walk from 16, as rtl/dcc.sv takes it (one code a step to the first reversal; up at 31,
down at 0 or 20 steps would set dcc_fail). Skew is one period's spacing at 19 ns less
62.5 ps.

| crossing | dcc 16: skew, ps | walk | steps | kept by the logic: code, skew, ps | nearer code, skew, ps | dcc_fail | CPU s |
|---|---|---|---|---|---|---|---|
| ff_cold_pslow | 0.29 | 16 up, 17 down | 1 | 17, 0.28 | 17, 0.28 | 0 | 433 |
| ss_cold_vhigh | 1.00 | 16 up, 17 up, 18 down | 2 | 18, 0.69 | 17, 0.16 | 0 | 536 |

Both walks settle at the first reversal, 14 and 13 codes short of the top end, and dcc_fail
stays clear. Each code's two decisions agree, so both majorities are unanimous and the
logic keeps the later code: the residual stays within one step (0.57 and 0.82 ps), as the
walk allows (note "Logic: duty-cycle tracking cycled between two codes; tracking removed").

    benches/dcc_runs.py zero ss_cold 15 16 17 18 vdd=0.735 vddq=0.42    # and so on at each crossing
    benches/dcc_runs.py loop ff_cold 16 rscale=1.15 cscale=1.15
    benches/dcc_runs.py loop ss_cold 16 vdd=0.735 vddq=0.42

Four commands at a time with DCC_WORKERS=1, beside other work (load average 13 to 20 on the
eight cores): the 36 runs took 6,887 CPU s, 170 to 225 s a run, in 43 minutes. A first
pass of the eight crossings' zeros and both walks on the deck before its mend (29 runs,
4,840 CPU s) read the means before they had settled and is not used (note "tb_dcc: the
sensor's means had not settled at the first strobe").

### What stopped working or missed

Nothing stopped working: every run ended, y, yb, dck and dckb swing rail to rail at every
crossing, the spans at the ff crossings (97.7 ps at least) keep the 75 ps target, and no
swept crossing reverses or steps over 4 ps. Three figures miss, none of them new at the
crossings:

| block | where | figure | cause and proposed mend | note (doc/notes) |
|---|---|---|---|---|
| dline | every crossing | unit 55 turned on under an edge moves it by 1.28 to 2.36 of its step (6.38 against 2.70 ps at ss_cold_vhigh), 3 to 9 of 80 edges outside the old and new codes; locked ss_hot 6.85 against 3.26 ps | an off unit's x carries charge into the edge; change each enable only in its node's quiet low phase (not built) | dline-midedge-turn-on-crossed.md |
| dline | ss crossings | slowest node 23.4 (ss_cold_vhigh), 21.7 (ss_hot_pfast), 19.1 ps (ss_cold_pfast) from 10 to 90 % at code 63, against 19 ps; locked ss_hot 27.9 ps | 22 loaded nodes; about 40 would hold it, or the target becomes the half period's 35 ps | dline-settle-crossed.md |
| yb trim | every crossing | 8.62 to 13.25 ps a side against about ±15 ps | fixed 0.36 fF units; the cover the loop needs (about 4.9 ps at ff_cold_pslow) holds, so the range target should be stated as that cover | dcc-trim-range-crossed.md |

The loop on the rx clock path works at every crossing it was run at: the sensor's decisions
flip once at each of the eight, and both walks settle off the range's ends. Two faults of
tb_dcc.sp were met on the way and mended in the deck: the sensor's means had not settled at
the first strobe with slow passives (at ff_hot_pslow, dcc 17 read down and then up), and
dck's edge at the sensor's pin read one period off at ss_cold_vhigh and
tt_vdd_low_vddq_high (notes "tb_dcc: the sensor's means had not settled at the first
strobe" and "tb_dcc: the sensor's pin edge read one period off").

### Not run

- The line's 64-code sweep (largest step and reversals) at the two tt crossings, stopped
  for time: their spans are from codes 0 and 63 alone.
- Mid-edge cases other than unit 55 turned on with x high at eight phases: units 0 and 62,
  turning off, x started low, sixteen phases, wscale 2.
- The trim's 32 codes (steps and INL) and the sensor over seeds, at any crossing.
- The walk (`benches/dcc_runs.py loop`) at the six other crossings, from a start other
  than 16, at data line codes other than 0, with mismatch or at wscale 2; the zero on the
  path at wscale 2 or over seeds. The walk takes a code's two strobes 2 ns apart as its
  decision: the logic's four decisions 16 ns apart, 128 ns after a step, were not simulated
  on transistors.

### Slicer and reference ladder, rerun

Their cells are unchanged since the rows above. Rerun at the eight crossings at ee960a1
(`DECKS="tb_slicer tb_refdac" JOBS=2 benches/crossed_corners.sh`, 16 runs, 2,397 CPU s,
schematic): every run ended. The slicer's ck-to-q at 2 mV is 35.3 (ff_cold_pslow) to 57.1
ps (ss_hot_pfast), as in the rows above. The ladder is monotonic at every crossing now
(smallest step 2.59 mV at ff_hot_vlow, largest 3.81 mV at ff_hot_pslow; the negative steps
above predate the lvt levels 4 and 5); a 0 to 63 step is still 4.50, 4.09 and 3.82 mV from
final after 20 ns at ss_cold_vhigh, ff_hot_pslow and ff_cold_pslow (0.26 to 1.39 mV
elsewhere), pending refdac_settling_ss.

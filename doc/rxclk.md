# Receive clock path: ckamp, bias, dline, rxclkdiv

First cut on ASAP7 transistors (schematic, estimated wire loads, wscale = 1). Every figure
below comes from the deck named beside it, run from /work/main with

    benches/run_deck.sh benches/<deck>.sp <corner> build/run/rxclk/<deck>/<corner>

on the cells as they stand in cells/ (ckamp 22 devices, bias 3, dline 127 and 63 capacitors, rxclkdiv 30).
No mismatch is applied: ASAP7 has no mismatch models, and the seeded DELVTRAND runs
belong to the blocks bench. Simulations only, schematic level. Where a cell file's comments
were edited after its runs, the devices are unchanged.

## Structure

- **bias**: nmos diode on the bench's 25 uA into `ibias`, filtered copy `nbias`, 1:1 mirror into
  a PMOS diode `pbias` (2 fins: 25 uA). nbias has no load yet; it is reserved for the
  duty-cycle correction loop (R5).
- **ckamp**: `vref` = RC mean of the pad (100k, 100f, tau 10 ns, 7.2 ns at ff). Stage 1 is a
  PMOS slvt pair of 16 fins with 1.5k loads. Stage 1b is a second PMOS pair on op/om,
  which rejects the common mode of the single-ended pad. AC coupling (40f) feeds
  self-biased inverters of 8 + 8 fins (50k), then restoring inverters of 8 + 8 with a
  4 + 4-fin cross-coupled pair, and one 8 + 8 buffer pair a line (ckd/ckdb, ckm/ckmb).
  ckd rises with the pad. 26 transistors.
- **dline**: one chain a line. a drives an input stage (16 + 12 slvt fins) and 23 nodes
  n1 .. n23, each driven by an slvt inverter of 36 P + 22 N fins; ab drives a dummy equal to
  the input stage and its load. Unit k is a 5.4 fF capacitor from n((k mod 22) + 1) to a
  node x and a 24-fin nmos_slvt switch from x to vss, gate en_k; n23 carries no unit.
  Splitter from n23: y through two inverters, yb through an always-on transmission gate
  and one inverter, a 2 + 2 cross-coupled pair between them, 8 + 8 lvt outputs. 127
  transistors and 63 capacitors a line.
- **rxclkdiv**: two TSPC toggle flops (ck -> q4 -> c4/c4b, c4 -> q2 -> c2/c2b). c4b and c4
  come from balanced one- and two-stage buffers. A dummy on ckb equals the ck input load.

## dline: tb_dline (one line, codes 0..63, rx loads)

benches/tb_dline.sp: one line in the loads of dck (even slicer's clock inverter, the odd
demux's latch enable, the divider's ckb) and dckb (odd slicer, divider ck, enable dummy),
driven by lvt 8 + 8 inverters (ckamp's line buffers) from an 8 GHz source with 12 ps edges
through 200 ohm, a's high time 62.5 ps + dhi (dhi = -2 ps, which gives 58.9 ps at a at
ss_hot). One run a code, the deck's `.param code` line set from a loop outside the
repository and each run made with `benches/run_deck.sh benches/tb_dline.sp CORNER DIR`;
schematic, wscale 1, no mismatch.

| corner | insertion, code 0 (ps) | span (ps) | largest step (ps) | reversals | 10-90 % at code 63 (ps) | narrowest half period (ps) | y high-time error, codes 0 / 32 / 63 (ps) | two lines, codes 0 / 63 (fJ/bit) |
|---|---|---|---|---|---|---|---|---|
| tt | 77.5 | 132.1 | 2.45 | 0 | 18.4 | 59.6 | -2.70 / -2.57 / -1.98 | 81 / 245 |
| ss_hot | 101.8 | 215.3 | 3.84 | 0 | 27.9 | 58.0 | -3.66 / -3.58 / -4.07 | 70 / 244 |
| ss_cold | 92.1 | 199.3 | 3.69 | 0 | 24.5 | 59.3 | -3.18 / -3.01 / -2.43 | 65 / 233 |
| ff_hot | 70.6 | 89.4 | 1.65 | 0 | 14.8 | 59.8 | -2.38 / -2.29 / -1.88 | 108 / 267 |
| ff_cold | 64.0 | 81.9 | 1.55 | 0 | 13.1 | 59.8 | -2.33 / -2.25 / -1.81 | 100 / 253 |

Span 81.9 ps at ff_cold (the smaller ff), largest step 3.84 ps at ss (ss_hot), monotonic at
every corner. The nodes take 27.9 ps from 10 to 90 % at ss_hot, code 63 (28.1 ps at
wscale 2): inside a half period, not inside the plan's 19 ps (doc/notes/dline-onechain-node-count.md).
The high-time error includes a's own (58.9 ps at ss_hot, 59.7 ps at ff_cold); the line's own
part, y's high time less a's, is -0.04 / +0.04 / -0.45 ps at codes 0 / 32 / 63 (ss_hot;
-0.94 / -0.93 / -2.05 ps at wscale 2), and y's high time moves 1.00 / 1.03 / 1.41 ps a ps
of a's high time (dhi = -2 and +2 ps). The first pulse after a quiet start (every x at vss,
as after a stopped clock) keeps 57.3 ps of high time at ss_hot, code 63, against 58.9 ps at a.

Line to line (exploration deck outside the repository: two flattened lines in this bench's
source and loads, DELVTRAND on every device drawn per device path as in
benches/mismatch.py, 15 mV / sqrt(nfin), seeds 1 to 20, ss_hot, schematic):

| code | rms of the 20 differences (ps) | worst (ps) | y high time over 40 lines: sd, range (ps) |
|---|---|---|---|
| 0 | 0.37 | 0.69 (seed 4) | 0.40, 57.9 to 59.7 |
| 32 | 0.73 | 1.47 (seed 1) | 0.77, 56.7 to 61.0 |
| 63 | 1.17 | 2.48 (seed 1) | 1.37, 54.6 to 62.5 |

Mid-edge at ss_hot, wscale 2: units 0, 55 and 62 switched on and off at 16 phases of one
period, x started at vss and at vdd (204 runs, the deck's swk, tsw, xpre). No y edge is
lost or added. Turning a unit off moves no edge beyond the step; turning one on moves the
edge in flight by up to 7.7 ps against a 3.7 ps step (doc/notes/dline-onechain-midedge-turn-on.md).

## ckamp + bias: tb_ckamp (pad 0..vddq/2 through 25 ohm, 25 ps ramps, 120 fF; load: both delay lines at code 32)

The cell of 7face13 (2 + 2-fin stages, 10f, one shared 4 + 4 output pair); the present
cell's figures are in doc/notes/ckamp-matching-skew.md and ckamp-high-time-rf.md.

| corner | dcd_ps (ck) | dcdb_ps (ckb) | skew_ps | tpd_ps | iamp_ua | eamp_fj_bit | vref_mv |
|---|---|---|---|---|---|---|---|
| tt | 0.44 | 0.05 | 0.26 | 29.3 | 360 | 15.7 | 100.5 |
| ss_hot | 1.11 | 0.77 | 0.31 | 49.7 | 315 | 13.1 | 95.5 |
| ss_cold | 0.99 | 0.72 | 0.22 | 40.4 | 308 | 12.8 | 95.5 |
| ff_hot | 0.45 | 0.64 | 0.55 | 25.1 | 421 | 19.3 | 105.6 |
| ff_cold | 0.21 | 0.13 | 0.17 | 20.7 | 396 | 18.2 | 105.5 |

dcd_ps is |high time - 62.5 ps| of each output. skew_ps is |t(ckb rise) - t(ck rise) -
62.5 ps|, the even/odd spacing the slicers see. tpd_ps is from the pad's vddq/4 rising
crossing to ck rising at vdd/2. Current includes the bench's 25 uA; energy is at
16 Gb/s. Budget: 50 fJ/bit (with the DCC still to come) and <= 40 devices (25 used).
Nominal duty error is within 1 ps except ck at ss_hot (1.11 ps). With mismatch, the two
input pairs give ~5 ps at 3 sigma (estimate in cells/ckamp.sp), so the R5 correction
loop is still needed.

## rxclkdiv: tb_rxclkdiv (ck/ckb from 4 + 4-fin inverters with 2 fF; loads: demux-like 0.4 fF on c4/c4b, 0.6 fF on c2/c2b)

| corner | c4_period_ps | c2_period_ps | tck_c4_ps | tck_c4b_ps | c4_skew_ps | c2_skew_ps | tc4_c2_ps | idiv_ua | ediv_fj_bit |
|---|---|---|---|---|---|---|---|---|---|
| tt | 250.1 | 500.0 | 29.4 | 26.7 | 2.3 | 17.2 | 54.9 | 33.4 | 1.46 |
| ss_hot | 250.1 | 500.0 | 42.5 | 39.5 | 5.2 | 26.6 | 81.7 | 33.6 | 1.39 |
| ss_cold | 250.1 | 500.0 | 38.8 | 36.2 | 4.2 | 25.0 | 75.4 | 32.9 | 1.37 |
| ff_hot | 250.1 | 500.0 | 24.0 | 21.1 | 0.9 | 12.7 | 42.8 | 34.9 | 1.60 |
| ff_cold | 250.1 | 500.0 | 21.9 | 19.3 | 0.7 | 11.7 | 39.2 | 34.0 | 1.56 |

It divides at every corner from the .ic start given in cells/rxclkdiv.sp. Two dividers
take ~3 fJ/bit of the 30 fJ/bit shared with the demuxes.

## Whole path: tb_rxclk (pad -> ckamp -> data line at code 0 / 63 and monitor line at code 32 -> slicer, demux-le and divider loads)

Run with `benches/run_deck.sh benches/tb_rxclk.sp CORNER DIR` on 12aa491 and, for the old
path, in a worktree of 7face13; schematic, wscale 1, no mismatch. The side-by-side table
(insertion, drift, supply, energy, devices) is in the datasheet's Receive side section.
Per corner, codes 0 / 63 (ps, uA):

| corner | new skew_ps | new mskew_ps | new irx_ua | old skew_ps | old mskew_ps | old irx_ua |
|---|---|---|---|---|---|---|
| tt | 3.57 / 3.15 | 3.59 | 3320 / 5206 | 0.85 / 1.14 | 0.64 / 0.65 | 931 / 1055 |
| ss_hot | 4.56 / 1.37 | 4.05 | 3237 / 5348 | 2.80 / 15.60 | 2.09 | 841 / 932 |
| ss_cold | 5.27 / 3.56 | 4.72 | 3038 / 5078 | 2.31 / 6.48 | 1.75 | 814 / 906 |
| ff_hot | 2.00 / 1.62 | 1.88 | 3891 / 5625 | 1.32 / 1.09 | 0.57 | 1098 / 1279 |
| ff_cold | 1.94 / 1.54 | 1.55 | 3606 / 5273 | 0.64 / 0.87 | 0.20 | 1048 / 1224 |

The insertion is measured whole, not modulo a period: one pad pulse is left out as a
marker. The skews are one period's, before the marker. On the new path dckb's rise is
dck's fall, so its skew is dck's high time less half a period
(doc/notes/rxclk-onechain-skew.md).

## Not met, or open

- dline: fixed insertion 101.8 ps at ss_hot against the plan's 40 ps, and 27.9 ps node
  transitions against its 19 ps (doc/notes/dline-onechain-node-count.md); two lines take
  245 fJ/bit at tt, code 63, against 190; a unit turned on under an edge moves it by up to
  two steps (doc/notes/dline-onechain-midedge-turn-on.md); y's high time is dck-to-dckb
  spacing and nothing corrects it until the duty-cycle loop lands.
- ckamp: ckd's high time 1.42 ps short at tt and 2.97 ps at ss_cold (nominal), own skew
  2.88 ps at 3 sigma (ss_hot), until the R5 correction loop is in. tb_rxclk's dck/dckb
  skew on the one-chain path is 1.94 to 5.27 ps with no mismatch, against the 3 ps row.
- Not run for ckamp and rxclkdiv: wscale = 2, mismatch seeds; supply noise.

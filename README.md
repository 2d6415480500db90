# erdwin-scan

erdwin-scan is one 16 Gb/s single-ended data bit, with its forwarded clock lane, of a
die-to-die PHY between a memory-controller chiplet and stacked DRAM on a silicon
interposer, designed on the ASAP7 predictive FinFET kit at 0.7 V. Beside its two data
slicers it has a monitor slicer with its own delay line and reference ladder, which slices
the live traffic at an offset phase and threshold, so that the eye can be scanned without
stopping or disturbing the data path.

```
 TX die (vdd core, vddq/vssq driver rail behind one bump pair)         interposer           RX die (vdd/vss behind one bump pair)
 txd[7:0]@2G ─ kit buffers ─┬ ser4 even ┐                                                     ┌ slicer even (dck)  ─ demux4 ─┐ rxd[7:0]@2G
                            └ ser4 odd  ┴ mux2(i) ─ txdrv ─ pad ═ chan3 N1|DQ|N2 ═ pad,term ──┼ slicer odd (dckb)  ─ demux4 ─┘ (odd via latch on dck)
 cki ckib ckq ckqb ─ txclkbuf ─ txclkdiv (c4, c2 = ck2g_tx)                                   └ slicer mon (mck)   ─ demux4 ── rxm[3:0]@2G
                            vdd,vss ─ mux2(q) ─ txdrv ─ pad ═ chan3 N3|CK|N4 ═ pad,term ─ ckamp ─┬ dline(ddly) ─ dck/dckb ─ rxclkdiv (on dckb) → ck2g_rx
 N1..N7 (bench PRBS) ─ txdrv ×7 ─ pads ═ lines (N5..N7: chan1)                     (25 uA) bias ─┘└ dline(mdly) ─ mck/mckb ─ rxclkdiv (on mckb) → ck2g_mon
                                                                       refdac(dref) → even/odd ref;  refdac(mref) → monitor ref
```

## Results

Every figure below names its run. Transistor figures are from the schematic (ASAP7
BSIM-CMG in ngspice 45, estimated wire loads, the mismatch of the seed named on every
device of the tx and rx levels); model figures are estimates with a stated noise of 1 mV
and random jitter of 0.5 ps. All come from one run of the sign-off: `bash .ci/run` on a
clean clone of commit a4a25dc (`signoff run`), at each corner. It ended SIGNOFF OPEN: every
item that failed is on signoff/pending.

Lane (lane bench, schematic, seed 1, on the codes the logic trained on the model at the
same corner and seed; 629 bits simulated, the bits compared after 4 ns at the model's
latency; neighbours switching in phase; monitor 16 delay codes and 12 reference codes off
the data codes):

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | row |
|---|---|---|---|---|---|---|
| PRBS-7 errors / bits compared | 0 / 568 | 0 / 568 | 0 / 568 | 0 / 560 | 0 / 567 | 0 errors, ≥ 508 bits |
| eye height at the RX pad, mV: transistors (model) | 156.3 (159.0) | 129.2 (132.9) | 135.8 (137.7) | 167.4 (169.1) | 173.3 (173.7) | ≥ 90 at ss; model within 20 % |
| eye width against the received clock, UI: transistors (model) | 0.916 (0.908) | 0.888 (0.908) | 0.900 (0.884) | 0.916 (0.936) | 0.916 (0.924) | ≥ 0.55 at ss; model within 20 % |
| model error, height / width, % | 1.72 / 0.87 | 2.81 / 2.25 | 1.33 / 1.78 | 1.00 / 2.18 | 0.25 / 0.87 | ≤ 20 |
| even slicer's clock against the pad clock, ps: transistors (model) | −12.95 (−12.50) | −8.03 (−7.10) | −10.18 (−8.97) | −7.79 (−6.13) | −2.18 (−1.89) | |
| model error of that clock edge, ps | 0.45 | 0.93 | 1.21 | 1.66 | 0.29 | ≤ 3 (own row) |
| energy, pJ/bit (lane's own rails) | 0.343 | 0.347 | 0.307 | 0.474 | 0.382 | ≤ 0.9 at tt |
| trained codes: ddly, dref, trim e / o, dcc | 23, 23, 36 / 38, 19 | 38, 22, 35 / 37, 19 | 28, 22, 35 / 37, 19 | 45, 23, 36 / 39, 19 | 15, 24, 36 / 38, 19 | from the logic |
| latency compared (model), bits | 10 | 0 | 3 | 14 | 15 | no search |
| CPU seconds a simulated bit (benches sharing 8 cores) | 2.13 | 1.84 | 1.98 | 2.18 | 2.57 | (R14) |
| CPU minutes, lane bench (decks, training, lane) | 28.5 | 25.1 | 26.8 | 29.1 | 33.9 | |

At ff_cold the lane's transient stopped on "timestep too small" at 1.67 ns at the 2 ps
step and ran whole at 1.5 ps (benches/lane.py reruns so; doc/notes/model-decks-timestep.md).

Model bench (the model's block decks at seed 1, then the logic trained on the model and
PRBS-31 under live scanning; model estimates):

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | row |
|---|---|---|---|---|---|---|
| trained (done, no fail bit) | 1 | 1 | 1 | 1 | 1 | 1 |
| PRBS-31 errors / bits (logic's counters; the model's own comparison also 0) | 0 / 1,000,000 | 0 / 1,000,032 | 0 / 1,000,032 | 0 / 1,000,032 | 0 / 1,000,000 | 0, ≥ 1e6 |
| trained ddly; its room to the nearer code end, ps (`centre_room_ps`) | 23; 43.3 | 38; 88.1 | 28; 82.0 | 45; 26.9 | 15; 17.3 | |
| duty-cycle loop: code, residual even/odd skew, ps (open loop) | 19, 0.72 (−1.26) | 19, 0.89 (−2.13) | 19, 0.75 (−1.90) | 19, 0.23 (−1.34) | 19, 0.56 (−0.81) | dcc_fail 0 |
| status after the run (no `retrain`, no `code_end`) | 0x200019 | 0x200019 | 0x200019 | 0x200019 | 0x200019 | |
| scanned eye width, UI | 0.914 | 0.835 | 0.922 | 0.883 | 0.618 | (stretch ≥ 0.45 at wscale 2) |
| timing margin at 1e-12, worse phase, UI | 0.662 | 0.570 | 0.557 | 0.699 | 0.549 | stretch ≥ 0.3 |
| CPU minutes | 6.4 | 5.9 | 5.8 | 5.9 | 6.7 | |

At wscale = 2 the model bench's decks give no parameter folder yet at either slow corner
(signoff/pending, wide_wires_decks), so the two stretch rows are not measured.

Block benches (schematic; `ladder` and `scan` at seed 1, `offset` and `clock` at the
twenty seeds 1 to 20, the clock bench with the duty-cycle loop settled at each seed and the
CK pad carrying the TX clock's 5 ps duty error with its sign alternating by seed; each row
per corner as worst, mean and sigma over the seeds in doc/blocks_rows.md):

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | row |
|---|---|---|---|---|---|---|
| monitor ladder: code 0 / code 63 / largest step, mV; reversals | 2.04 / 222.49 / 3.51; 0 | 2.25 / 211.25 / 3.38; 0 | 1.91 / 211.37 / 3.33; 0 | 2.68 / 233.43 / 3.78; 0 | 2.12 / 233.62 / 3.68; 0 | ≤ 10 / ≥ 200 / ≤ 4; 0 |
| \|dref − mref\| at equal code, largest, mV | 0.001 | 0.013 | 0.001 | 0.022 | 0.001 | (R2) |
| slicer offset after offcal's trim, worst of 20 seeds, mV: even / odd / monitor at 10, 100, 200 mV | 4.01 / 3.43 / 6.88, 4.89, 4.22 | 5.48 / 4.63 / 7.21, 5.93, 4.50 | 3.16 / 2.39 / 8.02, 3.15, 3.42 | 5.36 / 6.03 / 8.62, 4.88, 4.57 | 4.27 / 5.62 / **10.98**, 4.32, 4.01 | ≤ 10, 20 seeds |
| delay line span / largest step, ps; reversals (worst of 20 seeds) | 129.5 / 2.54; 0 | 212.0 / 3.89; 0 | 196.4 / 3.78; 0 | 87.1 / 1.73; 0 | 79.3 / 1.67; 0 | ≥ 75 / ≤ 4; 0 |
| data line against monitor line / even-odd skew with the loop settled (open), ps | 1.56 / 1.17 (3.83) | 2.90 / 1.77 (5.40) | 2.34 / 1.53 (3.94) | 1.23 / 1.02 (4.46) | 1.14 / 1.71 (3.54) | ≤ 3 / ≤ 3 |
| lost line pulses; narrowest half period, ps; monitor divider slips | 0; 58.7; 0 | 0; 56.8; 0 | 0; 57.4; 0 | 0; 58.6; 0 | 0; 58.4; 0 | 0; —; 0 |
| scan disturbance: dck and dckb, ps / data slicers' input, mV | 0.022 / 0.353 | 0.028 / 0.328 | 0.020 / 0.316 | 0.028 / 0.363 | 0.023 / 0.455 | ≤ 0.5 / ≤ 0.5 |
| CPU minutes: ladder / offset / clock / scan (benches sharing 8 cores) | 0.2 / 8.7 / 43.4 / 1.4 | 0.2 / 6.8 / 39.1 / 1.2 | 0.2 / 7.2 / 41.5 / 1.4 | 0.2 / 10.7 / 34.3 / 1.5 | 0.2 / 14.8 / 39.0 / 1.5 | budgets 15 / 20 a corner for offset / clock |

The monitor's offset at 10 mV after trim misses at ff_cold (−10.98 mV at seed 18 of the
twenty): signoff/pending slicer_offset, with its attempts in doc/notes/slicer-front-offset.md.
The clock bench's cost is over its budget (signoff/pending, blocks_cost).

Drivers, bumps and lines (sso deck, schematic: nine TX drivers, the TX bumps, the coupled
lines and the RX pads, the rx clock path behind the CK pad at code 32; one PRBS-7 period,
neighbours quiet against all seven in phase):

| figure, ps | ss_hot | ss_cold | row |
|---|---|---|---|
| data-to-clock shift at the RX pads | 2.28 | 2.31 | ≤ 4 (dq_ck_bounce) |
| the same with ideal TX bumps (crosstalk) / uncoupled lines (bounce) | 1.19 / 1.42 | 1.10 / 1.50 | (R9) |
| the shift the slicers see (dck, dckb) / the CK pad record delayed by the insertion | 3.28 / 2.29 | 2.89 / 2.31 | (L4; pending sso_slicer_shift) |

Logic bench (Verilated logic around the model, the five corners' measured tables from the
circuits of eea1a9e, the two-chain line, not yet remade (pending model_corners_stale), with
synthetic pad waveforms, 28 cases): 0 failures, among them the lane trained at one ss
corner and ramped to the other with a 35 mV droop at eight phases each way (no error;
`retrain` first wherever the centre neared a code end or tracking fell behind), the 8- and
1,024-word scans and the first 413,000 cycles of a 65,535-word one, the dead-lane counters,
traffic that starves the scan, and the duty-cycle loop's walk, its range ends and a stuck
comparator (doc/datasheet.md, Logic); Icarus reset test: 0 unknown output bits.

The eye at tt (transistor lane) and the training trace, the scanned map and the bathtub at
tt (model), all seed 1, drawn by `make doc-plots` from the lane and model benches of the
same run; each plot's title names it:

![eye at tt](doc/eye_tt.png)
![training trace at tt](doc/training_tt.png)
![scan map at tt](doc/scan_tt.png)
![bathtub at tt](doc/bathtub_tt.png)

A short transistor run proves no low error rate, and ngspice's devices are silent in
transient; the model's rates are estimates under its stated noise and jitter. What is not
met or not built yet is listed in signoff/pending; block figures (cells at their own decks)
are in doc/datasheet.md.

## How it is trained

The logic (rtl/, SystemVerilog, top `erdwin_logic`) brings the lane up in a fixed order:
offset calibration of the three slicers (the monitor in four reference bands), placement of
the data slicer (data reference at mid-swing, delay code in four-code strides, stopping in
the middle of the first three or more strides on which the even-bit PRBS checker reads
clean), monitor alignment, the eye scan, centring, word alignment on a 32-bit training
word, then scanning under live traffic with track mode on, so the data delay code follows
the mapped centre as the clock path drifts. The monitor compares its bits with the data
bits one and two UI either side of the one it is aligned to, so the map holds every eye in
the delay line's range (about 1.8 UI), and training takes the eye with the most room to
both ends of the line. A `retrain` status bit asks for a new training before the margin
runs out: the tracked centre near a code end, tracking behind the drift, the eye lost, or
the map not refreshed for 16 scans (idle traffic, a stopped monitor). The C++ link
model (model/) runs that logic, Verilated, bit by bit around the lane: pulse responses at
the RX pad by superposition with the neighbours' crosstalk and bounce, the pad clock and
the rx clock path per code, the three slicers with their trim curves, offsets and aperture,
the dividers and demultiplexers, a stated noise of 1 mV and random jitter of 0.5 ps. Every
parameter comes from block decks run in the same bench run at that corner and mismatch seed
(benches/model_decks.py). The transistor lane then runs on the codes the logic found.

## Commands

- `make check`: builds the C++ tools, the Verilated model and the pinned Python packages,
  runs the project's own tests (`make tests`: known-answer tests of the measurement
  programs, the model's tests, register generation, RTL lint) and then the project's
  sign-off, `signoff run signoff/erdwin.toml` (this is what CI runs, through .ci/run).
- The sign-off's command benches, one corner a run, share benches/bench.py, each named by
  what it measures: `ladder` (both reference ladders from the DAC deck at seed 1),
  `offset` (offsets after offcal's trim at four words a decision, twenty seeds), `clock`
  (ckamp, both delay lines held at each code, the even/odd skew with the duty-cycle loop
  settled and the monitor's divider while mdly steps, twenty seeds), `scan` (the scan's disturbance of the data path at seed 1),
  `model` (the model's block decks at the model's seed, then the logic trained on the model
  and PRBS-31 under live scanning: the `model.*` rows) and `lane` (what `model` does, then
  the transistor lane on the trained codes). None reads another's results.
  `python3 benches/bench.py ladder|offset|clock|scan|model|lane --corner ss_hot` runs one
  outside signoff, into build/run/<bench>/<corner>.
- `make lane`: the lane bench at tt (about 22 CPU minutes); prints its figures and draws
  its eye into build/plots/eye_tt.png.
- `make doc-plots RUN=DIR`: redraws the README's four plots in doc/ from one sign-off run's
  lane and model folders at tt (DIR is that run's build/signoff/erdwin/spec); each plot's
  title names the run's command and commit.
- `make logic-bench`: the logic's bench closed around the model (28 cases) and the Icarus
  reset test. `make deep-scan` (outside CI, about an hour of one core): the whole
  65,535-word scan in training and live, into doc/deep_scan.md. `make model`, `make model-test`, `make rtl-lint`, `make regs` (regenerates
  model/erdwin_regs.h and doc/registers.md from rtl/erdwin.rdl with the pinned PeakRDL).
- `make channel`, `make margins`, `make cells`: the channel decks, the R4 margin decks at
  ff_cold and ss_hot, and every cell's own deck at tt. `make model-corners` remakes the
  logic bench's corner tables (tests/cases/model_corners/) from the block decks of the
  committed circuits and writes that commit into each table.
- `make flow` (outside CI for now, about 75 CPU minutes on two threads): the logic through the
  kit's stock OpenROAD flow (flow/flow.sh, flow/config.mk, flow/erdwin_logic.sdc: LVT cells,
  synthesis at the slow corner, repair at slow and fast, 5 % derate, the 2 GHz ports' delays
  from the ser4 and demux4 benches), then each Liberty corner timed alone on the extracted
  parasitics; prints the `flow` figures. The flow's `make lvs` fails as installed and is not
  called. Not a CI bench yet (signoff/pending, flow rows).
- `make crossed` (outside CI, about 3 CPU hours): every block's own deck at the crossed
  corners (benches/crossed_corners.sh; results in doc/crossed_corners.md).
- `make blocks-seeds` (outside CI): the offset and clock benches over the twenty mismatch
  seeds (the seeds CI runs too) at each corner of BLOCK_CORNERS (default ss_hot ss_cold),
  into doc/blocks_seeds.md. `make blocks-table RUN=DIR`: the block rows per corner (worst, mean, sigma over the
  seeds) from one sign-off run's ladder, offset, clock and scan logs into doc/blocks_rows.md.
- `make model-seeds` (outside CI, about 80 CPU minutes): the model bench's decks and
  training at ss_hot for each of the twenty mismatch seeds, two seeds side by side
  (benches/model_seeds.py; results in doc/model_seeds.md); `--train-only` retrains the
  logic on the kept parameter folders. `benches/clock_halves.py SEED` reads the narrowest
  half periods of the kept clock decks, for comparison with the clock bench.
- `benches/lane.py --corner tt --ddly 20 --dref 28 ...` runs the transistor lane on codes
  given on the command line; `benches/run_deck.sh DECK CORNER OUTDIR` runs one deck.

The project needs `signoff`, the sign-off command installed on this kind of machine, with
ngspice 45 (with its d_cosim code model, which runs rtl/offcal.sv under Icarus in the
offset bench), the ASAP7 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog, Yosys, g++ and
Python 3.11 (the Makefile installs matplotlib, numpy and PeakRDL, pinned in
tools/requirements.txt, into build/venv). Only a sign-off whose last line is `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that every item that failed is listed, with its
reason, in signoff/pending, and the project is not signed off.

`bash .ci/run` on a clean clone of commit a4a25dc, with an empty HOME and a read-only copy
of shared/ beside it, took 76.9 minutes of wall time and 484.6 CPU minutes on eight cores
(.ci/run's ci_wall_min and ci_cpu_min; signoff's spec stage 68.6 minutes, planted faults
7.2) and ended SIGNOFF OPEN with every failing item on signoff/pending; all three planted
faults were caught. A run of the flow script (`make flow`'s, two threads) shared the machine
for the middle 34 minutes. CPU minutes as the benches printed them: lanes 143.3 (25.1 to
33.9 each), clock 197.2 (34.3 to 43.4 a corner at twenty seeds), offset 48.2, model bench
30.6 at the five corners, scan 6.9, ladder 1.0, logic 4.8. That is within the plan's 80
minutes and 560 CPU minutes, but over the 60 minutes on eight cores and the 240 CPU
minutes that two cores give in 120 (signoff/pending, ci_time; attempts in
doc/notes/ci-time.md).

## What is where

`cells/` the fifteen leaf cells, one hand-written subcircuit a file · `levels/` tx, rx
and lane · `channel/` the interposer lines and bumps (bench side) · `rtl/` the logic and
its register description · `model/` the link model · `benches/` decks, the bench script
(benches/bench.py), the block decks for the model, the mismatch tool, the transistor lane
· `tools/` C++ measurement (eye, PRBS comparison, pulse against FFT, model parameters) and
plot scripts · `signoff/` configuration, locked limits, pending list · `tests/` the
measurement programs' and the model's own cases, the logic bench, the reset test, the
planted faults · `doc/` datasheet, interfaces, registers, the review table, margins, plots
and design notes (doc/notes/).

Documents: doc/datasheet.md (blocks, logic, model and their figures), doc/interfaces.md
(ports, the timing contract, the logic's ports and registers, the model's parameters),
doc/registers.md (generated from rtl/erdwin.rdl), doc/design_review.rst (the one review
table: the plan's findings R1 to R15, the second review's cases, the first lane's review,
the review of the delay line's redesign and the duty-cycle loop, the reviews of the block
benches and of the RX clock path's rebuild, and what guards each),
doc/channel.md, doc/margins_tx.md and doc/margins_rx.md (R4), doc/crossed_corners.md (each
block's own deck at the crossed corners), doc/notes/ (each design failure, its cause and
fix).

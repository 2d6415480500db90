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

## How it is trained

The logic (rtl/, SystemVerilog, top `erdwin_logic`) brings the lane up in a fixed order:
offset calibration of the three slicers (the monitor in four reference bands), placement of
the data slicer (data reference at mid-swing, delay code in four-code strides until the
even-bit PRBS checker reads clean twice), monitor alignment, the eye scan, centring, word
alignment on a 32-bit training word, then scanning under live traffic with track mode on,
so the data delay code follows the mapped centre as the clock path drifts. The C++ link
model (model/) runs that logic, Verilated, bit by bit around the lane: pulse responses at
the RX pad by superposition with the neighbours' crosstalk and bounce, the pad clock and
the rx clock path per code, the three slicers with their trim curves, offsets and aperture,
the dividers and demultiplexers, a stated noise of 1 mV and random jitter of 0.5 ps. Every
parameter comes from block decks run in the same bench run at that corner and mismatch seed
(benches/model_decks.py). The transistor lane then runs on the codes the logic found.

RESULTS

## Commands

- `make lane`: trains the logic on the model at tt (block decks, seed 1) and runs the
  transistor lane on the codes it found; prints the figures and draws doc/eye_tt.png
  (about 45 CPU minutes).
- `make check`: builds the C++ tools, the Verilated model and the pinned Python packages,
  runs the project's own tests (`make tests`: measurement programs, model, register
  generation, RTL lint) and then the project's sign-off, `signoff run signoff/erdwin.toml`
  (this is what CI runs, through .ci/run).
- `make logic-bench`: the logic's bench closed around the model (18 cases) and the Icarus
  reset test. `make model`, `make model-test`, `make rtl-lint`, `make regs` (regenerates
  model/erdwin_regs.h and doc/registers.md from rtl/erdwin.rdl with the pinned PeakRDL).
- `make channel`, `make margins`, `make cells`: the channel decks, the R4 margin decks at
  ff_cold and ss_hot, and every cell's own deck at tt. `make model-corners` regenerates the
  logic bench's corner tables (tests/cases/model_corners/) from the block decks.
- By hand: `python3 benches/bench.py blocks|lane --corner ss_hot` runs one bench at one
  corner; `benches/lane.py --corner tt --ddly 20 --dref 28 ...` runs the transistor lane on
  codes given by hand; `benches/run_deck.sh DECK CORNER OUTDIR` runs one deck.

The project needs `signoff`, the sign-off command installed on this kind of machine, with
ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog, Yosys, g++ and
Python 3.11 (the Makefile installs matplotlib and PeakRDL, pinned in
tools/requirements.txt, into build/venv). Only a sign-off whose last line is `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that every item that failed is listed, with its
reason, in signoff/pending, and the project is not signed off.

CITIME

## What is where

`cells/` the fourteen leaf cells, one hand-written subcircuit a file · `levels/` tx, rx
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
table: the plan's findings R1 to R15, the second review's cases, the first lane's review
and what guards each), doc/channel.md, doc/margins_tx.md and doc/margins_rx.md (R4),
doc/notes/ (each design failure, its cause and fix).

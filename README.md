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

Every figure below comes from a transistor run of the schematic (ASAP7 BSIM-CMG models in
ngspice 45, estimated wire loads, no mismatch), named by its bench, corner and bit count.
Nothing here comes from the link model, which is not built yet.

RESULTS_TABLE

The lane compares the 8-bit words out of the demultiplexers with the words sent, at a
fixed latency per corner (benches/lane.py), after 3 ns of settling; a short run proves no
low error rate, and ngspice's devices are silent in transient (no noise). The codes of the
lane (data delay code, data reference, trims) and its latency are set by hand per corner:
they do not yet come from the logic trained on the model (see signoff/pending).

## Commands

- `make lane`: the transistor lane at tt. Prints its figures and draws doc/eye_tt.png.
- `make check`: builds the C++ tools and runs the project's sign-off, `signoff run
  signoff/erdwin.toml` (this is what CI runs, through .ci/run).
- `make channel`, `make margins`, `make cells`: the channel decks, the R4 margin decks at
  ff_cold and ss_hot, and every cell's own deck at tt.
- By hand: `benches/run_deck.sh DECK CORNER OUTDIR` runs one deck at one corner with the
  corner's header; `python3 benches/lane.py --corner ss_hot` runs the lane at any corner.

The project needs `signoff`, the sign-off command installed on this kind of machine, with
ngspice 45, the ASAP7 kit under `$PDK_ROOT`, g++ and Python 3.11. Only a sign-off whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every item that failed is
listed, with its reason, in signoff/pending, and the project is not signed off.

MAKE_CHECK_TIME

## What is where

`cells/` the fourteen leaf cells, one hand-written subcircuit a file · `levels/` tx, rx
and lane · `channel/` the interposer lines and bumps (bench side) · `benches/` decks, the
lane bench and the deck runner · `tools/` C++ measurement (eye, PRBS comparison, pulse
against FFT) and plot scripts · `signoff/` configuration, locked limits, pending list ·
`tests/` the eye tool's self-made cases · `doc/` datasheet, interfaces, review tables,
margins, plots and design notes (doc/notes/).

Documents: doc/datasheet.md (blocks and their figures), doc/interfaces.md (ports and the
timing contract), doc/review.md (the plan's review findings R1 to R15 and what guards
each), doc/design_review.rst (the second review's cases), doc/channel.md,
doc/margins_tx.md and doc/margins_rx.md (R4), doc/notes/ (each design failure, its cause
and fix).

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

Lane (benches/lane.py through `signoff run`, schematic, no mismatch; 629 bits simulated a
corner, of which the bits compared; neighbours switching in phase; monitor 16 delay codes
and 12 reference codes off the data codes):

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | row |
|---|---|---|---|---|---|---|
| PRBS-7 errors / bits compared | 0 / 568 | 0 / 568 | 0 / 560 | 0 / 568 | 0 / 568 | 0 errors, ≥ 508 bits |
| eye height at the RX pad, mV | 157.8 | 130.4 | 135.9 | 168.5 | 172.9 | ≥ 90 at ss |
| eye width at the RX pad against the received clock, UI | 0.928 | 0.872 | 0.904 | 0.928 | 0.928 | ≥ 0.55 at ss |
| energy, pJ/bit (lane's own rails) | 0.179 | 0.147 | 0.144 | 0.231 | 0.222 | ≤ 0.9 at tt |
| of it: TX core / lane VDDQ branch / RX, fJ/bit | 17 / 97 / 65 | 15 / 75 / 57 | 14 / 75 / 54 | 22 / 124 / 86 | 21 / 125 / 75 | (R11) |
| even slicer's clock against the pad clock's crossing, ps (eye centre) | 3.0 (0.4) | 2.7 (1.9) | 4.2 (1.4) | 2.2 (−0.1) | −0.9 (−0.4) | |
| data delay code ddly, latency in bits | 20, 19 | 33, 11 | 20, 14 | 38, 19 | 13, 18 | set by hand |
| CPU seconds a simulated bit | 2.86 | 2.59 | 2.75 | 3.03 | 3.27 | (R14) |

Data reference code 28 (100 mV), trims 30 (zero offset with no mismatch), at every corner.
The eye at tt (same run):

![eye at tt](doc/eye_tt.png)

Rows not met or not built yet are listed in signoff/pending: the model's agreement rows
(no model yet), the sso, blocks, logic and flow benches, the logic and the model, and the
four faults. Block figures (cells at their own decks) are in doc/datasheet.md.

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

`bash .ci/run` on a clean clone of this tree, with an empty HOME and a read-only copy of
shared/ beside it, took 34.5 minutes of wall time (152 CPU minutes; the five lane corners
run in parallel on eight cores) and ended `SIGNOFF OPEN` with every failing item listed
in signoff/pending (R14). On a two-core machine expect about two and a half times as
long.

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

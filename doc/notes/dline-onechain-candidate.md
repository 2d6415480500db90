# Delay line: the one-chain candidate, built and characterised, not taken into the lane

**What was built.** The reviewed one-chain switched-capacitor line (design review D1 to
D13), sized to the review's fixes: a two-stage input buffer (4 + 4, then 12 + 12 slvt
fins), 14 loaded nodes driven by 24 + 24 fin slvt inverters, a last node free of units, a
splitter (transmission gate to y's side, inverter to yb's, a small cross-coupled pair,
12 + 12 fin lvt outputs) and 63 units of a 16-fin switch and a 72-fin gate capacitor,
178 devices against 222. Same name and ports, so levels/rx.sp is unchanged. The cell, its
bench (benches/tb_dline.sp reworked for one line in the rx level's loads) and six notes
with every run are on the branch `dline-onechain` (62a74c6); the product's line is
unchanged.

**Figures** (schematic, on that branch; both lines in the same decks):

| figure | candidate | present line |
|---|---|---|
| insertion at code 0, tt / ss_hot / ff_cold | 57.1 / 74.3 / 47.6 ps | 177.5 / 244.6 / 136.8 ps |
| span, tt / ss_hot / ff_cold | 122.1 / 150.6 / 109.7 ps | 109.4 / 119.5 / 107.6 ps |
| largest step, 64 codes, ss_hot wscale 1 / 2 | 3.39 / 3.54 ps, no reversal | 3.01 ps |
| line to line at ss_hot, code 63, twenty seeds, y / yb: sigma, worst | 1.13, 2.23 / 1.49, 3.10 ps | 4.35, 8.68 / 6.07, 16.86 ps |
| even/odd error inside a line, code 63, twenty seeds: sd, worst | 1.66, 4.45 ps | 5.60, 12.58 ps |
| drift 0 to 105 C at ss, code 0 / 63 | 0.067 / 0.261 ps/C | 0.200 / 0.274 ps/C |
| supply, tt, code 0 / 63 | 0.060 / 0.129 ps/mV | 0.220 / 0.267 ps/mV |
| energy of one line, tt, code 0 / 63 | 24.1 / 93.0 fJ/bit | 11.3 / 16.7 fJ/bit |

**What failed.** (1) D12: a unit switched while an edge passes loses edges at en62 at all
16 phases (ss_hot, wscale 2) once the unit's capacitor node starts discharged, because the
72-fin capacitor shares its charge with the node at once; a 500 kohm gate resistor still
lost one edge. (2) dline_match: yb reaches 3.10 ps at seed 15, code 63 (y 2.23 ps). (3) At
wscale 2 under mismatch (seeds 1 to 12 run) the monitor copy of seed 4 lost an edge at
code 63. (4) Two lines at code 63 take 186 fJ/bit at tt against the plan's 70.

**Why it is not in the lane.** Besides the failures, the link model reads the present
line's chain nodes (benches/lane.py rx_clock_vectors: n1..n22 of chains a and b;
tools/model_params.cpp traces dckb over chain b): a one-chain line needs 14 nodes a line,
dckb traced over the same nodes with each node's sense flipped, and the model's tests'
chain files rebuilt.

**Next.** The charge-sharing hazard of D12 (a unit whose capacitor is precharged to the
node's idle level, or a switch that connects slowly enough), fewer fins where energy buys
little match, then the model's reading of one chain.

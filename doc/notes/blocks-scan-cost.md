# Blocks: the scan and slip decks cost more than their budget

**What failed.** The two decks of benches/blocks_scan.py were to cost about 3 CPU minutes
a corner at ss_hot. They cost 3.9 (ss_hot) to 5.2 CPU minutes (ff_cold), without the
`--floor` deck, in `benches/blocks_scan.py --corner C --jobs 2` at d6ddb32, seed 1
(transistor decks, two processes on a machine shared with other work):

| corner | scan deck, CPU s | slip deck, CPU s | cpu_min_blocks_scan |
|---|---|---|---|
| ss_hot | 143.1 | 90.1 | 3.89 (6.04 with the floor deck, 129.2 s) |
| tt | 185.6 | 114.4 | 5.00 |
| ss_cold | 176.5 | 123.6 | 5.01 |
| ff_hot | 162.7 | 101.1 | 4.40 |
| ff_cold | 197.7 | 115.2 | 5.22 |

**Why.** Both decks step at the fixed 2 ps maximum nearly everywhere (1,458 points in the
2.87 ns scan deck), so the cost is devices times simulated time. The scan deck holds two
rx levels with their bumps and buffers, about 50 to 70 CPU s a simulated ns; 1.1 ns of its
2.87 ns is the clock path's start from `uic`, before the first update. The slip deck
holds the monitor's clock path (about 400 devices) for 11.5 ns at 7.9 to 10.8 CPU s a ns;
its 126 updates already come 0.618 clock periods apart, faster than the logic's.

**What would cut it (not done).** A start state for ckamp's inner nodes and the bias
mirror, so that the clock path runs from about 0.3 ns: about 0.8 ns less of the scan
deck, 40 to 55 CPU s. Fewer scan updates after the six-bit mref step, which gives the
largest figure at every corner (blocks-scan-ref-bounce.md). A 1 ps maximum step moved the
scan figures by 0.0003 ps and 0.016 mV at ss_hot, so 2 ps stays; a larger step was not
tried, since a 4 ps step aborts ASAP7 decks (blocks-decks.md, entry 3).

Since ebe3cbc the codes come from buffers on the RX rails. The scan deck alone now costs
1.27 to 1.50 CPU minutes a corner at e395d52 (cpu_min_scan,
doc/notes/scan-disturb-attempts.md), inside the plan's 5.

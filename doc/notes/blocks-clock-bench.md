# Clock bench: one-chain lines, the pad's duty error, the operating point

The `clock` bench (benches/bench.py clock) runs benches/blocks_dline.py (ckamp and both
delay lines held at each code) and blocks_scan.py's slips deck (mdly 0 → 63 → 0) side by
side over the clock seeds, one ngspice process each. This note keeps what failed while the
bench was reworked for the one-chain line and ckamp's four outputs, and what it costs.

**Pad duty error, both signs.** The CK pad carries the plan's budget of the TX clock lane's
duty error, 5 ps (serializer and mux DCD 3, driver rise/fall 2): high 67.5 ps on odd seeds,
57.5 ps on even seeds, in the line deck and in the slips deck alike. The sign is held for a
whole run, since ckamp's RC-mean reference (tau 10 ns) follows the pad's mean; the sign by
seed costs nothing, where both signs at every seed would double each deck.

**1. "source stepping failed" stopped the line deck at ss_cold, seed 37.** *Why:* the
module read source stepping's failure as the deck's, while ngspice goes on to its
transient operating point, and that one (10 us in 100 ns steps, ngspice's default) stops
on "timestep too small" at ibias, the node that the bench's 25 uA source feeds; 10 ps
steps stopped there too. *Fix:* the deck sets `optran 1 1 1 1p 2n 0` (gmin stepping,
source stepping, then a 2 ns transient in 1 ps steps), and the module reads the
transient's start and end in the log, not the stepping messages. *Runs:* an op-only copy
of the line deck on the cells of 7face13 at ss_cold, seed 37, solved by gmin stepping;
the new deck on stand-in cells of the one-chain line and four-output ckamp (written for
the bench's own test in build/, not committed) needed source stepping there, and with
`--op optran` (the transient alone) printed the same rows within 0.05 ps (insertion
within 0.3 ps). With optran at 10 ps steps the placement deck stopped as above.

**2. The enable schedule read the old line's delays.** *Why:* the ramps were placed from
tb_dline's delays of the two-chain line. *Fix:* one short placement run per duty sign, on
the first seed of that sign (code 0 for 12 pad periods, then every unit on at once, code
63 read 4 periods later): each node's crossing after the pad edge at codes 0 and 63, rise
and fall, shared over the codes in proportion to the units on the nodes before it. Each
ramp sits midway between the previous code's measured fall and the next rise at its node;
the run checks every ramp against every crossing at its node in both lines and fails below
4 ps. *Run:* stand-in cells at ss_hot, seeds 1 and 2: 21.6 ps of margin at least.

**3. An output that stops failed the slips deck.** *Why:* fewer pulses than expected on
mck or mckb raised an error, so a seed whose line stops gave no figure. *Fix:* the missing
pulses count as lost (mdly_slips_lost, which joins dline_lost_pulses). *Run:* a stand-in
ckamp that did not toggle at ss_hot, seed 2: 110 lost pulses counted, no crash.

**4. The placement run read code 0 from edges still in the line when the units switched.**
*Why:* with the line as built (23 nodes, 22 loaded) the pad-to-dckb time is 147 ps at code
0 and 361 ps at code 63 at ss_hot, so the fall edge read one period before the switch was
still crossing n13 .. n22 when every unit turned on, and "dckb's edge stopped at code 0".
*Fix:* code 0 is read 3.5 periods before the switch; nodes may also cross vdd/2 up to 15 ps
before the node that drives them (the drivers' 36 P over 22 N put their trip point off
vdd/2), so an edge is followed from 15 ps before the previous node's crossing.

**5. The slips deck counted ckamp's start from uic as a runt.** *Why:* with stage 2's
40 fF and 50 kohm, ckamp toggles from about 1.4 ns at ss_hot and its ckm high time falls
from 77 to 62.6 ps over the next nanosecond; the first mckb pulse, 42 ps, fell in the
count that began with the updates at 1.4 ns (mdly_slips = 1 at seeds 1 and 2). *Fix:* the
updates and the count start at 2.4 ns; then 0 slips, narrowest pulses 53.85 ps (mck) and
55.53 ps (mckb), the unit switched under the edge included.

**6. Twelve settling periods left ckamp's start in the first codes.** *Why:* the new
ckamp's duty settles over about 3 ns from its operating point (stage 2's 40 fF and 50 kohm),
so at ss_cold, seed 37, the worst even/odd skew came at code 1 and read 2.15 ps after an op
from stepping and 1.31 ps after an op from the transient alone. *Fix:* code 0 is held for 28
periods (3.5 ns, about a tenth more of the deck); the two op routes then read 1.21 and 1.17 ps
(code 59), span 197.34 and 197.26 ps, the same step (3.74 ps) and mismatch (1.27 ps).
*Runs:* `benches/blocks_dline.py --corner ss_cold --only 37`, with and without `--op optran`,
line of d51b911 and ckamp of 8427156 (schematic).

**Rows and cost** (schematic, ss_hot, seeds 1 and 2: `python3 benches/bench.py clock
--corner ss_hot --seeds 1,2` on this commit's benches with cells/dline.sp of the line's
d51b911 and cells/ckamp.sp and levels/rx.sp of the amplifier's 8427156; two processes on a
shared machine):

| figure | seed 1 (pad high 67.5 ps) | seed 2 (57.5 ps) | row |
|---|---|---|---|
| dline_span_ps | 211.95 | 213.61 | ≥ 75 |
| dline_step_max_ps | 3.88 | 3.88 | ≤ 4 |
| dline_reversals | 0 | 0 | 0 |
| dline_mismatch_ps | 2.67 | 0.56 | ≤ 3 |
| even_odd_skew_ps | 1.43 | 4.10 | ≤ 3 |
| even_odd_skew_vs_pad_ps (pad's high time taken out) | 6.44 | 2.13 | |
| ckamp_skew_ps (ckd's high time less the pad's) | −4.49 | 2.64 | |
| dline_half_min_ps | 59.05 | 59.08 | |
| dline_lost_pulses | 0 | 0 | 0 |
| mdly_slips | 0 | 0 | 0 |

cpu_min_clock = 3.05 for both seeds: line decks 2.05 (two placement runs, then about 0.9 a
seed), slips decks 0.99. Twenty seeds would cost about 30 CPU minutes at ss_hot; CI runs
ten (bench.py CLOCK_SEEDS).

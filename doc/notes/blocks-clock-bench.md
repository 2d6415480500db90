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

**Cost** (schematic; `python3 benches/bench.py clock --corner ss_hot --seeds 1,2` on a copy
of this tree with the four-output ckamp of 8427156 and the stand-in line of ten nodes,
nine loaded, 1 fF units; two processes on a shared machine): cpu_min_clock = 2.28, of
which the line decks 1.39 (two placement runs of 4.3 to 4.8 CPU s, 33 CPU s a seed for
18.05 ns) and the slips decks 0.88 (25 CPU s a seed). Ten seeds in CI leave room for the
line as built.

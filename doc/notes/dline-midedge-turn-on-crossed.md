# dline: a unit turned on under an edge moves it by up to 2.4 steps at the crossings

**What failed.** tb_dline at code 55 with unit 55 turned on at eight phases of one period,
its x started high (`benches/run_deck.sh benches/tb_dline.sp CORNER DIR OVERRIDES` with
`code=55 swk=55 tsw=1600p .. 1709p xpre=VDD`, against codes 55 and 56 unswitched; commit
c6d5037, schematic, wscale 1). Every run ended with its ten edges after 1.55 ns measured,
none lost or added, but the edge in flight moved by more than its own step at every crossing, as at the locked ss_hot on the same commit:

| crossing | largest move, ps | that edge's step, ps | largest ratio of move to step | edges outside old .. new, of 80 |
|---|---|---|---|---|
| ss_cold_vhigh | 6.38 | 2.70 | 2.36 | 9 |
| ff_hot_vlow | 1.89 | 1.48 | 1.28 | 3 |
| ss_hot_pfast | 4.69 | 2.44 | 1.92 | 8 |
| ss_cold_pfast | 3.83 | 2.20 | 1.74 | 5 |
| ff_hot_pslow | 2.97 | 1.85 | 1.61 | 4 |
| ff_cold_pslow | 3.57 | 1.65 | 2.16 | 4 |
| tt_vdd_high_vddq_low | 2.88 | 1.89 | 1.52 | 5 |
| tt_vdd_low_vddq_high | 4.56 | 2.09 | 2.18 | 5 |
| ss_hot (locked) | 6.85 | 3.26 | 2.10 | 10 |

**Why.** The cause of doc/notes/dline-onechain-midedge-turn-on.md: an off unit's x follows
its node through the capacitor, and turning the switch on while the node moves dumps that
charge into the edge. It is there at every corner run, crossings and locked alike.

**Fix.** The one proposed there, not yet built: change each enable only in its own node's
quiet low phase (one flop a unit clocked from its node, or the logic's retiming), so that a
unit never switches under an edge.

# dline: the eight-inverter trim added 86 ps to the clock path at ss_hot

**What failed.** The five-bit trim of commit 87d79d8, eight 6 + 6 inverters a side, added
86 ps at ss_hot (57.7 ps at tt) between the pad and dck, and about 5.9 ps to the hot-to-cold
drift of the clock path (`benches/run_deck.sh benches/tb_rxclk.sp CORNER` against commit
17dd076, schematic). The part wants
15 to 25 ps at ss_hot.

**Why.** A node's edge grows with the delay its switched load adds (about three times that
delay), so the trim was spread at a few units a node over eight small stages to keep its
nodes' swing at ss_hot, wscale 2 (doc/notes/dcc-trim-swing.md). Each stage costs its own
delay in both y and yb, whatever the code.

**Fix.** Two 16 + 16 stages a side and 31 units on each of their two nodes: the delay of
two inverters and the load of code 16. y's side carries the same stages with code 16's load as
one on switch (32 fins) and one off switch (30 fins) a node. Pad to dck now gains 16.0 ps at
ss_hot, 16.6 ps at ss_cold and 14.7 ps at tt over the line without a trim, and the hot-to-cold
drift moves by −0.6 ps (same command, commit a8e5029, schematic); at ss_hot, wscale 2, over all codes, dck and dckb still swing to within 10 mV of
both rails. Results in doc/notes/dcc-loop.md.

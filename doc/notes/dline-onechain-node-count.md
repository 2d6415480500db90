# dline: ten nodes cannot carry the one-chain line's span at ss_hot

**What failed.** The one-chain line as first proposed (input stage, nine loaded nodes and one
free, 24 P + 16 N slvt drivers, 63 units of an ideal capacitor over a 4-fin ground-side
switch, seven units a node). With C_u sized from simulation (4.0 fF for 78 ps of span at
ff_cold), each node took 28 ps from 10 to 90 % at ff_cold, code 63, and at ss_hot, code 63,
y stopped toggling. With 2.0 fF the line spanned 38 ps at ff_cold and 100 ps at ss_hot, a
ratio of 2.6, with 35 ps node transitions at ss_hot. Stretching the same drivers over 17 and
21 loaded nodes (4.2 and 4.6 fF units) still lost y at ss_hot, code 63: the even nodes'
peaks fell along the chain (0.66 V at n2, 0.14 V at n22). Scratch runs (schematic) of
exploration decks kept outside the repository, codes 0 and 63, ff_cold and ss_hot.

**Why.** The units are ideal capacitors, which scale with cscale (1.15 at ss, 0.85 at ff) on
top of the drivers' own 1.9, so the span at ss_hot is about 2.5 times the span at ff: 75 ps
at ff puts about 200 ps into ss_hot. A node's 10 to 90 % time grows with its share of that
span (about 8 ps plus 2.4 times the node's span), so 19 ps would need about 40 loaded nodes.
With 24 P over 16 N, the rising nodes were slower than the falling ones at ss_hot, and a
node that no longer reached the rail left the next one a shorter pulse, down the chain.

**Fix.** 22 loaded nodes and one free (n1 .. n23, unit k on n((k mod 22) + 1)), drivers of
18 P + 11 N fins, 2.8 fF units over a 12-fin switch (later doubled for the match,
dline-onechain-match.md). The 10 to 90 % time at ss_hot, code 63 was 29 ps, inside a 35 ps limit that fits the half period but not the plan's 19 ps; the
fixed insertion at ss_hot was 111 ps (101.8 ps once doubled) against the plan's 40 ps, so the drift budget built on
40 ps has to be re-derived from the simulated line. Figures: benches/tb_dline.sp, run with
`benches/run_deck.sh` over the 64 codes; the line's figures are in doc/rxclk.md.

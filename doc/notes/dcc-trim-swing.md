# dline: yb trim lost its swing at ss_hot, wscale 2

**What failed.** The first trim put the 31 units on the four nodes of a four-inverter
chain after the splitter (1 + 2 + 4, 8, 8 and 8 units of 0.83 fF). At ss_hot with wscale 2,
code 0 on the line and the trim at 31, the yb path's node before its output inverter
swung 0.04 to 0.46 V and dckb's low level stayed at 0.19 V (vdd 0.665 V); on the y side,
held at code 16, qt swung 0.11 to 0.60 V and dck reached 0.575 V. Run: `tb_dcc.sp` part 1
(`benches/dcc_runs.py trim ss_hot wscale=2`, schematic, four-node trim, not committed).
With 0.36 fF units the same chain swung, but gave 0.47 ps a code at ff_cold, half of what
the ±15 ps range needs there.

**Why.** A code's delay and its node's edge scale together (edge ≈ 3 × the delay the node's
capacitance adds). One ps a code at ff_cold is about 2.9 ps a code at ss_hot, so eight
units on one node add about 23 ps there and slow its edge past the 62.5 ps half period.

**Fix.** Eight inverters and at most four units a node: 1 + 2, 4, bit 3 on two nodes and
bit 4 on four. At ss_hot, wscale 2, every trim node now swings within 25 mV of both rails
at codes 0 and 31 and dck, dckb within 10 mV. The cost is six more inverters a side in the
clock path, common to dck, dckb and the monitor line.

**Six bits.** The six-bit trim keeps the rule with half the unit: 0.415 fF, weights 1 + 2 + 4
on the first node (2.9 fF), 8 on the second, bit 4 on two nodes and bit 5 on four (3.32 fF
each). At ss_hot, wscale 2, codes 0 and 63, dck and dckb swing −0.001 to 0.652 V (vdd
0.665 V); at ss_cold, wscale 2, −0.005 to 0.667 V (`benches/dcc_runs.py trim ss_hot
wscale=2`, commit 11041c7, schematic).

**Two stages.** The five-bit trim of two 16 + 16 stages carries about 16 ps of switched delay
a node at ss_hot (31 units of 0.36 fF on each of two nodes, 31.7 ps across both from code 0
to 31); the 16-fin stages keep the nodes' edges inside the half period. At ss_hot, wscale 2, over codes 0 to 31, dck and dckb swing from at most 4 mV to at
least 0.657 V (vdd 0.665 V; `benches/dcc_runs.py trim ss_hot wscale=2`, commit 3a33769,
schematic).

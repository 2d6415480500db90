# dline: the binary yb trim was far from linear

**What failed.** The five-bit trim of commit 87d79d8 (eight inverters, binary units switched
to vss: bits 0 and 1 on the first node, 2 on the second, 3 on two nodes, 4 on four) gave, at ss_hot and
line code 0, dckb-rise steps from 0.29 ps (19 to 20) to 4.85 ps (23 to 24), 4.16 ps at 15 to
16, an INL of −3.2 ps at code 20, and dckb's rise and fall 3.84 ps apart at code 28 (tb_dcc.sp part 1 at
every code, schematic; the sweep of five codes in `benches/dcc_runs.py trim` missed it).

**Why.** An off unit's capacitor runs from the node to a floating plate x. On the node's
falling edge the capacitor pulls x below vss, the NMOS switch from x to vss turns on with its
gate at 0, and the off unit still loads the node for part of the edge. How much it loads
depends on the edge, so on the node and its sense. The bits sat on nodes of unequal drive
and sense, so each bit had its own weight and moved dckb's two edges by different amounts.

**Fix.** The switch sits between the node and the capacitor, the capacitor's other plate on
vss: an off unit's plate is held by its own capacitor, and the node sees only the switch's
drain. 31 equal units a node, bit k switching 2^k of them, on both of the trim's two nodes
(t1 and the trim's output, of opposite sense), so every bit sees the same drive and both edge
polarities alike. The switch is a 2-fin slvt NMOS a unit: an NMOS passes a rising node only
to vdd − vt, so the unit loads a rising node less than a falling one; slvt keeps that short
(an lvt switch left dckb's rise and fall 1.7 ps apart at code 31 at ss_hot, slvt 0.9 ps; a
transmission gate 0.6 ps but 23.0 ps below code 16 against 17.5 above). Results in
doc/notes/dcc-loop.md.

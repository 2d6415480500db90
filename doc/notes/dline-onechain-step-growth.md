# dline: steps grew with the code and passed 4 ps at ss_hot

**What failed.** One chain of 21 loaded nodes, 18 P + 9 N slvt drivers, 2.8 fF units over a
4-fin nmos_slvt switch: over the 64 codes at ss_hot the step rose from 1.4 ps (code 0 to 1)
to 4.65 ps (code 61 to 62), alternating between about 3.3 and 4.5 ps at the top codes; the
span was 207 ps, monotonic. Scratch sweep (schematic), exploration deck outside the
repository.

**Why.** Two causes. The switch's on-resistance (about 2 kohm) and C_u make a 6 ps time
constant against an 8 ps node transition at low codes, so an early unit charges only in
part; at high codes the transitions are 37 ps long and every unit counts in full, so the
step grows with the code. And with 18 P over 9 N a unit on a falling node cost 1.4 times a
unit on a rising one.

**Fix.** A 12-fin switch (Cu charges well inside the edge) and 11 N fins: steps 3.0 to 3.8 ps
over the codes at ss_hot, with 2.8 fF for 83 ps of span at ff_cold (run with
`benches/run_deck.sh benches/tb_dline.sp ss_hot` over the 64 codes). The line was then
doubled for the match (dline-onechain-match.md): 24-fin switches, 5.4 fF.

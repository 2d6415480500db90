# dline: nodes 19 to 23 ps from 10 to 90 % at the ss crossings

**What failed.** tb_dline at code 63 (`DECKS="tb_dline" JOBS=2 benches/crossed_corners.sh`,
commit c6d5037, schematic, wscale 1): the slowest node takes 23.4 ps from 10 to 90 % at
ss_cold with vdd 0.735 V and vddq 0.42 V, 21.7 ps at ss_hot with R and C × 0.85 and
19.1 ps at ss_cold with R and C × 0.85, against the plan's 19 ps at ss_hot. The locked
ss_hot gives 27.9 ps and ss_cold 24.5 ps on the same commit; the ff and tt crossings give
15.4 to 18.8 ps. The narrowest half period at y or yb stays at 58.7 ps or more, and y and
yb swing rail to rail at every crossing.

**Why.** The cause of doc/notes/dline-onechain-node-count.md: a node's 10 to 90 % time grows
with its share of the span, and 22 loaded nodes carry 7 to 10 ps of span each at ss. The
crossings are faster than the locked ss_hot, so they fall between its 27.9 ps and the
plan's figure.

**Fix.** The one in that note: about 40 loaded nodes would hold 19 ps, or the target moves to
the half-period limit (35 ps), which every crossing meets. Nothing new at the crossings.

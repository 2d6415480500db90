# Blocks: the delay-line rows over twenty seeds cost about 15 times their budget

**What failed.** The blocks bench's delay-line and even/odd skew rows
(benches/blocks_dline.py) were to cost about 4 CPU minutes a corner for twenty seeds at
ss_hot. The cheapest deck that gives every row as its text defines it costs 60 CPU minutes
there: the module's run `benches/blocks_dline.py --corner ss_hot` over seeds 1 to 20 (run A
of doc/notes/blocks-dline-corners.md, 2 processes, a shared machine) printed
cpu_min_blocks_dline = 60.34 in 30.7 minutes of wall time.

**Measured** (schematic, one seed, ss_hot, `benches/blocks_dline.py --corner ss_hot --only
1` with --periods-per-code 1 and 2, and the first 3 ns decks, while the module was built).
One seed's deck is the CK pad, bias, ckamp and both lines with their gate loads: 469
BSIM-CMG devices in the DUT and 28 in the loads.

| deck | CPU s a simulated ns | per seed | twenty seeds |
|---|---|---|---|
| gear, 2 ps maximum step, code 0 for 3 ns (started from uic) | 7.6 | | |
| trap, 2 ps, from an operating point | 8.2 to 9.5 | | |
| 1 pad period a code, 64 codes, 1.5 ns settling (10.05 ns) | 9.5 | 96 s | 32 min |
| 2 pad periods a code (18.05 ns), the plan | 9.2 | 166 s | 55 min (60.3 measured) |

The step is the maximum step: 9,034 points in 18.05 ns. At 1 ps (gear) the delays read
1.5 ps shorter than at 2 ps (gear) and 0.1 ps shorter than trap at 2 ps; trap at 4 ps put
them 2 ps long and moved the line-to-line difference by 0.08 ps and the skew by 0.12 ps, so
trap at 2 ps stays. Since every run takes the maximum step nearly everywhere (some node of
the four chains is always switching), seeds side by side in one netlist would multiply the
work per step and not cut the steps; not run.

**Why it cannot be cheaper.** dline_step, dline_monotonic and dline_match need every code,
and even_odd_skew every data code, at every seed; only dline_span needs codes 0 and 63
alone. A code needs a dck edge and the dckb edge after it, each crossing every node after
that node's unit has settled, and the edge before each of them at the same code. One pad
period a code cannot give that: the edge before a measured dck edge is the previous code's
measured dckb edge's twin at every node. That matters at ss_hot: against two periods a code,
one period moved dck's delay by up to 1.9 ps and mck's by 1.4 ps at codes 45 to 62 (seed 1)
and their steps by up to 2.3 ps, while dckb and mckb (whose edge before was already at the
new code) moved by 0.08 ps or less. So two periods a code, 8 ns of the 16 for the codes.
A code every 1.5 periods (measuring dckb before dck on every other code) would leave each
measured edge one edge of history and cost about 124 s a seed (41 minutes for twenty); not
built. The budget of 4 minutes is 12 CPU s a seed, 1.3 ns of this deck.

**At the five corners** (runs of doc/notes/blocks-dline-corners.md, 2 processes):

| corner | seeds | cpu_min_blocks_dline | per seed | twenty seeds, at that rate |
|---|---|---|---|---|
| ss_hot | 20 | 60.34 | 3.02 | 60 |
| ss_cold | 20 | 59.66 | 2.98 | 60 |
| tt | 4 | 12.89 | 3.22 | 64 |
| ff_hot | 4 | 11.71 | 2.93 | 59 |
| ff_cold | 5 | 17.54 | 3.51 | 70 |

**Where it stands.** The module runs the plan (2 periods a code, all 64 codes, all twenty
seeds) and prints its cost. The blocks bench's budget does not hold it: the rows need either
the budget raised to about 60 CPU minutes a corner, or fewer seeds for the line rows, which
the rows' text does not allow. The line's redesign (pending dline_match_redesign, 168
devices against 222) would cut it by about a fifth.
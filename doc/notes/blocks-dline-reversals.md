# Blocks: the delay lines' steps with each code held (seed 1's backward steps, ss_hot)

**The finding.** At the model's seed 1 the model bench's clock decks read backward steps in
the lines' insertion at the slow corners (pending dline_seed1_ss_hot_step: ss_hot -2.8 ps on
mckb from 61 to 62 and -1.2 ps on dck from 49 to 50; ss_cold -2.8 ps on dck from 53 to 54).
Those decks move the code while edges are in flight, one unit every 168 ps.

**Held codes, seed 1, ss_hot** (`benches/blocks_dline.py --corner ss_hot`, run A of
doc/notes/blocks-dline-corners.md, schematic; each code held two pad periods, every measured
edge and the edge before it crossing each node at that code): no reversal on any of the four
outputs. The smallest step is 0.09 ps (dck, 48 to 49), the largest 3.68 ps (dck, 45 to 46);
mckb from 61 to 62 steps +2.84 ps, dck from 49 to 50 +3.54 ps and from 53 to 54 +3.32 ps. So
at ss_hot the clock decks' two backward steps at seed 1 do not come from the line held at
its codes.

**What moves the steps.** The same seed with one pad period a code (the edge before each
measured dck and mck edge crossed the newly switched node at the old code) moved dck's
delay by up to 1.9 ps and its steps by up to 2.3 ps at codes 45 to 62, while dckb and mckb
moved by 0.08 ps or less: at ss_hot a node's state before an edge depends on the edge
before it. The clock decks' moving codes have the same exposure.

**Over twenty seeds the lines do reverse.** dline_reversals = 66 at ss_hot over the twenty
seeds (per seed 0 to 16; 10 seeds have none); the largest backward steps are -19.90 ps (seed
14, dck, where pulses are lost) and -12.79 ps (seed 8, mckb, 62 to 63); apart from those two
seeds the worst is -0.70 ps (seed 2, dckb, 50 to 51). They sit on every other code from
about 44 on, on the output whose half period is the short one: the same settling as in the
even/odd skew (doc/notes/blocks-dline-even-odd-skew.md), where a unit added to a node of the
other sense makes the next edge start closer to mid-swing.

**ss_cold** (run C of doc/notes/blocks-dline-corners.md, twenty seeds): no reversal at any
seed; seed 1's smallest step is 0.73 ps (dck, 50 to 51) and dck from 53 to 54 steps +2.79
ps, against the clock decks' -2.8 ps there. The smallest step over the twenty seeds is 0.54
ps.

**Fix.** None in the bench. The line's redesign (pending dline_match_redesign) and ckamp's
duty-cycle correction (pending ckamp_dcc) are the design's; dline_seed1_ss_hot_step can be
closed: at seed 1 the line held at its codes steps forward at both slow corners.

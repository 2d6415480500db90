# tb_dline: mid-edge reference one period off at ss_cold, vdd 0.735 V

**What failed.** tb_dline at ss_cold with vdd = 0.735 V, vddq = 0.42 V printed
`midedge_step_ps = 122.5` (2.6 ps elsewhere). The sweep's own figures (span 108.4 ps,
largest step 2.68 ps, no reversal) are sound.

**Why.** The mid-edge part counts y's rises from `td=0.9n`. At this corner, y's rise at code
31 (delay 255.1 ps) lands just before 0.9 ns and the code-32 rise, 2.5 ps later, just
after it, so the two reference runs number their edges one period apart: 125 - 2.5 =
122.5 ps, the figure printed. `midedge_edge_errors` then counts only shifts above 2 x 122.5 + 5 ps and cannot
see a lost edge. `midedge_move_max_ps` (2.61 ps against a 2.68-ps step) compares each run
with its own code's reference and is right: no edge was added or lost.

**Fix (proposed, deck only).** Number y's rises from a fixed `a` rise (trig on a, targ on
y, as the code sweep does) or start the count half a period away from any y edge
(`td` = an a rise + the code's delay - 62.5 ps). The threshold of `midedge_edge_errors`
should not depend on a measured step.

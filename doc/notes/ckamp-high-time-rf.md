# ckamp: ckd's nominal high time 2.6 to 3.0 ps short at ss with Rf 50k

**What failed.** tb_ckamp (schematic, exact 50 % pad clock, no mismatch), run with
`benches/run_deck.sh benches/tb_ckamp.sp CORNER` on 9b116a4: ckd's high time minus 62.5 ps
is -1.42 (tt), -2.56 (ss_hot), -2.97 (ss_cold), -0.53 (ff_hot), -0.66 ps (ff_cold). With
the planned 12.5k it was -0.42, -1.02, -0.86, -0.55, -0.31 ps. The even/odd skew of the
two outputs (ckdb against ckd) stays within 0.37 ps: both sides are short alike.

**Why.** With 50k stage 2 has more gain and its output swings 448 mV p-p at ss_hot, into
the rails unevenly. Rf carries no DC current, so the input sits at the output's mean, and
the mean of a clipped, lopsided wave is not its middle crossing: at ss_cold ym is high
3.3 ps short of half a period at its own mean, while xm is within 0.1 ps.

**Fix.** None in the cell: it is the same on both lines and on both outputs, so the
duty-cycle loop on the data line (its ±15 ps range) takes it with the mismatch. A one-chain
line turns ckd's high time into the data slicers' even/odd spacing, so this figure and
its 3 sigma (3.2 ps over twenty seeds at ss_hot) are what that loop must hold.

# dcc: yb trim reaches 8.6 to 13.3 ps a side at the crossings

**What failed.** The duty-cycle trim at line code 0, codes 0, 16 and 31 (`benches/dcc_runs.py
trim CORNER ends OVERRIDES`, commit c6d5037, schematic): from code 16 it reaches 9.04 ps down
and 8.62 ps up at ff_cold with R and C × 1.15, 9.32 / 8.67 ps at ff_hot with vdd 0.665 V and
13.25 / 12.46 ps at ss_hot with R and C × 0.85, against the architecture's range of about
±15 ps. The locked corners already give 7.40 / 6.95 ps (ff_cold) to 16.39 / 15.32 ps
(ss_hot; doc/notes/dcc-loop.md).

**Why.** The units are fixed capacitors of 0.36 fF, so a code's delay follows the trim
stages' drive: 0.57 ps a code at ff_cold with slow passives against 0.83 ps at ss_hot with
fast ones. Larger units would raise the ff range but slow the trim nodes' edges at ss
(doc/notes/dcc-trim-swing.md).

**Fix.** None proposed in the cell. What the range must hold is the open-loop even/odd error
in the direction of a short ckd high time: 3.5 ps over twenty seeds at ff_cold
(doc/notes/dcc-loop.md) plus the 1.33 ps by which ckd's nominal high time is shorter at
ff_cold with slow passives (tb_ckamp, −1.99 against −0.66 ps), about 4.9 ps against 8.62 ps
available. The range target should be stated as that cover at each corner rather than
±15 ps; the cover at ff_cold_pslow is an estimate, not a seed run at the crossing.

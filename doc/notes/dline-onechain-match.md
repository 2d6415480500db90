# dline: 29-fin drivers missed the line-to-line match at code 63

**What failed.** The one-chain line with 18 P + 11 N slvt drivers, 2.8 fF units over 12-fin
switches and an 8 + 6 input stage: data line against monitor line at equal code, ss_hot,
seeds 1 to 20 (DELVTRAND on every device of both lines, 15 mV / sqrt(nfin), drawn per
device path as in benches/mismatch.py), schematic. At code 63 the root mean square of the
twenty differences was 1.72 ps and the worst 3.66 ps (seed 1; seed 7 3.08 ps), against the
3 ps row; at code 0 it was 0.45 ps. Exploration deck outside the repository (two flattened
lines in tb_dline's source and loads).

**Why.** As the review expected, the drivers' threshold offsets act on the switched delay,
which at ss_hot is 218 ps of span on top of 111 ps of insertion, and not on the insertion
alone; the difference grows with the code.

**Fix.** Every chain device doubled: 36 P + 22 N drivers, 5.4 fF units over 24-fin
switches, a 16 + 12 input stage. The cost is energy: the two lines take about twice as much
at code 63 (figures in doc/rxclk.md).

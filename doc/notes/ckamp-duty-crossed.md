# ckamp: duty error just over 1 ps at two crossings

**What failed.** tb_ckamp, ck's high-time error: 1.02 ps at ss_cold with vdd 0.735 V,
vddq 0.42 V, and 1.09 ps at ff_hot with R and C x 1.15, against the 1 ps target (nominal,
no mismatch). The locked corners give 0.21 to 1.11 ps (ss_hot; Receive clock path, ckamp
table); the other six crossings 0.05 to 0.78 ps. Even/odd skew stays at or under 0.70 ps everywhere.

**Why.** The same single-ended residue as at ss_hot (doc/notes/rxclk-ckamp-duty.md): the
first stage's tail follows the pad on one edge only, and what stage 1b leaves depends on
the pad's swing (vddq/2) and the load resistors (x rscale) against the tail current.

**Fix.** None in the cell: the duty-cycle correction loop of R5 (pending item ckamp_dcc),
which also has to take ~5 ps of mismatch at 3 sigma, covers it. These two crossings go
into its design cases.

# tb_ser4: latency and q timing counted the power-up crossing

**What failed.** tb_ser4 at ss_cold with vdd = 0.735 V, vddq = 0.42 V (and at ss_cold with
the fast passives) printed `ser4_latency_ps = -186` and `-183`, with `bit_errors = 0`. At
tt the deck prints 337 ps. `q_ifall_min_ps` is wrong at every corner, tt included.

**Why.** The deck starts from `uic`; q charges through vdd/2 in the first 60 ps while the
nodes power up. `tq1` (q's first rise after 50 ps) and `q1` (q's first crossing after 50 ps)
catch that power-up edge: at tt q only falls through vdd/2 at 56 ps, so `tq1` still finds the
word's first bit (565 ps), but `q1` = 56 ps sets `q_ifall_min_ps` (18.6 ps); at the two
crossings q rises at 53 ps and falls at 76 ps, and `tq1` takes that rise. The serializer
itself is right: all 20 bits match the words at every run.

**Fix (proposed, deck only).** Start the q measures after the first word is launched
(`td=300p`, after power-up and before word 1's first bit leaves q at about 565 ps) and
count `q1..q12` from there; the power-up edge is then never counted.

# tb_dcc: the sensor's pin edge read one period off

**What failed.** `benches/dcc_runs.py zero ss_cold vdd=0.735 vddq=0.42` and `zero tt
vdd=0.665 vddq=0.42` (tb_dcc.sp part 3 as at d0e46c1, schematic) printed a dck edge of
−112.74 and −114.34 ps at every code. dckb's edge and the spacings were sound.

**Why.** The 20 % and 80 % crossings are each the first after 19 ns. At these two crossings
a dck rise is between them at 19 ns, so the 80 % crossing is that edge's and the 20 % one
the next edge's: the edge less a period (12.26 − 125 ps at ss_cold_vhigh).

**Fix.** The deck reads both edges modulo a period, as it reads the spacings: 12.26 ps at
ss_cold_vhigh, dcc 17 (commit d4c6b35).

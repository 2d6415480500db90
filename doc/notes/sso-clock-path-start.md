# sso: the clock path did not start, and the insertion marker upset ckamp

**What failed.** The first sso deck measured the rx clock path's insertion whole, as
tb_rxclk does. It left one CK pad pulse out and looked for the dck rise that ends the
long low. With the gap at 1.13 ns, the runs at tt and ss_hot (2 ps step) found no such
rise and stopped. A waveform run of the quiet copy alone showed the cause: ckamp gave no
output before 1.34 ns at tt, 1.49 ns at ss_cold and 1.75 ns at ss_hot. An earlier run
at tt, with the gap at 1.63 ns, had found the marker, so the clock path was not broken.
Once ckamp ran, the left-out pulse at ss_hot also swallowed the next cka rise, and dck had
two long lows in a row: the AC-coupled stage needs about two clock periods to recover.

**Why.** The deck starts from `uic`. Node vdd starts at 0 V, and its source lifts it to
vdd on the first step. The bias cell's 50 fF from pbias to vdd keeps its start voltage
across that step, so pbias starts at vdd and ckamp's tail stays off. The 25 uA PMOS diode
then needs 1.3 to 1.8 ns to pull pbias down to its settled 0.19 to 0.25 V. The lane does
not see this, because it compares nothing before 4 ns.

**Fix.** `.ic v(X.pbias) = 0.22 V - vdd`, so pbias lands at 0.22 V after vdd's step,
with nbias and ibias at 0.45 V. KLU refuses an `.ic` on a source node, so vdd itself
cannot be started at its level. ckamp now switches from 0.47 ns at both slow corners. The
marker is gone. The insertion is measured hop by hop: CK pad rise, then cka, then line
nodes 6, 12 and 18, then dck. Each hop is shorter than a clock period (about 55 and 76 ps
at ss_hot), so the sum is the whole insertion and the clock is not disturbed. It reads
362 ps at ss_hot, 324 ps at ss_cold and 264 ps at tt. The measured window now starts at
1.6 ns instead of 2.6 ns.

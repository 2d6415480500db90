# Lane: the dividers' start at ff_cold missed by the model

**What failed.** In the CI run of this issue the transistor lane at ff_cold (seed 1, trained
codes ddly 47, dref 24, mdly 63) compared its demultiplexed words at the model's latency of
19 bits and found 284 errors in 560 bits. The eye at the pad was open (173.0 mV, 0.912 UI)
and the model's eye and sampling phase agreed (0.4 %, 1.3 %, 0.58 ps). Run by hand on the
same waveform for diagnosis, prbs_check found no error at 21 bits and about half the bits
wrong at every other latency from 15 to 23: the words were one clock period (two bits) off.
The other four corners compared without error at the model's latency.
**Why.** The receive dividers start from the lane's `.ic` state and from `uic`, and toggle
on stray start-up edges of ckamp and the delay line before the pad clock arrives. The
model takes the dividers' phase from a start deck at the trained codes (the rx level from
the lane's `.ic`, its ck pad replaying the pulse deck's pad clock). At ff_cold that deck's
first real ck2g_rx rise came at 1.044 ns, the lane's at 0.920 ns, one dckb edge earlier:
the lane's own start had one stray dckb edge more than the start deck's. The stray edges
depend on small differences (the ladders, the dq pattern, the supply bumps' load) between
the start deck and the lane.
**Fix (not made yet).** Either a start that has no stray edges (every node of the rx clock
path started at the state its input implies, so the dividers count only pad-clock edges),
or the start state read from the lane's own deck run for its first nanoseconds. Until
then prbs7_corners stays on signoff/pending.

# Lane: the start window ended before the monitor divider's second traced rise (ss_hot)

**What failed.** In `bash .ci/run` on a clean clone of 7c53fb0 the lane bench at ss_hot
stopped in `model_params start`: "too few traced ck2g_mon rises". Its start window
(lane/start/clock.dat) ended at 2.73 ns and held one traced ck2g_mon rise, at 2.307 ns;
the other corners passed.

**Why.** The resized ckamp AC-couples stage 1b into stage 2 through 40 fF onto a 50 kohm
self-biased inverter, and from the lane's uic start its outputs begin to toggle only at
1.60 ns at ss_hot, 1.2 ns after the pad clock arrives at 0.44 ns (the old ckamp, 10 fF,
toggled within a few pad edges). The window, START_EDGES = 14 pad edges past the arrival
plus the path's insertion, was sized for the old start.

**Fix.** START_EDGES = 24 in benches/model_decks.py: ten more pad edges (1.25 ns) leave the
monitor divider three or more traced rises at ss_hot; the window only chooses which of the
lane's own waveform is read, so the lane's run is unchanged.

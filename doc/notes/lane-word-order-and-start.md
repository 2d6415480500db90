# Lane: word order, start state and compared latency

**What failed (1).** The first transistor lane run at tt compared 568 bits with 290 errors
at every latency tried: levels/rx.sp had wired rxd = {even q0, odd q0, even q1, ...}.
Taken alone, the even and the odd demux streams each matched the bits sent without error.
**Why.** The odd demux's input latch (transparent while dck is high, second review case 5)
holds the odd decision until the first-stage edge that also takes the even decision made
half a clock period later, so within a word each odd bit comes before its even partner.
**Fix.** rxd is wired in time order, {odd q0, even q0, odd q1, even q1, ...} (levels/rx.sp,
doc/interfaces.md).

**What failed (2).** After the delay line was redesigned, the same latency gave about 50 %
errors at tt, and the five corners needed five different latencies; at ss_cold one bit
just after the 3 ns settling point was wrong even at the right latency.
**Why.** The receive dividers started from whatever state `uic` gave them, and the first
divided edges (one a glitch 15 ps after start) depended on the corner and on the cells'
delays, so the word boundary moved. ckamp's RC-mean reference was started at vddq/4,
14 mV above the pad clock's real mean (the line's 16.4 ohm of DC resistance lowers the
swing), so the clock's duty cycle was still settling with its 10 ns time constant.
**Fix.** Both receive dividers start in the state cells/rxclkdiv.sp names, ckamp's
reference at half the high level of the SST driver into 50 ohm through the line's DC
resistance, and comparison starts at 4 ns. Each corner's delay code was then set so the
even slicer's clock falls within 3 ps of the eye centre, and each corner's latency read
once from its run and fixed in benches/lane.py (0 errors in 560 to 568 bits at every
corner in the CI run).

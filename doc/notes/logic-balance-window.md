# Logic: the counters' balance window, 256 bits read PRBS-31 as dead

**What failed.** The first build of the dead-lane count (a window whose ones fall outside a
quarter to three quarters of its bits adds all its bits as errors) used 16 words, 256 bits
of one slicer. In the logic bench insertion_step_ss (step 3) counted 1,536 even and 256 odd
errors, and ramp_ss 1,024 even, where the model's own comparison counted none.

**Cause.** The windows were PRBS-31 itself. The generator starts from all ones at reset,
and a trinomial m-sequence stays far from balance for a long stretch after its all-ones
state; the bench runs its PRBS-31 within that stretch. Over the sequence from the all-ones
state (every second bit, as one slicer sees it), a C count of windows outside 1/4..3/4
gave: 256-bit windows 12 in the first 1e8 bits (the last 1.7e7 bits in); 1,024-bit windows
one; 2,048- and 4,096-bit windows none over the whole period of 2^31 - 1 bits, at four
window offsets and both parities. A real link passes that stretch once a period (134 ms at
16 Gb/s), so 256 bits would have flagged a good lane every period.

**Fix.** BalanceWords = 256: windows of 4,096 bits a slicer (rtl/rx_path.sv). A dead slicer
still reads errors within 512 ns (logic bench dead_lane: dref 0 and 63, each slicer forced
to 0 and to 1), and no case counts a window on live PRBS-31.

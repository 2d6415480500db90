# ckamp: latch-up at ss_hot and single-ended duty error

**What failed (1).** The first cut had an lvt input pair and a weak cross-coupled inverter
pair on the self-biased (linear) stage. At ss_hot, ck was stuck with dcd_ps = 125: the
outputs no longer followed the pad. The stage-1 swing had dropped to ~75 mV a side
(tail ~130 uA, with only 0.23 V left across the tail device). The cross-coupled pair's
hysteresis then exceeded the signal at the self-biased inverters, and yp sat at a mean
of 0.2 V instead of its trip point.
**Fix.** slvt input pair (lower Vsg, more tail headroom) and the cross-coupled pair moved to the
restored stage-3 nodes, where it cannot latch against a small signal.

**What failed (2).** A feedback resistor of 10k or 20k (instead of 50k), tried for less gain
in the self-biased stage, cut its gain too far: no output at 10k, and 7 ps of duty error
at ss_hot at 20k.
**Fix.** Back to 50k.

**What failed (3).** Each output's own high time came out 1 to 1.6 ps off 62.5 ps at tt.
Waveforms showed stage 1 already off: op high 61.5 ps, om high 63.6 ps.
**Why.** The pad is single-ended, so the tail follows the pad only while the pad is below
vref. The tail's charging current then lands on one side, unequally on the two edges.
**Fix.** A second PMOS pair (stage 1b) driven by op/om only, and output inverters back to
4 + 4 fins (5 P fins had been tried). Nominal output high-time error is now 0.05 to 1.1 ps
and even/odd skew 0.17 to 0.55 ps over the five corners (doc/rxclk.md). Mismatch still
gives ~5 ps at 3 sigma: the R5 correction loop is needed (cell header).

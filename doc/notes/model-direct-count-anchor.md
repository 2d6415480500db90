# Model: direct count matched decisions to the wrong bit on an eye's wall

**What failed.** At tt seed 1 (build/params_tt_seed1) the logic left the data clock at
delay code 0, about 3 ps inside the eye's left wall; the model's own comparison read
493,795 errors in 1,000,088 bits while the logic's PRBS-31 checkers read 10,418.
**Why.** Each decision was matched to the bit whose even-pulse peak lay nearest its
instant. The tt pulse peaks well after its eye's centre (its slow tail), so a sampler near
the left wall was matched to the previous bit.
**Fix.** The match uses the eye centre, midway between the even pulse's half-peak
crossings. The same run then read 3,493 direct errors, about a third of the checkers'
10,418, as a self-synchronising PRBS-31 checker counts each isolated error three times
(the bit and its two taps).

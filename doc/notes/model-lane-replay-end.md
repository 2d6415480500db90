# Model: lane replay ran out of bits

**What failed.** The first `erdwin_model lane` runs stopped: "bit 640 is needed before it
is sent (640 sent)".
**Why.** The replay simulates pad edges and samples a little past the lane's stop time,
and the pulses there read bits after the 76 words sent.
**Fix.** Bits after the last word repeat the last word, as benches/lane.py's PWL sources
hold their last levels, until the last sample needs no more.

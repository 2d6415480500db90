# Model: PRBS-31 errors read 0 after a failed bring-up

**What failed.** With the planted ladder fault (tests/faults/refdac_bottom_resistor.patch)
the blocks bench at ss_hot, run with `benches/bench.py blocks --corner ss_hot`, printed model_train_ok = 0 and
model_prbs31_errors = 0, while the model's own comparison of the data decisions with the
bits sent counted 495,549 errors.
**Why.** After a fail bit the sequencer parks and the logic's checkers count nothing, so the
figure behind the model_errors row was the logic's idle counters.
**Fix.** `erdwin_model train` prints as model_prbs31_errors the worse of the logic's count
and the model's own comparison, and the logic's count beside it as
model_prbs31_errors_logic (model/train.cpp). In a trained run both are 0 (the CI run of
this change: the direct count was 0 at every corner).

# Lane: the dividers' start at ff_cold missed by the model

**What failed.** In the first CI run of the trained lane the transistor lane at ff_cold (seed 1, trained
codes ddly 47, dref 24, mdly 63) compared its demultiplexed words at the model's latency of
19 bits and found 284 errors in 560 bits. The eye at the pad was open (173.0 mV, 0.912 UI)
and the model's eye and sampling phase agreed (0.4 %, 1.3 %, 0.58 ps). Run with `benches/lane.py` on the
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
**Fix.** The start state now comes from the lane's own run. First form: `model_decks.py
--start` wrote the lane deck (benches/lane.py, same codes, sources, neighbours and `.ic`)
and stopped it a few divider rises after the pad clock's arrival; up to there it was the
lane's run, so its stray start-up edges were the lane's, and model_params read the first
edges from it (`start DIR`, then with a `lane` argument: no replay to check, the pad clock is the lane's own). By
hand at ff_cold, seed 1 (`benches/bench.py lane --corner ff_cold`, same trained codes):
the start run gave rx_first_edge -16 (the old start deck -15, clock_lo -15), the model's
latency became 21 bits, and the lane compared 560 bits at 21 with 0 errors, its ck2g_rx
rises equal to the start run's to 0.000 ps; eye 173.02 mV and 0.912 UI, model errors
0.38 % and 1.32 %, sampling phase 0.58 ps (schematic, seed 1, 629 bits simulated). That
start run cost 165 CPU s (2.61 ns of lane) on CI's critical path, so in the form kept the
lane itself also writes its rx clock path, the bench cuts the first nanoseconds
(model_decks.start_end: START_EDGES pad edges past the arrival) and reads the first edges
from them, then runs the model and compares the lane's words at its latency. The bits
simulated are the same; the model still predicts the latency from the start alone.

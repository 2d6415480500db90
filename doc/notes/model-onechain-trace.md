# Model: reading the one-chain delay line

The model's clock decks now trace each dck, dckb, mck and mckb edge through the one chain of
its line (cells/dline.sp: n1 .. n23, unit k on n((k mod 22) + 1), n23 unit-free). dck and
mck come from the line input's rising edge, dckb and mckb from its falling edge through the
same nodes with each node's sense flipped; n1 and every odd node follow the input. The two
counts are `LINE_NODES` and `LOADED_NODES` in benches/lane.py and tools/model_params.cpp.
clock.dat holds ckd and ckm (each line's input from ckamp) where it held cka and ckab.

## Failures met

**1. A code read 3.7 ps short at ss_hot.** `benches/bench.py model --corner ss_hot` (model,
schematic cells: dline of 17dd076, ckamp of 9b116a4) gave ins_dck and ins_mck a step of
-0.31 ps into code 54 and 7.38 ps out of it. The one edge counted for code 54 passed n10
27.7 ps after unit 53's enable started to rise: past the 20 ps that model_params took as
"on", but it still saw the unit off (284.0 ps from ckd, code 53's 283.9). The switch is on
the ground side of the capacitor, so the unit loads its node only once the switch has
pulled x to vss, later than the old gate-capacitor units. **Fix.** RAMP_ON 40 ps, and the
clock decks step a unit every 190 ps instead of 168, so each output still gets an edge at
every code (the window is STEP - 45 ps - one stage). Rerun at ss_hot: steps 2.27 to 4.21 ps
on all four tables, decks 5.47 CPU minutes.

**2. The model bench stopped on chains.dat.** The first tt run with the 23-node cell
stopped with "chains.dat:1: expected 40 columns, got 92": build/bin/model_params was built
before the node counts changed, and the bench does not rebuild it. **Fix.** `make all`
before the bench.

**3. The first-edge fixture's monitor input.** After the rewrite, first_edge_lo_hi_differ
and _agree read mon_first_edge -8 for -7: the fixture's ckm was still the old ckab wave
(rising on the pad's fall), so mckb's trace took the input's fall a period early. **Fix.**
ckm equals ckd in the fixture.

## Runs (schematic cells, model; seed 1)

`benches/bench.py model --corner C` with cells/dline.sp of 17dd076, cells/ckamp.sp and
levels/rx.sp of 9b116a4 copied into the clone uncommitted, on this change.

| corner | model_train_ok | model_prbs31_errors | ins_dck code 0 / 63 (ps) | largest step (ps) | cpu_min_model |
|---|---|---|---|---|---|
| tt | 1 | 0 | 111.9 / 242.4 | 3.02 | 5.02 |
| ss_hot | 1 | 0 | 152.6 / 365.2 | 4.21 | 5.48 |

A stand-in dline (ten nodes, 2 fF units, 24 + 16 fin drivers) with the committed ckamp
trained at tt as well (model_train_ok 1, model_prbs31_errors 0).

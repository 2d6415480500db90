# Model decks: clock_lo stopped on "timestep too small" at ff_cold

**Failure.** The model bench at ff_cold gave no parameter folder: its clock_lo deck stopped
at 1.716 ns with "timestep too small" (trouble at ibias, singular matrix at the even
slicer's ob and at the monitor clock load's internal drain node), as the even slicer reset
while a data edge crossed its 1 kohm front. The model's stretch row margin_1e12 was not
measured there, spec:model_trained failed at ff_cold, and with it the planted fault
refdac_bottom_resistor could catch nothing (CI run of a838bbf).

**Runs** (the same deck, seed 1): 2 ps and 1 ps both stop at 1.716 ns; so do gmin 1e-11,
rshunt 1e12, maxord 2, reltol 5e-4 and abstol 1e-11 / vntol 1e-6 at 2 ps; trap stops at
4.22 ns; 1.5 ps runs to the end, as does 1 ps with a longer .save list (the solver's path,
not the circuit, decides it).

**Fix.** benches/model_decks.py runs a deck that stops on "timestep too small" again at
1.5 ps, then at 1 ps, as the offset bench does at 1 ps, and prints decks_rerun with the
decks it reran. `python3 benches/bench.py model --corner ff_cold` then trains with 0 errors
in 1,000,000 PRBS-31 bits of the model (noise 1 mV, jitter 0.5 ps), margin_1e12 0.549 UI,
decks_rerun 1 (clock_lo at 2 ps).

**The lane too.** The transistor lane at ff_cold stopped the same way at 1.671 ns (trouble
at ibias, singular matrix at an internal node of the monitor slicer's cross-coupled PMOS),
with the monitor's front resistors or without them (1 ohm). At 1.5 ps it ran past that
point, in 43.6 CPU s to 1.6 ns against 45.6 at 2 ps. benches/lane.py reruns the same way
and prints a lane_rerun line.

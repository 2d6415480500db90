# Model: the pad clock's one-period table did not meet itself where it wraps

**What failed.** In `make model-seeds` at 7025bd2 (ss_hot, seeds 1 to 20), training stopped
at two seeds although their decks had given a parameter folder:

    seed 9:  erdwin_model: lane: pad clock edge 302 has no rising crossing of ck_level within half a UI
    seed 12: erdwin_model: lane: pad clock edge -15 has no rising crossing of ck_level within half a UI

**Cause.** The model holds the quiet pad clock as one period from t_ck0 (ck_period.dat).
The table closed itself by setting its last point equal to its first, at the rising
crossing. The quiet clock repeats by the word, not by the period: one period on it is
−0.61 mV from its start at seed 9 and +0.58 mV at seed 12, against 0.18 mV at seed 1.
So the last segment before the wrap rose steeply at seed 9 and fell at seed 12. At seed
9, where bounce and crosstalk put edge 302's crossing in that segment, Newton's steps
passed over it and cycled between the two sides (−0.12 and +0.04 ps from the nominal
edge, −0.62 and +0.61 mV). At seed 12 a quiet edge's crossing fell exactly on the wrap,
where the slope read negative, and the search refused it.

**Fix.** The table takes the period-to-period difference out linearly along the period
(model/lane.cpp), so it meets itself at the wrap with the slope it has on either side.
The crossing at t_ck0 does not move. Retrained on the same parameter folders, seeds 9
and 12 train (0 errors), and seeds 1 and 3 keep their codes and margins. Known-answer
cases in tests/cases/model_units: clock_wrap_slope_above and clock_wrap_slope_below (a
quiet clock 1 mV above or 0.6 mV below its start one period on must have the same slope
on both sides of the wrap; the old table gave −0.47 and +7.5 V/ns against 4.5 V/ns), and
clock_wrap_edge_*.

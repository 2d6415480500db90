# Model: the clock decks read their first codes before the rx level had settled

**What failed.** In a CI run on a clean clone of c955804 (`bash .ci/run`), the project's row
model_sampling_phase failed at ss_hot: the model put the even slicer's clock 4.26 ps later
against the pad clock than the transistor lane did (model −12.07 ps, transistors
−16.33 ps; seed 1, trained ddly 33, 0 errors in 568 bits). The other corners read 0.80 to
1.25 ps. In the run of 5c1d851 ss_hot had trained at ddly 31 and read 1.86 ps.

**Cause.** The model's insertion per code comes from two clock decks: clock_lo steps the
lines from code 0, clock_hi from code 32, each after holding its first code to T_HOLD =
1.6 ns, and an edge counted from 1.1 ns on. Both start the rx level from the lane's .ic
with the pulse deck's pad clock replayed from t = 0, and the pad-to-dck delay settles
for about 2 ns: at ss_hot, code 0 in clock_lo read 307.5 ps at 1.0 ns and 301.2 ps at
1.75 ns; code 32 in clock_hi 369.6 ps at 1.07 ns and 362.9 ps at 1.81 ns; the lane itself
at code 33 read 370.9 ps at 1.07 ns, 360.0 ps at 2.43 ns and 359.4 ps at 2.68 ns. So each
deck's first codes read long: the step from code 31 (clock_lo, read near 7 ns) to code 32
(clock_hi, read near 1.7 ns) was 5.4 to 8.6 ps at the ss corners against a mean step of
1.7 ps (3.3 ps at tt, 2.3 to 2.8 ps at ff), and codes 32 to about 36 carried most of the
error. ss_hot's training now landed in that range.

**Fix.** The clock decks hold their first code to T_HOLD = 3.2 ns and count insertion
only from edges whose pad crossing comes after T_SETTLE = 2.6 ns (model_params build
--t-settle); decisions and the word mapping still start at 1.1 ns. Each clock deck is
1.6 ns longer (8.84 ns against 7.24 ns), about a fifth more of its CPU time.

# Lane: operating point and simulation speed

**What failed.** The first whole-lane deck (about 1,500 BSIM-CMG devices) did not find an
operating point: dynamic and true gmin stepping and source stepping all failed, with
singular-matrix warnings on TSPC storage nodes and on the delay lines' switched-load nodes
(an off switch and a capacitor: no DC path), and the transient then started from NaN.
With `uic` it ran, but with SPICE's default tolerances and trapezoidal integration it
needed about 9 Newton iterations a time point at 0.3 ps a point: 0.3 ns of lane took
228 s (13,427 iterations, 1,079 points, 205 s of it in device evaluation), which is about
50 CPU s a bit, and the 2-word trial had reached 0.97 ns after 9 minutes. The trapezoidal
rule also stopped with "timestep too small" on the bias node at start-up when reltol was
loosened.

**Why.** No consistent DC state exists for a circuit of dynamic (TSPC) stages and floating
switched loads, so the operating point has nothing to converge to. The slow transient came
from the absolute tolerances: abstol = 1 pA on branch currents and vntol = 1 uV on nodes,
in a circuit whose supplies carry milliamps, kept Newton iterating on leakage-level
residues at every point.

**Fix.** The lane starts from `uic` with the states that matter set by `.ic` (the supplies
behind their bumps, the reference ladders' outputs at their codes, ckamp's RC-mean
reference, txclkdiv's start state), and runs with Gear integration, abstol = 100 pA and
vntol = 10 uV (reltol stays at 1e-3). Trial runs of the first 0.5 ns on the same deck (tt):

| options | time | iterations | points |
|---|---|---|---|
| trapezoidal, defaults | 228 s for 0.3 ns | 13,427 | 1,079 |
| Gear | 207 s for 0.3 ns | 14,142 | 611 |
| Gear, reltol 3e-3 | 37 s for 0.3 ns | 2,203 | 249 |
| Gear, abstol 1e-10, vntol 1e-5 | 25 s for 0.5 ns | 1,636 | 439 |
| trapezoidal, reltol 3e-3, abstol 1e-10, vntol 1e-5 | stopped at 87 ps (timestep too small) | | |

A 16-ohm RC stand-in for the lines did not speed the run up, so the lines' ladders and
ideal T lines are not what limits the step. The whole lane's cpu_s_per_bit is printed by
every lane run (README).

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

**Later trials.** 24 words at tt on the codes CI found (ddly 18, dref 23, mdly 34, mref 35,
trims 36, 38, 32, latency 19), one option added at a time to the deck above. Every variant
delivered the same sampled words; the changes are against the deck as it is:

| option added | points | iterations | eye height | eye width | dck vs pad clock |
|---|---|---|---|---|---|
| none | 11,289 | 41,618 | 157.98 mV | 0.928 UI | -11.83 ps |
| .save of the bench's vectors | 11,289 | 41,618 | same | same | same |
| itl4 = 20 | 11,289 | 41,618 | same | same | same |
| trtol = 10 | 11,129 | 41,158 | -0.69 mV | 0 | -0.03 ps |
| trtol = 14 | 11,150 | 41,205 | -0.50 mV | -0.004 UI | -0.33 ps |
| chgtol = 1e-13 | 11,257 | 41,509 | -0.72 mV | -0.004 UI | +0.20 ps |
| reltol = 1.5e-3 | 11,145 | 40,705 | -0.72 mV | 0 | -0.17 ps |
| reltol = 2e-3 | 11,182 | 40,537 | -1.39 mV | -0.004 UI | -0.23 ps |
| trtol 10, chgtol 1e-13, reltol 1.5e-3 | 11,301 | 41,231 | -2.41 mV | -0.020 UI | +0.03 ps |
| reltol = 5e-4 | 12,898 | 47,340 | +0.22 mV | 0 | -0.10 ps |
| tmax = 4 ps | stopped at 2.69 ns, timestep too small at vddq_die | | | | |

Truncation error sets few of the steps: trtol = 10 removes 1.4 % of the points. Half the
simulated time is stepped at the 2 ps maximum (3,320 of 10,712 accepted points), which SPICE
takes from tstep when no tmax is given, and every source breakpoint (clock corners, PWL edges)
restarts the step at a tenth of its size; 15 % of the points are shorter than 0.3 ps. So the
looser tolerances save at most 2.6 % of the iterations but move the eye height by 0.7 to 2.4
mV, more than three times what reltol = 5e-4 moves it, and the deck keeps them. Device
evaluation is 87 % of ngspice's transient time (679 s of 783 s). Saving only the bench's
vectors leaves eye.dat and words.dat byte-identical and cuts ngspice's memory from 0.6 GB to
0.04 GB; run side by side, its CPU fell by 0.5 % in one pair and 4 % in another, within the
spread between runs on the shared machine.

Source breakpoints were tried next: the four clock sources (PULSE, eight corners a period
each) and then the data and neighbour PWL sources as B sources holding the same
piecewise-linear waveforms, which set no breakpoints (24 words at tt, the same codes, both
with `.save`). Points fell from 11,289 to 9,884 (clocks) and 9,323 (all sources) and
iterations by 8 and 11 %, but ngspice's load time rose (747 and 706 s against 627 s: each
B source searches its thousands of points at every load), so the CPU per bit rose by 18
and 11 %, and the eye moved 0.22 and 0.91 mV. The deck keeps its PULSE and PWL sources;
what it does keep is `.save`.


# tools/eye: eye height and width at the DQ pad

`tools/eye.cpp` reads ngspice `wrdata FILE v(dq) v(ck)` (time v(dq) time v(ck)) and prints
`eye_height_mv`, `eye_width_ui`, `eye_centre_ps`, `eye_uis`. The equations are in
`tools/eye.hpp` (plain functions, for the link model too); `tools/plot_eye.py` draws the
`--dump` output.

## How it reads the waveform

- Clock threshold: the time-weighted mean of v(ck) over the window [--from, --to]. Each
  crossing of it, rising or falling, is the middle of one bit (centre-aligned clock). This
  is the same reference that ckamp uses (the RC mean of its input).
- Folding: for each crossing c whose whole UI lies in the window, v(dq) is interpolated
  linearly between ngspice's time steps at c + phi, phi = -UI/2 + j * 0.25 ps. The grid
  is anchored at each crossing, so every trace has the same phases and nothing is
  interpolated twice. A sample nearer another crossing than c is left out (NaN), so each
  time belongs to its nearest crossing as the plan defines it; with a clock that has DCD
  this trims the short UIs' ends, where the eye is closed anyway.
- Labels: `--bits FILE` (one 0/1 a line, the first being the first UI folded; the dump's
  `first_crossing_ps` says which UI that is), else two passes: at phase 0 against the
  middle of the values there, then at the first pass's best phase against its threshold.
- Height = max over phase of (lowest 1 - highest 0). Width = the contiguous run of grid
  phases around the best one where the lowest 1 is above and the highest 0 below the
  threshold midway at the best phase, counted as (number of phases) x 0.25 ps, which is
  unbiased against the true opening to within one step. Centre = the middle of that run,
  positive when the eye's centre comes after the clock crossing.
- Exit 1: unreadable input (not four numeric columns, time columns that differ, time
  going backwards, a missing file), an empty window, clock crossings more than 25 % away
  from one UI apart (a wrong `--ui` or a glitch), a bits file shorter than the UIs folded,
  every UI carrying one bit. Exit 2: a closed eye, after `eye_height_mv = 0`,
  `eye_width_ui = 0` and `eye_uis`. A warning goes to stderr when the open range reaches
  the edge of the +-UI/2 window (the width is then cut by the window).

## Limitation: without --bits a closed eye can read open

Labelling each UI by its own value at the centre puts every 1 above every 0 at that phase,
so the eye cannot read closed there. On eye_gen's closed case (post-cursor 0.55 of the
cursor; with its bits the eye is closed, -0.30 mV at best) the two-pass labels read
18.00 mV and 0.800 UI. The lane bench should pass `--bits` with the bits sent (it knows
the PRBS and the latency); the two-pass labels serve an eye that is clearly open.

## Tests (tests/cases/eye_test.sh, generator tests/cases/eye_gen.cpp)

eye_gen writes a PRBS-7 NRZ waveform, linear edges of a given 0-100 % time, one
post-cursor of ISI (alpha), seeded uniform edge jitter, a clock with skew and duty-cycle
distortion, at irregular time steps (0.2 to 3 ps plus every vertex), and prints the eye
its construction implies (analytic crossing times of each edge). Tolerances: height
0.5 mV, width 0.01 UI, centre 0.5 ps, UIs exact. Window 1.01 to 18.51 ns (140 whole
clock periods, so the clock's mean is its mid-level when there is no DCD).

| case | construction | eye printed | expected |
|---|---|---|---|
| clean | alpha 0, 30 ps edges | 180.00 mV, 0.9960 UI, 0.00 ps, 279 | 180.00, 1.0000, 0.00, 279 |
| isi | alpha 0.2, 40 ps | 108.00, 0.9160, +2.50 | 108.00, 0.9200, +2.50 |
| jitter | alpha 0.15, 35 ps, 8 ps jitter, 3 ps skew | 126.00, 0.8240, -1.38 | 126.00, 0.8228, -1.46 |
| bits | the same, --bits | 126.00, 0.8240, -1.38 | the same |
| skewneg | alpha 0.1, 25 ps, 4 ps jitter, -6 ps skew | 144.00, 0.8520, +4.50 | 144.00, 0.8533, +4.59 |
| dcd | alpha 0.1, 30 ps, clock DCD 4 ps, 1 ps skew | 144.00, 0.9280, -0.13 | 144.00, 0.9298, -0.17 |
| slow | alpha 0.25, 55 ps, 2 ps jitter, 120 mV on 40 mV | 60.00, 0.8240, +4.62 | 60.00, 0.8224, +4.56 |

Refusals, each with its exit code: closed (2), wrong --ui, clock glitch, empty window,
short bits file, three columns, mismatched time columns, missing file (1). Last run:
`15 passed, 0 failed`.

The wrdata format was checked on real ngspice output: a PWL NRZ (15 ps edges, 0.19 V)
and a PULSE clock, each through 50 ohm into 120 fF and 50 ohm, `.tran 0.5p 20n`,
`wrdata` of both (43,572 rows): 95.00 mV (the 0.19 V source halved by the divider),
0.996 UI, 279 UIs. With the bits file one UI off, the eye reads closed, as it should.

## Failure met

- The `dcd` case first failed (0.928 UI printed, 0.909 expected). Cause: the generator
  expected the crossings of the clock's mid-level, but the tool takes the clock's mean,
  which a clock with DCD pulls off mid-level by ck_amp x DCD / (2 UI); with linear edges
  the DCD seen shrinks by (1 - t_edge / UI), here 4 ps to 2.72 ps. The tool follows the
  plan (and ckamp); the fix was in the generator, which now predicts the crossings of
  the mean.

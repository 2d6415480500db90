# Clock bench: even/odd skew with the duty-cycle loop settled

The clock bench (`benches/bench.py clock`) runs the data line's five-bit trim. The line
decks drive the pins dcc0 .. dcc4 on the data line's instance and tie the monitor line's at
16, as rx does; the slips deck ties them at 16 as well. The bench was first built on the
loop's first trim (six bits after eight inverters a side); its runs on that trim are kept
below as the record that led to the two-stage trim.

## Method

| step | deck or run | gives |
|---|---|---|
| first pass | blocks_dline.py, both lines, trim at 16, 64 codes | the rows; e(c), the spacing error at each data code c; even_odd_skew_open_ps |
| sensor | dcc_runs.sense_offset on each seed's own dccsense__xdcc | the seed's flip point o |
| trim | dcc_runs.trim_point at 13 trim codes (TRIM_POINTS) on MODEL_SEED's dline__xddly | the trim's shift t(d) from 16, interpolated between the points |
| settled code | bench.py | d(c) = the code rtl/dcc.sv's walk keeps: from 16 toward the sensor's crossing (up while e(c) + t(d) < o), the first code past it, since four decisions of a sensor far quieter than a step are unanimous; a walk past an end counts in dcc_range_ends and keeps 16, as the logic restores it |
| computed | bench.py | e(c) + t(d(c)) at every code |
| second pass | blocks_dline.py --line data, data line alone, codes 0, 9, 18, 27, 36, 45, 54, 63 at d(c), 3.5 periods a code | the skew measured at those codes |

even_odd_skew_ps is the worse of the computed (every code) and the measured (the eight) over
the seeds. Both passes print the narrowest half period at each output.

## Results at ss_hot, five-bit trim

`python3 benches/bench.py clock --corner ss_hot` at 3e339b8, schematic, the twenty seeds,
two ngspice processes beside the lane bench at tt and the crossed-corner runs.

| figure | value | limit |
|---|---|---|
| even_odd_skew_ps | 1.77 (measured; computed 1.65) | ≤ 3 |
| even_odd_skew_open_ps | 5.40 | |
| even_odd_skew_computed_vs_measured_ps | 0.81 | |
| dcc_settled_min / max, dcc_range_ends | 13 / 22, 0 | |
| dcc_sense_offset worst / mean / sigma, ps | −0.637 / −0.098 / 0.300 | |
| trim step below / above 16, 15 to 16, ps | 1.010 / 1.007, 1.019 | |
| dline_span_ps, dline_step_max_ps, dline_reversals | 212.04, 3.89, 0 | ≥ 75, ≤ 4, 0 |
| dline_mismatch_ps | 2.90 | ≤ 3 |
| dline_lost_pulses, mdly_slips | 0, 0 | 0, 0 |
| dline_half_min_ps, first / second pass | 56.79 / 56.51 ps | |
| clock_seeds | 20 | ≥ 20 |
| cpu_min_clock | **36.86** (slips 6.78, line 22.28, sensor and trim 3.92, second pass 3.85) | 20 |

The two-stage trim took back the line-to-line match (2.90 against 4.07 ps) and the monitor's
narrow pulses (no runt against four) that the eight-inverter trim had cost.

## The six-bit, eight-inverter trim (superseded)

### Results at ss_hot

`python3 benches/bench.py clock --corner ss_hot` at 69c65de (1624d0a changes only a
docstring), schematic, the twenty seeds, two ngspice processes, load average 3 to 6 on the
8 cores.

| figure | value | limit |
|---|---|---|
| even_odd_skew_ps | 2.13 (computed; measured 1.55) | ≤ 3 |
| even_odd_skew_open_ps | 5.59 | |
| even_odd_skew_computed_vs_measured_ps | 1.31 (seed 3, code 0) | |
| dcc_settled_min / max | 30 / 36 | |
| dcc_range_ends | 0 | |
| dcc_sense_offset worst / mean / sigma, ps | −0.637 / −0.098 / 0.300 | |
| trim step below / above 32, ps a code | 1.534 / 1.538 | |
| trim 31 to 32, ps | 3.02 | |
| dline_span_ps | 211.68 | ≥ 75 |
| dline_step_max_ps | 3.92 | ≤ 4 |
| dline_reversals | 0 | 0 |
| dline_mismatch_ps | **4.07** (seed 20, dckb at code 63) | ≤ 3 |
| dline_lost_pulses | 0 | 0 |
| dline_half_min_ps, first pass | 54.56 (dckb) | |
| dline_data_half_min_ps, second pass | 52.02 (dckb, seed 3) | |
| mdly_slips | **4** (runts: three on mck at seed 2, one on mckb at seed 14; narrowest 49.09 ps) | 0 |
| clock_seeds | 20 | ≥ 20 |
| cpu_min_clock | **40.10** | 20 |

The sensor offsets are those of doc/notes/dcc-sensor-offset.md to the last digit, so the
seeds' dccsense copies in the bench's netlists are the ones measured there.

### Results at ss_cold

`python3 benches/bench.py clock --corner ss_cold` at 1624d0a, schematic, the twenty seeds,
the same machine, run after ss_hot. ff_cold was started after it and stopped unfinished.

| figure | value | limit |
|---|---|---|
| even_odd_skew_ps | 2.48 (measured, seed 5, code 54; computed 1.92) | ≤ 3 |
| even_odd_skew_open_ps | 3.91 | |
| even_odd_skew_computed_vs_measured_ps | 1.33 | |
| dcc_settled_min / max, dcc_range_ends | 30 / 35, 0 | |
| dcc_sense_offset worst / mean / sigma, ps | −0.524 / −0.104 / 0.287 | |
| trim step below / above 32, 31 to 32, ps | 1.451 / 1.456, 2.86 | |
| dline_span_ps, dline_step_max_ps, dline_reversals | 196.22, 3.80, 0 | |
| dline_mismatch_ps | **3.44** (seed 20, dckb at code 63) | ≤ 3 |
| dline_lost_pulses, mdly_slips | 0, 0 (narrowest mck / mckb pulse 51.77 / 51.52 ps) | 0, 0 |
| dline_half_min_ps, first / second pass | 56.24 / 49.74 ps (dckb, seed 17) | |
| clock_seeds | 20 | ≥ 20 |
| cpu_min_clock | **45.30** (slips 7.06, line 25.66, sensor and trim 6.32, second pass 6.23) | 20 |

### Cost

| piece | CPU minutes |
|---|---|
| slips decks | 6.41 |
| line decks, first pass | 23.21 |
| sensor offsets (20 × 6 runs) and trim points (13 runs) | 5.36 |
| second pass, eight codes | 5.08 |
| total (cpu_min_clock) | 40.10 |

The first pass alone is over the plan's 20: at 58adbfc it cost 15.78, and each line now
carries its trim's two chains of eight inverters and the sensor's pins, and the placement
runs are two periods longer. The trim's curve is taken on one seed (13 runs, 1.4 minutes):
taken per seed it would add about 25 minutes. Seed 2's own curve (13 runs with the same
`dcc_runs.trim_point` on its netlist) reads 3.79 ps from 31 to 32 against seed 1's 3.02,
and within 0.1 ps of it at 33 and 34: the major carry moves by seed, which is most of the
1.31 ps between computed and measured.

## Failures

**1. The placement run lost dck's edge at code 0.** *Why:* the trim added 75 ps between n23
and the output (101 ps at ss_hot, seed 1), past the 90 ps that a hop may take, and code 63's
dckb edge now reaches the output 4.1 periods after its pad edge, past the placement run's end.
*Fix:* the last hop has its own limit (OUT_HOP_MAX, 160 ps: the next edge comes 125 ps later)
and the placement run goes on 6 periods after code 63's pad edge (CAL_TAIL).

**2. The second pass read the skew 2.6 ps off after a trim switch, and a dckb half of
47.27 ps (ss_hot, seed 1, code 54 after 31 to 32).** *Why:* the trim switched midway between
output edges, when the first measured edge was entering the trim's eight stages; from 31 to
32 every bit moves, bit 5's units on the last four stages and the lower bits' on the first
four. *Fix:* the trim switches 4 ps after the previous code's last measured edge leaves the
output, so only the code's history edges cross it while it moves (0.4 ps off, narrowest
half 59.05 ps), and a checked code is held 3.5 periods, not 1.5 (within 0.03 ps of 7.5).

**3. A trim step from 16 to 48 put the settled skew 1.2 ps off at code 45 (seed 1).** *Why:*
the major carry from 31 to 32 is 3.02 ps, not the mean 1.6; the bits weighed alone from
code 0 summed to 6.7 ps there, as the stages' delays do not add. *Fix:* the trim is read at
13 codes, dense near 32, and interpolated between them.

## Open

- On the six-bit trim, dline_mismatch_ps read 4.07 ps and mdly_slips 4 runts; on the
  two-stage five-bit trim they read 2.90 ps and 0 at ss_hot (above).
- A trim switch while an edge is in the trim shortens a dckb half (52.02 ps in the second
  pass on the six-bit trim). In the product the code changes only in the loop's walk, after
  centring and before word alignment, and then holds (rtl/dcc.sv), so no word is lost to it.
- cpu_min_clock is 36.86 at ss_hot against the plan's 20 (pending blocks_cost).

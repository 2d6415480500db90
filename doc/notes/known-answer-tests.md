# Known-answer tests: prbs_check, pulse_check, model_params build

Three scripts feed each program inputs whose answer follows from how they were built, and
print `ok NAME` or `FAIL NAME: why`, then `N passed, N failed`; any failure exits non-zero.
All three run from `make tests`.

| script | construction | cases |
|---|---|---|
| tests/cases/prbs_check_test.sh | 300 PRBS-7 bits, 40 words at latency 13, data changing between the rising and falling ck2g edges | 17 |
| tests/cases/pulse_check_test.sh | S21 = 0.8 e^(-j 2 pi f 200 ps), alone or behind a 10 GHz first-order low-pass; a raised-cosine source; the response in closed form | 15 |
| tests/cases/model_params_test.sh | the earlier 23 cases, `build` on a whole synthetic decks folder, twice, a `--t-settle` before the first compared word refused, the word fit, the clock decks' trims and the lines' pulses | 42 |

## What they check

- prbs_check: 0 errors and exactly 300 bits at the right latency; about half wrong at
  latency 12 and 14; five planted flips counted as 5; `--from` past word 9 gives 233 bits
  and the 3 flips after it; a 1 held at 0.45 V (within vdd/4 of mid-rail) is one unsettled
  bit and one error, a 0 at 0.17 V is neither; the data columns reversed or the clock
  inverted give about half wrong. Refusals: a non-number, a short line, missing files, a
  sent line that is not 0 or 1, no bit compared, no `--latency`.
- pulse_check: pulse_fft_diff_pct below 0.05 % (0.010 % for the delay, 0.006 % for the
  low-pass) and the FFT's peak within 0.1 mV of the closed form; above 10 % for the
  response doubled, S21 with its sign flipped or conjugated, the response 20 ps late or
  early. Refusals: missing files, a non-number, a short line, a gap in the time grid.
- model_params `build`: pulse peaks and files (120, 90 and 35 mV, peak time 2.9 ns),
  t_ck0, dq_base, the ladder, toggle and cal rows, the apertures, the four insertion
  tables at every code within 0.01 ps (dck 62 + 1.5 ps x code, dckb 124.5 + 1.5, mck
  64 + 1.25, mckb 126.5 + 1.25), the word offsets (a_even -6, a_odd -5, a_mon -7), t_c2,
  the first edges and phases (lo's kept), and replay_crossing_err_ps. The two runs swap
  the lo and hi decks' grid offsets (0.4 and 0.7 ps) and divider phases, so the worse
  replay error must read 0.700 in both orders. Refusals, each checked for its own message:
  code 63 never switched in, a garbled chains.dat.
- The synthetic clock decks hold each delay line as the cell has it: one chain n1 .. n_last
  (benches/lane.py's LINE_NODES, LOADED_NODES), even nodes inverted, each node passed by
  the line input's rise and, 62.5 ps later, by its fall; dck and mck come from the rise,
  dckb and mckb from the fall, and unit k switches between a fall pass of its node
  n((k mod LOADED_NODES) + 1) and the next rise pass.

## Slips planted in copies

Each slip was planted in a copy of the program under /tmp, and the copy's test script was
run against it. "Failed" counts the cases failing beyond those that fail on the clean
program (below). The seven build cases are build_pulse_known, build_dac_toggle_cal_known,
build_aperture_known, build_insertion_known_a and _b, build_words_edges_a and _b; the three
first-edge cases are first_edge_lo_hi_differ, first_edge_lo_hi_agree and start_known.

| program | slip | failed | cases |
|---|---|---|---|
| prbs_check | latency sign (`+ latency`) | 4 | latency_known, flips_counted, from_excludes, midrail_unsettled |
| prbs_check | latency off by one | 5 | the four above, latency_late |
| prbs_check | capture on the falling edge | 5 | the four above, clock_inverted |
| prbs_check | data columns reversed | 5 | the four above, columns_reversed |
| prbs_check | unsettled band vdd/8 | 1 | midrail_unsettled |
| pulse_check | incident wave not halved (factor 2) | 3 | delay_known, lowpass_known, response_doubled |
| pulse_check | S21 conjugated | 3 | delay_known, lowpass_known, s21_conjugated |
| model_params | every per-code delay doubled | 2 | build_insertion_known_a, _b |
| model_params | chain b traced through the pad's rise, not its fall | 7 | three first-edge cases, build_insertion_known_a, _b, build_words_edges_a, _b |
| model_params | ck2g captured on its falling edge | 10 | three first-edge cases, six build cases (not build_insertion_known_b), build_code_without_edge (refused for another cause) |
| model_params | node rise and fall swapped | 11 | three first-edge cases, the seven build cases, build_code_without_edge (another cause) |
| model_params | cal_shift sign | 1 | build_dac_toggle_cal_known |
| model_params | replay error from lo only | 1 | build_words_edges_a |
| model_params | even and odd demux columns swapped | 8 | the seven build cases, build_code_without_edge (another cause) |
| model_params | pulse response sign (quiet minus run) | 9 | the seven build cases, both build refusals (another cause) |
| model_params | aggressor peak without abs | 1 | build_pulse_known |
| model_params | w_aperture from the last slicer | 1 | aperture_known_cab |

Every planted slip was caught. The earlier 23 model_params cases, run on the same copies,
missed the doubled delay, the cal_shift sign, the lo-only replay error, the swapped demux
columns, the pulse sign and the aggressor abs (0 failed each).

## Failures found in the programs

On the programs as they then stood, refusal cases failed (prbs_check 15 passed, 2 failed;
pulse_check 10 passed, 5 failed); model_params passed all 32.

- prbs_check read with `is >> d`, which stops at the first bad character: `0.7q` in the
  last field read as 0.7 with the column count still right (garbled_last_field), and a line
  whose first field is not a number read as empty and was skipped (garbled_first_field).
  `--latency 13x` read as 13 and `--latency x` aborted uncaught.
- pulse_check's read_columns had the same reader and no column count per row: a garbled
  field truncated the row (a `0.1x` in rx2 read as 0.1 V gave 31 % instead of exiting), a
  first-field non-number skipped the line, and a short row was read past its end
  (`prows[i][3]`, `r[2]`; with `-D_GLIBCXX_ASSERTIONS` both abort).

**Fix.** Both now read every word with strtod and check its end (as model_params'
read_wrdata does); prbs_check parses its options the same way and bounds --cols;
pulse_check requires every row to be as long as the first. After the fix: prbs_check_test
17 passed, 0 failed; pulse_check_test 15 passed, 0 failed.

Run time: prbs_check_test 4 s, pulse_check_test 4 s, model_params_test 27 s (14 s before
the build cases; their decks take 81 MB under the work folder).

## Slips planted for the one-chain trace

The delay line became one chain (dckb from the line input's falling edge through the same
nodes, each node's sense flipped). Each slip below was planted as a patch on a copy of
tools/model_params.cpp, with the test script, under /tmp, and the script run on it; the
clean copy gives 42 passed, 0 failed. The ten build cases are the seven above,
build_code_without_edge (failing for another cause), build_fit_slip_before_settle and
build_pulse_min_known.

| slip | failed | cases |
|---|---|---|
| every per-code delay doubled | 2 | build_insertion_known_a, _b |
| dckb traced with each node's sense not flipped (a swapped edge) | 10 | the ten build cases |
| dck and dckb swapped in the trace | 14 | the ten build cases and four refusals failing for another cause |
| node rise and fall swapped | 10 | the ten build cases |
| unit k read on n((k mod LINE_NODES) + 1) | 10 | nine of the ten build cases (not build_code_without_edge), build_line_lost_pulse (another cause) |
| a lost pulse unseen (a gap of 2.5 periods, not 1.5) | 1 | build_line_lost_pulse |

The three first-edge cases no longer catch the swapped node sense: their chain spans
45 ps, so an edge traced through the wrong half-period still reaches the same pad edge.
The build cases catch it, since they read each node's passing time against the units.

# Logic bench: corner tables remade from the circuits of d33909f

**What changed.** tests/cases/model_corners/*.txt were made before refdac, dline and demux4
were rewritten as hierarchies (d33909f), and no table named the circuits it came from. They
were remade on 21 December 2026 by `make model-corners` at commit d33909f; cells/, levels/,
channel/ and benches/ were clean for the whole run and equal in 4b9c9ee, HEAD at its end.
Each table's second line is now `# circuits: commit d33909f (...)`. `make model-corners`
refuses to run while those folders have uncommitted changes, and writes no table if they
moved away from the recorded commit during the decks. The logic bench prints
`info: corner tables from circuits of commit d33909f` (one line a corner if they differ)
and exits 1 when a table lacks the line. Cost: 540 to 602 CPU s and 209 to 237 s of wall
time a corner, 3 ngspice processes, 18.9 minutes for the five.

**What moved.** Only the ladders (dref_v, mref_v) and the clock path (ins_dck, ins_dckb,
ins_mck, ins_mckb, t_c2_rx, t_c2_mon). Every other entry is equal to the digit: toggle
tables, cal shifts, apertures, dq_base, t_ck0, divider start and demux mapping. The three
rewritten cells are equal device for device, but benches/mismatch.py seeds each device's
offset by its instance path, so at the model's seed 1 their nested devices draw new
offsets (cells-as-netlists.md). The moves are one new mismatch draw, not a circuit change.

| corner | ins_dck code 0 (ps) | ins_dck code 63 (ps) | largest clock-path move (ps) | dref code 0 (mV) | dref step 31 → 32 (mV) | largest ladder move (mV, code 32) |
|---|---|---|---|---|---|---|
| tt | 210.5 → 209.3 | 318.3 → 316.8 | 2.18 (ins_mck, code 60) | 2.132 → 2.038 | 3.14 → 3.46 | 0.33 |
| ss_hot | 304.0 → 302.0 | 416.2 → 413.1 | 4.76 (ins_dck, code 54) | 2.990 → 2.253 | 0.68 → 2.90 | 2.32 |
| ss_cold | 271.1 → 269.5 | 378.9 → 376.9 | 2.16 (ins_mck, code 62) | 1.933 → 1.909 | 3.24 → 3.32 | 0.08 |
| ff_hot | 177.9 → 176.9 | 290.5 → 289.2 | 1.54 (ins_dck, code 42) | 3.829 → 2.679 | −0.73 → 2.92 | 3.82 |
| ff_cold | 160.0 → 159.2 | 266.6 → 265.5 | 1.28 (ins_dckb, code 60) | 2.163 → 2.118 | 3.50 → 3.66 | 0.16 |

mref_v follows dref_v within 0.2 mV, and t_c2_rx moves +0.1 to +0.45 ps. The old ff_hot
ladder fell 0.73 mV at the mid-scale carry; every new ladder is monotonic. At ss_hot the
clock path's worst backward step grew: ins_dck falls 4.7 ps from code 53 to 54 (397.5 to
392.8 ps; the old table had 1.7 ps at code 37 and 1.4 ps at code 54).

**Logic bench on the new tables.** `make logic-bench`: cases = 18, failures = 0,
reset_unknown_bits = 0, cpu_min_logic = 1.68. Every case passes: bringup_tt, _ss_hot,
_ss_cold, _ff_hot, _ff_cold, offset_beyond_trim, no_training_word, latency_sweep,
insertion_step_ss, insertion_step_ff, eye_at_code_63, idle_traffic, monitor_slip, ramp_ss,
supply_step, drift_limit, therm_and_range, rtl_assertions. The old tables (a scratch run of
the same bench, outside the tree) gave the same verdicts:

| figure | old tables | new tables |
|---|---|---|
| trained ddly at tt, ss_hot, ss_cold, ff_hot, ff_cold | 19, 34, 21, 37, 48 | 19, 36, 21, 38, 48 |
| drift_survived_ps | 53.6 | 54.0 |
| ramp_ss: clock path at trained code 21, cold to hot | 35.5 ps | 35.1 ps |
| supply_step | ddly 19 → 14 (6.1 codes) | ddly 19 → 14 (6.2 codes) |
| eye_at_code_63: shift to put the eye at code 63 | −25.01 ps | −24.60 ps |
| code changes checked | 109,826 | 110,242 |

**Remade again at c8b9d22.** The clock decks now hold their first code to 3.2 ns and read
insertion from 2.6 ns on (model-clock-deck-settling.md), which moves the insertion tables:
`make model-corners` remade all five tables from the circuits and decks of c8b9d22 (the
five corners side by side, 506 to 549 s of wall time each). On them the logic bench's case
insertion_step_ss failed at step 3 of 8 until the centring rule was mended
(logic-centre-narrow-run.md); in the CI run of bbbdae0 all 18 cases pass.

**Remade again at eea1a9e.** The clock decks now run each slicer at its calibrated trim and
the toggle search at code 0 reaches the whole trim range (model-clock-deck-trims.md), which
moves the slicer tables, the demux fit and the calibration shifts: `make model-corners`
remade all five tables from the circuits and decks of eea1a9e (side by side, 790 to 824 s
of wall time each beside other runs).

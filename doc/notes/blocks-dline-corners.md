# Blocks: the delay-line rows at the five corners

benches/blocks_dline.py on the schematic: each seed's ckamp, bias and both delay lines from
benches/mismatch.py's copy of cells/*.sp and levels/ (DELVTRAND, 15 mV / sqrt(nfin)),
equivalent gate loads, ideal supply, an ideal 8 GHz pad clock with the model bench's v(ckr)
swing and mid-swing slopes at each corner, every code held two pad periods. Command:

    benches/blocks_dline.py --corner C --header H --seeds SEEDS --run RUN --jobs 2 [--only LIST]

with H from `benches/header.py C` and SEEDS from mismatch.py for seeds 1 to 20 on f2183ed.
Runs (2 processes, a machine shared with other work):

| run | corner | seeds | module | exit | CPU min | wall min |
|---|---|---|---|---|---|---|
| A | ss_hot | 1 to 20 | f9123f0 with its former placement check | 1: placement check, seed 14 (bench note, entry 7) | 60.34 | 30.7 |
| B | ff_cold | 1, 2, 5, 8, 14 | as run A | 0 | 17.54 | 11.5 |
| C | ss_cold | 1 to 20 | f9123f0 | 0 | 59.66 | 29.8 |
| D | tt | 1, 5, 14, 16 | f9123f0 | RUN_D_EXIT | RUN_D_CPU | RUN_D_WALL |
| E | ff_hot | 1, 5, 14, 16 | f9123f0 | RUN_E_EXIT | RUN_E_CPU | RUN_E_WALL |

Not run: tt, ff_hot and ff_cold over the twenty seeds (about 60 to 70 CPU minutes each did
not fit the time); the seeds there are the model's seed 1, the model seeds' three that lost
pulses at ss_hot (2, 8, 14) or run A's worst skews (5, 14, 16).

**The rows** (locked limits: span >= 75 ps, step <= 4 ps, reversals 0, mismatch <= 3 ps,
skew <= 3 ps):

| figure | ss_hot (A, 20) | ss_cold (C, 20) | tt (D, 4) | ff_hot (E, 4) | ff_cold (B, 5) |
|---|---|---|---|---|---|
| dline_span_ps | 88.22 | 107.38 | D_SPAN | E_SPAN | 104.84 |
| dline_step_max_ps | 17.78 | 3.09 | D_STEP | E_STEP | 2.85 |
| dline_reversals | 66 | 0 | D_REV | E_REV | 0 |
| dline_mismatch_ps | 32.45 | 14.14 | D_MIS | E_MIS | 3.61 |
| even_odd_skew_ps | 41.59 | 9.32 | D_SKEW | E_SKEW | 4.49 |
| dline_lost_pulses | 7 (seed 14; 18 counted as the module now counts) | 0 | D_LOST | E_LOST | 0 |

**Over the seeds** (worst / mean / sigma of each seed's figure):

| figure | ss_hot (A) | ss_cold (C) | tt (D) | ff_hot (E) | ff_cold (B) |
|---|---|---|---|---|---|
| span (ps) | 88.22 / 112.77 / 6.31 | 107.38 / 109.60 / 1.15 | D_T_SPANS | E_T_SPANS | 104.84 / 105.91 / 0.98 |
| step max (ps) | 17.78 / 4.28 / 3.19 | 3.09 / 2.90 / 0.08 | D_T_STEPS | E_T_STEPS | 2.85 / 2.69 / 0.09 |
| reversals | 16 / 3.30 / 5.03 | 0 / 0 / 0 | D_T_REVS | E_T_REVS | 0 / 0 / 0 |
| mismatch (ps) | 32.45 / 8.50 / 8.17 | 14.14 / 4.74 / 2.98 | D_T_MISS | E_T_MISS | 3.61 / 2.12 / 1.10 |
| skew (ps) | 41.59 / 10.56 / 9.75 | 9.32 / 4.34 / 2.60 | D_T_SKEWS | E_T_SKEWS | 4.49 / 1.98 / 1.59 |
| insertion at code 0, pad to dck (ps, mean / max) | 297.83 / 304.37 | 264.81 / 269.22 | D_INS | E_INS | 157.34 / 158.23 |

The insertion is the pad's mid-swing crossing to the output's rising crossing at vdd/2; the
other three outputs are within 2.1 ps of dck's mean at every corner run (the module prints each).

**Against the rows.** ss_hot fails every row but dline_span once seed 14's lost pulses and
seed 8's near-loss are counted (doc/notes/blocks-dline-lost-pulses.md); without those two
seeds it still fails dline_step (4.06 ps, seed 7), dline_match (16.82 ps, seed 13),
even_odd_skew (21.74 ps, seed 16) and dline_monotonic (40 reversals, up to 13 at seed 2). SUMMARY_OTHERS. Notes:
doc/notes/blocks-dline-even-odd-skew.md, -lost-pulses.md, -reversals.md, -cost.md, -bench.md.

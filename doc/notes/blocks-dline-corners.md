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
| C | ss_cold | 1 to 20 | f9123f0 | 0 | 59.66 | 28.8 |
| D | tt | 1, 5, 14, 16 | f9123f0 | 0 | 12.89 | 6.7 |
| E | ff_hot | 1, 5, 14, 16 | 77846d5 (lost-pulse count of bench note entry 8) | 0 | 11.71 | 6.3 |

Not run: tt, ff_hot and ff_cold over the twenty seeds (60 to 70 CPU minutes each did not
fit the time). The seeds run there: the model's seed 1, at ff_cold also the three that lost
pulses in the model seeds' decks at ss_hot (2, 8, 14) and run A's worst skew (5), at tt and
ff_hot run A's worst skews (5, 14, 16). Their rows cover those seeds only.

**The rows** (locked limits: span >= 75 ps, step <= 4 ps, reversals 0, mismatch <= 3 ps,
skew <= 3 ps):

| figure | ss_hot (A, 20) | ss_cold (C, 20) | tt (D, 4) | ff_hot (E, 4) | ff_cold (B, 5) |
|---|---|---|---|---|---|
| dline_span_ps | 88.22 | 107.38 | 106.52 | 110.90 | 104.84 |
| dline_step_max_ps | 17.78 | 3.09 | 2.77 | 2.80 | 2.85 |
| dline_reversals | 66 | 0 | 0 | 0 | 0 |
| dline_mismatch_ps | 32.45 | 14.14 | 3.15 | 2.97 | 3.61 |
| even_odd_skew_ps | 41.59 | 9.32 | 6.66 | 6.48 | 4.49 |
| dline_lost_pulses | 7 (seed 14; 18 counted as the module now counts) | 0 | 0 | 0 | 0 |

**Over the seeds** (worst / mean / sigma of each seed's figure):

| figure | ss_hot (A) | ss_cold (C) | tt (D) | ff_hot (E) | ff_cold (B) |
|---|---|---|---|---|---|
| span (ps) | 88.22 / 112.77 / 6.31 | 107.38 / 109.60 / 1.15 | 106.52 / 107.56 / 0.70 | 110.90 / 111.79 / 0.60 | 104.84 / 105.91 / 0.98 |
| step max (ps) | 17.78 / 4.28 / 3.19 | 3.09 / 2.90 / 0.08 | 2.77 / 2.71 / 0.07 | 2.80 / 2.73 / 0.08 | 2.85 / 2.69 / 0.09 |
| reversals | 16 / 3.30 / 5.03 | 0 / 0 / 0 | 0 / 0.00 / 0.00 | 0 / 0.00 / 0.00 | 0 / 0 / 0 |
| mismatch (ps) | 32.45 / 8.50 / 8.17 | 14.14 / 4.74 / 2.98 | 3.15 / 2.50 / 1.00 | 2.97 / 2.29 / 0.97 | 3.61 / 2.12 / 1.10 |
| skew (ps) | 41.59 / 10.56 / 9.75 | 9.32 / 4.34 / 2.60 | 6.66 / 4.42 / 2.46 | 6.48 / 4.00 / 2.59 | 4.49 / 1.98 / 1.59 |
| insertion at code 0, pad to dck (ps, mean / max) | 297.83 / 304.37 | 264.81 / 269.22 | 206.89 / 209.11 | 174.79 / 176.82 | 157.34 / 158.23 |

The insertion is the pad's mid-swing crossing to the output's rising crossing at vdd/2; the
other three outputs are within 2.1 ps of dck's mean at every corner run (the module prints
each).

**Against the rows.** ss_hot fails every row but dline_span once seed 14's lost pulses and
seed 8's near-loss are counted (doc/notes/blocks-dline-lost-pulses.md); without those two
seeds it still fails dline_step (4.06 ps, seed 7), dline_match (16.82 ps, seed 13),
even_odd_skew (21.74 ps, seed 16) and dline_monotonic (40 reversals, up to 13 at seed 2).
ss_cold fails dline_match (14.14 ps) and even_odd_skew (9.32 ps) and holds span, step and
monotonic over the twenty seeds. On their four or five seeds, tt, ff_hot and ff_cold hold
span, step and monotonic and fail even_odd_skew (6.66, 6.48 and 4.49 ps); dline_match fails
at tt (3.15 ps) and ff_cold (3.61 ps) and reads 2.97 ps at ff_hot. Notes:
doc/notes/blocks-dline-even-odd-skew.md, -lost-pulses.md, -reversals.md, -match.md,
-cost.md, -bench.md.

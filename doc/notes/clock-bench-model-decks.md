# Clock bench and the model's clock decks at seeds 2, 8 and 14, ss_hot

**What was compared.** With the two-chain line the model's clock decks lost mckb at seed 8
(ss_hot) while the line module and the slip deck lost nothing, and their narrowest halves
differed (design review V6). With the one-chain line and the resized ckamp, the same three
seeds, ss_hot, schematic:

| seed | clock bench: lost pulses; narrowest half dck / dckb / mck / mckb (ps) | model's clock decks: lost pulses; narrowest half (ps) |
|---|---|---|
| 2 | 0; 59.23 / 59.50 / 59.08 / 59.42 | 0; 58.24 / 58.61 / 58.04 / 58.44 |
| 8 | 0; 59.80 / 59.74 / 60.65 / 60.65 | 0; 58.96 / 58.98 / 59.55 / 59.71 |
| 14 | 0; 59.80 / 59.97 / 58.94 / 58.82 | 0; 58.53 / 58.53 / 58.08 / 57.87 |

**Runs.** Clock bench: `python3 benches/bench.py clock --all-seeds --corner ss_hot` at
03818d5 (doc/blocks_seeds.md), its `dline_half_min_<output>_s<seed>_ps` figures. Model
decks: `python3 benches/model_seeds.py --parallel 1` (doc/model_seeds.md; decks at
4174887, the same circuits), each seed's decks gave parameters (no lost pulse), and
`build/venv/bin/python3 benches/clock_halves.py 2 8 14` read their clock_lo and clock_hi
waveforms.

**Why they still differ by about 1 ps.** The model's decks replay the pad clock that the TX
path and the channel make and move codes while edges are in flight (one unit every 190
ps); the clock bench drives the pad with a trapezoid carrying 5 ps of duty error, holds
each code two periods and places each enable in a quiet gap at its node. Both agree that
no pulse is lost and that no half period falls below 57.8 ps.

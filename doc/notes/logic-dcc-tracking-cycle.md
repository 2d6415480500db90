# Logic: duty-cycle tracking cycled between two codes; tracking removed

The duty-cycle loop (rtl/dcc.sv) now walks once in bring-up, at the trained ddly, and then
holds its code. Tracking in service has been removed. This note gives the reasons.

**What failed.** Two tracking rules, tried on the model, let the code cycle between two
neighbours during live scanning (logic-bench parameter sets, 1 ps a code, 0.3 ps sensor
offset; model figures, run with `erdwin_model train --params build/logic_params/CORNER` on
working trees from ee960a1, not committed):

| rule | comparator noise | corner | codes in live scanning |
|---|---|---|---|
| a step when 16 decisions hold 8 more of one sign | σ_t = 0.5 ps a decision | ss_hot | 9, 8, 9, 8 ...: 14 changes in 6.8 us |
| the same, and a step back only on 16 of 16 | σ_v = 1 mV, 0.18 ps referred | ff_cold | 15, 16, 15, 16 ...: a change every 0.38 us |

A hold of 1,024 decisions before a step back (8693cb2 to 5aef4db) slowed the cycle to one
change every 8 to 16 us, but did not stop it.

**Why tracking cannot hold.**
- The sensor is one bit and quieter than a step: σ_v × 2 UI / vdd = 0.18 ps, under a
  fifth of a code. Every decision at the code below the crossing reads up, and every
  decision at the code above reads down. No threshold on the decisions alone can tell a
  crossing 0.2 code away from one 0.9 code away, so tracking alternates between the two
  codes for ever.
- A code change in service is a change of several trim bits at once, with no phase
  relation to the 8 GHz clock. It glitches dckb, and the data divider runs on dckb: in one
  run a dckb edge moved 46 ps early.
- A stopped clock saturates the sensor. Tracking then walks the code to an end with no
  warning, and the old bring-up fail path also left the code at that end.
- The bring-up code was found at ddly 0, before placement, so it went stale once centring
  moved ddly. At ss_hot the spacing differs by 3.4 ps between data codes 0 and 63, which is
  more than a step.

**Fix.** The loop runs once, after set codes has put ddly and dref at the trained centre and
before the last monitor alignment and word alignment. Its code changes therefore cannot
cost a word, and its code is the one for the trained ddly. CTRL.start loads code 16, and
the walk starts from 16. Of the two codes around the first reversal, the loop keeps the one
whose majority was weaker, and the later one when the majorities are equal. A walk past an
end or past 20 steps sets dcc_fail and restores 16, and bring-up goes on. After the walk
the strobe stays low and the code holds until a retrain. The trim is five bits again
(dcc0..dcc4, 16 nominal).

With a sensor this quiet both majorities are usually 4 to 0, so the later code is kept: the
residual lies within one code of the aim (−dcc_offset), not within half a code. The model's
(code − 16) × dcc_step_ps assumes the trim is linear: 31 equal units.

**Results.** Model figures, run with `erdwin_model train --params build/logic_params/CORNER`
(1e6 bits, seed 1, σ_v 1 mV, σ_t 0.5 ps) at 6f894a0. The synthetic sets carry the corner
tables with 1.0 ps a code at ss, 0.6 at tt and 0.37 at ff, and a 0.3 ps offset. Skew is the
dck-rise to dckb-rise spacing less one UI. The worst column is informative: it gives the
kept code's skew at the data code (0..63) where it is largest.

| corner | trained ddly | model_dcc | skew at code 16 | residual skew | worst over data codes | code changes in live scanning | PRBS-31 errors |
|---|---|---|---|---|---|---|---|
| tt | 20 | 14 | 0.98 ps | −0.22 ps | −1.89 ps (ddly 42) | 0 | 0 |
| ss_hot | 36 | 8 | 6.86 ps | −1.14 ps | −5.92 ps (ddly 24) | 0 | 0 |
| ss_cold | 21 | 14 | 1.53 ps | −0.47 ps | 5.04 ps (ddly 54) | 0 | 0 |
| ff_hot | 39 | 13 | 0.63 ps | −0.48 ps | 1.12 ps (ddly 24) | 0 | 0 |
| ff_cold | 14 | 15 | 0.19 ps | −0.18 ps | −1.23 ps (ddly 16) | 0 | 0 |

No corner set dcc_fail. At ss_hot the residual is 0.84 ps from the aim: both majorities
were unanimous, so the later code was kept. In the ss_hot table, the skew at code 16 runs
from 2.08 to 10.41 ps over the data codes. As live tracking moves ddly, the residual moves
with it until the next retrain. The logic bench (`make logic-bench` at 6f894a0) checks four cases:
- `dcc_settles`: the walk at the trained ddly keeps codes 10 and 22.
- `dcc_stuck`: a stuck comparator reaches 31 or 0, sets dcc_fail and restores 16, in 1,470
  and 1,560 cycles.
- `dcc_trained_ddly`: the crossing is at code 26 at ddly 0 and at 10.3 at the trained ddly
  20, and the walk keeps 10.
- `dcc_holds`: with the comparator stuck at 1, 80,000 cycles of live scanning see no code
  change and no strobe.

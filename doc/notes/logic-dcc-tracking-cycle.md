# Logic: duty-cycle tracking cycled between the two codes around the crossing

**What failed.** Two tracking rules of rtl/dcc.sv, tried on the model before the one kept,
let the code cycle between two neighbours through live scanning (logic-bench parameter
sets, 1 ps a code, 0.3 ps sensor offset; model figures, run with `erdwin_model train
--params build/logic_params/CORNER --bits 100000` or `300000` on working trees from
ee960a1, not committed):

| rule | comparator noise | corner | codes in live scanning |
|---|---|---|---|
| a step when 16 decisions hold 8 more of one sign | σ_t = 0.5 ps a decision | ss_hot | 9, 8, 9, 8 ...: 14 changes in 6.8 us |
| the same, and a step back only on 16 of 16 | σ_v = 1 mV, 0.18 ps referred | ff_cold | 15, 16, 15, 16 ...: a change every 0.38 us, 51 in 19 us |

**Why.** At ff_cold the crossing sat 0.51 code from each neighbour (spacing plus offset
−0.51 ps at code 15, +0.49 ps at code 16). The sensor's noise referred to time,
σ_v × 2 UI / vdd = 0.18 ps, is a fifth of a code, so every decision at 15 read up and every
decision at 16 read down: each window was unanimous and passed any dead band. A one-bit
sensor quieter than a code cannot tell a crossing 0.2 code away from one 0.9 code away, so
no threshold on the decisions alone stops the cycle. With σ_t = 0.5 ps, half a code, the
noise alone passed 12 of 16 at the code next to the crossing.

**Fix.** A step back the way the last step came waits 1,024 decisions (about 16 us) after
that step (`HoldDecisions`); steps onward are not held, so the loop still follows the data
code's skew after bring-up. The code holds on one of the two codes around the crossing and
tries the other about every 16 us, which is how a crossing that moves past the other code is
still seen. The comparator's noise in the model is σ_v on the sensor's averaged output
(vdd a period of spacing), since the RC average takes out the edges' jitter. With the
five-bit trim at 1 ps a code, at 8693cb2, `erdwin_model train --params
build/logic_params/CORNER` (1e6 bits, model figures) changed the code 4 to 6 times in about 63 us of live scanning at the five corners, residual skew
−1.25 to −0.37 ps at the end (the 0.3 ps offset included), 0 PRBS-31 errors. The logic
bench's `dcc_dead_band` case holds the code under alternating decisions and sees a step
under one-sided ones.

**Six bits.** The trim is six bits since ba21e4b (code 32 nominal, 0 to 63). With the
synthetic sets at 0.5 ps a code and the same 0.3 ps offset, the sensor's noise is 0.36 code,
so a code within about that of the crossing reads both ways and now and then passes the dead
band: the code moves among the two or three codes around the crossing, a change every 8 to
16 us. Model figures, run with `erdwin_model train --params build/logic_params/CORNER`
(1e6 bits, seed 1) at 7735d24; skew is dck-rise to dckb-rise less one UI at the live data
code, and the loop aims at −0.3 ps (the offset):

| corner | walk's code | code at the end | skew without the loop | residual skew | live scanning: changes, codes | PRBS-31 errors |
|---|---|---|---|---|---|---|
| tt | 29 | 29 | 0.75 ps | −0.75 ps | 4, 29..30 | 0 |
| ss_hot | 20 | 19 | 6.52 ps | 0.02 ps | 7, 17..20 | 0 |
| ss_cold | 27 | 28 | 1.68 ps | −0.32 ps | 5, 27..29 | 0 |
| ff_hot | 29 | 30 | 0.63 ps | −0.37 ps | 5, 29..31 | 0 |
| ff_cold | 30 | 30 | 0.19 ps | −0.81 ps | 8, 30..32 | 0 |

Live scanning is about 63 us a corner. The residual at the end is at most 0.51 ps (ff_cold),
about a code, from the aim; at ss_hot the crossing moves with the live data code and the
loop follows it three codes down after bring-up. `dcc_dead_band` still holds (`make logic-bench` at 164e059).

# Model: the clock decks' word fit at held-out seeds

**What failed.** At ss_hot, on a held-out mismatch seed, the model's decks of 8c0983c
stopped in model_params (`benches/model_decks.py --corner ss_hot --seed 53 --jobs 3`, run
build/run/heldout/ss_hot_s53_8c0983c):

    seed 53: model_params: a_even: no offset makes the demux words equal the dq decisions (within a fifth: a=-6:1/39)

The scratch screen described below failed seed 47 in the same way (a_odd, a = −7: 1 of
28); its whole decks were not run. At seed 53 the monitor's fit had the same single error (a_mon,
a = −6: 1 of 42). The odd slicer's fit had none (0 of 42), although at the decks' one
trim, 30, that slicer toggled 39 mV above its reference. Seeds 21 to 27 passed the fit.
A scratch screen of seeds 28 to 54 failed it at 32, 47, 50, 51 and 53. The screen ran
the pulse deck and both clock decks of 8c0983c, with clock_lo cut at 6 ns and the slicer
decks taken from seed 21. In every failing seed, each wrong decision came before 1.75 ns,
on one of the first pulses of the sampling clocks.

**Cause.** Three faults, one in the fit and two in the decks.

1. Each wrong decision came from the start of the run. At seed 53, pad edge −8's dck edge
   at 1.389 ns stayed high for 32 ps and peaked at 0.58 V, against 44 ps and 0.665 V from
   2 ns on. The even slicer did not resolve, and its latch kept the decision before: 1,
   where the bit was the middle one of three 0s, 39 ps into the bit. At seed 47 (screen) it was the
   odd slicer, on the first dckb pulse at 1.70 ns, 30 ps high against 44 to 50 ps later.
   The fit compared decisions from 1.1 ns, although the insertion is read only from
   T_SETTLE = 2.6 ns because of this same start transient.
2. The clock decks held all three slicers at trim 30. At seed 1 the even and odd slicers
   toggle at −9.5 and −9.3 mV there, and the monitor at −15.0 mV. The odd slicer toggles
   at +39 mV at seed 53 and at −32 mV at seed 57. With the 10 ps guard around each dq
   edge, this made no decision wrong after 2.6 ns at any seed run. Still, the fit assumes
   that each decision is the dq bit, and that holds only for a slicer near its reference.
3. At code 0 the toggle deck's search reached only 23 mV. At seed 53 the odd slicer
   therefore read codes 0 to 10 one-sided: 11 and 9 mV low at codes 4 and 5, around its
   cal flip code 5 (toggle_one_sided_o = 11). The cal shift took up the error (+9.6 mV
   instead of −0.6 mV), so the trained model would have set the odd slicer's threshold
   9 mV away from the transistors'.

**Fix** (4ef01a5; the messages in 2ed488a, 7025bd2 and a3b5a9a).

- The clock decks run each slicer at its calibrated trim. That is the code whose toggle
  point, from the toggle deck just run, is nearest zero (`model_params toggle` prints it
  as trim_code); the monitor's is taken at band 1, MREF's band. offcal keeps the lowest
  code whose decision reads 0 with the input at the reference, which is this code or the
  next; at seed 1 the cal shift is 2.3 mV or less at every corner. The decks write the
  codes to trims.txt. `model_params build` refuses a trim that is not its table's nearest
  code, or one whose toggle is more than 3 mV from zero, because then the trim does not
  reach the offset. The clock decks now also wait for toggle_eo and toggle_m01, which end
  before the pulse deck, so the wall time does not change.
- The word fit compares decisions and words from --t-settle (2.6 ns), as the insertion
  already did.
- No tolerance was added to the fit. With the clocks settled and each slicer at its trim,
  a compared decision samples its bit 10 ps or more from a dq edge, and a noiseless
  transient has no decision within noise of the threshold. One wrong decision is
  therefore a wrong mapping or a deck fault. Accepting one would have passed seeds 47
  and 53 by luck, and it would have weakened the test that rejects a near-miss offset
  (ss_cold: 24 of 28).
- At code 0 the toggle search now makes 24 decisions from 12 mV and reaches ±54 mV, the
  whole trim range. At seed 53 the odd slicer has no one-sided code, and it reads +0.3
  and +0.8 mV at codes 4 and 5.
- model_params prints the narrowest half-period of the four line outputs of each clock
  deck. When a line loses a pulse or stops, the divider or insertion check that fails
  then names the line, the time and the code.

Known-answer cases in tests/cases/model_params_test.sh cover these changes:
- the trim code;
- a word slip before --t-settle, which must pass, and the same slip after it, which must
  fail;
- swapped or rotated words, which must fail;
- a trim that is not the nearest code, and a trim that does not reach;
- a line that loses a pulse or stops.

**Runs after the fix.** Seed 53 (4ef01a5, build/run/heldout/ss_hot_s53_4ef01a5): trims
e 32, o 4, m1 20 (toggles −1.0, +0.3 and +1.0 mV). The fits compared 28, 33 and 31
decisions with no error. Seed 47 was not rerun after the fix.

**What remains.** At ss_hot, the line outputs' narrow half closes at high codes on some
seeds, and those seeds get no parameter folder. This is the circuit, not the decks. The
b chains (dckb, mckb), or the a chain (dck) where ckamp's duty leans the other way, leave
a half-period of 35 to 45 ps because ckamp's duty is not corrected (the DCC loop is not
built, pending even_odd_skew). At higher codes that half narrows. It first vanishes at a
code step, and then the line stops:

| seed | line | first lost pulse | stopped | narrowest half-period before |
|---|---|---|---|---|
| 2 | dckb | code 60 | code 62 | 23.6 ps |
| 8 | mckb | code 49 | code 58 | 45.0 ps |
| 14 | dck | code 47 | code 60 | 40.9 ps |
| 47 (held out) | mck | code 44 | | 21.1 ps (screen) |
| 53 (held out) | dckb | code 49 | code 54 | 19.9 ps |

In scratch decks that held each line at one code, with no steps, seed 8's mckb had a
17.4 ps half at code 56 and no pulse at code 60, and seed 2's dckb had no pulse at code
62: the closure is static. doc/model_seeds.md lists the twenty seeds; 17 train with
0 PRBS-31 errors.

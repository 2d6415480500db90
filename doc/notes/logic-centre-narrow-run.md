# Logic: training centred on the tail of the eye before code 0

**What failed.** With the corner tables remade after the clock decks' settling fix
(model-clock-deck-settling.md), the logic bench's case insertion_step_ss failed at step 3
of 8 (ss_hot table, the model's clock insertion shifted by 3/8 UI, seed 504): bring-up
ended with align_fail at ddly 2, dref 25. The other seven steps and every other case
passed.

**Cause.** At that shift the eye at the slicer sits at about codes 9 to 38 and the one
before it ends near code 4. Placement strides up from code 0, where it begins inside the
earlier eye's tail, so codes 0 and 4 read clean and it stopped at 4. The monitor aligned
there, and at that rotation the scan mapped only columns 1 to 4 as open (the tail) and
the real eye as closed. The run finder prefers runs that touch no code end; column 0 read
closed, so the four-code run was taken as an eye and centred at code 2, where word
alignment could not find 16 clean training words. The case had passed on the earlier
tables by chance of where the first codes' insertion fell.

**Fix.** In training the sequencer treats a run narrower than MinEyeWidth = 8 codes (about
14 ps, 0.22 UI; every corner's eye maps 28 to 33 codes wide) as cut at its nearer code end,
so it moves one UI inward and rescans, as for a run that touches an end (rtl/seq.sv). At
step 3 the lane now moves up from code 4, rescans and trains at ddly 23, dref 29, with no
error in 100,544 PRBS-31 bits (logic bench: 18 cases, 0 failures). This mends the case;
the wider repair of training (every eye mapped, the candidate with the most room, a run
cut at a code end centred from its far wall) is still to be built.

**Later.** The wider repair is built (logic-every-eye.md): the map holds every eye, the
narrow-run rule became the run finder's category order, and placement stops in the middle
of its first three or more clean strides (logic-placement-tail.md), so the one-UI move is
gone.

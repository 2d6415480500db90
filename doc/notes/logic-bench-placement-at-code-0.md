# Logic bench: a data slicer placed at the right edge of an eye at code 0

**What failed.** `insertion_step_ss` (synthetic ss_hot, 2.97 ps a code, seed 508): with the
clock shifted by 7/8 UI, bring-up ended in centre_fail after four scans, with the codes
parked (ddly 0, dref 28). Scratch runs at 6.6/8 and 6.8/8 UI trained; at 7.2/8 and 7.4/8 UI
they failed in the same way.
**Why.** Placement takes the first clean stride from code 0, and at these shifts code 0 is
clean because it lies in the last two codes of an eye that ends at code 1 or 2. The monitor
is aligned to the bit sampled there, so its map opens only on that bit's eye: columns 0 and
1 (0 alone at 7.4/8), every other UI reading closed. That run is narrower than the run
finder's MinRunWidth of 3, so nothing is found. The sequencer then rescans at the same codes
(StCentre, no run found, goes back to StMonAlign) instead of moving one UI, and after
MaxScans it raises centre_fail. At 6.6/8 UI the run is three columns wide: it is found,
touches code 0, ddly moves one UI up and bring-up succeeds.
**Fix (for the logic, not made here).** When no run is found and the open columns touch a
code end, move one UI inward as for a run that touches an end (rtl/seq.sv, StCentre).
Another way: placement that finds code 0 clean
strides on until the checker fails, so that it never starts at an eye's right edge. The window is about two codes of each UI, so it is wider at ss (21 codes a
UI) than at ff (37 codes a UI), where none of the eight steps hit it.

**Fix made.** Placement and one-UI moves take the second clean stride in a row (a clean
stride at the code end still counts), so the data slicer starts at least a stride inside
the eye's wall (rtl/centre.sv). The same failure showed on the block decks' parameters at
tt with seed 1: placement at code 0, about 3 ps inside the eye's left wall, and monitor
alignment failed (mon_align_fail); at tt with seed 0 a one-UI move stopped at the first
clean stride and the centre was taken from a map measured against a data slicer on the
eye's edge (ddly 42, margin 0.16 UI). After the fix both train (ddly 15 and 18, margin
0.74 and 0.59 UI) and every logic-bench case passes.

# Logic: placement on the tail of an eye, a map read against a wrong reference

**What failed.** With the monitor counting against all five neighbour bits (every eye in
the map), the logic bench's insertion_step_ss at step 3 of 8 (ss_hot table, clock shifted
3/8 UI, seed 504) trained at ddly 57, 6 codes from the end, on a map of three runs: 1..4
(thresholds 19 to 30 only), 42..44 and 50..63. The other seven steps mapped two or three
eyes of 28 to 31 codes each.

**Cause.** Placement stopped at the second clean stride, codes 0 and 4, both in the last
codes of the eye before the UI boundary. The data slicers are the monitor's reference: on
that tail the even and odd decisions were marginal, so the monitor disagreed with them in
most columns and the map closed where the real eyes were. The old sequencer hid this by
moving one UI and rescanning when the run was narrow.

**Fix.** Placement strides on while the checker reads clean and stops in the middle of the
first run of three or more clean strides (MinStrides, rtl/centre.sv); a shorter run is an
eye's tail and the walk goes on. At step 3 placement now lands inside the eye at 9..38, the
map reads 0..6 9..38 42..63 and training takes ddly 23 (logic bench: insertion_step_ss
passes all eight steps; insertion_step_ff too).

# Logic: every eye in the map, training by room, retrain, a time-out per point

The review of the trained lane (doc/design_review.rst, T1 to T3) found that each map held
one eye, that a fixed scan time-out cut deep scans, and that the counters read a dead
slicer as clean. The repair below was reviewed before it landed (E1 to E11 there).

**Monitor (rtl/monitor.sv).** The rotation search is unchanged (even bits, one rotation,
at equal codes). Each monitor word is now also compared with the data bits one and two UI
either side of the aligned even bit (odd bits one UI away, even bits two UI away), from
six words of history of each. The line spans 1.7 to 1.84 UI (34 to 37 codes a UI), so
every monitor phase meets the bit that it samples in one of the five.

**Scan (rtl/eyescan.sv).** Five disagreement sums a point; a point is open when any of
them is at most open_max, so the map holds every eye, each bounded by its closed crossing.
The data code's column re-aligns the monitor when the aligned comparison alone reads
closed. A point, pre-walk or re-alignment with no counted word for 4,096 cycles ends the
scan as timed out; the columns written stay. A scan takes about points x (scan_words + 26)
cycles: in the logic bench at tt, training took 26.8 us at 8 words and 840 us at 1,024.

**Placement and centring (rtl/centre.sv).** Placement stops in the middle of the first
three or more clean four-code strides (logic-placement-tail.md). The run finder goes over
the map twice: first for the widest run, then to choose. A run's centre is its midpoint,
or, cut at a code end, its far wall less half the eye's width: the widest run in training
(a lower bound; the true centre lies further out), the width trained live. Training takes
uncut runs of 8 codes or more before cut runs before narrow ones, each by the most room to
both code ends, min(c, 63 - c); live mode takes only the run that holds the data code. A
run open from 0 to 63 is no candidate. The one-UI move and its second scan are gone.

**Sequencer (rtl/seq.sv).** Tracking is one code a scan, as before. `retrain` (STATUS bit
19, sticky until start) rises when the live centre is within SCAN_CFG.retrain_room codes
(8 at reset, about 14 ps) of a code end, 6 or more codes from ddly, when the data code's
eye has left the map, or after 16 live scans in a row starved or timed out. A live time-out
sets scan_fail and tracking goes on with the map as it stands. `code_end` now means a live
centre at code 0 or 63.

**Counters (rtl/rx_path.sv).** Each slicer's ones are counted over windows of 4,096 bits;
a window outside 1,024..3,072 ones adds 4,096 to that slicer's error count
(logic-balance-window.md).

**Cost.** Yosys (generic cells): 17,886 cells against 14,728; Verilator lint clean.

**Checked (logic bench, closed around the model on the corner tables of eea1a9e, model
estimate with sigma_v 1 mV, sigma_t 0.5 ps).** The 18 earlier cases pass; the new ones:
heat_after_cold and cool_after_hot (eight phases each, PRBS-31 through a 0.6 ms ramp
between the ss corners and a 35 mV droop: no error at any phase; retrain rose at 5 and 4
of them, at the code end or on the droop's lag), deep_scan, dead_lane, paired_traffic and
fast_drift; drift_limit now also needs retrain before its first error (21.4 ps against
58.2 ps) and ddly held at its end one UI past it. 24 cases, 0 failures, 7.8 CPU minutes
(make logic-bench).

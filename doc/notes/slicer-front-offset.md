# Slicer front resistors against the monitor's offset at 10 mV

**Design.** Every slicer sits behind equal resistors on its in and ref pins (levels/rx.sp),
so the monitor's kickback reaches the shared DQ pad spread out (scan_disturb_ref) and the
three slicers see one view of the eye (doc/notes/scan-disturb-attempts.md).

**What failed.** Calibration shorts the pair's in gate to its ref pin behind the front, so
in calibration both gates kick into one node and one resistor; in operation each gate kicks
into its own resistor, and the pair's mismatch turns the difference into an offset that the
trim never sees. It shows at the monitor's band 0 (10 mV at the pad), where the series gate
has the most overdrive and the front is most of the source resistance. Offset bench
(`python3 benches/bench.py offset --corner C`, twenty seeds, four words a decision,
schematic), the monitor at 10 mV, worst over the seeds:

| front | ss_hot | ff_cold | run |
|---|---|---|---|
| none | 5.55 | – | the input as drawn, before the fronts (doc/notes/slicer-cal-through-series.md) |
| 3 kohm | 9.15 (sigma 4.6) | – | 495096b's parent, outside CI |
| 1 kohm | 7.21 | **10.98** (sigma 4.2) | ss_hot outside CI; ff_cold in `bash .ci/run` on 2b8b84e |
| 500 ohm | – | not finished | scan_disturb_mv 0.507 mV at ff_cold against 0.5 (`python3 benches/bench.py scan --corner ff_cold`, outside CI), so the offset run was stopped |

Without a front the scan's disturbance at the data slicers fails at the ff corners (0.504
and 0.585 mV, doc/notes/scan-disturb-attempts.md); with 1 kohm it is met there (0.274 mV
at ff_cold) and the monitor's offset at 10 mV misses at ff_cold; at 500 ohm the scan
misses. The fronts stay at 1 kohm, and slicer_offset stays in signoff/pending with 10.98 mV.

**Fix proposed (not built).** Calibrate through the front: an isolation switch between the
pad and the front resistor, and the calibration shunt from the front's pad end to the
reference front's far end, so that in calibration each gate kicks into its own resistor as
in operation and the trim sees the offset the front makes.

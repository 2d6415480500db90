# Scan disturbance of the data slicers: four attempts, the fourth meets the row

**Design.** The monitor slicer sits behind 3 kohm on both of its inputs: from the DQ pad
and from vref_m (levels/rx.sp, e395d52, attempt 4 below). scan_disturb_ref (0.5 mV at most)
is met at the five corners. The row is read as it is defined
(doc/notes/scan-disturb-reading.md). Schematic, `python3 benches/bench.py scan --corner C`
at e395d52, seed 1:

| figure | ss_hot | tt | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| scan_disturb_mv (row 0.5 mV) | 0.270 | 0.260 | 0.256 | 0.283 | 0.355 |
| scan_input_odd_mv | 0.146 | 0.114 | 0.134 | 0.088 | 0.093 |
| largest from 6 ps before to 10 ps after the instant | 0.415 | 0.485 | 0.430 | 0.464 | 0.481 |
| scan_vref_gnd_mv (former figure) | 0.298 | 0.599 | 0.429 | 0.667 | 0.860 |
| scan_disturb_ps (row 0.5 ps) | 0.025 | 0.022 | 0.021 | 0.021 | 0.021 |
| cpu_min_scan (budget 5) | 1.27 | 1.42 | 1.37 | 1.43 | 1.50 |

The window row was read from the same runs' scan.dat with a build script that is not
committed. Everywhere in it the figure stays below 0.5 mV, but with less margin than at
the instant. With both copies frozen they agree to 0.000000 mV and ps
(`benches/blocks_scan.py --corner ss_hot --only scan --floor`, on the header and seed netlist
of the ss_hot run above).

**Before** (the circuits of ebe3cbc, which 008c4b6 restores), the same bench: the row failed
at ff_hot and ff_cold. Runs at ebe3cbc (ss_hot, ff_cold) and at 008c4b6 (tt, ss_cold, ff_hot):

| figure | ss_hot | tt | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| scan_disturb_mv | 0.399 | 0.451 | 0.402 | 0.504 | 0.585 |
| scan_input_odd_mv | 0.245 | 0.220 | 0.254 | 0.167 | 0.191 |
| scan_input_at_clock_mv | 0.061 | 0.038 | 0.044 | 0.111 | 0.112 |
| scan_vref_gnd_mv | 0.304 | 0.490 | 0.429 | 0.666 | 0.847 |
| scan_disturb_ps | 0.025 | 0.022 | 0.021 | 0.019 | 0.022 |
| cpu_min_scan | 1.42 | 1.30 | 1.15 | 1.24 | 1.74 |

At every corner the largest change was at the even slicer. At ff_cold the monitor's clock
was then 3 to 6 ps ahead of that slicer's sampling instant.

**Why.** Not the codes. With the codes on the RX rail, their edges' charge stays on the die.
A scan of mref and the band trims alone (mdly held, the same ten updates) gives 0.045 mV at
ff_cold. That run used a copy of blocks_scan.py with only its schedule changed, on the
netlist of 06feb50, and the copy was not committed. What is left follows mdly:

- The monitor slicer's kickback on the shared pad. A slicer alone on a pad like DQ's
  (120 fF, 25 ohm) kicks it +0.6 mV for about 12 ps after its tail turns on, and -1.0 mV
  when it resets, at ff_cold. Moving the monitor's clock 3 ps changes the pad by up to
  0.66 mV at ff_cold and 0.31 mV at tt, at some instant. In the scan deck this is
  about -0.45 mV of dq at the even slicer's instant, when mck moves from 6 to 3 ps ahead.
- The die's common mode. vss swings about 5 mV against the interposer at each clock edge
  (frozen copy, ff_cold). The cause is most likely the pad clock's termination current,
  which returns through the RX vss bump. Moving the
  monitor's current pulses by a few ps moves the die's rails by up to ±0.9 mV. dq follows vss
  only partly. At the ff_cold worst instant this part is +0.38 mV of vref_d against -0.22 mV
  of dq.

**Attempt 1: slow select edges in the ladder** (06feb50 to a80ab22, taken out in 008c4b6;
doc/notes/refdac-select-edges.md). The scan figure was 0.402 mV at ss_hot and 0.598 mV at
ff_cold (06feb50), against 0.399 and 0.585 mV without the slow edges. At 6833b4d it was
0.394, 0.465, 0.405, 0.521 and 0.554 mV (ss_hot, tt, ss_cold, ff_hot, ff_cold). That is
within 0.031 mV of the figures without the slow edges, in both directions. The edges cost
settling: 0.17 mV at tt and 0.4 mV at ss_hot after 20 ns.
Not done: the Gray-ordered tree. With the codes' share at 0.045 mV it cannot move the figure,
and it would add five XOR gates to each ladder.

**Attempt 2: a series resistor on the monitor's branch** (333dc63, on attempt 1's ladder;
levels/rx.sp: 3 kohm from the DQ pad to the monitor slicer's in pin). Scan figures, same
bench: ss_hot 0.263, tt 0.260, ss_cold 0.248, ff_hot 0.280, ff_cold 0.351 mV. Read from 6 ps
before to 10 ps after the sampling instant, the worst is 0.47 mV at ff_cold. With 1.5 kohm
(the tree of 333dc63 with the resistor changed) the figure is 0.436 mV at ff_cold and
0.321 mV at ss_hot, and 0.58 mV 4 ps after the instant. Rejected and reverted (c672690):

| with the resistor | 1.5 kohm | 3 kohm |
|---|---|---|
| monitor's toggle point against a slicer on the pad, tt | -21.9 mV | -38.1 mV |
| same, ff_cold | | -42.5 mV |
| monitor input bandwidth, tt, evaluating (data slicer 96 GHz) | | 29 GHz |
| monitor input delay at 8 GHz against a data slicer, tt | | +3.6 ps |

The input takes a +33 mV kick when the tail turns on, and the resistor holds that kick on
the monitor's input for as long as the decision takes. That is an offset, and calibration
does not see it, because cal shorts inp to ref behind the series gate. The trim reaches
±47 mV and 3-sigma mismatch is about 21 mV, so even 1.5 kohm leaves little room. The toggle
points come from a slicer ramped 0.625 mV a decision on its own pad, next to one behind the
resistor. The bandwidth and delay come from an ac deck of the two slicers' inp nodes. These
are build decks and were not committed.

**Attempt 3: a neutralizing charge on the pad.** Small deck, not the product. An inverter
from the monitor's clock (as the slicer's own ckn) drives 0.2 to 0.5 fF into 1 fF that reaches
the pad through 1.6 kohm, a replica of the kickback path in opposite phase. The largest
change of the pad for a 3 ps move of the clock went from 0.311 to 0.212 mV at tt (0.3 fF) and
from 0.664 to 0.427 mV at ff_cold (0.5 fF). No one value serves both corners, and at 0.5 fF tt
gains nothing (0.314 mV). The edge of an ideal complementary clock instead of the inverter
made ff_cold worse at every value (0.70 to 0.73 mV). Not put in levels/rx.sp.

**Attempt 4: equal resistors on both of the monitor's inputs** (e395d52). Attempt 2's
3 kohm from the pad stays, and a second 3 kohm goes between vref_m and the monitor
slicer's ref pin. Both inputs now hold the same kick, so it stays common mode. In
calibration (cal shorts inp to ref behind the series gate) both sides see the same
resistor to vref_m. The kick reaches the pad spread out as in attempt 2, and the figures
are in the first table. The toggle-point deck of attempt 2 with both resistors:

| corner | toggle point against a slicer on the pad | monitor input bandwidth, evaluating (data slicer) | gain at 8 GHz (data slicer) | monitor's sampling later by, at 8 GHz |
|---|---|---|---|---|
| tt | 0.0 mV | 29 GHz (96) | -0.35 dB (-0.04) | 3.6 ps |
| ss_hot | +1.3 mV | 27 GHz (78) | -0.40 dB (-0.07) | 3.5 ps |
| ff_cold | -0.6 mV | 29 GHz (103) | -0.33 dB (-0.04) | 3.6 ps |

The toggle points step by 0.625 mV a decision. The bandwidth, gain and delay are from an ac
deck of the inp nodes of a slicer on the pad and of one behind 3 kohm. All are build decks
and were not committed.

The cost is the monitor's view. Its input pole moves from about 100 GHz to 28 GHz, so at
the Nyquist frequency it sees the eye 0.3 dB smaller than the data slicers do. It also
samples the pad about 3.6 ps later than a data slicer on the same clock edge. The scan's
centring hands the monitor's centre to the data codes, so the data slicers would sample
about 3.6 ps early, a little more than one delay unit at ss_hot (about 3 ps). The logic or
the model has to take that offset off when it moves the centre to ddly. Neither is changed
here.

**Open.** The offset bench (benches/blocks_offset.sp) builds the monitor from the slicer
cell on its own pad, so its monitor cases do not have the two resistors yet. The model's
block decks do not have them either. The common-mode part of the figure, about 0.1 to 0.4 mV
of vref_d against dq at ff_cold, would shrink with a second RX vdd/vss bump pair
(doc/notes/blocks-scan-ref-bounce.md). That is a package change and was not simulated.

**The data slicers behind the same front, at 1 kohm.** With the resistors on the monitor
alone, the monitor saw the eye about 3.6 ps later than the data slicers (table above), and
the scan's centre, which the logic carries over to ddly as a code, would have put the data
slicers' sampling 3.6 ps off the middle of the eye. Now all three slicers sit behind equal
resistors on both inputs (levels/rx.sp), so the three see the same view. At 3 kohm on all
three, the offset bench with the slicers behind their fronts (`python3 benches/bench.py
offset --corner ss_hot`, twenty seeds, schematic) left the monitor 9.15 mV off at 10 mV
(sigma 4.6 mV), against 5.55 without the fronts: calibration shorts the pair's gates behind
the front, where the two kicks meet on one node, while in operation each input kicks into
its own resistor, so the resistor turns the pair's mismatch into an offset that calibration
does not see. At 1 kohm the same bench gave 7.21 mV worst (m10), and the scan bench at
ff_cold, the worst corner, 0.274 mV (`python3 benches/bench.py scan --corner ff_cold`; 0.190
at 3 kohm on all three, 0.355 with 3 kohm on the monitor alone). The fronts stay at 1 kohm.

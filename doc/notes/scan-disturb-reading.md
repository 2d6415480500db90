# Scan bench: scan_disturb_mv read a node the slicers do not decide on

**What failed.** The scan bench printed v(vref_d) against the bench's ground as
scan_disturb_mv, with the monitor's codes driven from an ideal supply on the interposer's
ground and the band trims tied. That figure (0.64 to 2.90 mV, doc/notes/blocks-scan-ref-bounce.md)
was mostly the code edges' gate charge returning through the RX bumps, a path the product
does not have, and it did not see the monitor's kickback on the shared pad.

**Why.** The row is about the data slicers' decision: their input dq - vref_d at their
sampling instants, with the codes coming from the logic on the RX rail. Read against the
bench's ground, vref_d moves with the whole die; read at every time point, the input
includes instants at which no slicer samples.

**Fix.** benches/blocks_scan.py and blocks_scan.sp (ebe3cbc):

| item | before | now |
|---|---|---|
| monitor pins (men, mref) | kit BUFx2 on an ideal supply, input on the bench's ground | kit BUFx2 on each copy's RX rails, input on that copy's vss |
| band trims (trimm) | tied to 32 | kit BUFx2 on the RX rails; 30, 31, 32, 33 for bands 0 to 3, switched with mref as rtl/erdwin_logic.sv does |
| data codes, data trims, cal | tied to the ideal code supply and ground | tied to each copy's vdd and vss |
| mdly steps | 24 -> 27, the monitor 12 to 22 ps after dck (ss_hot) | 18 -> 21 across ddly 20: mck from 7 ps before dck to 2 ps after (ss_hot), 3 ps before to 0.5 ps after (ff_cold) |
| scan_disturb_mv | max of v(vref_d), s against f, every point | max of dq - vref_d, s against f, at ckn falling inside the even and odd data slicers (one inverter after dck and dckb rise) of the frozen copy |
| former figure | scan_disturb_mv | scan_vref_gnd_mv (printed, not a row) |

Both copies are read at the frozen copy's instants, so the figure is the input's change,
not the dq slope times the edge shift (that is scan_disturb_ps). The band trims straddle
mid scale so that mref 31 -> 32 turns all six trim bits with all six ladder bits.

The sampling instant matters. At ff_cold, design of ebe3cbc, the largest change read at
dck's own crossing is 0.11 mV and at ckn falling 0.59 mV: the monitor's kickback reaches the
pad a few ps after its clock, and with mck just before dck it lands in the data slicers'
aperture. scan_input_at_clock_mv prints the reading at the clocks' crossings for comparison.

**Figures of the new reading, design of ebe3cbc** (schematic; `python3 benches/bench.py scan
--corner C` at ebe3cbc, seed 1; the same figures again at 4429802):

| figure | ss_hot | ff_cold |
|---|---|---|
| scan_disturb_mv (input at ckn, even and odd) | 0.399 | 0.585 |
| scan_input_even_mv / scan_input_odd_mv | 0.399 / 0.245 | 0.585 / 0.191 |
| scan_input_at_clock_mv | 0.061 | 0.112 |
| scan_vref_gnd_mv (the former figure) | 0.304 | 0.847 |
| scan_disturb_ps | 0.025 | 0.022 |

Attempts to meet 0.5 mV: doc/notes/scan-disturb-attempts.md.

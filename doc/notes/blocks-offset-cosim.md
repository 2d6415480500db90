# blocks_offset: offcal in the loop read decisions a nanosecond late

**What failed.** The first calibration deck of benches/blocks_offset.py (rtl/offcal.sv under
d_cosim, seed 1, ss_hot) left residual offsets of 8 to 14 mV after trim (odd slicer
+8.2 mV at trim 40, the monitor's bands +12 to +14 mV), and a second run whose only change
was offcal's sampling phase kept different codes (odd 33 against 40, band 1 30 against 44).
The waveforms showed the trim pins changing about 1 ns after offcal's edge, and offcal
reading trims 33 to 39 as q = 1 where the slicer had flipped to 0 at code 36.

**Why.** XSPICE's bridges and d_cosim default to 1 ns of delay, and adc_bridge refuses a
delay below 1 ps and keeps its default ("Value 1e-13 below limit 1e-12"). So each read
paired one code with the decisions of a code set several periods earlier.

**Fix.** `delay=1e-12` on the d_cosim model and `rise_delay=1e-12 fall_delay=1e-12` on the
adc_bridge. Then a trim pin changes 3.5 ps after offcal's edge, the first decision after it
(14 ps later) is not read, and the second (139 ps after the change) is: at seed 1, ss_hot,
the odd slicer's walk read q = 1 for 32 to 35 and 0 at 36, as its waveform shows, and kept
36; the residuals fell to +0.33 mV (even) and +0.12 mV (odd).

**Second failure, same deck.** `stop when v(done) > vdd/2` halted the run before the line
that reports offcal's result, because both came from the same edge. *Fix:* the done pin is
raised one edge after that line.

Runs: `benches/blocks_offset.py --corner ss_hot` on seed 1 alone (build folder run1 of the
commit before this note), schematic.

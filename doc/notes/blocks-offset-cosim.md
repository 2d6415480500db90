# blocks_offset: offcal in the loop, three failures of the calibration deck

The calibration deck of benches/blocks_offset.py runs rtl/offcal.sv under d_cosim (Icarus)
against the three slicers of one seed. Runs: `benches/blocks_offset.py --corner C` on seed 1
alone, schematic, before commit 1f00c08.

**1. Decisions read a nanosecond late.** The first deck (ss_hot) left 8 to 14 mV after trim
(odd +8.2 mV at trim 40, the monitor's bands +12 to +14 mV), and a change of offcal's
sampling phase alone moved the kept codes (odd 33 against 40, band 1 30 against 44). The
trim pins changed about 1 ns after offcal's edge. *Why:* XSPICE's bridges and d_cosim
default to 1 ns of delay, and adc_bridge refuses a delay below 1 ps and keeps its default
("Value 1e-13 below limit 1e-12"). *Fix:* `delay=1e-12` on d_cosim, 1 ps on adc_bridge.
A trim pin now changes 3.5 ps after offcal's edge, the next decision (14 ps later) is not
read and the one after it (139 ps after the change) is: the odd slicer read q = 1 at 32 to
35 and 0 at 36, as its waveform shows, and kept 36; the residuals fell to +0.33 mV (even)
and +0.12 mV (odd).

**2. The run stopped before offcal's result.** `stop when v(done) > vdd/2` halted it on the
edge that printed the result. *Fix:* the done pin rises one edge after that line.

**3. "Timestep too small" at tt.** The tt deck stopped at 0.79, 1.09, 1.34 or 2.17 ns, each
time as a slicer's q rose through vdd/2 (timestep 2.5e-24), with the wrapper's clocks made
inside Verilog (at 1 ps and at 1 fs resolution) and with them from pulse sources; with q
held by a follower and switch before its bridge as well. `.option xtrtol=7` (ngspice drops
trtol to 1 when XSPICE devices are present) moved the stop to node dq at 0.59 ns; adding
`chgtol=1e-16` reached 6.6 ns. Over twenty seeds at 2 ps, ss_hot ran every deck, ss_cold
stopped in 2 of 40 and ff_hot in 26 of 40 (commit 1f00c08). *Fix:* a deck
that stops on "timestep too small" at the 2 ps step is run again at 1 ps (the toolchain's
note: ASAP7 may need 1 ps or less), and the module prints how many (`decks_at_1ps`). At tt
seed 1 the 1 ps run finished (13.6 ns, 126 CPU s, against about 80 s at 2 ps at ss_hot).
The cause inside ngspice is not found.

The follower-and-switch hold on q was dropped again: it cost 7.5 CPU s a simulated ns at
ss_hot against 6.7 without it and did not remove failure 3.

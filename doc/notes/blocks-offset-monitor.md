# blocks_offset: the monitor's offset after trim is 13.1 mV at 200 mV (ss_hot)

**What failed.** Row slicer_offset (at most 10 mV) at ss_hot: offset_trimmed_mv = 13.085,
the monitor at 200 mV of reference with its band 3 trim at seed 11. Over the twenty seeds
the even and odd slicers stay within 2.7 and 5.2 mV; the monitor reaches 5.5 mV at 10 mV,
9.9 mV at 100 mV (seed 17) and 13.1, 11.1 and 10.1 mV at 200 mV (seeds 11, 3 and 18). No
slicer failed to calibrate. Run: `benches/blocks_offset.py --corner ss_hot` on the twenty
seeds of benches/mismatch.py (commit 1f00c08), schematic. The other corners run (same
command and commit): ss_cold 8.55 mV and ff_hot 6.17 mV over twenty seeds, both the monitor
at 200 mV; tt on seeds 1 to 3 only, 6.07 mV (the monitor at 200 mV, seed 3); ff_cold on seeds 1 to 5
only, 3.75 mV (read from the decks of a run stopped at seed 6; doc/notes/blocks-offset-cost.md).

| seed | band | trim (walk) | offset at 10 / 100 / 200 mV | offset at the band's own code |
|---|---|---|---|---|
| 11 | 3 (mref 56, 188.1 mV) | 40 (32 up to 40) | -1.8 / +4.7 / +13.1 | +11.8 mV at 188.1 mV |
| 17 | 1 (mref 24, 81.7 mV) | 44 (32 up to 44) | -0.8 / +9.9 / +6.4 | +7.0 mV at 81.7 mV |

**Why (partly found).** The last column is the residual deck run on those seeds with the
monitor's reference at the band's own calibration voltage, cal off, the band's trim: it is
nearly the whole offset. So the toggle point that offcal finds with cal on (the pair's in
gate shorted to ref through the shunt) is not the one the monitor has in use (in gate on the
pad through the series gate): it differs by 7 to 12 mV at these seeds, while the band's
common-mode shift (188 to 200 mV) adds little. The even and odd slicers, calibrated and used
at 95 mV, stay within 5.2 mV. A likely cause is the mismatch of the shunt against the series
gate (4 fins each, 7.5 mV sigma): in calibration the in side sees the shunt, in use the
series gate, and at ss_hot with 0.19 V on their sources their overdrive is small, so their
kickback settling differs (a 2-fin shunt moved the cal toggle by more than 9 mV:
doc/notes/slicer-cal-shunt.md). Seed 11's monitor: series gate +12.2, shunt +6.6, ref-side
dummy +13.4 mV of DELVTRAND; seed 17's: -7.6, +13.1, -9.7 mV. Not isolated yet: the runs
that would isolate it are the cal deck with the shunt's offset set to the series gate's,
and one with the pad quiet during calibration.

**Fix (proposed, not simulated).** Calibrate through the device used in operation: put the
calibration short ahead of the series gate (a second isolation gate from the pad, and the
shunt from ref onto the series gate's pad side), so the in side sees the same series gate
with cal on and off. cells/slicer.sp is not this bench's to change.

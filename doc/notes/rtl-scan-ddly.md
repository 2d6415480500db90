# Logic: the first scan moved the data delay code

**What failed.** The first loopback smoke run (ideal lane, phase 0) placed the data slicer
at ddly 4, aligned the monitor, and then scanned a map with every column closed; the
monitor's re-alignment at the data code failed, and bring-up ended in the fail state with
mon_align_fail set.
**Why.** The sequencer drove ddly from its live tracking register in the bring-up scan as
well as in the live scan; that register was still at its reset value 0, so ddly walked to
code 0, outside the eye, while the scan ran against the even slicer's decisions.
**Fix.** rtl/seq.sv drives the tracking code only in the live scan; in the bring-up scan ddly
holds its placement. The same run then reached live scanning in 6,109 cycles with ddly 10,
dref 27 (the lane's eye centre is at code 10.4 and reference 27).

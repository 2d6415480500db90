# slicer: calibration found a toggle point far from the one in use

**What failed.** benches/cal_slicer.sp at tt, with the calibration shunt at 2 fins: with
the even slicer in cal and PRBS on the pad, q stayed 1 (and steady: qswing 0.06, no flips
from the traffic) for every code from 24 to 36, while tb_slicer (normal mode, same cell)
puts the zero-offset code at 30. So in calibration the toggle point sat more than 9 mV
below the one the slicer has in use, and the trim the walk finds would leave that much.

**Why.** The pair integrates for ~10 ps, and the kickback from the tail onto the two gates
settles through their source resistance in about the same time. In normal mode both gates
see 4-fin NMOS (series gate, dummy series gate, ~1.8 kohm); in calibration the in gate sees
the 2-fin shunt (~3.6 kohm), so its kickback bump is larger and longer, and the in device
is weakened for the decision.

**Fix.** Shunt at 4 fins, the same as the series gates. Rerun (cal_slicer, tt): q = 1 and
steady for codes 24..29, q = 0 at 30 (qswing <= 0.057 of vdd: no flip from the traffic),
trim_code_found = 30, offset_left_mv = +0.99 mV with the pad quiet and cal off.

# dccsense: the decision kept its old value

**What failed.** On ideal clocks at ss_hot the sensor said up = 1 for every spacing error
from −1 ps to +1 ps, although its mean difference crossed zero at −0.01 ps and reached
+11.5 mV at +1 ps (10.6 mV a ps would have flipped it by 0.1 ps). A first run at +3 ps
flipped it. Run: `tb_dcc.sp` part 2 (`benches/dcc_runs.py sense ss_hot`, schematic, the
output latch's NAND gates on xq and xb, not committed). 50 ps into the strobe xb had fallen
to 4 mV while xq stayed at 0.663 V with the higher input on xq's side.

**Why.** xq and xb drove the NAND latch's gates directly. The NMOS on the held-low side
conducts, so its gate capacitance is the larger one, and the StrongARM's nodes carried
unequal loads set by the last decision: a hysteresis of more than 11 mV (over 1 ps).

**Fix.** One 2 + 2 inverter on each of xq and xb, both high and in the same state before
every strobe, and a NOR latch behind them. At ss_hot the same deck now gives up = 1 at
0 ps (−0.12 mV) and up = 0 at +1 ps.

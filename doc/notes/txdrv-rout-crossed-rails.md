# txdrv: R_out 59 ohm at tt with vdd low and vddq high

**What failed.** tb_txdrv at tt with vdd = 0.665 V and vddq = 0.42 V: R_out 59.2 ohm driving
high and 52.4 ohm driving low, against 50 ohm +-10 % at tt (45 to 55). The reverse crossing
(vdd 0.735 V, vddq 0.38 V) gives 46.2 and 49.6 ohm, inside. The pad still swings 192 mV; the
rising delay grows by 1.3 ps, 1.1 ps more than the falling one (at vddq/4).

**Why.** The pull-up Nmpu is a source follower: in the high state its gate is at vdd and its
source at the pad, about vddq/2, so its overdrive is vdd - vddq/2 - Vt. The two rails' 5 %
add there: 0.455 V - Vt at this crossing against 0.50 V - Vt at tt, about 20 % less overdrive
on a transistor that is 31 of the 51 ohm. The pull-down's gate-source voltage is vdd and its
drain near 0 V, so it moves with vdd alone.

**Fix (proposed, cells/txdrv.sp).** Let the resistor carry more of R_out and the transistors
less. A first trial, Rs 20 -> 30 ohm, Nmpu 300 -> 480 fins, Nmpd 180 -> 290, pre-driver
x 1.5 (copy of tb_txdrv): 50.3 / 47.9 ohm at tt, 56.5 / 48.6 ohm at this crossing, 46.6 / 47.4 at
the reverse one; the pre-driver's energy goes from 3.0 to 4.6 fJ/bit at tt. It is still
1.5 ohm over. About Rs = 35 ohm with Nmpu near 600 fins would hold 55 ohm, at twice the
pre-driver energy and more junction capacitance on the pad (tx_driver_energy is already
over its plan). The other way is to state the R_out target at nominal rails and the
crossing's 59 ohm as the datasheet's worst case; the row's owner decides which.

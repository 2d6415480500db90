# tb_dcc: the sensor's means had not settled at the first strobe

**What failed.** On the rx clock path at ff_hot with R and C × 1.15 (`benches/dcc_runs.py
zero ff_hot rscale=1.15 cscale=1.15`, tb_dcc.sp part 3 as at d0e46c1, schematic), the sensor
read down at 20 ns and up at 22 ns at dcc 17, so `loop` would have stopped there on
differing decisions. A copy of that run read the means' difference at +1.39, +0.94, +0.38,
+0.18 and −0.17 mV at 19, 20, 21, 22 and 23 ns, against −0.86 mV for avg(q − qb) from 19 to
20 ns: still falling when the strobes came.

**Why.** The deck starts the four mean nodes at vdd/2, but in the path's first nanoseconds
(pad clock from 100 ps, ckamp and the line starting) q and qb sit apart and kick the means
far from their settled difference. The slow pole (2.6 ns × rscale × cscale) left 1.8 mV
(0.15 ps) of that at 20 ns with slow passives. The logic strobes 128 ns after a step on a
clock that has run since start-up (rtl/dcc.sv, SettleCycles), so the product does not see it.

**Fix.** The deck holds the four mean nodes at vdd/2 through 10-ohm switches until 3 ns
and then releases them, so the means start within a few mV of their settled difference
(commit d4c6b35). The same run then reads −0.82 to −0.92 mV from 15 to 23 ns against
avg(q − qb) −0.91 mV from 15 to 20 ns, and up at both strobes. How much the mend moved the reading at dcc 17:

| crossing | before, mV | after, mV |
|---|---|---|
| ff_hot_pslow | +0.830 | −0.923 |
| ss_cold_vhigh | −0.842 | −2.736 |
| ss_hot_pfast | −6.986 | −7.020 |

Every zero in Crossed corners (RX clock path as changed, Loop) is from the mended deck. The
zero at ss_hot in "Duty-cycle loop: yb trim in dline and the dccsense sensor" (Sensor on the
rx clock path: −0.044 ps, commit 1fd15d4, an earlier trim) was read before the mend; on the
mended deck and the present trim it is +0.126 ps (`benches/dcc_runs.py zero 16 17 18`,
commit d4c6b35), with the same decisions: up at 16 and 17, down at 18.

# Blocks: DELVTRAND sign and unit

**What was checked.** benches/mismatch.py sets each device's threshold offset through the
BSIM-CMG instance parameter DELVTRAND. A one-device deck at tt (nmos_lvt and pmos_lvt,
2 fins, DC sweep of the gate, gate voltage at 1 uA drain current; run folder
build/run/blocks/dvt) compared delvtrand = 0 with delvtrand = +0.02:

| device | gate voltage at 1 uA, 0 | with +0.02 | change |
|---|---|---|---|
| nmos_lvt (Vds 50 mV) | 244.66 mV | 224.66 mV | −20.0 mV |
| pmos_lvt (Vsd 50 mV, source 0.7 V) | 446.69 mV | 466.69 mV | |Vgs| −20.0 mV |

**Finding.** The unit is volts, and a positive value lowers the threshold magnitude of
both polarities by that amount. The draw is symmetric, so the sign changes no statistic,
but a named offset (for example rx.xse.nmpi in build/run/blocks/<run>/mm/delvtrand.txt)
lowers |Vth| when positive.

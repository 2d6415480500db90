* slicer: PMOS-input StrongARM deciding in - ref on ck rising, 6-bit tail-current trim,
* series gate from the pad with the calibration shunt to ref behind it (R3), NAND SR latch.
* in and ref sit at 0..222 mV, so the input pair is PMOS (Vsg ~ 0.5 V). Reset while ck is low
* (di, dr, oa, ob pulled to vss), evaluates while ck is high; the side with more current
* (the lower gate) rises first, so ob (ref side) wins when in > ref: q = 1 when in > ref,
* held by the SR latch while the StrongARM resets, until the next decision.
* Trim, offset-binary: the toggle point (in - ref at which q flips) is about
* (code - 31.5) x 1.5 mV, code 0 ~ -47 mV, code 63 ~ +47 mV. Bit k = 0 steers 2^k unit
* currents from the tail into the ref side (dr) through a PMOS switch and a resistor; a
* fixed 31.5 units feed the in side (di). Unit: 1.5 mV x gm of one input device.
* cal = 1 opens the series gate (the pad is isolated) and shorts the pair's in gate to ref.
* The sampling instant is ck rising plus one inverter (~4 ps, ckn falling).
* At tt (benches/tb_slicer.sp): ck-to-q 44 ps at 2 mV overdrive, 29..36 ps at 50 mV;
* capacitance on the pad 0.71 fF (series gate and pair, averaged over the clock);
* zero-offset code without mismatch 30 (cal_slicer finds 30 and leaves +0.99 mV;
* code 31 sits at +1.44 mV, code 32 at +1.88 mV).
* Loads: ck sees the clock inverter (6 + 6 fins, ~0.6 fF); q and qb need equal loads.
* Transistors: 44 (budget 45). Resistors: 14 (ideal, in the trim).
.subckt slicer in ref ck trim0 trim1 trim2 trim3 trim4 trim5 cal q qb vdd vss
* ---- input gates (R3)
* cal inverter, 2+2 fins: drives only the series gate (4 fins), static in operation
Nmpc calb cal vdd vdd pmos_lvt l=20n nfin=2
Nmnc calb cal vss vss nmos_lvt l=20n nfin=2
* series gate pad -> inp, on while cal = 0: 4 fins, Ron ~ 1.6 kohm at 0.2 V; with ~1 fF on
* inp the RC is ~2 ps, well inside the 62.5 ps UI; NMOS passes 0..222 mV with Vgs >= 0.45 V
Nms in calb inp vss nmos_lvt l=20n nfin=4
* calibration shunt inp -> ref, on while cal = 1: 4 fins, the same as the series gates, so
* in calibration both gates of the pair see the same source resistance to ref and the
* kickback leaves them alike (a 2-fin shunt moved the toggle point in cal by > 9 mV:
* doc/notes/slicer-cal-shunt.md)
Nmsh inp cal ref vss nmos_lvt l=20n nfin=4
* always-on dummy series gate on the ref side, same 4 fins: equal source impedance and
* equal kickback path on both gates of the pair
Nmsr ref vdd refp vss nmos_lvt l=20n nfin=4
* ---- clock: one inverter makes ckn (low while ck high) for the tail and the resets
* 6+6 fins: drives the tail gate (10 fins) and four reset gates (10 fins), ~1.1 fF: ~4 ps
Nmpk ckn ck vdd vdd pmos_lvt l=20n nfin=6
Nmnk ckn ck vss vss nmos_lvt l=20n nfin=6
* ---- StrongARM
* tail, 10 fins: 6 fins made the integration slow (48 ps ck-to-q at 2 mV, tt), 14 fins
* gains nothing in offset and costs current (doc/notes/slicer-speed.md)
Nmt tail ckn vdd vdd pmos_lvt l=20n nfin=10
* input pair, 12 fins each: sigma(Vth) = 15 mV/sqrt(12) = 4.3 mV per device, 6.1 mV for the
* pair; with the latch's share ~7 mV, 3 sigma ~ 21 mV, inside the +-47 mV trim reach.
* Gate ~0.6 fF each, the pad budget sees the series gate and this gate behind it
Nmpi di inp tail vdd pmos_lvt l=20n nfin=12
Nmpr dr refp tail vdd pmos_lvt l=20n nfin=12
* cross-coupled PMOS, 6 fins: pass the integrated difference to oa/ob and regenerate
* (4 fins regenerated too slowly into the latch inverters)
Nmxa oa ob di vdd pmos_lvt l=20n nfin=6
Nmxb ob oa dr vdd pmos_lvt l=20n nfin=6
* cross-coupled NMOS, 4 fins: pull the losing output back to vss
Nnxa oa ob vss vss nmos_lvt l=20n nfin=4
Nnxb ob oa vss vss nmos_lvt l=20n nfin=4
* resets while ck is low (ckn high): outputs 2 fins, integrating nodes 3 fins (they also drain the tail)
Nroa oa ckn vss vss nmos_lvt l=20n nfin=2
Nrob ob ckn vss vss nmos_lvt l=20n nfin=2
Nrdi di ckn vss vss nmos_lvt l=20n nfin=3
Nrdr dr ckn vss vss nmos_lvt l=20n nfin=3
* ---- tail-current trim. Bit k = 0 sends 2^k unit currents from the tail into dr (the ref
* side) through a PMOS switch and a resistor; a fixed branch sends 31.5 units into di. So the
* ref side gains (31.5 - code) units: code 0 -> -47 mV, code 63 -> +47 mV, 1 unit = 1.5 mV.
* The StrongARM is very sensitive to load imbalance on di/dr (an RC branch of 17 kohm and
* 0.35 fF moves the toggle point by ~10 mV), so di carries six always-off dummy branches
* and dr one always-off dummy of the fixed branch: both sides carry seven equal RC branches
* (doc/notes/slicer-trim-loading.md). A switch's source is the tail, which starts each
* evaluation at 0.2..0.4 V, so a 1-fin switch acts like ~30 kohm: fins grow with the bit
* (1, 1, 1, 1, 2, 4, fixed 4) and the resistors were set from the measured bit weights at
* tt (doc/notes/slicer-trim-weights.md): ~1.5 mV a code, code 0 -43 mV, 63 +49 mV.
Ntp0 tp0 trim0 tail vdd pmos_lvt l=20n nfin=1
Ntp1 tp1 trim1 tail vdd pmos_lvt l=20n nfin=1
Ntp2 tp2 trim2 tail vdd pmos_lvt l=20n nfin=1
Ntp3 tp3 trim3 tail vdd pmos_lvt l=20n nfin=1
Ntp4 tp4 trim4 tail vdd pmos_lvt l=20n nfin=2
Ntp5 tp5 trim5 tail vdd pmos_lvt l=20n nfin=4
Ntpf tpf vdd tail vdd pmos_lvt l=20n nfin=4
Rp0 tp0 dr {349k*rscale}
Rp1 tp1 dr {199k*rscale}
Rp2 tp2 dr {84.5k*rscale}
Rp3 tp3 dr {27.3k*rscale}
Rp4 tp4 dr {18.8k*rscale}
Rp5 tp5 dr {8.47k*rscale}
Rpf tpf dr {8.7k*rscale}
* di side: the fixed 31.5 units (switch always on) and six dummies (always off)
Ntnf tnf vss tail vdd pmos_lvt l=20n nfin=4
Ntn0 tn0 vdd tail vdd pmos_lvt l=20n nfin=1
Ntn1 tn1 vdd tail vdd pmos_lvt l=20n nfin=1
Ntn2 tn2 vdd tail vdd pmos_lvt l=20n nfin=1
Ntn3 tn3 vdd tail vdd pmos_lvt l=20n nfin=1
Ntn4 tn4 vdd tail vdd pmos_lvt l=20n nfin=2
Ntn5 tn5 vdd tail vdd pmos_lvt l=20n nfin=4
Rnf tnf di {8.7k*rscale}
Rn0 tn0 di {349k*rscale}
Rn1 tn1 di {199k*rscale}
Rn2 tn2 di {84.5k*rscale}
Rn3 tn3 di {27.3k*rscale}
Rn4 tn4 di {18.8k*rscale}
Rn5 tn5 di {8.47k*rscale}
* ---- SR latch: inverters on oa/ob (3+2 fins, equal loads on both outputs), NAND latch
Nmia na oa vdd vdd pmos_lvt l=20n nfin=3
Nnia na oa vss vss nmos_lvt l=20n nfin=2
Nmib nb ob vdd vdd pmos_lvt l=20n nfin=3
Nnib nb ob vss vss nmos_lvt l=20n nfin=2
* q = nand(nb, qb), qb = nand(na, q): 4-fin PMOS and 4-fin stacked NMOS drive the demux input
Nmq1 q nb vdd vdd pmos_lvt l=20n nfin=4
Nmq2 q qb vdd vdd pmos_lvt l=20n nfin=4
Nnq1 q nb nq vss nmos_lvt l=20n nfin=4
Nnq2 nq qb vss vss nmos_lvt l=20n nfin=4
Nmb1 qb na vdd vdd pmos_lvt l=20n nfin=4
Nmb2 qb q vdd vdd pmos_lvt l=20n nfin=4
Nnb1 qb na nb2 vss nmos_lvt l=20n nfin=4
Nnb2 nb2 q vss vss nmos_lvt l=20n nfin=4
* ---- local wire loads
Cw_calb calb vss {0.15f*wscale*cscale}
Cw_inp inp vss {0.15f*wscale*cscale}
Cw_refp refp vss {0.15f*wscale*cscale}
Cw_ckn ckn vss {0.15f*wscale*cscale}
Cw_tail tail vss {0.15f*wscale*cscale}
Cw_di di vss {0.15f*wscale*cscale}
Cw_dr dr vss {0.15f*wscale*cscale}
Cw_oa oa vss {0.15f*wscale*cscale}
Cw_ob ob vss {0.15f*wscale*cscale}
Cw_tp0 tp0 vss {0.15f*wscale*cscale}
Cw_tn0 tn0 vss {0.15f*wscale*cscale}
Cw_tp1 tp1 vss {0.15f*wscale*cscale}
Cw_tn1 tn1 vss {0.15f*wscale*cscale}
Cw_tp2 tp2 vss {0.15f*wscale*cscale}
Cw_tn2 tn2 vss {0.15f*wscale*cscale}
Cw_tp3 tp3 vss {0.15f*wscale*cscale}
Cw_tn3 tn3 vss {0.15f*wscale*cscale}
Cw_tp4 tp4 vss {0.15f*wscale*cscale}
Cw_tn4 tn4 vss {0.15f*wscale*cscale}
Cw_tp5 tp5 vss {0.15f*wscale*cscale}
Cw_tn5 tn5 vss {0.15f*wscale*cscale}
Cw_tpf tpf vss {0.15f*wscale*cscale}
Cw_tnf tnf vss {0.15f*wscale*cscale}
Cw_na na vss {0.15f*wscale*cscale}
Cw_nb nb vss {0.15f*wscale*cscale}
Cw_nq nq vss {0.15f*wscale*cscale}
Cw_nb2 nb2 vss {0.15f*wscale*cscale}
Cw_q q vss {0.15f*wscale*cscale}
Cw_qb qb vss {0.15f*wscale*cscale}
.ends slicer

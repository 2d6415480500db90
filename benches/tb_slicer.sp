tb_slicer: StrongARM slicer at one corner: resolution, clock-to-q, trim sweep, input capacitance
* Run: benches/run_deck.sh benches/tb_slicer.sp tt /work/main/build/run/slicer/tb_slicer_tt
* Clock: 8 GHz pulse (15 ps edges) through 200 ohm into a two-inverter buffer, ck carries the
* 2 fF clock-net load. in: a source through 25 ohm onto the 120 fF pad (cells/pad.sp);
* ref: 100 mV through 1 kohm onto the 2 pF of a reference node. Trim bits through 1 kohm.
* q and qb each drive the demux4 input gate pair (2 + 2 fins), the next stage.
* 0.6..3.1 ns: code 31, in - ref = 1.18 mV +- 2 mV, alternating each cycle (every decision
*   flips): resolution (clock-to-q) at 2 mV overdrive about the toggle point. 1.18 mV was
*   off_c31_mv at tt before the shunt went to 4 fins; it is now 1.44 mV, so the overdrives
*   are 1.74 and 2.26 mV (at another corner, 2 mV +- the change of the toggle point).
* 3.1..5.6 ns: in - ref = 1.18 mV +- 50 mV alternating: clock-to-q at large overdrive.
* 6 ns on: 8 ns windows, one trim code each (0 1 15 16 31 32 47 48 62 63): in ramps from
*   (code - 31.5) x 1.5 mV - 8 mV to + 8 mV about ref (0.25 mV a decision); the toggle
*   point is in - ref where q first rises (offset at that code).
* last 3 ns: in ramps 20 -> 220 -> 20 mV at 0.2 V/ns: the slicer's capacitance on the pad.
* Figures: tcq_2mv_a_ps, tcq_2mv_b_ps (ck 50 % to q 50 %, one q rise and one q fall),
*   tcq_2mv_ps and tcq_50mv_ps are the slower of a rising and a falling q.
*   off_cNN_mv (toggle point at code NN), trim_step_mv (mean over 63 codes),
*   step_cNN_mv (step from code NN-1 to NN), trim_code_zero, cin_pad_ff.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ckp 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Rck ckp ck0 200
Nb1p ck1 ck0 vdd vdd pmos_lvt l=20n nfin=4
Nb1n ck1 ck0 vss vss nmos_lvt l=20n nfin=4
Nb2p ck ck1 vdd vdd pmos_lvt l=20n nfin=8
Nb2n ck ck1 vss vss nmos_lvt l=20n nfin=8
Cck ck vss {2f*wscale*cscale}
Vref refs 0 0.1
Rref refs ref {1k*rscale}
Cref ref vss {2p*cscale}
Rin ins in 25
Xpad in vss pad
Vcal cals 0 0
Rcal cals cal 1k
Vin ins 0 dc 0.1 ac 1 pwl(0n 0.1 0.5325n 0.1 0.5425n 0.10318 0.6575n 0.10318 0.6675n 0.09918 0.7825n 0.09918 0.7925n 0.10318 0.9075n 0.10318 0.9175n 0.09918 1.033n 0.09918 1.043n 0.10318 1.157n 0.10318 1.168n 0.09918 1.282n 0.09918 1.293n 0.10318 1.407n 0.10318 1.418n 0.09918 1.532n 0.09918 1.543n 0.10318 1.658n 0.10318 1.668n 0.09918 1.782n 0.09918 1.793n 0.10318 1.908n 0.10318 1.917n 0.09918 2.033n 0.09918 2.042n 0.10318 2.158n 0.10318 2.168n 0.09918 2.282n 0.09918 2.292n 0.10318 2.408n 0.10318 2.417n 0.09918 2.533n 0.09918 2.543n 0.10318 2.658n 0.10318 2.667n 0.09918 2.783n 0.09918 2.792n 0.10318 2.908n 0.10318 2.918n 0.09918 3.033n 0.09918 3.042n 0.10318 3.158n 0.10318 3.167n 0.15118 3.283n 0.15118 3.293n 0.05118 3.408n 0.05118 3.417n 0.15118 3.533n 0.15118 3.542n 0.05118 3.658n 0.05118 3.668n 0.15118 3.783n 0.15118 3.792n 0.05118 3.908n 0.05118 3.917n 0.15118 4.032n 0.15118 4.042n 0.05118 4.157n 0.05118 4.167n 0.15118 4.283n 0.15118 4.293n 0.05118 4.407n 0.05118 4.417n 0.15118 4.533n 0.15118 4.542n 0.05118 4.658n 0.05118 4.668n 0.15118 4.782n 0.15118 4.792n 0.05118 4.908n 0.05118 4.918n 0.15118 5.033n 0.15118 5.043n 0.05118 5.157n 0.05118 5.167n 0.15118 5.283n 0.15118 5.293n 0.05118 5.408n 0.05118 5.418n 0.15118 5.532n 0.15118 5.542n 0.05118 5.7n 0.05118 5.72n 0.1 6n 0.1 6.02n 0.04475 6.3n 0.04475 13.9n 0.06075 14n 0.06075 14.02n 0.04625 14.3n 0.04625 21.9n 0.06225 22n 0.06225 22.02n 0.06725 22.3n 0.06725 29.9n 0.08325 30n 0.08325 30.02n 0.06875 30.3n 0.06875 37.9n 0.08475 38n 0.08475 38.02n 0.09125 38.3n 0.09125 45.9n 0.10725 46n 0.10725 46.02n 0.09275 46.3n 0.09275 53.9n 0.10875 54n 0.10875 54.02n 0.11525 54.3n 0.11525 61.9n 0.13125 62n 0.13125 62.02n 0.11675 62.3n 0.11675 69.9n 0.13275 70n 0.13275 70.02n 0.13775 70.3n 0.13775 77.9n 0.15375 78n 0.15375 78.02n 0.13925 78.3n 0.13925 85.9n 0.15525 86n 0.15525 86.1n 0.02 86.46n 0.02 87.46n 0.22 87.96n 0.22 88.96n 0.02)
Vt0 trs0 0 pwl(0n {vdd} 6n {vdd} 6.02n {0} 14n {0} 14.02n {vdd} 22n {vdd} 22.02n {vdd} 30n {vdd} 30.02n {0} 38n {0} 38.02n {vdd} 46n {vdd} 46.02n {0} 54n {0} 54.02n {vdd} 62n {vdd} 62.02n {0} 70n {0} 70.02n {0} 78n {0} 78.02n {vdd})
Rt0 trs0 trim0 1k
Vt1 trs1 0 pwl(0n {vdd} 6n {vdd} 6.02n {0} 14n {0} 14.02n {0} 22n {0} 22.02n {vdd} 30n {vdd} 30.02n {0} 38n {0} 38.02n {vdd} 46n {vdd} 46.02n {0} 54n {0} 54.02n {vdd} 62n {vdd} 62.02n {0} 70n {0} 70.02n {vdd} 78n {vdd} 78.02n {vdd})
Rt1 trs1 trim1 1k
Vt2 trs2 0 pwl(0n {vdd} 6n {vdd} 6.02n {0} 14n {0} 14.02n {0} 22n {0} 22.02n {vdd} 30n {vdd} 30.02n {0} 38n {0} 38.02n {vdd} 46n {vdd} 46.02n {0} 54n {0} 54.02n {vdd} 62n {vdd} 62.02n {0} 70n {0} 70.02n {vdd} 78n {vdd} 78.02n {vdd})
Rt2 trs2 trim2 1k
Vt3 trs3 0 pwl(0n {vdd} 6n {vdd} 6.02n {0} 14n {0} 14.02n {0} 22n {0} 22.02n {vdd} 30n {vdd} 30.02n {0} 38n {0} 38.02n {vdd} 46n {vdd} 46.02n {0} 54n {0} 54.02n {vdd} 62n {vdd} 62.02n {0} 70n {0} 70.02n {vdd} 78n {vdd} 78.02n {vdd})
Rt3 trs3 trim3 1k
Vt4 trs4 0 pwl(0n {vdd} 6n {vdd} 6.02n {0} 14n {0} 14.02n {0} 22n {0} 22.02n {0} 30n {0} 30.02n {vdd} 38n {vdd} 38.02n {vdd} 46n {vdd} 46.02n {0} 54n {0} 54.02n {0} 62n {0} 62.02n {vdd} 70n {vdd} 70.02n {vdd} 78n {vdd} 78.02n {vdd})
Rt4 trs4 trim4 1k
Vt5 trs5 0 pwl(0n {0} 6n {0} 6.02n {0} 14n {0} 14.02n {0} 22n {0} 22.02n {0} 30n {0} 30.02n {0} 38n {0} 38.02n {0} 46n {0} 46.02n {vdd} 54n {vdd} 54.02n {vdd} 62n {vdd} 62.02n {vdd} 70n {vdd} 70.02n {vdd} 78n {vdd} 78.02n {vdd})
Rt5 trs5 trim5 1k
* the slicer input current is sensed by Vsen (0 V) between the pad and the slicer
Vsen in ins_s 0
Xs ins_s ref ck trim0 trim1 trim2 trim3 trim4 trim5 cal q qb vdd vss slicer
* next stage: the demux4 input latch gate pair on q, an equal dummy on qb
Nlqp lq q vdd vdd pmos_lvt l=20n nfin=2
Nlqn lq q vss vss nmos_lvt l=20n nfin=2
Nlbp lb qb vdd vdd pmos_lvt l=20n nfin=2
Nlbn lb qb vss vss nmos_lvt l=20n nfin=2
.tran 0.5p 89.2n
* resolution: ck rises at 0.1n + n x 125p; count edges from 0.6 ns
.meas tran tcq_2mv_a trig v(ck) val={vdd/2} rise=1 td=1.3n targ v(q) val={vdd/2} cross=1 td=1.3n
.meas tran tcq_2mv_a_ps param='tcq_2mv_a*1e12'
.meas tran tcq_2mv_b trig v(ck) val={vdd/2} rise=1 td=1.425n targ v(q) val={vdd/2} cross=1 td=1.425n
.meas tran tcq_2mv_b_ps param='tcq_2mv_b*1e12'
.meas tran tcq_50mv_a trig v(ck) val={vdd/2} rise=1 td=4.3n targ v(q) val={vdd/2} cross=1 td=4.3n
.meas tran tcq_50mv_a_ps param='tcq_50mv_a*1e12'
.meas tran tcq_50mv_b trig v(ck) val={vdd/2} rise=1 td=4.425n targ v(q) val={vdd/2} cross=1 td=4.425n
.meas tran tcq_50mv_b_ps param='tcq_50mv_b*1e12'
.meas tran tcq_2mv_ps param='max(tcq_2mv_a_ps,tcq_2mv_b_ps)'
.meas tran tcq_50mv_ps param='max(tcq_50mv_a_ps,tcq_50mv_b_ps)'
.meas tran vi_c0 find v(in) when v(q)={vdd/2} rise=1 td=6.4n
.meas tran vr_c0 find v(ref) when v(q)={vdd/2} rise=1 td=6.4n
.meas tran off_c0_mv param='(vi_c0-vr_c0)*1e3'
.meas tran vi_c1 find v(in) when v(q)={vdd/2} rise=1 td=14.4n
.meas tran vr_c1 find v(ref) when v(q)={vdd/2} rise=1 td=14.4n
.meas tran off_c1_mv param='(vi_c1-vr_c1)*1e3'
.meas tran vi_c15 find v(in) when v(q)={vdd/2} rise=1 td=22.4n
.meas tran vr_c15 find v(ref) when v(q)={vdd/2} rise=1 td=22.4n
.meas tran off_c15_mv param='(vi_c15-vr_c15)*1e3'
.meas tran vi_c16 find v(in) when v(q)={vdd/2} rise=1 td=30.4n
.meas tran vr_c16 find v(ref) when v(q)={vdd/2} rise=1 td=30.4n
.meas tran off_c16_mv param='(vi_c16-vr_c16)*1e3'
.meas tran vi_c31 find v(in) when v(q)={vdd/2} rise=1 td=38.4n
.meas tran vr_c31 find v(ref) when v(q)={vdd/2} rise=1 td=38.4n
.meas tran off_c31_mv param='(vi_c31-vr_c31)*1e3'
.meas tran vi_c32 find v(in) when v(q)={vdd/2} rise=1 td=46.4n
.meas tran vr_c32 find v(ref) when v(q)={vdd/2} rise=1 td=46.4n
.meas tran off_c32_mv param='(vi_c32-vr_c32)*1e3'
.meas tran vi_c47 find v(in) when v(q)={vdd/2} rise=1 td=54.4n
.meas tran vr_c47 find v(ref) when v(q)={vdd/2} rise=1 td=54.4n
.meas tran off_c47_mv param='(vi_c47-vr_c47)*1e3'
.meas tran vi_c48 find v(in) when v(q)={vdd/2} rise=1 td=62.4n
.meas tran vr_c48 find v(ref) when v(q)={vdd/2} rise=1 td=62.4n
.meas tran off_c48_mv param='(vi_c48-vr_c48)*1e3'
.meas tran vi_c62 find v(in) when v(q)={vdd/2} rise=1 td=70.4n
.meas tran vr_c62 find v(ref) when v(q)={vdd/2} rise=1 td=70.4n
.meas tran off_c62_mv param='(vi_c62-vr_c62)*1e3'
.meas tran vi_c63 find v(in) when v(q)={vdd/2} rise=1 td=78.4n
.meas tran vr_c63 find v(ref) when v(q)={vdd/2} rise=1 td=78.4n
.meas tran off_c63_mv param='(vi_c63-vr_c63)*1e3'
.meas tran trim_step_mv param='(off_c63_mv-off_c0_mv)/63'
.meas tran step_c1_mv param='off_c1_mv-off_c0_mv'
.meas tran step_c16_mv param='off_c16_mv-off_c15_mv'
.meas tran step_c32_mv param='off_c32_mv-off_c31_mv'
.meas tran step_c48_mv param='off_c48_mv-off_c47_mv'
.meas tran step_c63_mv param='off_c63_mv-off_c62_mv'
.meas tran step_min_mv param='min(min(min(step_c1_mv,step_c16_mv),min(step_c32_mv,step_c48_mv)),step_c63_mv)'
.meas tran trim_code_zero param='floor(31.5-(off_c31_mv+off_c32_mv)/2/trim_step_mv+0.5)'
* input capacitance: mean slicer input current over 8 clock periods of a 0.2 V/ns ramp up
* and of the ramp down; C = (i_up - i_dn)/(2 x 0.2 V/ns), leakage cancels, kickback averages out
.meas tran iup avg i(Vsen) from=86.713n to=87.213n
.meas tran idn avg i(Vsen) from=88.213n to=88.713n
.meas tran cin_pad_ff param='(iup-idn)/(2*0.2e9)*1e15'
.end

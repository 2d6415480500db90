temp_speed: inverter chain delay and StrongARM decision time (cold against hot)
* Run at the four process/temperature corners:
*   for c in ss_cold ss_hot ff_cold ff_hot; do
*     benches/run_deck.sh benches/temp_speed.sp $c /work/main/build/run/slicer/temp_speed_$c; done
* Inverter chain: 8 inverters of 2 + 2 fins (lvt), each loading the next and 0.15 fF of
* wire, driven from a 4 GHz pulse (15 ps edges) through 200 ohm and a first inverter;
* inv_delay_ps is the mean of the rising and falling delay per stage over stages 1..8.
* StrongARM: cells/slicer.sp at mid-scale trim (code 31), ref 100 mV through 1.5 kohm onto
* 2 pF, the pad (120 fF through 25 ohm) alternating 50 mV above and below ref each cycle
* (offsets at these corners are a few mV, so every decision flips q); ck is an 8 GHz pulse
* through 200 ohm and two inverters. sa_decide_ps: ck 50 % to the first StrongARM output
* (oa or ob) at vdd/2; sa_tcq_ps: ck 50 % to q 50 %; the slower of two successive decisions.
Vdd vdd 0 {vdd}
Vss vss 0 0
* ---- inverter chain
Vpi pis 0 pulse(0 {vdd} 200p 15p 15p 110p 250p)
Rpi pis i0 200
Ni0p i1 i0 vdd vdd pmos_lvt l=20n nfin=2
Ni0n i1 i0 vss vss nmos_lvt l=20n nfin=2
Ni1p i2 i1 vdd vdd pmos_lvt l=20n nfin=2
Ni1n i2 i1 vss vss nmos_lvt l=20n nfin=2
Ni2p i3 i2 vdd vdd pmos_lvt l=20n nfin=2
Ni2n i3 i2 vss vss nmos_lvt l=20n nfin=2
Ni3p i4 i3 vdd vdd pmos_lvt l=20n nfin=2
Ni3n i4 i3 vss vss nmos_lvt l=20n nfin=2
Ni4p i5 i4 vdd vdd pmos_lvt l=20n nfin=2
Ni4n i5 i4 vss vss nmos_lvt l=20n nfin=2
Ni5p i6 i5 vdd vdd pmos_lvt l=20n nfin=2
Ni5n i6 i5 vss vss nmos_lvt l=20n nfin=2
Ni6p i7 i6 vdd vdd pmos_lvt l=20n nfin=2
Ni6n i7 i6 vss vss nmos_lvt l=20n nfin=2
Ni7p i8 i7 vdd vdd pmos_lvt l=20n nfin=2
Ni7n i8 i7 vss vss nmos_lvt l=20n nfin=2
Ni8p i9 i8 vdd vdd pmos_lvt l=20n nfin=2
Ni8n i9 i8 vss vss nmos_lvt l=20n nfin=2
Ni9p i10 i9 vdd vdd pmos_lvt l=20n nfin=2
Ni9n i10 i9 vss vss nmos_lvt l=20n nfin=2
Cw1 i1 vss {0.15f*wscale*cscale}
Cw2 i2 vss {0.15f*wscale*cscale}
Cw3 i3 vss {0.15f*wscale*cscale}
Cw4 i4 vss {0.15f*wscale*cscale}
Cw5 i5 vss {0.15f*wscale*cscale}
Cw6 i6 vss {0.15f*wscale*cscale}
Cw7 i7 vss {0.15f*wscale*cscale}
Cw8 i8 vss {0.15f*wscale*cscale}
Cw9 i9 vss {0.15f*wscale*cscale}
Cw10 i10 vss {0.15f*wscale*cscale}
* ---- StrongARM slicer
Vck ckp 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Rck ckp ck0 200
Nb1p ck1 ck0 vdd vdd pmos_lvt l=20n nfin=4
Nb1n ck1 ck0 vss vss nmos_lvt l=20n nfin=4
Nb2p ck ck1 vdd vdd pmos_lvt l=20n nfin=8
Nb2n ck ck1 vss vss nmos_lvt l=20n nfin=8
Cck ck vss {2f*wscale*cscale}
Vrf rfs 0 0.1
Rrf rfs ref {1.5k*rscale}
Crf ref vss {2p*cscale}
* pad: +-50 mV about 100 mV, changing at ck falling (10 ps edges)
Vin ins 0 pulse(0.05 0.15 182.5p 10p 10p 115p 250p)
Rin ins in 25
Xpad in vss pad
Vhi hi 0 {vdd}
Vlo lo 0 0
Xs in ref ck hi hi hi hi hi lo lo q qb vdd vss slicer
Nlqp lq q vdd vdd pmos_lvt l=20n nfin=2
Nlqn lq q vss vss nmos_lvt l=20n nfin=2
Nlbp lb qb vdd vdd pmos_lvt l=20n nfin=2
Nlbn lb qb vss vss nmos_lvt l=20n nfin=2
.tran 0.5p 1.5n
* inverter chain: stage 1 input i1 to stage 9 input i9 (8 stages), rising and falling
.meas tran tchr trig v(i1) val={vdd/2} rise=2 targ v(i9) val={vdd/2} rise=2
.meas tran tchf trig v(i1) val={vdd/2} fall=2 targ v(i9) val={vdd/2} fall=2
.meas tran inv_delay_ps param='(tchr+tchf)/2/8*1e12'
* StrongARM: decisions at the ck edges just after 0.855 ns and 0.98 ns (ck 50 % ~15 ps later)
.meas tran tda trig v(ck) val={vdd/2} rise=1 td=0.855n targ v(xs.oa) val={vdd/2} rise=1 td=0.855n
.meas tran tdb trig v(ck) val={vdd/2} rise=1 td=0.855n targ v(xs.ob) val={vdd/2} rise=1 td=0.855n
.meas tran tdc trig v(ck) val={vdd/2} rise=1 td=0.98n targ v(xs.oa) val={vdd/2} rise=1 td=0.98n
.meas tran tdd trig v(ck) val={vdd/2} rise=1 td=0.98n targ v(xs.ob) val={vdd/2} rise=1 td=0.98n
.meas tran sa_decide_ps param='max(min(tda,tdb),min(tdc,tdd))*1e12'
.meas tran tqa trig v(ck) val={vdd/2} rise=1 td=0.855n targ v(q) val={vdd/2} cross=1 td=0.855n
.meas tran tqb trig v(ck) val={vdd/2} rise=1 td=0.98n targ v(q) val={vdd/2} cross=1 td=0.98n
.meas tran sa_tcq_ps param='max(tqa,tqb)*1e12'
.end

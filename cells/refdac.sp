* refdac: unbuffered 6-bit reference ladder, 64 resistor taps and an NMOS tree onto ref
* ---- tree switch pairs, one size a level: out = even while sel is low, odd while it is high
* Fins grow toward ref, ~ 1/sqrt(switches in the level): least series R for the total area.
.subckt refdac_pair48 even odd sel selb out vss
Neven even selb out vss nmos_slvt l=20n nfin=48  $ level 0, 64 switches; slvt passes 0..222 mV with Vgs >= 0.48 V
Nodd odd sel out vss nmos_slvt l=20n nfin=48
Cw out vss {0.15f*wscale*cscale}
.ends refdac_pair48
.subckt refdac_pair72 even odd sel selb out vss
Neven even selb out vss nmos_slvt l=20n nfin=72  $ level 1, 32 switches
Nodd odd sel out vss nmos_slvt l=20n nfin=72
Cw out vss {0.15f*wscale*cscale}
.ends refdac_pair72
.subckt refdac_pair96 even odd sel selb out vss
Neven even selb out vss nmos_slvt l=20n nfin=96  $ level 2, 16 switches
Nodd odd sel out vss nmos_slvt l=20n nfin=96
Cw out vss {0.15f*wscale*cscale}
.ends refdac_pair96
.subckt refdac_pair144 even odd sel selb out vss
Neven even selb out vss nmos_slvt l=20n nfin=144  $ level 3, 8 switches
Nodd odd sel out vss nmos_slvt l=20n nfin=144
Cw out vss {0.15f*wscale*cscale}
.ends refdac_pair144
* Levels 4 and 5 use lvt: an off slvt switch there leaked enough at ff_hot to make code 32
* read below code 31.
.subckt refdac_pair192 even odd sel selb out vss
Neven even selb out vss nmos_lvt l=20n nfin=192  $ level 4, 4 switches, lvt
Nodd odd sel out vss nmos_lvt l=20n nfin=192
Cw out vss {0.15f*wscale*cscale}
.ends refdac_pair192
.subckt refdac_pair288 even odd sel selb out vss
Neven even selb out vss nmos_lvt l=20n nfin=288  $ level 5, 2 switches, lvt; no wire cap, out is ref on the decap
Nodd odd sel out vss nmos_lvt l=20n nfin=288
.ends refdac_pair288
* ---- ladder segment: taps t0..t7, its ends on the ports, and tree levels 0 and 1
.subckt refdac_segment t0 t7 code0 code0b code1 code1b b0 b1 vss
Ru1 t1 t0 {35*rscale}  $ 35 ohm a step: 3.5 mV at 0.70 V
Ru2 t2 t1 {35*rscale}
Ru3 t3 t2 {35*rscale}
Ru4 t4 t3 {35*rscale}
Ru5 t5 t4 {35*rscale}
Ru6 t6 t5 {35*rscale}
Ru7 t7 t6 {35*rscale}
Cw_t0 t0 vss {0.15f*wscale*cscale}
Cw_t1 t1 vss {0.15f*wscale*cscale}
Cw_t2 t2 vss {0.15f*wscale*cscale}
Cw_t3 t3 vss {0.15f*wscale*cscale}
Cw_t4 t4 vss {0.15f*wscale*cscale}
Cw_t5 t5 vss {0.15f*wscale*cscale}
Cw_t6 t6 vss {0.15f*wscale*cscale}
Cw_t7 t7 vss {0.15f*wscale*cscale}
Xa0 t0 t1 code0 code0b a0 vss refdac_pair48
Xa1 t2 t3 code0 code0b a1 vss refdac_pair48
Xa2 t4 t5 code0 code0b a2 vss refdac_pair48
Xa3 t6 t7 code0 code0b a3 vss refdac_pair48
Xb0 a0 a1 code1 code1b b0 vss refdac_pair72
Xb1 a2 a3 code1 code1b b1 vss refdac_pair72
.ends refdac_segment
* ---- code inverter: 4 + 4 fins drive ~0.1 pF of static switch gates
.subckt refdac_inverter in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=4
Nn out in vss vss nmos_lvt l=20n nfin=4
Cw out vss {0.15f*wscale*cscale}
.ends refdac_inverter
* ---- the ladder
.subckt refdac code0 code1 code2 code3 code4 code5 ref vdd vss
* ladder: vdd - Rtop - t63 .. t0 (63 x 35 ohm) - Rbot - vss, 7.0 kohm, 100 uA
Rtop vdd t63 {4775*rscale}  $ puts t63 at 222.5 mV
Ru56 t56 t55 {35*rscale}  $ segment to segment, 35 ohm as inside one
Ru48 t48 t47 {35*rscale}
Ru40 t40 t39 {35*rscale}
Ru32 t32 t31 {35*rscale}
Ru24 t24 t23 {35*rscale}
Ru16 t16 t15 {35*rscale}
Ru8 t8 t7 {35*rscale}
Rbot t0 vss {20*rscale}  $ puts t0 at 2 mV
* inverted codes
Xi0 code0 code0b vdd vss refdac_inverter
Xi1 code1 code1b vdd vss refdac_inverter
Xi2 code2 code2b vdd vss refdac_inverter
Xi3 code3 code3b vdd vss refdac_inverter
Xi4 code4 code4b vdd vss refdac_inverter
Xi5 code5 code5b vdd vss refdac_inverter
* segments: taps 8j to 8j+7 onto b(2j) and b(2j+1)
Xs0 t0 t7 code0 code0b code1 code1b b0 b1 vss refdac_segment
Xs1 t8 t15 code0 code0b code1 code1b b2 b3 vss refdac_segment
Xs2 t16 t23 code0 code0b code1 code1b b4 b5 vss refdac_segment
Xs3 t24 t31 code0 code0b code1 code1b b6 b7 vss refdac_segment
Xs4 t32 t39 code0 code0b code1 code1b b8 b9 vss refdac_segment
Xs5 t40 t47 code0 code0b code1 code1b b10 b11 vss refdac_segment
Xs6 t48 t55 code0 code0b code1 code1b b12 b13 vss refdac_segment
Xs7 t56 t63 code0 code0b code1 code1b b14 b15 vss refdac_segment
* level 2
Xc0 b0 b1 code2 code2b c0 vss refdac_pair96
Xc1 b2 b3 code2 code2b c1 vss refdac_pair96
Xc2 b4 b5 code2 code2b c2 vss refdac_pair96
Xc3 b6 b7 code2 code2b c3 vss refdac_pair96
Xc4 b8 b9 code2 code2b c4 vss refdac_pair96
Xc5 b10 b11 code2 code2b c5 vss refdac_pair96
Xc6 b12 b13 code2 code2b c6 vss refdac_pair96
Xc7 b14 b15 code2 code2b c7 vss refdac_pair96
* level 3
Xd0 c0 c1 code3 code3b d0 vss refdac_pair144
Xd1 c2 c3 code3 code3b d1 vss refdac_pair144
Xd2 c4 c5 code3 code3b d2 vss refdac_pair144
Xd3 c6 c7 code3 code3b d3 vss refdac_pair144
* level 4
Xe0 d0 d1 code4 code4b e0 vss refdac_pair192
Xe1 d2 d3 code4 code4b e1 vss refdac_pair192
* level 5
Xref e0 e1 code5 code5b ref vss refdac_pair288
Cdec ref vss {2p*cscale}  $ holds ref against the slicers' kickback (R2); 1.7 pF at the ff corners
.ends refdac

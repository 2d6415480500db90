tb_refdac: 6-bit reference ladder at one corner: every code, steps, reversals, settling
* Run: benches/run_deck.sh benches/tb_refdac.sp tt /work/main/build/run/slicer/tb_refdac_tt
* Codes from sources with 20 ps edges through 100 ohm (static CMOS levels of the logic).
* Load on ref: the ref side of two slicers (dummy series gate 4 fins + input gate 12 fins).
* 0..1.6 us: code k held 25 ns from t = 25 ns x k; ref_cK is ref at the end of its window.
* then settling: 0 -> 63, 63 -> 0, 31 -> 32, 32 -> 31, each held 60 ns; err20_* is
* |ref 20 ns after the change - ref 58 ns after it| (0.5 LSB = 1.75 mV).
* Figures: ref_low_mv (code 0), ref_high_mv (code 63), step_max_mv, step_min_mv,
*   reversals (adjacent steps of the wrong sign), err20_*_mv, ladder_ua, ref_c*_mv.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vc0 cs0 0 pwl(0n {0} 25n {0} 25.02n {vdd} 50n {vdd} 50.02n {0} 75n {0} 75.02n {vdd} 100n {vdd} 100.02n {0} 125n {0} 125.02n {vdd} 150n {vdd} 150.02n {0} 175n {0} 175.02n {vdd} 200n {vdd} 200.02n {0} 225n {0} 225.02n {vdd} 250n {vdd} 250.02n {0} 275n {0} 275.02n {vdd} 300n {vdd} 300.02n {0} 325n {0} 325.02n {vdd} 350n {vdd} 350.02n {0} 375n {0} 375.02n {vdd} 400n {vdd} 400.02n {0} 425n {0} 425.02n {vdd} 450n {vdd} 450.02n {0} 475n {0} 475.02n {vdd} 500n {vdd} 500.02n {0} 525n {0} 525.02n {vdd} 550n {vdd} 550.02n {0} 575n {0} 575.02n {vdd} 600n {vdd} 600.02n {0} 625n {0} 625.02n {vdd} 650n {vdd} 650.02n {0} 675n {0} 675.02n {vdd} 700n {vdd} 700.02n {0} 725n {0} 725.02n {vdd} 750n {vdd} 750.02n {0} 775n {0} 775.02n {vdd} 800n {vdd} 800.02n {0} 825n {0} 825.02n {vdd} 850n {vdd} 850.02n {0} 875n {0} 875.02n {vdd} 900n {vdd} 900.02n {0} 925n {0} 925.02n {vdd} 950n {vdd} 950.02n {0} 975n {0} 975.02n {vdd} 1000n {vdd} 1000.02n {0} 1025n {0} 1025.02n {vdd} 1050n {vdd} 1050.02n {0} 1075n {0} 1075.02n {vdd} 1100n {vdd} 1100.02n {0} 1125n {0} 1125.02n {vdd} 1150n {vdd} 1150.02n {0} 1175n {0} 1175.02n {vdd} 1200n {vdd} 1200.02n {0} 1225n {0} 1225.02n {vdd} 1250n {vdd} 1250.02n {0} 1275n {0} 1275.02n {vdd} 1300n {vdd} 1300.02n {0} 1325n {0} 1325.02n {vdd} 1350n {vdd} 1350.02n {0} 1375n {0} 1375.02n {vdd} 1400n {vdd} 1400.02n {0} 1425n {0} 1425.02n {vdd} 1450n {vdd} 1450.02n {0} 1475n {0} 1475.02n {vdd} 1500n {vdd} 1500.02n {0} 1525n {0} 1525.02n {vdd} 1550n {vdd} 1550.02n {0} 1575n {0} 1575.02n {vdd} 1600n {vdd} 1600.02n {0} 1660n {0} 1660.02n {vdd} 1780n {vdd} 1780.02n {0} 1840n {0} 1840.02n {vdd} 1900n {vdd} 1900.02n {0} 2020n {0} 2020.02n {vdd})
Rc0 cs0 code0 100
Vc1 cs1 0 pwl(0n {0} 50n {0} 50.02n {vdd} 100n {vdd} 100.02n {0} 150n {0} 150.02n {vdd} 200n {vdd} 200.02n {0} 250n {0} 250.02n {vdd} 300n {vdd} 300.02n {0} 350n {0} 350.02n {vdd} 400n {vdd} 400.02n {0} 450n {0} 450.02n {vdd} 500n {vdd} 500.02n {0} 550n {0} 550.02n {vdd} 600n {vdd} 600.02n {0} 650n {0} 650.02n {vdd} 700n {vdd} 700.02n {0} 750n {0} 750.02n {vdd} 800n {vdd} 800.02n {0} 850n {0} 850.02n {vdd} 900n {vdd} 900.02n {0} 950n {0} 950.02n {vdd} 1000n {vdd} 1000.02n {0} 1050n {0} 1050.02n {vdd} 1100n {vdd} 1100.02n {0} 1150n {0} 1150.02n {vdd} 1200n {vdd} 1200.02n {0} 1250n {0} 1250.02n {vdd} 1300n {vdd} 1300.02n {0} 1350n {0} 1350.02n {vdd} 1400n {vdd} 1400.02n {0} 1450n {0} 1450.02n {vdd} 1500n {vdd} 1500.02n {0} 1550n {0} 1550.02n {vdd} 1600n {vdd} 1600.02n {0} 1660n {0} 1660.02n {vdd} 1780n {vdd} 1780.02n {0} 1840n {0} 1840.02n {vdd} 1900n {vdd} 1900.02n {0} 2020n {0} 2020.02n {vdd})
Rc1 cs1 code1 100
Vc2 cs2 0 pwl(0n {0} 100n {0} 100.02n {vdd} 200n {vdd} 200.02n {0} 300n {0} 300.02n {vdd} 400n {vdd} 400.02n {0} 500n {0} 500.02n {vdd} 600n {vdd} 600.02n {0} 700n {0} 700.02n {vdd} 800n {vdd} 800.02n {0} 900n {0} 900.02n {vdd} 1000n {vdd} 1000.02n {0} 1100n {0} 1100.02n {vdd} 1200n {vdd} 1200.02n {0} 1300n {0} 1300.02n {vdd} 1400n {vdd} 1400.02n {0} 1500n {0} 1500.02n {vdd} 1600n {vdd} 1600.02n {0} 1660n {0} 1660.02n {vdd} 1780n {vdd} 1780.02n {0} 1840n {0} 1840.02n {vdd} 1900n {vdd} 1900.02n {0} 2020n {0} 2020.02n {vdd})
Rc2 cs2 code2 100
Vc3 cs3 0 pwl(0n {0} 200n {0} 200.02n {vdd} 400n {vdd} 400.02n {0} 600n {0} 600.02n {vdd} 800n {vdd} 800.02n {0} 1000n {0} 1000.02n {vdd} 1200n {vdd} 1200.02n {0} 1400n {0} 1400.02n {vdd} 1600n {vdd} 1600.02n {0} 1660n {0} 1660.02n {vdd} 1780n {vdd} 1780.02n {0} 1840n {0} 1840.02n {vdd} 1900n {vdd} 1900.02n {0} 2020n {0} 2020.02n {vdd})
Rc3 cs3 code3 100
Vc4 cs4 0 pwl(0n {0} 400n {0} 400.02n {vdd} 800n {vdd} 800.02n {0} 1200n {0} 1200.02n {vdd} 1600n {vdd} 1600.02n {0} 1660n {0} 1660.02n {vdd} 1780n {vdd} 1780.02n {0} 1840n {0} 1840.02n {vdd} 1900n {vdd} 1900.02n {0} 2020n {0} 2020.02n {vdd})
Rc4 cs4 code4 100
Vc5 cs5 0 pwl(0n {0} 800n {0} 800.02n {vdd} 1600n {vdd} 1600.02n {0} 1660n {0} 1660.02n {vdd} 1780n {vdd} 1780.02n {0} 1900n {0} 1900.02n {vdd} 2020n {vdd} 2020.02n {0})
Rc5 cs5 code5 100
Xd code0 code1 code2 code3 code4 code5 ref vlad vss refdac
* next stage: ref side of the even and odd slicers
Nl1s ref vdd rp1 vss nmos_lvt l=20n nfin=4
Nl1p vdd rp1 vdd vdd pmos_lvt l=20n nfin=12
Nl2s ref vdd rp2 vss nmos_lvt l=20n nfin=4
Nl2p vdd rp2 vdd vdd pmos_lvt l=20n nfin=12
Vsup vdd vlad 0
.tran 20p 2080n
.meas tran r0 find v(ref) at=24.5n
.meas tran ref_c0_mv param='r0*1e3'
.meas tran r1 find v(ref) at=49.5n
.meas tran ref_c1_mv param='r1*1e3'
.meas tran r2 find v(ref) at=74.5n
.meas tran ref_c2_mv param='r2*1e3'
.meas tran r3 find v(ref) at=99.5n
.meas tran ref_c3_mv param='r3*1e3'
.meas tran r4 find v(ref) at=124.5n
.meas tran ref_c4_mv param='r4*1e3'
.meas tran r5 find v(ref) at=149.5n
.meas tran ref_c5_mv param='r5*1e3'
.meas tran r6 find v(ref) at=174.5n
.meas tran ref_c6_mv param='r6*1e3'
.meas tran r7 find v(ref) at=199.5n
.meas tran ref_c7_mv param='r7*1e3'
.meas tran r8 find v(ref) at=224.5n
.meas tran ref_c8_mv param='r8*1e3'
.meas tran r9 find v(ref) at=249.5n
.meas tran ref_c9_mv param='r9*1e3'
.meas tran r10 find v(ref) at=274.5n
.meas tran ref_c10_mv param='r10*1e3'
.meas tran r11 find v(ref) at=299.5n
.meas tran ref_c11_mv param='r11*1e3'
.meas tran r12 find v(ref) at=324.5n
.meas tran ref_c12_mv param='r12*1e3'
.meas tran r13 find v(ref) at=349.5n
.meas tran ref_c13_mv param='r13*1e3'
.meas tran r14 find v(ref) at=374.5n
.meas tran ref_c14_mv param='r14*1e3'
.meas tran r15 find v(ref) at=399.5n
.meas tran ref_c15_mv param='r15*1e3'
.meas tran r16 find v(ref) at=424.5n
.meas tran ref_c16_mv param='r16*1e3'
.meas tran r17 find v(ref) at=449.5n
.meas tran ref_c17_mv param='r17*1e3'
.meas tran r18 find v(ref) at=474.5n
.meas tran ref_c18_mv param='r18*1e3'
.meas tran r19 find v(ref) at=499.5n
.meas tran ref_c19_mv param='r19*1e3'
.meas tran r20 find v(ref) at=524.5n
.meas tran ref_c20_mv param='r20*1e3'
.meas tran r21 find v(ref) at=549.5n
.meas tran ref_c21_mv param='r21*1e3'
.meas tran r22 find v(ref) at=574.5n
.meas tran ref_c22_mv param='r22*1e3'
.meas tran r23 find v(ref) at=599.5n
.meas tran ref_c23_mv param='r23*1e3'
.meas tran r24 find v(ref) at=624.5n
.meas tran ref_c24_mv param='r24*1e3'
.meas tran r25 find v(ref) at=649.5n
.meas tran ref_c25_mv param='r25*1e3'
.meas tran r26 find v(ref) at=674.5n
.meas tran ref_c26_mv param='r26*1e3'
.meas tran r27 find v(ref) at=699.5n
.meas tran ref_c27_mv param='r27*1e3'
.meas tran r28 find v(ref) at=724.5n
.meas tran ref_c28_mv param='r28*1e3'
.meas tran r29 find v(ref) at=749.5n
.meas tran ref_c29_mv param='r29*1e3'
.meas tran r30 find v(ref) at=774.5n
.meas tran ref_c30_mv param='r30*1e3'
.meas tran r31 find v(ref) at=799.5n
.meas tran ref_c31_mv param='r31*1e3'
.meas tran r32 find v(ref) at=824.5n
.meas tran ref_c32_mv param='r32*1e3'
.meas tran r33 find v(ref) at=849.5n
.meas tran ref_c33_mv param='r33*1e3'
.meas tran r34 find v(ref) at=874.5n
.meas tran ref_c34_mv param='r34*1e3'
.meas tran r35 find v(ref) at=899.5n
.meas tran ref_c35_mv param='r35*1e3'
.meas tran r36 find v(ref) at=924.5n
.meas tran ref_c36_mv param='r36*1e3'
.meas tran r37 find v(ref) at=949.5n
.meas tran ref_c37_mv param='r37*1e3'
.meas tran r38 find v(ref) at=974.5n
.meas tran ref_c38_mv param='r38*1e3'
.meas tran r39 find v(ref) at=999.5n
.meas tran ref_c39_mv param='r39*1e3'
.meas tran r40 find v(ref) at=1024.5n
.meas tran ref_c40_mv param='r40*1e3'
.meas tran r41 find v(ref) at=1049.5n
.meas tran ref_c41_mv param='r41*1e3'
.meas tran r42 find v(ref) at=1074.5n
.meas tran ref_c42_mv param='r42*1e3'
.meas tran r43 find v(ref) at=1099.5n
.meas tran ref_c43_mv param='r43*1e3'
.meas tran r44 find v(ref) at=1124.5n
.meas tran ref_c44_mv param='r44*1e3'
.meas tran r45 find v(ref) at=1149.5n
.meas tran ref_c45_mv param='r45*1e3'
.meas tran r46 find v(ref) at=1174.5n
.meas tran ref_c46_mv param='r46*1e3'
.meas tran r47 find v(ref) at=1199.5n
.meas tran ref_c47_mv param='r47*1e3'
.meas tran r48 find v(ref) at=1224.5n
.meas tran ref_c48_mv param='r48*1e3'
.meas tran r49 find v(ref) at=1249.5n
.meas tran ref_c49_mv param='r49*1e3'
.meas tran r50 find v(ref) at=1274.5n
.meas tran ref_c50_mv param='r50*1e3'
.meas tran r51 find v(ref) at=1299.5n
.meas tran ref_c51_mv param='r51*1e3'
.meas tran r52 find v(ref) at=1324.5n
.meas tran ref_c52_mv param='r52*1e3'
.meas tran r53 find v(ref) at=1349.5n
.meas tran ref_c53_mv param='r53*1e3'
.meas tran r54 find v(ref) at=1374.5n
.meas tran ref_c54_mv param='r54*1e3'
.meas tran r55 find v(ref) at=1399.5n
.meas tran ref_c55_mv param='r55*1e3'
.meas tran r56 find v(ref) at=1424.5n
.meas tran ref_c56_mv param='r56*1e3'
.meas tran r57 find v(ref) at=1449.5n
.meas tran ref_c57_mv param='r57*1e3'
.meas tran r58 find v(ref) at=1474.5n
.meas tran ref_c58_mv param='r58*1e3'
.meas tran r59 find v(ref) at=1499.5n
.meas tran ref_c59_mv param='r59*1e3'
.meas tran r60 find v(ref) at=1524.5n
.meas tran ref_c60_mv param='r60*1e3'
.meas tran r61 find v(ref) at=1549.5n
.meas tran ref_c61_mv param='r61*1e3'
.meas tran r62 find v(ref) at=1574.5n
.meas tran ref_c62_mv param='r62*1e3'
.meas tran r63 find v(ref) at=1599.5n
.meas tran ref_c63_mv param='r63*1e3'
.meas tran ref_low_mv param='r0*1e3'
.meas tran ref_high_mv param='r63*1e3'
.meas tran s1 param='(r1-r0)*1e3'
.meas tran s2 param='(r2-r1)*1e3'
.meas tran s3 param='(r3-r2)*1e3'
.meas tran s4 param='(r4-r3)*1e3'
.meas tran s5 param='(r5-r4)*1e3'
.meas tran s6 param='(r6-r5)*1e3'
.meas tran s7 param='(r7-r6)*1e3'
.meas tran s8 param='(r8-r7)*1e3'
.meas tran s9 param='(r9-r8)*1e3'
.meas tran s10 param='(r10-r9)*1e3'
.meas tran s11 param='(r11-r10)*1e3'
.meas tran s12 param='(r12-r11)*1e3'
.meas tran s13 param='(r13-r12)*1e3'
.meas tran s14 param='(r14-r13)*1e3'
.meas tran s15 param='(r15-r14)*1e3'
.meas tran s16 param='(r16-r15)*1e3'
.meas tran s17 param='(r17-r16)*1e3'
.meas tran s18 param='(r18-r17)*1e3'
.meas tran s19 param='(r19-r18)*1e3'
.meas tran s20 param='(r20-r19)*1e3'
.meas tran s21 param='(r21-r20)*1e3'
.meas tran s22 param='(r22-r21)*1e3'
.meas tran s23 param='(r23-r22)*1e3'
.meas tran s24 param='(r24-r23)*1e3'
.meas tran s25 param='(r25-r24)*1e3'
.meas tran s26 param='(r26-r25)*1e3'
.meas tran s27 param='(r27-r26)*1e3'
.meas tran s28 param='(r28-r27)*1e3'
.meas tran s29 param='(r29-r28)*1e3'
.meas tran s30 param='(r30-r29)*1e3'
.meas tran s31 param='(r31-r30)*1e3'
.meas tran s32 param='(r32-r31)*1e3'
.meas tran s33 param='(r33-r32)*1e3'
.meas tran s34 param='(r34-r33)*1e3'
.meas tran s35 param='(r35-r34)*1e3'
.meas tran s36 param='(r36-r35)*1e3'
.meas tran s37 param='(r37-r36)*1e3'
.meas tran s38 param='(r38-r37)*1e3'
.meas tran s39 param='(r39-r38)*1e3'
.meas tran s40 param='(r40-r39)*1e3'
.meas tran s41 param='(r41-r40)*1e3'
.meas tran s42 param='(r42-r41)*1e3'
.meas tran s43 param='(r43-r42)*1e3'
.meas tran s44 param='(r44-r43)*1e3'
.meas tran s45 param='(r45-r44)*1e3'
.meas tran s46 param='(r46-r45)*1e3'
.meas tran s47 param='(r47-r46)*1e3'
.meas tran s48 param='(r48-r47)*1e3'
.meas tran s49 param='(r49-r48)*1e3'
.meas tran s50 param='(r50-r49)*1e3'
.meas tran s51 param='(r51-r50)*1e3'
.meas tran s52 param='(r52-r51)*1e3'
.meas tran s53 param='(r53-r52)*1e3'
.meas tran s54 param='(r54-r53)*1e3'
.meas tran s55 param='(r55-r54)*1e3'
.meas tran s56 param='(r56-r55)*1e3'
.meas tran s57 param='(r57-r56)*1e3'
.meas tran s58 param='(r58-r57)*1e3'
.meas tran s59 param='(r59-r58)*1e3'
.meas tran s60 param='(r60-r59)*1e3'
.meas tran s61 param='(r61-r60)*1e3'
.meas tran s62 param='(r62-r61)*1e3'
.meas tran s63 param='(r63-r62)*1e3'
.meas tran mx1 param='s1'
.meas tran mn1 param='s1'
.meas tran rv1 param='(1-sgn(s1))/2'
.meas tran mx2 param='max(mx1,s2)'
.meas tran mn2 param='min(mn1,s2)'
.meas tran rv2 param='rv1+(1-sgn(s2))/2'
.meas tran mx3 param='max(mx2,s3)'
.meas tran mn3 param='min(mn2,s3)'
.meas tran rv3 param='rv2+(1-sgn(s3))/2'
.meas tran mx4 param='max(mx3,s4)'
.meas tran mn4 param='min(mn3,s4)'
.meas tran rv4 param='rv3+(1-sgn(s4))/2'
.meas tran mx5 param='max(mx4,s5)'
.meas tran mn5 param='min(mn4,s5)'
.meas tran rv5 param='rv4+(1-sgn(s5))/2'
.meas tran mx6 param='max(mx5,s6)'
.meas tran mn6 param='min(mn5,s6)'
.meas tran rv6 param='rv5+(1-sgn(s6))/2'
.meas tran mx7 param='max(mx6,s7)'
.meas tran mn7 param='min(mn6,s7)'
.meas tran rv7 param='rv6+(1-sgn(s7))/2'
.meas tran mx8 param='max(mx7,s8)'
.meas tran mn8 param='min(mn7,s8)'
.meas tran rv8 param='rv7+(1-sgn(s8))/2'
.meas tran mx9 param='max(mx8,s9)'
.meas tran mn9 param='min(mn8,s9)'
.meas tran rv9 param='rv8+(1-sgn(s9))/2'
.meas tran mx10 param='max(mx9,s10)'
.meas tran mn10 param='min(mn9,s10)'
.meas tran rv10 param='rv9+(1-sgn(s10))/2'
.meas tran mx11 param='max(mx10,s11)'
.meas tran mn11 param='min(mn10,s11)'
.meas tran rv11 param='rv10+(1-sgn(s11))/2'
.meas tran mx12 param='max(mx11,s12)'
.meas tran mn12 param='min(mn11,s12)'
.meas tran rv12 param='rv11+(1-sgn(s12))/2'
.meas tran mx13 param='max(mx12,s13)'
.meas tran mn13 param='min(mn12,s13)'
.meas tran rv13 param='rv12+(1-sgn(s13))/2'
.meas tran mx14 param='max(mx13,s14)'
.meas tran mn14 param='min(mn13,s14)'
.meas tran rv14 param='rv13+(1-sgn(s14))/2'
.meas tran mx15 param='max(mx14,s15)'
.meas tran mn15 param='min(mn14,s15)'
.meas tran rv15 param='rv14+(1-sgn(s15))/2'
.meas tran mx16 param='max(mx15,s16)'
.meas tran mn16 param='min(mn15,s16)'
.meas tran rv16 param='rv15+(1-sgn(s16))/2'
.meas tran mx17 param='max(mx16,s17)'
.meas tran mn17 param='min(mn16,s17)'
.meas tran rv17 param='rv16+(1-sgn(s17))/2'
.meas tran mx18 param='max(mx17,s18)'
.meas tran mn18 param='min(mn17,s18)'
.meas tran rv18 param='rv17+(1-sgn(s18))/2'
.meas tran mx19 param='max(mx18,s19)'
.meas tran mn19 param='min(mn18,s19)'
.meas tran rv19 param='rv18+(1-sgn(s19))/2'
.meas tran mx20 param='max(mx19,s20)'
.meas tran mn20 param='min(mn19,s20)'
.meas tran rv20 param='rv19+(1-sgn(s20))/2'
.meas tran mx21 param='max(mx20,s21)'
.meas tran mn21 param='min(mn20,s21)'
.meas tran rv21 param='rv20+(1-sgn(s21))/2'
.meas tran mx22 param='max(mx21,s22)'
.meas tran mn22 param='min(mn21,s22)'
.meas tran rv22 param='rv21+(1-sgn(s22))/2'
.meas tran mx23 param='max(mx22,s23)'
.meas tran mn23 param='min(mn22,s23)'
.meas tran rv23 param='rv22+(1-sgn(s23))/2'
.meas tran mx24 param='max(mx23,s24)'
.meas tran mn24 param='min(mn23,s24)'
.meas tran rv24 param='rv23+(1-sgn(s24))/2'
.meas tran mx25 param='max(mx24,s25)'
.meas tran mn25 param='min(mn24,s25)'
.meas tran rv25 param='rv24+(1-sgn(s25))/2'
.meas tran mx26 param='max(mx25,s26)'
.meas tran mn26 param='min(mn25,s26)'
.meas tran rv26 param='rv25+(1-sgn(s26))/2'
.meas tran mx27 param='max(mx26,s27)'
.meas tran mn27 param='min(mn26,s27)'
.meas tran rv27 param='rv26+(1-sgn(s27))/2'
.meas tran mx28 param='max(mx27,s28)'
.meas tran mn28 param='min(mn27,s28)'
.meas tran rv28 param='rv27+(1-sgn(s28))/2'
.meas tran mx29 param='max(mx28,s29)'
.meas tran mn29 param='min(mn28,s29)'
.meas tran rv29 param='rv28+(1-sgn(s29))/2'
.meas tran mx30 param='max(mx29,s30)'
.meas tran mn30 param='min(mn29,s30)'
.meas tran rv30 param='rv29+(1-sgn(s30))/2'
.meas tran mx31 param='max(mx30,s31)'
.meas tran mn31 param='min(mn30,s31)'
.meas tran rv31 param='rv30+(1-sgn(s31))/2'
.meas tran mx32 param='max(mx31,s32)'
.meas tran mn32 param='min(mn31,s32)'
.meas tran rv32 param='rv31+(1-sgn(s32))/2'
.meas tran mx33 param='max(mx32,s33)'
.meas tran mn33 param='min(mn32,s33)'
.meas tran rv33 param='rv32+(1-sgn(s33))/2'
.meas tran mx34 param='max(mx33,s34)'
.meas tran mn34 param='min(mn33,s34)'
.meas tran rv34 param='rv33+(1-sgn(s34))/2'
.meas tran mx35 param='max(mx34,s35)'
.meas tran mn35 param='min(mn34,s35)'
.meas tran rv35 param='rv34+(1-sgn(s35))/2'
.meas tran mx36 param='max(mx35,s36)'
.meas tran mn36 param='min(mn35,s36)'
.meas tran rv36 param='rv35+(1-sgn(s36))/2'
.meas tran mx37 param='max(mx36,s37)'
.meas tran mn37 param='min(mn36,s37)'
.meas tran rv37 param='rv36+(1-sgn(s37))/2'
.meas tran mx38 param='max(mx37,s38)'
.meas tran mn38 param='min(mn37,s38)'
.meas tran rv38 param='rv37+(1-sgn(s38))/2'
.meas tran mx39 param='max(mx38,s39)'
.meas tran mn39 param='min(mn38,s39)'
.meas tran rv39 param='rv38+(1-sgn(s39))/2'
.meas tran mx40 param='max(mx39,s40)'
.meas tran mn40 param='min(mn39,s40)'
.meas tran rv40 param='rv39+(1-sgn(s40))/2'
.meas tran mx41 param='max(mx40,s41)'
.meas tran mn41 param='min(mn40,s41)'
.meas tran rv41 param='rv40+(1-sgn(s41))/2'
.meas tran mx42 param='max(mx41,s42)'
.meas tran mn42 param='min(mn41,s42)'
.meas tran rv42 param='rv41+(1-sgn(s42))/2'
.meas tran mx43 param='max(mx42,s43)'
.meas tran mn43 param='min(mn42,s43)'
.meas tran rv43 param='rv42+(1-sgn(s43))/2'
.meas tran mx44 param='max(mx43,s44)'
.meas tran mn44 param='min(mn43,s44)'
.meas tran rv44 param='rv43+(1-sgn(s44))/2'
.meas tran mx45 param='max(mx44,s45)'
.meas tran mn45 param='min(mn44,s45)'
.meas tran rv45 param='rv44+(1-sgn(s45))/2'
.meas tran mx46 param='max(mx45,s46)'
.meas tran mn46 param='min(mn45,s46)'
.meas tran rv46 param='rv45+(1-sgn(s46))/2'
.meas tran mx47 param='max(mx46,s47)'
.meas tran mn47 param='min(mn46,s47)'
.meas tran rv47 param='rv46+(1-sgn(s47))/2'
.meas tran mx48 param='max(mx47,s48)'
.meas tran mn48 param='min(mn47,s48)'
.meas tran rv48 param='rv47+(1-sgn(s48))/2'
.meas tran mx49 param='max(mx48,s49)'
.meas tran mn49 param='min(mn48,s49)'
.meas tran rv49 param='rv48+(1-sgn(s49))/2'
.meas tran mx50 param='max(mx49,s50)'
.meas tran mn50 param='min(mn49,s50)'
.meas tran rv50 param='rv49+(1-sgn(s50))/2'
.meas tran mx51 param='max(mx50,s51)'
.meas tran mn51 param='min(mn50,s51)'
.meas tran rv51 param='rv50+(1-sgn(s51))/2'
.meas tran mx52 param='max(mx51,s52)'
.meas tran mn52 param='min(mn51,s52)'
.meas tran rv52 param='rv51+(1-sgn(s52))/2'
.meas tran mx53 param='max(mx52,s53)'
.meas tran mn53 param='min(mn52,s53)'
.meas tran rv53 param='rv52+(1-sgn(s53))/2'
.meas tran mx54 param='max(mx53,s54)'
.meas tran mn54 param='min(mn53,s54)'
.meas tran rv54 param='rv53+(1-sgn(s54))/2'
.meas tran mx55 param='max(mx54,s55)'
.meas tran mn55 param='min(mn54,s55)'
.meas tran rv55 param='rv54+(1-sgn(s55))/2'
.meas tran mx56 param='max(mx55,s56)'
.meas tran mn56 param='min(mn55,s56)'
.meas tran rv56 param='rv55+(1-sgn(s56))/2'
.meas tran mx57 param='max(mx56,s57)'
.meas tran mn57 param='min(mn56,s57)'
.meas tran rv57 param='rv56+(1-sgn(s57))/2'
.meas tran mx58 param='max(mx57,s58)'
.meas tran mn58 param='min(mn57,s58)'
.meas tran rv58 param='rv57+(1-sgn(s58))/2'
.meas tran mx59 param='max(mx58,s59)'
.meas tran mn59 param='min(mn58,s59)'
.meas tran rv59 param='rv58+(1-sgn(s59))/2'
.meas tran mx60 param='max(mx59,s60)'
.meas tran mn60 param='min(mn59,s60)'
.meas tran rv60 param='rv59+(1-sgn(s60))/2'
.meas tran mx61 param='max(mx60,s61)'
.meas tran mn61 param='min(mn60,s61)'
.meas tran rv61 param='rv60+(1-sgn(s61))/2'
.meas tran mx62 param='max(mx61,s62)'
.meas tran mn62 param='min(mn61,s62)'
.meas tran rv62 param='rv61+(1-sgn(s62))/2'
.meas tran mx63 param='max(mx62,s63)'
.meas tran mn63 param='min(mn62,s63)'
.meas tran rv63 param='rv62+(1-sgn(s63))/2'
.meas tran step_max_mv param='mx63'
.meas tran step_min_mv param='mn63'
.meas tran reversals param='rv63'
.meas tran v20_0_63 find v(ref) at=1680n
.meas tran vf_0_63 find v(ref) at=1718n
.meas tran err20_0_63_mv param='abs(v20_0_63-vf_0_63)*1e3'
.meas tran v20_63_0 find v(ref) at=1800n
.meas tran vf_63_0 find v(ref) at=1838n
.meas tran err20_63_0_mv param='abs(v20_63_0-vf_63_0)*1e3'
.meas tran v20_31_32 find v(ref) at=1920n
.meas tran vf_31_32 find v(ref) at=1958n
.meas tran err20_31_32_mv param='abs(v20_31_32-vf_31_32)*1e3'
.meas tran v20_32_31 find v(ref) at=2040n
.meas tran vf_32_31 find v(ref) at=2078n
.meas tran err20_32_31_mv param='abs(v20_32_31-vf_32_31)*1e3'
.meas tran ilad avg i(Vsup) from=1550n to=1575n
.meas tran ladder_ua param='ilad*1e6'
.end

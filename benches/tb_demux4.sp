tb_demux4: TSPC 1:4 demultiplexer at one corner, fed like the even slicer
* Run: benches/run_deck.sh benches/tb_demux4.sp tt /work/main/build/run/slicer/tb_demux4_tt
* Decision n is made at dck rising, t_n = 200 ps + n x 125 ps; d (the slicer's q) carries
* PRBS-7 bit n from t_n + 30 ps (a slicer's clock-to-q), driven by a source with 10 ps
* edges through 1 kohm and an inverter pair (the slicer's output NAND drives d).
* Divider stand-in (cells/rxclkdiv.sp itself is used in margin_rx.sp; here the edges sit
* exactly where its contract puts them): it is clocked by dckb, so
* c4 and c4b rise 62.5 ps + 25 ps (divider clock-to-q) after alternate decisions, c2 toggles
* 25 ps after c4 rises. Each clock: pulse source through 200 ohm, inverter to the b phase,
* inverter to the true phase (like a TSPC divider's output buffers), 2 fF of wire each.
* le = vdd (even and monitor demux).
* Loads: q0..q3 each drive an RTL input (2 + 2-fin inverter).
* Figures: bit_errors (q0..q3 at 14 c2 rising edges against the bits sent),
*   tq_c2b_ps (c2b rising to the last of q0..q3 settling, worst of 4 outputs, one edge),
*   margin_c2_ps (that settling to the next c2 rising edge), lat_q0_ps and lat_q3_ps
*   (decision of the bit to its q update), glitch_mv (largest dip of q0 and q3, both held at 1
*   between updates). "bit_errors", not "errors": run_deck.sh takes a line starting
*   with "error" for an ngspice error.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vle le 0 {vdd}
Vd ds 0 pwl(0p {0} 836p {0} 846p {vdd} 1086p {vdd} 1096p {0} 1586p {0} 1596p {vdd} 1711p {vdd} 1721p {0} 1836p {0} 1846p {vdd} 1961p {vdd} 1971p {0} 2336p {0} 2346p {vdd} 2836p {vdd} 2846p {0} 3086p {0} 3096p {vdd} 3211p {vdd} 3221p {0} 3586p {0} 3596p {vdd} 3711p {vdd} 3721p {0} 3836p {0} 3846p {vdd} 4086p {vdd} 4096p {0} 4336p {0} 4346p {vdd} 4711p {vdd} 4721p {0} 4836p {0} 4846p {vdd} 4961p {vdd} 4971p {0} 5086p {0} 5096p {vdd} 5211p {vdd} 5221p {0} 5461p {0} 5471p {vdd} 6086p {vdd} 6096p {0} 6211p {0} 6221p {vdd} 6336p {vdd} 6346p {0} 6836p {0} 6846p {vdd} 7211p {vdd} 7221p {0} 7586p {0} 7596p {vdd} 7711p {vdd} 7721p {0} 7961p {0} 7971p {vdd} 8086p {vdd} 8096p {0} 8336p {0} 8346p {vdd} 8586p {vdd} 8596p {0} 8711p {0} 8721p {vdd} 8961p {vdd} 8971p {0} 9086p {0} 9096p {vdd})
Rd ds d0 1k
Nd1p d1 d0 vdd vdd pmos_lvt l=20n nfin=2
Nd1n d1 d0 vss vss nmos_lvt l=20n nfin=2
Nd2p d d1 vdd vdd pmos_lvt l=20n nfin=3
Nd2n d d1 vss vss nmos_lvt l=20n nfin=3
Vc4 c4s 0 pulse(0 {vdd} 266.5p 10p 10p 115p 250p)
Rc4 c4s c40 200
Nc41p c4b c40 vdd vdd pmos_lvt l=20n nfin=4
Nc41n c4b c40 vss vss nmos_lvt l=20n nfin=4
Nc42p c4 c4b vdd vdd pmos_lvt l=20n nfin=6
Nc42n c4 c4b vss vss nmos_lvt l=20n nfin=6
Cw_c4 c4 vss {2f*wscale*cscale}
Cw_c4b c4b vss {2f*wscale*cscale}
Vc2 c2s 0 pulse(0 {vdd} 541.5p 10p 10p 240p 500p)
Rc2 c2s c20 200
Nc21p c2b c20 vdd vdd pmos_lvt l=20n nfin=4
Nc21n c2b c20 vss vss nmos_lvt l=20n nfin=4
Nc22p c2 c2b vdd vdd pmos_lvt l=20n nfin=6
Nc22n c2 c2b vss vss nmos_lvt l=20n nfin=6
Cw_c2 c2 vss {2f*wscale*cscale}
Cw_c2b c2b vss {2f*wscale*cscale}
Xdm d le c4 c4b c2 c2b q0 q1 q2 q3 vdd vss demux4
Nl0p l0 q0 vdd vdd pmos_lvt l=20n nfin=2
Nl0n l0 q0 vss vss nmos_lvt l=20n nfin=2
Nl1p l1 q1 vdd vdd pmos_lvt l=20n nfin=2
Nl1n l1 q1 vss vss nmos_lvt l=20n nfin=2
Nl2p l2 q2 vdd vdd pmos_lvt l=20n nfin=2
Nl2n l2 q2 vss vss nmos_lvt l=20n nfin=2
Nl3p l3 q3 vdd vdd pmos_lvt l=20n nfin=2
Nl3n l3 q3 vss vss nmos_lvt l=20n nfin=2
* uic: the TSPC outputs float while their clocks are low, which leaves the operating point
* singular; the bench starts from 0 V and the first two c2 periods are not checked
.tran 0.5p 9.2n uic
* expected word at c2 rising edge j (t = 562.5 ps + j x 500 ps): q_i = bit(4j + i + N0)
* N0 = -4: c2 rises 25 ps after the c4 edge that follows decision 2, c2b on the next c4 edge;
* at that c2b edge the outputs take decisions 0..3 and c2 reads them 250 ps later
.meas tran ve2_0 find v(q0) at=1560.5p
.meas tran e2_0 param='abs(ve2_0/vdd-0)>0.5'
.meas tran ve2_1 find v(q1) at=1560.5p
.meas tran e2_1 param='abs(ve2_1/vdd-1)>0.5'
.meas tran ve2_2 find v(q2) at=1560.5p
.meas tran e2_2 param='abs(ve2_2/vdd-1)>0.5'
.meas tran ve2_3 find v(q3) at=1560.5p
.meas tran e2_3 param='abs(ve2_3/vdd-0)>0.5'
.meas tran ve3_0 find v(q0) at=2060.5p
.meas tran e3_0 param='abs(ve3_0/vdd-0)>0.5'
.meas tran ve3_1 find v(q1) at=2060.5p
.meas tran e3_1 param='abs(ve3_1/vdd-0)>0.5'
.meas tran ve3_2 find v(q2) at=2060.5p
.meas tran e3_2 param='abs(ve3_2/vdd-0)>0.5'
.meas tran ve3_3 find v(q3) at=2060.5p
.meas tran e3_3 param='abs(ve3_3/vdd-1)>0.5'
.meas tran ve4_0 find v(q0) at=2560.5p
.meas tran e4_0 param='abs(ve4_0/vdd-0)>0.5'
.meas tran ve4_1 find v(q1) at=2560.5p
.meas tran e4_1 param='abs(ve4_1/vdd-1)>0.5'
.meas tran ve4_2 find v(q2) at=2560.5p
.meas tran e4_2 param='abs(ve4_2/vdd-0)>0.5'
.meas tran ve4_3 find v(q3) at=2560.5p
.meas tran e4_3 param='abs(ve4_3/vdd-0)>0.5'
.meas tran ve5_0 find v(q0) at=3060.5p
.meas tran e5_0 param='abs(ve5_0/vdd-0)>0.5'
.meas tran ve5_1 find v(q1) at=3060.5p
.meas tran e5_1 param='abs(ve5_1/vdd-1)>0.5'
.meas tran ve5_2 find v(q2) at=3060.5p
.meas tran e5_2 param='abs(ve5_2/vdd-1)>0.5'
.meas tran ve5_3 find v(q3) at=3060.5p
.meas tran e5_3 param='abs(ve5_3/vdd-1)>0.5'
.meas tran ve6_0 find v(q0) at=3560.5p
.meas tran e6_0 param='abs(ve6_0/vdd-1)>0.5'
.meas tran ve6_1 find v(q1) at=3560.5p
.meas tran e6_1 param='abs(ve6_1/vdd-0)>0.5'
.meas tran ve6_2 find v(q2) at=3560.5p
.meas tran e6_2 param='abs(ve6_2/vdd-0)>0.5'
.meas tran ve6_3 find v(q3) at=3560.5p
.meas tran e6_3 param='abs(ve6_3/vdd-1)>0.5'
.meas tran ve7_0 find v(q0) at=4060.5p
.meas tran e7_0 param='abs(ve7_0/vdd-0)>0.5'
.meas tran ve7_1 find v(q1) at=4060.5p
.meas tran e7_1 param='abs(ve7_1/vdd-0)>0.5'
.meas tran ve7_2 find v(q2) at=4060.5p
.meas tran e7_2 param='abs(ve7_2/vdd-0)>0.5'
.meas tran ve7_3 find v(q3) at=4060.5p
.meas tran e7_3 param='abs(ve7_3/vdd-1)>0.5'
.meas tran ve8_0 find v(q0) at=4560.5p
.meas tran e8_0 param='abs(ve8_0/vdd-0)>0.5'
.meas tran ve8_1 find v(q1) at=4560.5p
.meas tran e8_1 param='abs(ve8_1/vdd-1)>0.5'
.meas tran ve8_2 find v(q2) at=4560.5p
.meas tran e8_2 param='abs(ve8_2/vdd-1)>0.5'
.meas tran ve8_3 find v(q3) at=4560.5p
.meas tran e8_3 param='abs(ve8_3/vdd-0)>0.5'
.meas tran ve9_0 find v(q0) at=5060.5p
.meas tran e9_0 param='abs(ve9_0/vdd-0)>0.5'
.meas tran ve9_1 find v(q1) at=5060.5p
.meas tran e9_1 param='abs(ve9_1/vdd-1)>0.5'
.meas tran ve9_2 find v(q2) at=5060.5p
.meas tran e9_2 param='abs(ve9_2/vdd-1)>0.5'
.meas tran ve9_3 find v(q3) at=5060.5p
.meas tran e9_3 param='abs(ve9_3/vdd-1)>0.5'
.meas tran ve10_0 find v(q0) at=5560.5p
.meas tran e10_0 param='abs(ve10_0/vdd-0)>0.5'
.meas tran ve10_1 find v(q1) at=5560.5p
.meas tran e10_1 param='abs(ve10_1/vdd-1)>0.5'
.meas tran ve10_2 find v(q2) at=5560.5p
.meas tran e10_2 param='abs(ve10_2/vdd-0)>0.5'
.meas tran ve10_3 find v(q3) at=5560.5p
.meas tran e10_3 param='abs(ve10_3/vdd-1)>0.5'
.meas tran ve11_0 find v(q0) at=6060.5p
.meas tran e11_0 param='abs(ve11_0/vdd-0)>0.5'
.meas tran ve11_1 find v(q1) at=6060.5p
.meas tran e11_1 param='abs(ve11_1/vdd-0)>0.5'
.meas tran ve11_2 find v(q2) at=6060.5p
.meas tran e11_2 param='abs(ve11_2/vdd-1)>0.5'
.meas tran ve11_3 find v(q3) at=6060.5p
.meas tran e11_3 param='abs(ve11_3/vdd-1)>0.5'
.meas tran ve12_0 find v(q0) at=6560.5p
.meas tran e12_0 param='abs(ve12_0/vdd-1)>0.5'
.meas tran ve12_1 find v(q1) at=6560.5p
.meas tran e12_1 param='abs(ve12_1/vdd-1)>0.5'
.meas tran ve12_2 find v(q2) at=6560.5p
.meas tran e12_2 param='abs(ve12_2/vdd-1)>0.5'
.meas tran ve12_3 find v(q3) at=6560.5p
.meas tran e12_3 param='abs(ve12_3/vdd-0)>0.5'
.meas tran ve13_0 find v(q0) at=7060.5p
.meas tran e13_0 param='abs(ve13_0/vdd-1)>0.5'
.meas tran ve13_1 find v(q1) at=7060.5p
.meas tran e13_1 param='abs(ve13_1/vdd-0)>0.5'
.meas tran ve13_2 find v(q2) at=7060.5p
.meas tran e13_2 param='abs(ve13_2/vdd-0)>0.5'
.meas tran ve13_3 find v(q3) at=7060.5p
.meas tran e13_3 param='abs(ve13_3/vdd-0)>0.5'
.meas tran ve14_0 find v(q0) at=7560.5p
.meas tran e14_0 param='abs(ve14_0/vdd-0)>0.5'
.meas tran ve14_1 find v(q1) at=7560.5p
.meas tran e14_1 param='abs(ve14_1/vdd-1)>0.5'
.meas tran ve14_2 find v(q2) at=7560.5p
.meas tran e14_2 param='abs(ve14_2/vdd-1)>0.5'
.meas tran ve14_3 find v(q3) at=7560.5p
.meas tran e14_3 param='abs(ve14_3/vdd-1)>0.5'
.meas tran ve15_0 find v(q0) at=8060.5p
.meas tran e15_0 param='abs(ve15_0/vdd-0)>0.5'
.meas tran ve15_1 find v(q1) at=8060.5p
.meas tran e15_1 param='abs(ve15_1/vdd-0)>0.5'
.meas tran ve15_2 find v(q2) at=8060.5p
.meas tran e15_2 param='abs(ve15_2/vdd-0)>0.5'
.meas tran ve15_3 find v(q3) at=8060.5p
.meas tran e15_3 param='abs(ve15_3/vdd-1)>0.5'
.meas tran bit_errors param='e2_0+e2_1+e2_2+e2_3+e3_0+e3_1+e3_2+e3_3+e4_0+e4_1+e4_2+e4_3+e5_0+e5_1+e5_2+e5_3+e6_0+e6_1+e6_2+e6_3+e7_0+e7_1+e7_2+e7_3+e8_0+e8_1+e8_2+e8_3+e9_0+e9_1+e9_2+e9_3+e10_0+e10_1+e10_2+e10_3+e11_0+e11_1+e11_2+e11_3+e12_0+e12_1+e12_2+e12_3+e13_0+e13_1+e13_2+e13_3+e14_0+e14_1+e14_2+e14_3+e15_0+e15_1+e15_2+e15_3'
.meas tran nchecked param='56'
* update delay: c2b rising to q_i crossing, at updates where that output changes
* (q1, q2 fall and q3 rises at the c2b edge near 1.81 ns and stays 1 for 500 ps; q0 rises at the one near 3.31 ns)
.meas tran tu_q0 trig v(c2b) val={vdd/2} rise=1 td=3.2n targ v(q0) val={vdd/2} rise=1 td=3.2n
.meas tran su_q0 trig v(q0) val={vdd/2} rise=1 td=3.2n targ v(c2) val={vdd/2} rise=1 td=3.2n
.meas tran tu_q1 trig v(c2b) val={vdd/2} rise=1 td=1.7n targ v(q1) val={vdd/2} fall=1 td=1.7n
.meas tran su_q1 trig v(q1) val={vdd/2} fall=1 td=1.7n targ v(c2) val={vdd/2} rise=1 td=1.7n
.meas tran tu_q2 trig v(c2b) val={vdd/2} rise=1 td=1.7n targ v(q2) val={vdd/2} fall=1 td=1.7n
.meas tran su_q2 trig v(q2) val={vdd/2} fall=1 td=1.7n targ v(c2) val={vdd/2} rise=1 td=1.7n
.meas tran tu_q3 trig v(c2b) val={vdd/2} rise=1 td=1.7n targ v(q3) val={vdd/2} rise=1 td=1.7n
.meas tran su_q3 trig v(q3) val={vdd/2} rise=1 td=1.7n targ v(c2) val={vdd/2} rise=1 td=1.7n
.meas tran tq_c2b_ps param='max(max(tu_q0,tu_q1),max(tu_q2,tu_q3))*1e12'
.meas tran margin_c2_ps param='min(min(su_q0,su_q1),min(su_q2,su_q3))*1e12'
* latency: decision (dck rising, t_n = 200 ps + n x 125 ps) to the update of its output;
* q0 at 3.31 ns carries decision 20 (t = 2.7 ns), q3 at 1.81 ns decision 11 (t = 1.575 ns)
.meas tran t_q0u when v(q0)={vdd/2} rise=1 td=3.2n
.meas tran t_q3u when v(q3)={vdd/2} rise=1 td=1.7n
.meas tran lat_q0_ps param='(t_q0u-2.7e-9)*1e12'
.meas tran lat_q3_ps param='(t_q3u-1.575e-9)*1e12'
* held: q0 and q3 stay put from their update to just before the next c2b edge (500 ps later)
.meas tran q0min min v(q0) from=3.36n to=3.79n
.meas tran q3min min v(q3) from=1.86n to=2.29n
.meas tran glitch_mv param='max(vdd-q0min,vdd-q3min)*1e3'
.end

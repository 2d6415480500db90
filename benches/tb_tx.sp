tb_tx: transmit side at 16 Gb/s, data and clock lanes into 50 ohm with 120 fF pads
* Bench clocks: 8 GHz I, IB, Q, QB, 0 to vdd, 15 ps edges, through 100 ohm; cki crosses
* vdd/2 rising at T0 + k*125 ps with T0 = 100 ps, ckq 31.25 ps later.
* Bench data: the RTL's 8 bits, launched on c2 (ck2g_tx) rising as the RTL's flops would
* (PWL edges of 15 ps centred at 265 ps + n*500 ps, 22 ps after c2 rises at tt), each
* through 100 ohm and a buffer sized as the kit's BUFx2_ASAP7_75t_R, 1 fF of wire to the
* ser4 pin. (The kit's standard-cell netlist instantiates M devices, which ngspice will not
* bind to the OSDI BSIM-CMG models, so the buffer is written here with N devices and the
* kit cell's fin counts: 2 + 2 fins in, 6 + 6 fins out, rvt.) ck2g_tx is loaded with one
* such buffer, the RTL's clock input.
* Words from the first c2 rising edge (txd0 .. txd7, txd0 first on the wire):
*   W1 00000000  W2 10101010  W3 11110000  W4 01101010  W5 01001110  W6 10011001  then 0
* W2's txd0 is the first 1 on the wire: it marks the latency. W2..W6 hold 20 ones in 40.
.subckt kbufx2 a y vdd vss
Nmp1 an a vdd vdd pmos_rvt l=20n nfin=2
Nmn1 an a vss vss nmos_rvt l=20n nfin=2
Nmp2 y an vdd vdd pmos_rvt l=20n nfin=6
Nmn2 y an vss vss nmos_rvt l=20n nfin=6
.ends kbufx2
Vvdd vdd 0 {vdd}
* the bench's buffers (RTL side) have their own supply, outside the metered rails
Vvddb vddb 0 {vdd}
Vvddq vddq 0 {vddq}
Vvssq vssq 0 0
Vci ci 0 pulse(0 {vdd} 92.5p 15p 15p 47.5p 125p)
Vcib cib 0 pulse({vdd} 0 92.5p 15p 15p 47.5p 125p)
Vcq cq 0 pulse(0 {vdd} 123.75p 15p 15p 47.5p 125p)
Vcqb cqb 0 pulse({vdd} 0 123.75p 15p 15p 47.5p 125p)
Rci ci cki 100
Rcib cib ckib 100
Rcq cq ckq 100
Rcqb cqb ckqb 100
Vd0 s0 0 pwl(0p 0 757.5p 0 772.5p {vdd} 1757.5p {vdd} 1772.5p 0 2757.5p 0 2772.5p {vdd} 3257.5p {vdd} 3272.5p 0)
Vd1 s1 0 pwl(0p 0 1257.5p 0 1272.5p {vdd} 2757.5p {vdd} 2772.5p 0)
Vd2 s2 0 pwl(0p 0 757.5p 0 772.5p {vdd} 2257.5p {vdd} 2272.5p 0)
Vd3 s3 0 pwl(0p 0 1257.5p 0 1272.5p {vdd} 1757.5p {vdd} 1772.5p 0 2757.5p 0 2772.5p {vdd} 3257.5p {vdd} 3272.5p 0)
Vd4 s4 0 pwl(0p 0 757.5p 0 772.5p {vdd} 1257.5p {vdd} 1272.5p 0 1757.5p 0 1772.5p {vdd} 3257.5p {vdd} 3272.5p 0)
Vd5 s5 0 pwl(0p 0 2257.5p 0 2272.5p {vdd} 2757.5p {vdd} 2772.5p 0)
Vd6 s6 0 pwl(0p 0 757.5p 0 772.5p {vdd} 1257.5p {vdd} 1272.5p 0 1757.5p 0 1772.5p {vdd} 2757.5p {vdd} 2772.5p 0)
Vd7 s7 0 pwl(0p 0 2757.5p 0 2772.5p {vdd} 3257.5p {vdd} 3272.5p 0)
Rd0 s0 r0 100
Xb0 r0 txd0 vddb 0 kbufx2
Cw0 txd0 0 1f
Rd1 s1 r1 100
Xb1 r1 txd1 vddb 0 kbufx2
Cw1 txd1 0 1f
Rd2 s2 r2 100
Xb2 r2 txd2 vddb 0 kbufx2
Cw2 txd2 0 1f
Rd3 s3 r3 100
Xb3 r3 txd3 vddb 0 kbufx2
Cw3 txd3 0 1f
Rd4 s4 r4 100
Xb4 r4 txd4 vddb 0 kbufx2
Cw4 txd4 0 1f
Rd5 s5 r5 100
Xb5 r5 txd5 vddb 0 kbufx2
Cw5 txd5 0 1f
Rd6 s6 r6 100
Xb6 r6 txd6 vddb 0 kbufx2
Cw6 txd6 0 1f
Rd7 s7 r7 100
Xb7 r7 txd7 vddb 0 kbufx2
Cw7 txd7 0 1f
Xtx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 cki ckib ckq ckqb dq ck c2 vdd 0 vddq vssq tx
Xrtl c2 c2l vddb 0 kbufx2
* far end: the receive pads and 50 ohm terminations (no line in this bench)
Xpd dq 0 pad
Xtd dq 0 term
Xpc ck 0 pad
Xtc ck 0 term
* start state of txclkdiv (levels/tx.sp)
.ic v(xtx.xdiv.o1)=0 v(xtx.xdiv.x1)=0 v(xtx.xdiv.y1)={vdd} v(xtx.xdiv.o2)=0 v(xtx.xdiv.x2)=0 v(xtx.xdiv.y2)={vdd}
* No operating point: the TSPC flops' dynamic nodes leave Newton without a DC solution
* at some corners, so the run starts from zero (uic) with the divider's .ic, powers up in
* the first 30 ps, and every measure waits past 50 ps. 10 Gohm from every node (70 pA
* against nA of leakage) keeps the matrix regular on nodes behind off devices.
.option rshunt=1e10
.tran 0.5p 3900p uic
* ---- clocks inside tx: c2 (= ck2g_tx) and the I/Q phases
.meas tran tc2r1 when v(c2)='vdd/2' rise=1 td=50p
.meas tran tc2r2 when v(c2)='vdd/2' rise=2 td=50p
.meas tran c2_rise_ps param='tc2r1*1e12'
.meas tran c2_period_ps param='(tc2r2-tc2r1)*1e12'
.meas tran ti1 when v(xtx.i)='vdd/2' rise=10 td=50p
.meas tran ti2 when v(xtx.i)='vdd/2' fall=10 td=50p
.meas tran ti3 when v(xtx.i)='vdd/2' rise=11 td=50p
.meas tran tq1 when v(xtx.q)='vdd/2' rise=10 td=50p
.meas tran i_dcd_ps param='((ti2-ti1)-(ti3-ti2))/2*1e12'
.meas tran iq_skew_ps param='(tq1-ti1)*1e12-31.25'
* ---- latency: W2 is launched on c2's second rising edge; its txd0 is dq's first rise
* after 1 ns (before it the ser4 flops still send their power-up state)
.meas tran tdq1 when v(dq)='vddq/4' rise=1 td=1000p
.meas tran latency_ui param='(tdq1-tc2r2)/62.5p'
.meas tran latency_ps param='(tdq1-tc2r2)*1e12'
* ---- pad swing over W2..W6
.meas tran dqmax max v(dq) from=1100p to=3700p
.meas tran dqmin min v(dq) from=1100p to=3700p
.meas tran dq_swing_mv param='(dqmax-dqmin)*1e3'
* ---- dq to ck: every data crossing of W2..W6 (26) against the nearest clock crossing.
* The pad clock repeats every 125 ps, so its nearest rising (falling) crossing lies at
* the data crossing's phase against one measured rising (falling) crossing, folded into
* +-62.5 ps; the nearer of the two should be UI/2 = 31.25 ps
.meas tran ckr0 when v(ck)='vddq/4' rise=1 td=1000p
.meas tran ckf0 when v(ck)='vddq/4' fall=1 td=1000p
.meas tran d1 when v(dq)='vddq/4' cross=1 td=1000p
.meas tran pr1 param='(d1-ckr0)-125p*floor((d1-ckr0)/125p)'
.meas tran pf1 param='(d1-ckf0)-125p*floor((d1-ckf0)/125p)'
.meas tran n1 param='min(min(pr1,125p-pr1),min(pf1,125p-pf1))'
.meas tran d2 when v(dq)='vddq/4' cross=2 td=1000p
.meas tran pr2 param='(d2-ckr0)-125p*floor((d2-ckr0)/125p)'
.meas tran pf2 param='(d2-ckf0)-125p*floor((d2-ckf0)/125p)'
.meas tran n2 param='min(min(pr2,125p-pr2),min(pf2,125p-pf2))'
.meas tran d3 when v(dq)='vddq/4' cross=3 td=1000p
.meas tran pr3 param='(d3-ckr0)-125p*floor((d3-ckr0)/125p)'
.meas tran pf3 param='(d3-ckf0)-125p*floor((d3-ckf0)/125p)'
.meas tran n3 param='min(min(pr3,125p-pr3),min(pf3,125p-pf3))'
.meas tran d4 when v(dq)='vddq/4' cross=4 td=1000p
.meas tran pr4 param='(d4-ckr0)-125p*floor((d4-ckr0)/125p)'
.meas tran pf4 param='(d4-ckf0)-125p*floor((d4-ckf0)/125p)'
.meas tran n4 param='min(min(pr4,125p-pr4),min(pf4,125p-pf4))'
.meas tran d5 when v(dq)='vddq/4' cross=5 td=1000p
.meas tran pr5 param='(d5-ckr0)-125p*floor((d5-ckr0)/125p)'
.meas tran pf5 param='(d5-ckf0)-125p*floor((d5-ckf0)/125p)'
.meas tran n5 param='min(min(pr5,125p-pr5),min(pf5,125p-pf5))'
.meas tran d6 when v(dq)='vddq/4' cross=6 td=1000p
.meas tran pr6 param='(d6-ckr0)-125p*floor((d6-ckr0)/125p)'
.meas tran pf6 param='(d6-ckf0)-125p*floor((d6-ckf0)/125p)'
.meas tran n6 param='min(min(pr6,125p-pr6),min(pf6,125p-pf6))'
.meas tran d7 when v(dq)='vddq/4' cross=7 td=1000p
.meas tran pr7 param='(d7-ckr0)-125p*floor((d7-ckr0)/125p)'
.meas tran pf7 param='(d7-ckf0)-125p*floor((d7-ckf0)/125p)'
.meas tran n7 param='min(min(pr7,125p-pr7),min(pf7,125p-pf7))'
.meas tran d8 when v(dq)='vddq/4' cross=8 td=1000p
.meas tran pr8 param='(d8-ckr0)-125p*floor((d8-ckr0)/125p)'
.meas tran pf8 param='(d8-ckf0)-125p*floor((d8-ckf0)/125p)'
.meas tran n8 param='min(min(pr8,125p-pr8),min(pf8,125p-pf8))'
.meas tran d9 when v(dq)='vddq/4' cross=9 td=1000p
.meas tran pr9 param='(d9-ckr0)-125p*floor((d9-ckr0)/125p)'
.meas tran pf9 param='(d9-ckf0)-125p*floor((d9-ckf0)/125p)'
.meas tran n9 param='min(min(pr9,125p-pr9),min(pf9,125p-pf9))'
.meas tran d10 when v(dq)='vddq/4' cross=10 td=1000p
.meas tran pr10 param='(d10-ckr0)-125p*floor((d10-ckr0)/125p)'
.meas tran pf10 param='(d10-ckf0)-125p*floor((d10-ckf0)/125p)'
.meas tran n10 param='min(min(pr10,125p-pr10),min(pf10,125p-pf10))'
.meas tran d11 when v(dq)='vddq/4' cross=11 td=1000p
.meas tran pr11 param='(d11-ckr0)-125p*floor((d11-ckr0)/125p)'
.meas tran pf11 param='(d11-ckf0)-125p*floor((d11-ckf0)/125p)'
.meas tran n11 param='min(min(pr11,125p-pr11),min(pf11,125p-pf11))'
.meas tran d12 when v(dq)='vddq/4' cross=12 td=1000p
.meas tran pr12 param='(d12-ckr0)-125p*floor((d12-ckr0)/125p)'
.meas tran pf12 param='(d12-ckf0)-125p*floor((d12-ckf0)/125p)'
.meas tran n12 param='min(min(pr12,125p-pr12),min(pf12,125p-pf12))'
.meas tran d13 when v(dq)='vddq/4' cross=13 td=1000p
.meas tran pr13 param='(d13-ckr0)-125p*floor((d13-ckr0)/125p)'
.meas tran pf13 param='(d13-ckf0)-125p*floor((d13-ckf0)/125p)'
.meas tran n13 param='min(min(pr13,125p-pr13),min(pf13,125p-pf13))'
.meas tran d14 when v(dq)='vddq/4' cross=14 td=1000p
.meas tran pr14 param='(d14-ckr0)-125p*floor((d14-ckr0)/125p)'
.meas tran pf14 param='(d14-ckf0)-125p*floor((d14-ckf0)/125p)'
.meas tran n14 param='min(min(pr14,125p-pr14),min(pf14,125p-pf14))'
.meas tran d15 when v(dq)='vddq/4' cross=15 td=1000p
.meas tran pr15 param='(d15-ckr0)-125p*floor((d15-ckr0)/125p)'
.meas tran pf15 param='(d15-ckf0)-125p*floor((d15-ckf0)/125p)'
.meas tran n15 param='min(min(pr15,125p-pr15),min(pf15,125p-pf15))'
.meas tran d16 when v(dq)='vddq/4' cross=16 td=1000p
.meas tran pr16 param='(d16-ckr0)-125p*floor((d16-ckr0)/125p)'
.meas tran pf16 param='(d16-ckf0)-125p*floor((d16-ckf0)/125p)'
.meas tran n16 param='min(min(pr16,125p-pr16),min(pf16,125p-pf16))'
.meas tran d17 when v(dq)='vddq/4' cross=17 td=1000p
.meas tran pr17 param='(d17-ckr0)-125p*floor((d17-ckr0)/125p)'
.meas tran pf17 param='(d17-ckf0)-125p*floor((d17-ckf0)/125p)'
.meas tran n17 param='min(min(pr17,125p-pr17),min(pf17,125p-pf17))'
.meas tran d18 when v(dq)='vddq/4' cross=18 td=1000p
.meas tran pr18 param='(d18-ckr0)-125p*floor((d18-ckr0)/125p)'
.meas tran pf18 param='(d18-ckf0)-125p*floor((d18-ckf0)/125p)'
.meas tran n18 param='min(min(pr18,125p-pr18),min(pf18,125p-pf18))'
.meas tran d19 when v(dq)='vddq/4' cross=19 td=1000p
.meas tran pr19 param='(d19-ckr0)-125p*floor((d19-ckr0)/125p)'
.meas tran pf19 param='(d19-ckf0)-125p*floor((d19-ckf0)/125p)'
.meas tran n19 param='min(min(pr19,125p-pr19),min(pf19,125p-pf19))'
.meas tran d20 when v(dq)='vddq/4' cross=20 td=1000p
.meas tran pr20 param='(d20-ckr0)-125p*floor((d20-ckr0)/125p)'
.meas tran pf20 param='(d20-ckf0)-125p*floor((d20-ckf0)/125p)'
.meas tran n20 param='min(min(pr20,125p-pr20),min(pf20,125p-pf20))'
.meas tran d21 when v(dq)='vddq/4' cross=21 td=1000p
.meas tran pr21 param='(d21-ckr0)-125p*floor((d21-ckr0)/125p)'
.meas tran pf21 param='(d21-ckf0)-125p*floor((d21-ckf0)/125p)'
.meas tran n21 param='min(min(pr21,125p-pr21),min(pf21,125p-pf21))'
.meas tran d22 when v(dq)='vddq/4' cross=22 td=1000p
.meas tran pr22 param='(d22-ckr0)-125p*floor((d22-ckr0)/125p)'
.meas tran pf22 param='(d22-ckf0)-125p*floor((d22-ckf0)/125p)'
.meas tran n22 param='min(min(pr22,125p-pr22),min(pf22,125p-pf22))'
.meas tran d23 when v(dq)='vddq/4' cross=23 td=1000p
.meas tran pr23 param='(d23-ckr0)-125p*floor((d23-ckr0)/125p)'
.meas tran pf23 param='(d23-ckf0)-125p*floor((d23-ckf0)/125p)'
.meas tran n23 param='min(min(pr23,125p-pr23),min(pf23,125p-pf23))'
.meas tran d24 when v(dq)='vddq/4' cross=24 td=1000p
.meas tran pr24 param='(d24-ckr0)-125p*floor((d24-ckr0)/125p)'
.meas tran pf24 param='(d24-ckf0)-125p*floor((d24-ckf0)/125p)'
.meas tran n24 param='min(min(pr24,125p-pr24),min(pf24,125p-pf24))'
.meas tran d25 when v(dq)='vddq/4' cross=25 td=1000p
.meas tran pr25 param='(d25-ckr0)-125p*floor((d25-ckr0)/125p)'
.meas tran pf25 param='(d25-ckf0)-125p*floor((d25-ckf0)/125p)'
.meas tran n25 param='min(min(pr25,125p-pr25),min(pf25,125p-pf25))'
.meas tran d26 when v(dq)='vddq/4' cross=26 td=1000p
.meas tran pr26 param='(d26-ckr0)-125p*floor((d26-ckr0)/125p)'
.meas tran pf26 param='(d26-ckf0)-125p*floor((d26-ckf0)/125p)'
.meas tran n26 param='min(min(pr26,125p-pr26),min(pf26,125p-pf26))'
.meas tran dq_ck_min_ps param='min(n1,min(n2,min(n3,min(n4,min(n5,min(n6,min(n7,min(n8,min(n9,min(n10,min(n11,min(n12,min(n13,min(n14,min(n15,min(n16,min(n17,min(n18,min(n19,min(n20,min(n21,min(n22,min(n23,min(n24,min(n25,n26)))))))))))))))))))))))))*1e12'
.meas tran dq_ck_max_ps param='max(n1,max(n2,max(n3,max(n4,max(n5,max(n6,max(n7,max(n8,max(n9,max(n10,max(n11,max(n12,max(n13,max(n14,max(n15,max(n16,max(n17,max(n18,max(n19,max(n20,max(n21,max(n22,max(n23,max(n24,max(n25,n26)))))))))))))))))))))))))*1e12'
* ---- shortest bit: every interval between consecutive data crossings
.meas tran w1 param='d2-d1'
.meas tran w2 param='d3-d2'
.meas tran w3 param='d4-d3'
.meas tran w4 param='d5-d4'
.meas tran w5 param='d6-d5'
.meas tran w6 param='d7-d6'
.meas tran w7 param='d8-d7'
.meas tran w8 param='d9-d8'
.meas tran w9 param='d10-d9'
.meas tran w10 param='d11-d10'
.meas tran w11 param='d12-d11'
.meas tran w12 param='d13-d12'
.meas tran w13 param='d14-d13'
.meas tran w14 param='d15-d14'
.meas tran w15 param='d16-d15'
.meas tran w16 param='d17-d16'
.meas tran w17 param='d18-d17'
.meas tran w18 param='d19-d18'
.meas tran w19 param='d20-d19'
.meas tran w20 param='d21-d20'
.meas tran w21 param='d22-d21'
.meas tran w22 param='d23-d22'
.meas tran w23 param='d24-d23'
.meas tran w24 param='d25-d24'
.meas tran w25 param='d26-d25'
.meas tran shortest_bit_ps param='min(w1,min(w2,min(w3,min(w4,min(w5,min(w6,min(w7,min(w8,min(w9,min(w10,min(w11,min(w12,min(w13,min(w14,min(w15,min(w16,min(w17,min(w18,min(w19,min(w20,min(w21,min(w22,min(w23,min(w24,w25))))))))))))))))))))))))*1e12'
* ---- energy over W2..W6 on the wire (40 bits, 5 cycles of c2), by rail; the windows
* start half a UI before W2's first bit (tt)
.meas tran qvdd integ i(Vvdd) from=1118p to=3618p
.meas tran qvddq integ i(Vvddq) from=1118p to=3618p
.meas tran e_vdd_fj_bit param='-qvdd*vdd/40*1e15'
.meas tran e_vddq_fj_bit param='-qvddq*vddq/40*1e15'
.meas tran e_tx_fj_bit param='e_vdd_fj_bit+e_vddq_fj_bit'
.end

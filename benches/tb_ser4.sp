tb_ser4: TSPC 4:1 serializer clocked by txclkdiv, into mux2
* i/ib: 8 GHz, 0 to vdd, 8 ps edges through 100 ohm (i crosses vdd/2 rising at
* 100 ps + k*125 ps, falling at 162.5 ps + k*125 ps) -> txclkdiv (started by its .ic; c2
* rises at 228 ps + n*500 ps at tt) -> the ser4 under test, a second ser4 (the odd one of
* tx, data at 0) and the RTL's clock input (a 2 + 2 fin inverter) on c2.
* d0..d3: the RTL's words, launched at 251 ps + n*500 ps (23 ps after c2 rises), 10 ps
* edges through 1 kohm: 1011 0100 1101 0010 1001 then 0 (d0 first). q drives mux2's de, as in tx.
Vvdd vdd 0 {vdd}
Vvdds vdds 0 {vdd}
Vi is 0 pulse(0 {vdd} 96p 8p 8p 54.5p 125p)
Vib ibs 0 pulse({vdd} 0 96p 8p 8p 54.5p 125p)
Ri is i 100
Rib ibs ib 100
Cwi i 0 {2f*wscale*cscale}
Cwib ib 0 {2f*wscale*cscale}
Xdiv i ib c4 c4b c2 c2b vdd 0 txclkdiv
Nrtlp rtl c2 vdd vdd pmos_lvt l=20n nfin=2
Nrtln rtl c2 0 0 nmos_lvt l=20n nfin=2
Vd0 s0 0 pwl(0p 0 245.9p 0 255.9p {vdd} 745.9p {vdd} 755.9p 0 1245.9p 0 1255.9p {vdd} 1745.9p {vdd} 1755.9p 0 2245.9p 0 2255.9p {vdd} 2745.9p {vdd} 2755.9p 0)
Vd1 s1 0 pwl(0p 0 745.9p 0 755.9p {vdd} 1745.9p {vdd} 1755.9p 0)
Vd2 s2 0 pwl(0p 0 245.9p 0 255.9p {vdd} 745.9p {vdd} 755.9p 0 1745.9p 0 1755.9p {vdd} 2245.9p {vdd} 2255.9p 0)
Vd3 s3 0 pwl(0p 0 245.9p 0 255.9p {vdd} 745.9p {vdd} 755.9p 0 1245.9p 0 1255.9p {vdd} 1745.9p {vdd} 1755.9p 0 2245.9p 0 2255.9p {vdd} 2745.9p {vdd} 2755.9p 0)
Rd0 s0 d0 1k
Rd1 s1 d1 1k
Rd2 s2 d2 1k
Rd3 s3 d3 1k
X1 d0 d1 d2 d3 c2 c2b c4 c4b q vdds 0 ser4
X2 0 0 0 0 c2 c2b c4 c4b q2 vdd 0 ser4
Xm q 0 i ib mq vdd 0 mux2
.ic v(xdiv.o1)=0 v(xdiv.x1)=0 v(xdiv.y1)={vdd} v(xdiv.o2)=0 v(xdiv.x2)=0 v(xdiv.y2)={vdd}
* No operating point: the TSPC flops' dynamic nodes leave Newton without a DC solution
* at some corners, so the run starts from zero (uic) with the divider's .ic, powers up in
* the first 30 ps, and every measure waits past 50 ps. 10 Gohm from every node (70 pA
* against nA of leakage) keeps the matrix regular on nodes behind off devices.
.option rshunt=1e10
.tran 0.5p 3400p uic
.meas tran tc2r1 when v(c2)='vdd/2' rise=1 td=50p
.meas tran c2_rise_ps param='tc2r1*1e12'
* latency: word 1 (launched on c2's first rise) starts with d0 = 1: q's first rise
.meas tran tq1 when v(q)='vdd/2' rise=1 td=50p
.meas tran ser4_latency_ps param='(tq1-tc2r1)*1e12'
* where q changes inside i's low half: time after the latest falling edge of i
.meas tran q1 when v(q)='vdd/2' cross=1 td=50p
.meas tran o1 param='(q1-162.5p)-125p*floor((q1-162.5p)/125p)'
.meas tran q2 when v(q)='vdd/2' cross=2 td=50p
.meas tran o2 param='(q2-162.5p)-125p*floor((q2-162.5p)/125p)'
.meas tran q3 when v(q)='vdd/2' cross=3 td=50p
.meas tran o3 param='(q3-162.5p)-125p*floor((q3-162.5p)/125p)'
.meas tran q4 when v(q)='vdd/2' cross=4 td=50p
.meas tran o4 param='(q4-162.5p)-125p*floor((q4-162.5p)/125p)'
.meas tran q5 when v(q)='vdd/2' cross=5 td=50p
.meas tran o5 param='(q5-162.5p)-125p*floor((q5-162.5p)/125p)'
.meas tran q6 when v(q)='vdd/2' cross=6 td=50p
.meas tran o6 param='(q6-162.5p)-125p*floor((q6-162.5p)/125p)'
.meas tran q7 when v(q)='vdd/2' cross=7 td=50p
.meas tran o7 param='(q7-162.5p)-125p*floor((q7-162.5p)/125p)'
.meas tran q8 when v(q)='vdd/2' cross=8 td=50p
.meas tran o8 param='(q8-162.5p)-125p*floor((q8-162.5p)/125p)'
.meas tran q9 when v(q)='vdd/2' cross=9 td=50p
.meas tran o9 param='(q9-162.5p)-125p*floor((q9-162.5p)/125p)'
.meas tran q10 when v(q)='vdd/2' cross=10 td=50p
.meas tran o10 param='(q10-162.5p)-125p*floor((q10-162.5p)/125p)'
.meas tran q11 when v(q)='vdd/2' cross=11 td=50p
.meas tran o11 param='(q11-162.5p)-125p*floor((q11-162.5p)/125p)'
.meas tran q12 when v(q)='vdd/2' cross=12 td=50p
.meas tran o12 param='(q12-162.5p)-125p*floor((q12-162.5p)/125p)'
.meas tran q_ifall_min_ps param='min(o1,min(o2,min(o3,min(o4,min(o5,min(o6,min(o7,min(o8,min(o9,min(o10,min(o11,o12)))))))))))*1e12'
.meas tran q_ifall_max_ps param='max(o1,max(o2,max(o3,max(o4,max(o5,max(o6,max(o7,max(o8,max(o9,max(o10,max(o11,o12)))))))))))*1e12'
* bits on q, sampled in the middle of each half where i is high (mux2 passes de), from
* 631.25 ps (the first after word 1's d0 arrives at tt), against 1011 0100 1101 0010 1001
.meas tran v0 find v(q) at=631.25p
.meas tran b0 param='v0>vdd/2 ? 1 : 0'
.meas tran v1 find v(q) at=756.25p
.meas tran b1 param='v1>vdd/2 ? 1 : 0'
.meas tran v2 find v(q) at=881.25p
.meas tran b2 param='v2>vdd/2 ? 1 : 0'
.meas tran v3 find v(q) at=1006.25p
.meas tran b3 param='v3>vdd/2 ? 1 : 0'
.meas tran v4 find v(q) at=1131.25p
.meas tran b4 param='v4>vdd/2 ? 1 : 0'
.meas tran v5 find v(q) at=1256.25p
.meas tran b5 param='v5>vdd/2 ? 1 : 0'
.meas tran v6 find v(q) at=1381.25p
.meas tran b6 param='v6>vdd/2 ? 1 : 0'
.meas tran v7 find v(q) at=1506.25p
.meas tran b7 param='v7>vdd/2 ? 1 : 0'
.meas tran v8 find v(q) at=1631.25p
.meas tran b8 param='v8>vdd/2 ? 1 : 0'
.meas tran v9 find v(q) at=1756.25p
.meas tran b9 param='v9>vdd/2 ? 1 : 0'
.meas tran v10 find v(q) at=1881.25p
.meas tran b10 param='v10>vdd/2 ? 1 : 0'
.meas tran v11 find v(q) at=2006.25p
.meas tran b11 param='v11>vdd/2 ? 1 : 0'
.meas tran v12 find v(q) at=2131.25p
.meas tran b12 param='v12>vdd/2 ? 1 : 0'
.meas tran v13 find v(q) at=2256.25p
.meas tran b13 param='v13>vdd/2 ? 1 : 0'
.meas tran v14 find v(q) at=2381.25p
.meas tran b14 param='v14>vdd/2 ? 1 : 0'
.meas tran v15 find v(q) at=2506.25p
.meas tran b15 param='v15>vdd/2 ? 1 : 0'
.meas tran v16 find v(q) at=2631.25p
.meas tran b16 param='v16>vdd/2 ? 1 : 0'
.meas tran v17 find v(q) at=2756.25p
.meas tran b17 param='v17>vdd/2 ? 1 : 0'
.meas tran v18 find v(q) at=2881.25p
.meas tran b18 param='v18>vdd/2 ? 1 : 0'
.meas tran v19 find v(q) at=3006.25p
.meas tran b19 param='v19>vdd/2 ? 1 : 0'
* errors against the word sequence
.meas tran bit_errors param='(b0-1)*(b0-1)+(b1-0)*(b1-0)+(b2-1)*(b2-1)+(b3-1)*(b3-1)+(b4-0)*(b4-0)+(b5-1)*(b5-1)+(b6-0)*(b6-0)+(b7-0)*(b7-0)+(b8-1)*(b8-1)+(b9-1)*(b9-1)+(b10-0)*(b10-0)+(b11-1)*(b11-1)+(b12-0)*(b12-0)+(b13-0)*(b13-0)+(b14-1)*(b14-1)+(b15-0)*(b15-0)+(b16-1)*(b16-1)+(b17-0)*(b17-0)+(b18-0)*(b18-0)+(b19-1)*(b19-1)'
* input capacitance of d0: charge through its source on the first rising edge / vdd
.meas tran qd0 integ i(Vd0) from=240p to=320p
.meas tran cin_d0_ff param='-qd0/vdd*1e15'
* energy of the ser4 under test per bit of its own (8 Gb/s) over words 1..4 (16 bits)
.meas tran qs integ i(Vvdds) from=500p to=2500p
.meas tran e_ser4_fj_bit param='-qs*vdd/16*1e15'
.end

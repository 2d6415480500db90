tb_txclkbuf: 8 GHz I/IB/Q/QB buffer, duty cycle and I-to-Q skew in its tx load
* Bench clocks: 0 to vdd, 15 ps edges, through 100 ohm; cki crosses vdd/2 rising at
* 100 ps + k*125 ps, ckq 31.25 ps later; ckib and ckqb their complements.
* Loads as in levels/tx.sp: i/ib clock the data mux2 and txclkdiv, q/qb the clock mux2.
Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vdd}
Vci ci 0 pulse(0 {vdd} 92.5p 15p 15p 47.5p 125p)
Vcib cib 0 pulse({vdd} 0 92.5p 15p 15p 47.5p 125p)
Vcq cq 0 pulse(0 {vdd} 123.75p 15p 15p 47.5p 125p)
Vcqb cqb 0 pulse({vdd} 0 123.75p 15p 15p 47.5p 125p)
Rci ci cki 100
Rcib cib ckib 100
Rcq cq ckq 100
Rcqb cqb ckqb 100
Xbuf cki ckib ckq ckqb i ib q qb vdd 0 txclkbuf
* loads (own supply, so the energy below is the buffer's alone)
Xdiv i ib c4 c4b c2 c2b vddl 0 txclkdiv
Xmd vddl 0 i ib md vddl 0 mux2
Xmc vddl 0 q qb mc vddl 0 mux2
.ic v(xdiv.o1)=0 v(xdiv.x1)=0 v(xdiv.y1)={vdd} v(xdiv.o2)=0 v(xdiv.x2)=0 v(xdiv.y2)={vdd}
* No operating point: the TSPC flops' dynamic nodes leave Newton without a DC solution
* at some corners, so the run starts from zero (uic) with the divider's .ic, powers up in
* the first 30 ps, and every measure waits past 50 ps. 10 Gohm from every node (70 pA
* against nA of leakage) keeps the matrix regular on nodes behind off devices.
.option rshunt=1e10
.tran 0.5p 1300p uic
* steady state: edges number 6 and 7 (after 700 ps)
.meas tran ir1 when v(i)='vdd/2' rise=6 td=50p
.meas tran if1 when v(i)='vdd/2' fall=6 td=50p
.meas tran ir2 when v(i)='vdd/2' rise=7 td=50p
.meas tran ibf1 when v(ib)='vdd/2' fall=6 td=50p
.meas tran ibr1 when v(ib)='vdd/2' rise=6 td=50p
.meas tran qr1 when v(q)='vdd/2' rise=6 td=50p
.meas tran qf1 when v(q)='vdd/2' fall=6 td=50p
.meas tran qr2 when v(q)='vdd/2' rise=7 td=50p
.meas tran qbr1 when v(qb)='vdd/2' rise=6 td=50p
.meas tran ckir when v(cki)='vdd/2' rise=6 td=50p
* DCD: high time minus half the period
.meas tran i_dcd_ps param='(if1-ir1)*1e12-62.5'
.meas tran q_dcd_ps param='(qf1-qr1)*1e12-62.5'
* i against ib: crossing of i rising against ib falling, and i falling against ib rising
.meas tran i_ib_rise_ps param='(ir1-ibf1)*1e12'
.meas tran i_ib_fall_ps param='(if1-ibr1)*1e12'
* I-to-Q skew: q's edges against i's edges + 31.25 ps, rising and falling
.meas tran iq_skew_rise_ps param='(qr1-ir1)*1e12-31.25'
.meas tran iq_skew_fall_ps param='(qf1-if1)*1e12-31.25'
.meas tran period_ps param='(ir2-ir1)*1e12'
.meas tran delay_ps param='(ir1-ckir)*1e12'
.meas tran i_rise_s trig v(i) val='0.2*vdd' rise=6 targ v(i) val='0.8*vdd' rise=6
.meas tran i_rise_ps param='i_rise_s*1e12'
* energy of the buffer per bit at 16 Gb/s over 8 clock periods (16 bits)
.meas tran qv integ i(Vvdd) from=300p to=1300p
.meas tran e_vdd_fj_bit param='-qv*vdd/16*1e15'
.end

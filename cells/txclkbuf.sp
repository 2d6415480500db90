* txclkbuf: buffers the bench's 8 GHz I, IB, Q, QB into rail-to-rail CMOS phases.
* Each phase is two inverters (i follows cki, ib follows ckib, ...). The first-stage
* outputs of I and IB are cross-coupled by weak inverters, as are those of Q and QB: each
* pair is pulled to cross at one time, so i and ib (q and qb) stay complementary and a
* rise/fall delay difference of the chain cannot become duty-cycle error. All four chains
* are the same circuit, so q lags i by the bench's own 31.25 ps. i/ib drive the data mux2
* and txclkdiv, q/qb only the clock lane's mux2: q and qb carry a dummy equal to
* txclkdiv's clock load (5 + 6 fins on ib, the same dummy on i inside txclkdiv), so the
* four outputs see one load and I-to-Q skew stays at the bench's (tb_txclkbuf, tb_tx).
.subckt txclkbuf cki ckib ckq ckqb i ib q qb vdd vss
* stage 1: 3 fins a side; the input is a bench pin (0.3 fF), drives stage 2 (12 fins) and
* the cross-couple pair (2 fins): fanout about 4
Nmp1i ai cki vdd vdd pmos_lvt l=20n nfin=3
Nmn1i ai cki vss vss nmos_lvt l=20n nfin=3
Nmp1ib aib ckib vdd vdd pmos_lvt l=20n nfin=3
Nmn1ib aib ckib vss vss nmos_lvt l=20n nfin=3
Nmp1q aq ckq vdd vdd pmos_lvt l=20n nfin=3
Nmn1q aq ckq vss vss nmos_lvt l=20n nfin=3
Nmp1qb aqb ckqb vdd vdd pmos_lvt l=20n nfin=3
Nmn1qb aqb ckqb vss vss nmos_lvt l=20n nfin=3
* cross-couple: 1 fin a side, a third of stage 1, so it aligns the crossings without
* slowing them (a stronger pair would fight the inputs and hold state)
Nmxp1 ai aib vdd vdd pmos_lvt l=20n nfin=1
Nmxn1 ai aib vss vss nmos_lvt l=20n nfin=1
Nmxp2 aib ai vdd vdd pmos_lvt l=20n nfin=1
Nmxn2 aib ai vss vss nmos_lvt l=20n nfin=1
Nmxp3 aq aqb vdd vdd pmos_lvt l=20n nfin=1
Nmxn3 aq aqb vss vss nmos_lvt l=20n nfin=1
Nmxp4 aqb aq vdd vdd pmos_lvt l=20n nfin=1
Nmxn4 aqb aq vss vss nmos_lvt l=20n nfin=1
* stage 2: 6 fins a side drive a clock net of 2 fF wire plus about 1 fF of gates
* (mux2, txclkdiv): edges of about 8 ps at tt
Nmp2i i ai vdd vdd pmos_lvt l=20n nfin=6
Nmn2i i ai vss vss nmos_lvt l=20n nfin=6
Nmp2ib ib aib vdd vdd pmos_lvt l=20n nfin=6
Nmn2ib ib aib vss vss nmos_lvt l=20n nfin=6
Nmp2q q aq vdd vdd pmos_lvt l=20n nfin=6
Nmn2q q aq vss vss nmos_lvt l=20n nfin=6
Nmp2qb qb aqb vdd vdd pmos_lvt l=20n nfin=6
Nmn2qb qb aqb vss vss nmos_lvt l=20n nfin=6
* dummies on q and qb: txclkdiv's clock-input load, as inverters into wire stubs
Nmdpq dmq q vdd vdd pmos_lvt l=20n nfin=5
Nmdnq dmq q vss vss nmos_lvt l=20n nfin=6
Nmdpqb dmqb qb vdd vdd pmos_lvt l=20n nfin=5
Nmdnqb dmqb qb vss vss nmos_lvt l=20n nfin=6
Cw_dmq dmq vss {0.15f*wscale*cscale}
Cw_dmqb dmqb vss {0.15f*wscale*cscale}
Cw_ai ai vss {0.15f*wscale*cscale}
Cw_aib aib vss {0.15f*wscale*cscale}
Cw_aq aq vss {0.15f*wscale*cscale}
Cw_aqb aqb vss {0.15f*wscale*cscale}
* clock-distribution nets to the next stages
Cw_i i vss {2f*wscale*cscale}
Cw_ib ib vss {2f*wscale*cscale}
Cw_q q vss {2f*wscale*cscale}
Cw_qb qb vss {2f*wscale*cscale}
.ends txclkbuf

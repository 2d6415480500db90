* txclkdiv: TSPC divide-by-2 twice. c4 (4 GHz) toggles on each rising edge of ib, that is
* on each falling edge of i; c2 (2 GHz, = ck2g_tx) toggles on each rising edge of c4.
* Clocking the first flop on ib puts every c4 edge, and so every ser4 output change, in
* the half period where i is low (interfaces.md: ser4's q changes only while i is low).
* Each flop is the 9-transistor TSPC D flop (Yuan-Svensson) with its inverting output fed
* back to D: any state toggles on the next clock, so the divider starts by itself.
* Start state (.ic, for a known phase of c2), X = the instance of this cell:
*   .ic v(X.o1)=0 v(X.x1)=0 v(X.y1)={vdd} v(X.o2)=0 v(X.x2)=0 v(X.y2)={vdd}
* o1/o2 are the flops' outputs (c4 = c2 = 0 after the buffers); x = 0, y = vdd is the
* state in which a flop holds output 0 while its clock is high, and is overwritten by the
* flop itself while its clock is low, so the set starts the divider the same way in
* either clock phase: c4 rises on the first rising edge of ib and c2 on the first rising
* edge of c4 (levels/tx.sp gives the times).
* A dummy gate load on i equal to the flop's clock load on ib keeps i and ib balanced.
.subckt txclkdiv i ib c4 c4b c2 c2b vdd vss
* ---- flop 1: clock ib, D = o1, output o1 (= not D at ib rising)
* c4's edges must come early in i's low half (ser4 then changes inside it): 2 fins in
* the input stage, 3 in the two clocked stages give about 12 ps from ib to o1 at tt into
* the buffer (10 fins) and the feedback (4 fins)
Nm1p1 a1 o1 vdd vdd pmos_lvt l=20n nfin=2
Nm1p2 x1 ib a1 vdd pmos_lvt l=20n nfin=2
Nm1n1 x1 o1 vss vss nmos_lvt l=20n nfin=2
Nm1p3 y1 ib vdd vdd pmos_lvt l=20n nfin=3
Nm1n2 y1 x1 b1 vss nmos_lvt l=20n nfin=3
Nm1n3 b1 ib vss vss nmos_lvt l=20n nfin=3
Nm1p4 o1 y1 vdd vdd pmos_lvt l=20n nfin=3
Nm1n4 o1 ib c1 vss nmos_lvt l=20n nfin=3
Nm1n5 c1 y1 vss vss nmos_lvt l=20n nfin=3
* dummy load on i: the same 5 + 6 fins of gate that flop 1 hangs on ib, as an inverter
* into a wire stub (a device with all its terminals on one rail leaves BSIM-CMG's inner
* nodes singular in the operating point)
Nmdp dmy i vdd vdd pmos_lvt l=20n nfin=5
Nmdn dmy i vss vss nmos_lvt l=20n nfin=6
* c4 buffers: o1 -> c4b -> c4. Each drives 2 fF of wire plus the clock gates of three
* clocked inverters in each ser4 (7 fins, 0.7 fF for two); c4 also clocks flop 2 (0.4 fF).
* c4's edges set where ser4's q changes inside i's low half, so they are fast: 8 and 12
* fins, c4 about 26 ps after ib at tt (5 and 8 fins left mux2 4.7 ps of setup at ss_hot,
* doc/notes/tx-ser4-late-q.md)
Nmbp1 c4b o1 vdd vdd pmos_lvt l=20n nfin=8
Nmbn1 c4b o1 vss vss nmos_lvt l=20n nfin=8
Nmbp2 c4 c4b vdd vdd pmos_lvt l=20n nfin=12
Nmbn2 c4 c4b vss vss nmos_lvt l=20n nfin=12
* ---- flop 2: clock c4, D = o2, output o2; 4 GHz, 1-2 fins are fast enough
Nm2p1 a2 o2 vdd vdd pmos_lvt l=20n nfin=2
Nm2p2 x2 c4 a2 vdd pmos_lvt l=20n nfin=2
Nm2n1 x2 o2 vss vss nmos_lvt l=20n nfin=2
Nm2p3 y2 c4 vdd vdd pmos_lvt l=20n nfin=2
Nm2n2 y2 x2 b2 vss nmos_lvt l=20n nfin=2
Nm2n3 b2 c4 vss vss nmos_lvt l=20n nfin=2
Nm2p4 o2 y2 vdd vdd pmos_lvt l=20n nfin=2
Nm2n4 o2 c4 c2x vss nmos_lvt l=20n nfin=2
Nm2n5 c2x y2 vss vss nmos_lvt l=20n nfin=2
* c2 buffers: o2 -> c2b -> c2. c2b clocks the 8 TSPC flops of the two ser4 (4 fins of
* gate each, about 1.8 fF) plus 4 clocked-inverter gates and 2 fF wire: 6 fins;
* c2 drives 4 gates, 2 fF wire and the RTL's clock input: 6 fins
Nmbp3 c2b o2 vdd vdd pmos_lvt l=20n nfin=3
Nmbn3 c2b o2 vss vss nmos_lvt l=20n nfin=3
Nmbp4 c2 c2b vdd vdd pmos_lvt l=20n nfin=6
Nmbn4 c2 c2b vss vss nmos_lvt l=20n nfin=6
Cw_dmy dmy vss {0.15f*wscale*cscale}
Cw_a1 a1 vss {0.15f*wscale*cscale}
Cw_x1 x1 vss {0.15f*wscale*cscale}
Cw_y1 y1 vss {0.15f*wscale*cscale}
Cw_b1 b1 vss {0.15f*wscale*cscale}
Cw_o1 o1 vss {0.15f*wscale*cscale}
Cw_c1 c1 vss {0.15f*wscale*cscale}
Cw_a2 a2 vss {0.15f*wscale*cscale}
Cw_x2 x2 vss {0.15f*wscale*cscale}
Cw_y2 y2 vss {0.15f*wscale*cscale}
Cw_b2 b2 vss {0.15f*wscale*cscale}
Cw_o2 o2 vss {0.15f*wscale*cscale}
Cw_c2x c2x vss {0.15f*wscale*cscale}
* clock-distribution nets to ser4 and the RTL
Cw_c4 c4 vss {2f*wscale*cscale}
Cw_c4b c4b vss {2f*wscale*cscale}
Cw_c2 c2 vss {2f*wscale*cscale}
Cw_c2b c2b vss {2f*wscale*cscale}
.ends txclkdiv

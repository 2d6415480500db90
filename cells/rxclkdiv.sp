* rxclkdiv: TSPC divide by 2 and by 4 of a sampling clock, for its demux4 and the RTL.
* c4 toggles on each rising edge of ck (4 GHz); c2 toggles on each rising edge of c4
* (2 GHz, = ck2g_rx or ck2g_mon). c4b and c2b are their complements.
* ck drives the first flop; ckb drives only a dummy gate load equal to the flop's clock
* input, so the two phases of the delay line carry the same load (interfaces.md).
*
* Each divider is a positive-edge TSPC flop (9 devices) whose inverting output q feeds its
* own D: stage 1, a p-latch transparent while clk is low (x = not q); stage 2, precharged
* high while clk is low, evaluates y = not x on the rising edge; stage 3 latches q = not y
* while clk is high. So q toggles on every rising clk edge. c4b = inv(q4) in one slow stage
* and c4 = inv(inv(q4)) in two fast ones, so c4b rises as c4 falls (skew 2.3 ps at tt,
* 5.2 ps at ss_hot; a plain inverter from c4b to c4 gave 12 to 16 ps,
* doc/notes/rxclk-rxclkdiv-c4-skew.md). c2b = inv(q2), c2 = inv(c2b): c2 falls 17 ps
* (tt) to 27 ps (ss_hot) after c2b rises. At 2 GHz the demux4's output stage and the
* RTL see 500 ps periods; balancing c2 like c4 would take 2 devices over the budget.
* Timing (tb_rxclkdiv, tt / ss_hot): ck rise -> c4 rise 29 / 43 ps, ck rise -> c4b rise
* 27 / 39 ps, c4 rise -> c2 rise 55 / 82 ps. Devices: 2 x 9 (flops) + 6 + 4 (buffers) + 2 (dummy) = 30.
*
* Known start (the lane and the benches, with uic): clock low, both flops holding q = 0:
*   .ic v(X.q4)=0 v(X.x4)={vdd} v(X.y4)={vdd} v(X.c4n)={vdd}
*       v(X.q2)=0 v(X.x2)={vdd} v(X.y2)={vdd}
*   and on the parent's nets: c4 = 0, c4b = vdd, c2 = 0, c2b = vdd
* (X = the instance name). The first rising edge of ck then raises c4, and that edge of c4
* raises c2. Without the .ic the dividers start in either phase; the RTL's bit slip finds
* the word either way, the .ic only makes runs repeatable.
.subckt rxclkdiv ck ckb c4 c4b c2 c2b vdd vss
* ---- divide by 2 of ck -> q4 (8 GHz in, 62.5 ps a phase at ss)
Np41 n41 q4 vdd vdd pmos_lvt l=20n nfin=2       $ stage 1: two P in series charge x4 in the low half; 2 fins each
Np42 x4 ck n41 vdd pmos_lvt l=20n nfin=2
Nn41 x4 q4 vss vss nmos_lvt l=20n nfin=1        $ 1 fin: pull-down alone, not in series
Np43 y4 ck vdd vdd pmos_lvt l=20n nfin=2        $ stage 2: precharge
Nn42 y4 x4 n42 vss nmos_lvt l=20n nfin=2        $ evaluate: 2 N in series, 2 fins each, ~10 ps at ss
Nn43 n42 ck vss vss nmos_lvt l=20n nfin=2
Np44 q4 y4 vdd vdd pmos_lvt l=20n nfin=2        $ stage 3: q4 = not y4 while ck is high
Nn44 q4 ck n43 vss nmos_lvt l=20n nfin=2
Nn45 n43 y4 vss vss nmos_lvt l=20n nfin=2
Nb41p c4b q4 vdd vdd pmos_lvt l=20n nfin=2      $ c4b in one stage, c4 in two: 2 + 2 fins here is as slow as the
Nb41n c4b q4 vss vss nmos_lvt l=20n nfin=2      $ two fast stages below, so c4b rises as c4 falls (skew < 2 ps)
Nb40p c4n q4 vdd vdd pmos_lvt l=20n nfin=2      $ 2 + 2 fins into a 4 + 4 driver: a fast first stage
Nb40n c4n q4 vss vss nmos_lvt l=20n nfin=2
Nb42p c4 c4n vdd vdd pmos_lvt l=20n nfin=4      $ 4 + 4 fins: c4 drives the demux, the wire and the second flop
Nb42n c4 c4n vss vss nmos_lvt l=20n nfin=4
* ---- divide by 2 of c4 -> q2 (same flop, a 4 GHz clock: 1-fin devices would do, kept equal for margin)
Np21 n21 q2 vdd vdd pmos_lvt l=20n nfin=1
Np22 x2 c4 n21 vdd pmos_lvt l=20n nfin=1
Nn21 x2 q2 vss vss nmos_lvt l=20n nfin=1
Np23 y2 c4 vdd vdd pmos_lvt l=20n nfin=1
Nn22 y2 x2 n22 vss nmos_lvt l=20n nfin=1
Nn23 n22 c4 vss vss nmos_lvt l=20n nfin=1
Np24 q2 y2 vdd vdd pmos_lvt l=20n nfin=1
Nn24 q2 c4 n23 vss nmos_lvt l=20n nfin=1
Nn25 n23 y2 vss vss nmos_lvt l=20n nfin=1
Nb21p c2b q2 vdd vdd pmos_lvt l=20n nfin=2      $ 2 GHz outputs: 2 + 2 and 3 + 3 fins for the demux and the RTL's clock pin
Nb21n c2b q2 vss vss nmos_lvt l=20n nfin=2
Nb22p c2 c2b vdd vdd pmos_lvt l=20n nfin=3
Nb22n c2 c2b vss vss nmos_lvt l=20n nfin=3
* ---- dummy on ckb: the gates that ck drives (2 P and 2 N of 2 fins), as MOS capacitors
Ndp vdd ckb vdd vdd pmos_lvt l=20n nfin=4
Ndn vss ckb vss vss nmos_lvt l=20n nfin=4
* ---- wire loads
Cwn41 n41 vss {0.15f*wscale*cscale}
Cwx4 x4 vss {0.15f*wscale*cscale}
Cwy4 y4 vss {0.15f*wscale*cscale}
Cwn42 n42 vss {0.15f*wscale*cscale}
Cwq4 q4 vss {0.15f*wscale*cscale}
Cwc4n c4n vss {0.15f*wscale*cscale}
Cwn43 n43 vss {0.15f*wscale*cscale}
Cwn21 n21 vss {0.15f*wscale*cscale}
Cwx2 x2 vss {0.15f*wscale*cscale}
Cwy2 y2 vss {0.15f*wscale*cscale}
Cwn22 n22 vss {0.15f*wscale*cscale}
Cwq2 q2 vss {0.15f*wscale*cscale}
Cwn23 n23 vss {0.15f*wscale*cscale}
Cwc4 c4 vss {2f*wscale*cscale}                 $ clock wires to the demux4 and the RTL
Cwc4b c4b vss {2f*wscale*cscale}
Cwc2 c2 vss {2f*wscale*cscale}
Cwc2b c2b vss {2f*wscale*cscale}
.ends rxclkdiv

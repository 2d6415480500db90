* tb_dline: one dline in the rx level's loads, driven by a CMOS clock buffer from an 8 GHz source
* The source has 12 ps edges and a high-time error dhi (a's high time is about 62.5 ps + dhi),
* through 200 ohm into lvt inverters of 8 + 8 fins (ckamp's line buffers) with their 2 fF wires;
* y and yb carry the dck and dckb loads of levels/rx.sp. Code c sets en0 .. en(c-1). With
* swk >= 0, unit swk's enable flips at tsw in a flop-like 20 ps ramp; the x nodes of units
* 0, 55 and 62 start at xpre. The clock starts at tck0 after the uic start has settled;
* measures are taken over the periods after tk. Runs over codes, seeds and phases are driven
* from outside the deck (param lines edited, benches/run_deck.sh).
.param code=63 dhi=-2p swk=-1 tsw=1.6n xpre=0
.param tck0=600p tk=1.35n tw=1.55n
Vdd vdd 0 {vdd}
* the line has its own supply, for its energy
Vdl vddl 0 {vdd}
Vck ck 0 PULSE(0 {vdd} {tck0} 12p 12p {50.5p + dhi} 125p)
Vckb ckb 0 PULSE({vdd} 0 {tck0} 12p 12p {50.5p + dhi} 125p)
Rck ck ck1 {200*rscale}
Rckb ckb ckb1 {200*rscale}
Nsap a ckb1 vdd vdd pmos_lvt l=20n nfin=8
Nsan a ckb1 0 0 nmos_lvt l=20n nfin=8
Nsbp ab ck1 vdd vdd pmos_lvt l=20n nfin=8
Nsbn ab ck1 0 0 nmos_lvt l=20n nfin=8
Cwa a 0 {2f*wscale*cscale}
Cwab ab 0 {2f*wscale*cscale}
* thermometer enables; unit swk flips at tsw. Compare against half-integers: in a brace
* expression ngspice reads (3 < code) as true at code = 3
Ben0 en0 0 V = {vdd*(code>0.5)} + {vdd*(abs(swk-0)<0.5)*(1-2*(code>0.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben1 en1 0 V = {vdd*(code>1.5)} + {vdd*(abs(swk-1)<0.5)*(1-2*(code>1.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben2 en2 0 V = {vdd*(code>2.5)} + {vdd*(abs(swk-2)<0.5)*(1-2*(code>2.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben3 en3 0 V = {vdd*(code>3.5)} + {vdd*(abs(swk-3)<0.5)*(1-2*(code>3.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben4 en4 0 V = {vdd*(code>4.5)} + {vdd*(abs(swk-4)<0.5)*(1-2*(code>4.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben5 en5 0 V = {vdd*(code>5.5)} + {vdd*(abs(swk-5)<0.5)*(1-2*(code>5.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben6 en6 0 V = {vdd*(code>6.5)} + {vdd*(abs(swk-6)<0.5)*(1-2*(code>6.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben7 en7 0 V = {vdd*(code>7.5)} + {vdd*(abs(swk-7)<0.5)*(1-2*(code>7.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben8 en8 0 V = {vdd*(code>8.5)} + {vdd*(abs(swk-8)<0.5)*(1-2*(code>8.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben9 en9 0 V = {vdd*(code>9.5)} + {vdd*(abs(swk-9)<0.5)*(1-2*(code>9.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben10 en10 0 V = {vdd*(code>10.5)} + {vdd*(abs(swk-10)<0.5)*(1-2*(code>10.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben11 en11 0 V = {vdd*(code>11.5)} + {vdd*(abs(swk-11)<0.5)*(1-2*(code>11.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben12 en12 0 V = {vdd*(code>12.5)} + {vdd*(abs(swk-12)<0.5)*(1-2*(code>12.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben13 en13 0 V = {vdd*(code>13.5)} + {vdd*(abs(swk-13)<0.5)*(1-2*(code>13.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben14 en14 0 V = {vdd*(code>14.5)} + {vdd*(abs(swk-14)<0.5)*(1-2*(code>14.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben15 en15 0 V = {vdd*(code>15.5)} + {vdd*(abs(swk-15)<0.5)*(1-2*(code>15.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben16 en16 0 V = {vdd*(code>16.5)} + {vdd*(abs(swk-16)<0.5)*(1-2*(code>16.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben17 en17 0 V = {vdd*(code>17.5)} + {vdd*(abs(swk-17)<0.5)*(1-2*(code>17.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben18 en18 0 V = {vdd*(code>18.5)} + {vdd*(abs(swk-18)<0.5)*(1-2*(code>18.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben19 en19 0 V = {vdd*(code>19.5)} + {vdd*(abs(swk-19)<0.5)*(1-2*(code>19.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben20 en20 0 V = {vdd*(code>20.5)} + {vdd*(abs(swk-20)<0.5)*(1-2*(code>20.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben21 en21 0 V = {vdd*(code>21.5)} + {vdd*(abs(swk-21)<0.5)*(1-2*(code>21.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben22 en22 0 V = {vdd*(code>22.5)} + {vdd*(abs(swk-22)<0.5)*(1-2*(code>22.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben23 en23 0 V = {vdd*(code>23.5)} + {vdd*(abs(swk-23)<0.5)*(1-2*(code>23.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben24 en24 0 V = {vdd*(code>24.5)} + {vdd*(abs(swk-24)<0.5)*(1-2*(code>24.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben25 en25 0 V = {vdd*(code>25.5)} + {vdd*(abs(swk-25)<0.5)*(1-2*(code>25.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben26 en26 0 V = {vdd*(code>26.5)} + {vdd*(abs(swk-26)<0.5)*(1-2*(code>26.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben27 en27 0 V = {vdd*(code>27.5)} + {vdd*(abs(swk-27)<0.5)*(1-2*(code>27.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben28 en28 0 V = {vdd*(code>28.5)} + {vdd*(abs(swk-28)<0.5)*(1-2*(code>28.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben29 en29 0 V = {vdd*(code>29.5)} + {vdd*(abs(swk-29)<0.5)*(1-2*(code>29.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben30 en30 0 V = {vdd*(code>30.5)} + {vdd*(abs(swk-30)<0.5)*(1-2*(code>30.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben31 en31 0 V = {vdd*(code>31.5)} + {vdd*(abs(swk-31)<0.5)*(1-2*(code>31.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben32 en32 0 V = {vdd*(code>32.5)} + {vdd*(abs(swk-32)<0.5)*(1-2*(code>32.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben33 en33 0 V = {vdd*(code>33.5)} + {vdd*(abs(swk-33)<0.5)*(1-2*(code>33.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben34 en34 0 V = {vdd*(code>34.5)} + {vdd*(abs(swk-34)<0.5)*(1-2*(code>34.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben35 en35 0 V = {vdd*(code>35.5)} + {vdd*(abs(swk-35)<0.5)*(1-2*(code>35.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben36 en36 0 V = {vdd*(code>36.5)} + {vdd*(abs(swk-36)<0.5)*(1-2*(code>36.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben37 en37 0 V = {vdd*(code>37.5)} + {vdd*(abs(swk-37)<0.5)*(1-2*(code>37.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben38 en38 0 V = {vdd*(code>38.5)} + {vdd*(abs(swk-38)<0.5)*(1-2*(code>38.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben39 en39 0 V = {vdd*(code>39.5)} + {vdd*(abs(swk-39)<0.5)*(1-2*(code>39.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben40 en40 0 V = {vdd*(code>40.5)} + {vdd*(abs(swk-40)<0.5)*(1-2*(code>40.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben41 en41 0 V = {vdd*(code>41.5)} + {vdd*(abs(swk-41)<0.5)*(1-2*(code>41.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben42 en42 0 V = {vdd*(code>42.5)} + {vdd*(abs(swk-42)<0.5)*(1-2*(code>42.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben43 en43 0 V = {vdd*(code>43.5)} + {vdd*(abs(swk-43)<0.5)*(1-2*(code>43.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben44 en44 0 V = {vdd*(code>44.5)} + {vdd*(abs(swk-44)<0.5)*(1-2*(code>44.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben45 en45 0 V = {vdd*(code>45.5)} + {vdd*(abs(swk-45)<0.5)*(1-2*(code>45.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben46 en46 0 V = {vdd*(code>46.5)} + {vdd*(abs(swk-46)<0.5)*(1-2*(code>46.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben47 en47 0 V = {vdd*(code>47.5)} + {vdd*(abs(swk-47)<0.5)*(1-2*(code>47.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben48 en48 0 V = {vdd*(code>48.5)} + {vdd*(abs(swk-48)<0.5)*(1-2*(code>48.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben49 en49 0 V = {vdd*(code>49.5)} + {vdd*(abs(swk-49)<0.5)*(1-2*(code>49.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben50 en50 0 V = {vdd*(code>50.5)} + {vdd*(abs(swk-50)<0.5)*(1-2*(code>50.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben51 en51 0 V = {vdd*(code>51.5)} + {vdd*(abs(swk-51)<0.5)*(1-2*(code>51.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben52 en52 0 V = {vdd*(code>52.5)} + {vdd*(abs(swk-52)<0.5)*(1-2*(code>52.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben53 en53 0 V = {vdd*(code>53.5)} + {vdd*(abs(swk-53)<0.5)*(1-2*(code>53.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben54 en54 0 V = {vdd*(code>54.5)} + {vdd*(abs(swk-54)<0.5)*(1-2*(code>54.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben55 en55 0 V = {vdd*(code>55.5)} + {vdd*(abs(swk-55)<0.5)*(1-2*(code>55.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben56 en56 0 V = {vdd*(code>56.5)} + {vdd*(abs(swk-56)<0.5)*(1-2*(code>56.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben57 en57 0 V = {vdd*(code>57.5)} + {vdd*(abs(swk-57)<0.5)*(1-2*(code>57.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben58 en58 0 V = {vdd*(code>58.5)} + {vdd*(abs(swk-58)<0.5)*(1-2*(code>58.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben59 en59 0 V = {vdd*(code>59.5)} + {vdd*(abs(swk-59)<0.5)*(1-2*(code>59.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben60 en60 0 V = {vdd*(code>60.5)} + {vdd*(abs(swk-60)<0.5)*(1-2*(code>60.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben61 en61 0 V = {vdd*(code>61.5)} + {vdd*(abs(swk-61)<0.5)*(1-2*(code>61.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Ben62 en62 0 V = {vdd*(code>62.5)} + {vdd*(abs(swk-62)<0.5)*(1-2*(code>62.5))} * min(1, max(0, (time - {tsw}) / 20e-12))
Xdl a ab en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17
+ en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35
+ en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53
+ en54 en55 en56 en57 en58 en59 en60 en61 en62 0 0 0 0 dcc4 y yb vddl 0 dline
* yb trim at the nominal code 16
Vdcc4 dcc4 0 {vdd}
.ic v(xdl.xu0.x)={xpre} v(xdl.xu55.x)={xpre} v(xdl.xu62.x)={xpre}
* ---- loads of levels/rx.sp; the 2 fF clock wire of y and yb is inside dline
* slicer clock pin: its clock inverter (6 + 6 fins) driving ckn (tail 10 P fins, resets 10 N fins)
.subckt tb_slicer_clock ck vdd vss
Nkp ckn ck vdd vdd pmos_lvt l=20n nfin=6
Nkn ckn ck vss vss nmos_lvt l=20n nfin=6
Nlp vdd ckn vdd vdd pmos_lvt l=20n nfin=10
Nln vss ckn vss vss nmos_lvt l=20n nfin=10
Cw ckn vss {0.15f*wscale*cscale}
.ends tb_slicer_clock
* rxclkdiv clock pin, or its dummy on ckb: the gates of 2 P and 2 N of 2 fins
.subckt tb_divider_clock ck vdd vss
Ndp vdd ck vdd vdd pmos_lvt l=20n nfin=4
Ndn vss ck vss vss nmos_lvt l=20n nfin=4
.ends tb_divider_clock
* duty-cycle sensor's clock pin (cells/dccsense.sp: dcc_pulse's first inverter, 2 + 2, and NAND gates, 2 + 12)
.subckt tb_sense_clock ck vdd vss
Np1 d1 ck vdd vdd pmos_lvt l=20n nfin=2
Nn1 d1 ck vss vss nmos_lvt l=20n nfin=2
Nap vdd ck vdd vdd pmos_lvt l=20n nfin=2
Nan vss ck vss vss nmos_lvt l=20n nfin=12
Cw d1 vss {0.1f*wscale*cscale}
.ends tb_sense_clock
* y (dck): even slicer, the odd demux's latch enable (two 2-fin NMOS gates), the divider's ckb
Xlse y vdd 0 tb_slicer_clock
Nlle1 0 y 0 0 nmos_lvt l=20n nfin=2
Nlle2 0 y 0 0 nmos_lvt l=20n nfin=2
Xldivb y vdd 0 tb_divider_clock
* yb (dckb): odd slicer, the divider's ck, the latch enable's dummy
Xlso yb vdd 0 tb_slicer_clock
Xldiv yb vdd 0 tb_divider_clock
Nldle1 0 yb 0 0 nmos_lvt l=20n nfin=2
Nldle2 0 yb 0 0 nmos_lvt l=20n nfin=2
* the duty-cycle sensor on y and yb
Xlsny y vdd 0 tb_sense_clock
Xlsnyb yb vdd 0 tb_sense_clock
.option method=trap
.tran 0.5p 2.4n 0 0.5p uic
* ---- delay a rise -> y rise: the first edge from the quiet start fixes the whole periods,
* the edge after tk gives the steady value; the first pulse's high time after the quiet start
.meas tran ta1 when v(a)={vdd/2} rise=1 td={tck0 - 50p}
.meas tran ty1 when v(y)={vdd/2} rise=1 td={tck0 - 50p}
.meas tran tak when v(a)={vdd/2} rise=1 td=tk
.meas tran tyk when v(y)={vdd/2} rise=1 td=tk
.meas tran dmod param='(tyk - tak) - 125p*floor((tyk - tak)/125p)'
.meas tran tyf1 when v(y)={vdd/2} fall=1 td={tck0 - 50p}
.meas tran y_first_high_ps param='1e12*(tyf1 - ty1)'
.meas tran dly_ps param='1e12*(dmod + 125p*floor((ty1 - ta1 - dmod)/125p + 0.5))'
* ---- high times of a, y, yb; the narrowest half period at y and yb
.meas tran tafk when v(a)={vdd/2} fall=1 td=tk
.meas tran tyfk when v(y)={vdd/2} fall=1 td=tk
.meas tran tybr when v(yb)={vdd/2} rise=1 td=tk
.meas tran tybf when v(yb)={vdd/2} fall=1 td=tk
.meas tran a_high_ps param='1e12*((tafk - tak) - 125p*floor((tafk - tak)/125p))'
.meas tran y_high_ps param='1e12*((tyfk - tyk) - 125p*floor((tyfk - tyk)/125p))'
.meas tran yb_high_ps param='1e12*((tybf - tybr) - 125p*floor((tybf - tybr)/125p))'
.meas tran y_high_err_ps param='y_high_ps - 62.5'
.meas tran half_min_ps param='min(min(y_high_ps, 125 - y_high_ps), min(yb_high_ps, 125 - yb_high_ps))'
* ---- energy of the line over four periods, as fJ/bit for two lines (one period = two bits)
.meas tran qdl integ i(vdl) from=tk to={tk + 500p}
.meas tran e_two_lines_fj param='-1e15*qdl*vdd/4'
* ---- y edges after tw, for the mid-edge runs (compared with the steady codes outside the deck)
.meas tran yr1 when v(y)={vdd/2} rise=1 td=tw
.meas tran yr2 when v(y)={vdd/2} rise=2 td=tw
.meas tran yr3 when v(y)={vdd/2} rise=3 td=tw
.meas tran yr4 when v(y)={vdd/2} rise=4 td=tw
.meas tran yf1 when v(y)={vdd/2} fall=1 td=tw
.meas tran yf2 when v(y)={vdd/2} fall=2 td=tw
.meas tran yf3 when v(y)={vdd/2} fall=3 td=tw
.meas tran yr5 when v(y)={vdd/2} rise=5 td=tw
.meas tran yf4 when v(y)={vdd/2} fall=4 td=tw
.meas tran yf5 when v(y)={vdd/2} fall=5 td=tw
* ---- settling: 10 to 90 % of each chain node, rise and fall, in two windows half a period
* apart (a window opened inside an edge gives a negative value, so the larger is taken)
.meas tran sr1a trig v(xdl.n1) val={0.1*vdd} rise=1 td=tk targ v(xdl.n1) val={0.9*vdd} rise=1 td=tk
.meas tran sr1b trig v(xdl.n1) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n1) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf1a trig v(xdl.n1) val={0.9*vdd} fall=1 td=tk targ v(xdl.n1) val={0.1*vdd} fall=1 td=tk
.meas tran sf1b trig v(xdl.n1) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n1) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle1_ps param='1e12*max(max(sr1a, sr1b), max(sf1a, sf1b))'
.meas tran sr2a trig v(xdl.n2) val={0.1*vdd} rise=1 td=tk targ v(xdl.n2) val={0.9*vdd} rise=1 td=tk
.meas tran sr2b trig v(xdl.n2) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n2) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf2a trig v(xdl.n2) val={0.9*vdd} fall=1 td=tk targ v(xdl.n2) val={0.1*vdd} fall=1 td=tk
.meas tran sf2b trig v(xdl.n2) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n2) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle2_ps param='1e12*max(max(sr2a, sr2b), max(sf2a, sf2b))'
.meas tran sr3a trig v(xdl.n3) val={0.1*vdd} rise=1 td=tk targ v(xdl.n3) val={0.9*vdd} rise=1 td=tk
.meas tran sr3b trig v(xdl.n3) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n3) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf3a trig v(xdl.n3) val={0.9*vdd} fall=1 td=tk targ v(xdl.n3) val={0.1*vdd} fall=1 td=tk
.meas tran sf3b trig v(xdl.n3) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n3) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle3_ps param='1e12*max(max(sr3a, sr3b), max(sf3a, sf3b))'
.meas tran sr4a trig v(xdl.n4) val={0.1*vdd} rise=1 td=tk targ v(xdl.n4) val={0.9*vdd} rise=1 td=tk
.meas tran sr4b trig v(xdl.n4) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n4) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf4a trig v(xdl.n4) val={0.9*vdd} fall=1 td=tk targ v(xdl.n4) val={0.1*vdd} fall=1 td=tk
.meas tran sf4b trig v(xdl.n4) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n4) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle4_ps param='1e12*max(max(sr4a, sr4b), max(sf4a, sf4b))'
.meas tran sr5a trig v(xdl.n5) val={0.1*vdd} rise=1 td=tk targ v(xdl.n5) val={0.9*vdd} rise=1 td=tk
.meas tran sr5b trig v(xdl.n5) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n5) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf5a trig v(xdl.n5) val={0.9*vdd} fall=1 td=tk targ v(xdl.n5) val={0.1*vdd} fall=1 td=tk
.meas tran sf5b trig v(xdl.n5) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n5) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle5_ps param='1e12*max(max(sr5a, sr5b), max(sf5a, sf5b))'
.meas tran sr6a trig v(xdl.n6) val={0.1*vdd} rise=1 td=tk targ v(xdl.n6) val={0.9*vdd} rise=1 td=tk
.meas tran sr6b trig v(xdl.n6) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n6) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf6a trig v(xdl.n6) val={0.9*vdd} fall=1 td=tk targ v(xdl.n6) val={0.1*vdd} fall=1 td=tk
.meas tran sf6b trig v(xdl.n6) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n6) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle6_ps param='1e12*max(max(sr6a, sr6b), max(sf6a, sf6b))'
.meas tran sr7a trig v(xdl.n7) val={0.1*vdd} rise=1 td=tk targ v(xdl.n7) val={0.9*vdd} rise=1 td=tk
.meas tran sr7b trig v(xdl.n7) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n7) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf7a trig v(xdl.n7) val={0.9*vdd} fall=1 td=tk targ v(xdl.n7) val={0.1*vdd} fall=1 td=tk
.meas tran sf7b trig v(xdl.n7) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n7) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle7_ps param='1e12*max(max(sr7a, sr7b), max(sf7a, sf7b))'
.meas tran sr8a trig v(xdl.n8) val={0.1*vdd} rise=1 td=tk targ v(xdl.n8) val={0.9*vdd} rise=1 td=tk
.meas tran sr8b trig v(xdl.n8) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n8) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf8a trig v(xdl.n8) val={0.9*vdd} fall=1 td=tk targ v(xdl.n8) val={0.1*vdd} fall=1 td=tk
.meas tran sf8b trig v(xdl.n8) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n8) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle8_ps param='1e12*max(max(sr8a, sr8b), max(sf8a, sf8b))'
.meas tran sr9a trig v(xdl.n9) val={0.1*vdd} rise=1 td=tk targ v(xdl.n9) val={0.9*vdd} rise=1 td=tk
.meas tran sr9b trig v(xdl.n9) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n9) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf9a trig v(xdl.n9) val={0.9*vdd} fall=1 td=tk targ v(xdl.n9) val={0.1*vdd} fall=1 td=tk
.meas tran sf9b trig v(xdl.n9) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n9) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle9_ps param='1e12*max(max(sr9a, sr9b), max(sf9a, sf9b))'
.meas tran sr10a trig v(xdl.n10) val={0.1*vdd} rise=1 td=tk targ v(xdl.n10) val={0.9*vdd} rise=1 td=tk
.meas tran sr10b trig v(xdl.n10) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n10) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf10a trig v(xdl.n10) val={0.9*vdd} fall=1 td=tk targ v(xdl.n10) val={0.1*vdd} fall=1 td=tk
.meas tran sf10b trig v(xdl.n10) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n10) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle10_ps param='1e12*max(max(sr10a, sr10b), max(sf10a, sf10b))'
.meas tran sr11a trig v(xdl.n11) val={0.1*vdd} rise=1 td=tk targ v(xdl.n11) val={0.9*vdd} rise=1 td=tk
.meas tran sr11b trig v(xdl.n11) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n11) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf11a trig v(xdl.n11) val={0.9*vdd} fall=1 td=tk targ v(xdl.n11) val={0.1*vdd} fall=1 td=tk
.meas tran sf11b trig v(xdl.n11) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n11) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle11_ps param='1e12*max(max(sr11a, sr11b), max(sf11a, sf11b))'
.meas tran sr12a trig v(xdl.n12) val={0.1*vdd} rise=1 td=tk targ v(xdl.n12) val={0.9*vdd} rise=1 td=tk
.meas tran sr12b trig v(xdl.n12) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n12) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf12a trig v(xdl.n12) val={0.9*vdd} fall=1 td=tk targ v(xdl.n12) val={0.1*vdd} fall=1 td=tk
.meas tran sf12b trig v(xdl.n12) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n12) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle12_ps param='1e12*max(max(sr12a, sr12b), max(sf12a, sf12b))'
.meas tran sr13a trig v(xdl.n13) val={0.1*vdd} rise=1 td=tk targ v(xdl.n13) val={0.9*vdd} rise=1 td=tk
.meas tran sr13b trig v(xdl.n13) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n13) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf13a trig v(xdl.n13) val={0.9*vdd} fall=1 td=tk targ v(xdl.n13) val={0.1*vdd} fall=1 td=tk
.meas tran sf13b trig v(xdl.n13) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n13) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle13_ps param='1e12*max(max(sr13a, sr13b), max(sf13a, sf13b))'
.meas tran sr14a trig v(xdl.n14) val={0.1*vdd} rise=1 td=tk targ v(xdl.n14) val={0.9*vdd} rise=1 td=tk
.meas tran sr14b trig v(xdl.n14) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n14) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf14a trig v(xdl.n14) val={0.9*vdd} fall=1 td=tk targ v(xdl.n14) val={0.1*vdd} fall=1 td=tk
.meas tran sf14b trig v(xdl.n14) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n14) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle14_ps param='1e12*max(max(sr14a, sr14b), max(sf14a, sf14b))'
.meas tran sr15a trig v(xdl.n15) val={0.1*vdd} rise=1 td=tk targ v(xdl.n15) val={0.9*vdd} rise=1 td=tk
.meas tran sr15b trig v(xdl.n15) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n15) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf15a trig v(xdl.n15) val={0.9*vdd} fall=1 td=tk targ v(xdl.n15) val={0.1*vdd} fall=1 td=tk
.meas tran sf15b trig v(xdl.n15) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n15) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle15_ps param='1e12*max(max(sr15a, sr15b), max(sf15a, sf15b))'
.meas tran sr16a trig v(xdl.n16) val={0.1*vdd} rise=1 td=tk targ v(xdl.n16) val={0.9*vdd} rise=1 td=tk
.meas tran sr16b trig v(xdl.n16) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n16) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf16a trig v(xdl.n16) val={0.9*vdd} fall=1 td=tk targ v(xdl.n16) val={0.1*vdd} fall=1 td=tk
.meas tran sf16b trig v(xdl.n16) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n16) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle16_ps param='1e12*max(max(sr16a, sr16b), max(sf16a, sf16b))'
.meas tran sr17a trig v(xdl.n17) val={0.1*vdd} rise=1 td=tk targ v(xdl.n17) val={0.9*vdd} rise=1 td=tk
.meas tran sr17b trig v(xdl.n17) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n17) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf17a trig v(xdl.n17) val={0.9*vdd} fall=1 td=tk targ v(xdl.n17) val={0.1*vdd} fall=1 td=tk
.meas tran sf17b trig v(xdl.n17) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n17) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle17_ps param='1e12*max(max(sr17a, sr17b), max(sf17a, sf17b))'
.meas tran sr18a trig v(xdl.n18) val={0.1*vdd} rise=1 td=tk targ v(xdl.n18) val={0.9*vdd} rise=1 td=tk
.meas tran sr18b trig v(xdl.n18) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n18) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf18a trig v(xdl.n18) val={0.9*vdd} fall=1 td=tk targ v(xdl.n18) val={0.1*vdd} fall=1 td=tk
.meas tran sf18b trig v(xdl.n18) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n18) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle18_ps param='1e12*max(max(sr18a, sr18b), max(sf18a, sf18b))'
.meas tran sr19a trig v(xdl.n19) val={0.1*vdd} rise=1 td=tk targ v(xdl.n19) val={0.9*vdd} rise=1 td=tk
.meas tran sr19b trig v(xdl.n19) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n19) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf19a trig v(xdl.n19) val={0.9*vdd} fall=1 td=tk targ v(xdl.n19) val={0.1*vdd} fall=1 td=tk
.meas tran sf19b trig v(xdl.n19) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n19) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle19_ps param='1e12*max(max(sr19a, sr19b), max(sf19a, sf19b))'
.meas tran sr20a trig v(xdl.n20) val={0.1*vdd} rise=1 td=tk targ v(xdl.n20) val={0.9*vdd} rise=1 td=tk
.meas tran sr20b trig v(xdl.n20) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n20) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf20a trig v(xdl.n20) val={0.9*vdd} fall=1 td=tk targ v(xdl.n20) val={0.1*vdd} fall=1 td=tk
.meas tran sf20b trig v(xdl.n20) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n20) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle20_ps param='1e12*max(max(sr20a, sr20b), max(sf20a, sf20b))'
.meas tran sr21a trig v(xdl.n21) val={0.1*vdd} rise=1 td=tk targ v(xdl.n21) val={0.9*vdd} rise=1 td=tk
.meas tran sr21b trig v(xdl.n21) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n21) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf21a trig v(xdl.n21) val={0.9*vdd} fall=1 td=tk targ v(xdl.n21) val={0.1*vdd} fall=1 td=tk
.meas tran sf21b trig v(xdl.n21) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n21) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle21_ps param='1e12*max(max(sr21a, sr21b), max(sf21a, sf21b))'
.meas tran sr22a trig v(xdl.n22) val={0.1*vdd} rise=1 td=tk targ v(xdl.n22) val={0.9*vdd} rise=1 td=tk
.meas tran sr22b trig v(xdl.n22) val={0.1*vdd} rise=1 td={tk + 62.5p} targ v(xdl.n22) val={0.9*vdd} rise=1 td={tk + 62.5p}
.meas tran sf22a trig v(xdl.n22) val={0.9*vdd} fall=1 td=tk targ v(xdl.n22) val={0.1*vdd} fall=1 td=tk
.meas tran sf22b trig v(xdl.n22) val={0.9*vdd} fall=1 td={tk + 62.5p} targ v(xdl.n22) val={0.1*vdd} fall=1 td={tk + 62.5p}
.meas tran settle22_ps param='1e12*max(max(sr22a, sr22b), max(sf22a, sf22b))'
.meas tran settle_max_ps param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(settle1_ps, settle2_ps), settle3_ps), settle4_ps), settle5_ps), settle6_ps), settle7_ps), settle8_ps), settle9_ps), settle10_ps), settle11_ps), settle12_ps), settle13_ps), settle14_ps), settle15_ps), settle16_ps), settle17_ps), settle18_ps), settle19_ps), settle20_ps), settle21_ps), settle22_ps)'
.end

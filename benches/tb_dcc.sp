* tb_dcc: yb trim against code (part 1), the sensor on ideal clocks (2, 4), the rx clock path with the sensor (3)
* (a) part 1: the data line as in tb_dline.sp (8 GHz source, 12 ps edges, 200 ohm into ckamp's 8 + 8
* line buffers, rx.sp's loads on y and yb) at line code `code` and trim code `dcc`: y and yb
* edges against a, and their swings. (b) part 2: dccsense on ideal clocks ck/ckb (15 ps edges, ckb
* rising half a period plus err after ck): the phase latch's own mean difference, and `up` at
* one strobe on means started settled (part 4: strobes at 20 and 22 ns on means left to settle).
* (c) part 3: the rx clock path of tb_rxclk.sp (pad clock 0 to vddq/2 with a high time of
* half a period plus dpad, ckamp, data line at code `code` and trim `dcc`, monitor line at
* code 32 and trim 16) with a second dccsense on its dck/dckb, its means held at vdd/2 for the
* first 3 ns; `benches/dcc_runs.py loop` steps dcc from its decisions. Runs over codes are
* driven from outside (benches/dcc_runs.py).
.param part=1 code=0 dcc=16 err=0 vlat=0 dpad=5p
.param tck0=600p tk=1.35n
Vdd vdd 0 {vdd}
Vdl vddl 0 {vdd}
* trim code bits, offset binary
Vd0 dcc0 0 {vdd*(floor(dcc) - 2*floor(dcc/2))}
Vd1 dcc1 0 {vdd*(floor(dcc/2) - 2*floor(dcc/4))}
Vd2 dcc2 0 {vdd*(floor(dcc/4) - 2*floor(dcc/8))}
Vd3 dcc3 0 {vdd*(floor(dcc/8) - 2*floor(dcc/16))}
Vd4 dcc4 0 {vdd*(floor(dcc/16) - 2*floor(dcc/32))}
Vhi hi 0 {vdd}
* loads: slicer clock pin, divider clock pin, the sensor's clock pin
.subckt tb_slicer_clock ck vdd vss
Nkp ckn ck vdd vdd pmos_lvt l=20n nfin=6
Nkn ckn ck vss vss nmos_lvt l=20n nfin=6
Nlp vdd ckn vdd vdd pmos_lvt l=20n nfin=10
Nln vss ckn vss vss nmos_lvt l=20n nfin=10
Cw ckn vss {0.15f*wscale*cscale}
.ends tb_slicer_clock
.subckt tb_divider_clock ck vdd vss
Ndp vdd ck vdd vdd pmos_lvt l=20n nfin=4
Ndn vss ck vss vss nmos_lvt l=20n nfin=4
.ends tb_divider_clock
* the sensor's pins: dcc_pulse's first inverter and NAND input (2 + 2 and 2 + 12 fins)
.subckt tb_sense_clock ck vdd vss
Np1 d1 ck vdd vdd pmos_lvt l=20n nfin=2
Nn1 d1 ck vss vss nmos_lvt l=20n nfin=2
Nap vdd ck vdd vdd pmos_lvt l=20n nfin=2
Nan vss ck vss vss nmos_lvt l=20n nfin=12
Cw d1 vss {0.1f*wscale*cscale}
.ends tb_sense_clock
* ---- (a) the data line from an ideal clock through ckamp's line buffers
.if (part == 1)
Vck ck 0 PULSE(0 {vdd} {tck0} 12p 12p 50.5p 125p)
Vckb ckb 0 PULSE({vdd} 0 {tck0} 12p 12p 50.5p 125p)
Rck ck ck1 {200*rscale}
Rckb ckb ckb1 {200*rscale}
Nsap a ckb1 vdd vdd pmos_lvt l=20n nfin=8
Nsan a ckb1 0 0 nmos_lvt l=20n nfin=8
Nsbp ab ck1 vdd vdd pmos_lvt l=20n nfin=8
Nsbn ab ck1 0 0 nmos_lvt l=20n nfin=8
Cwa a 0 {2f*wscale*cscale}
Cwab ab 0 {2f*wscale*cscale}
* thermometer enables: compare against half-integers (ngspice reads (3 < code) as true at 3)
Ven0 en0 0 {vdd*(code>0.5)}
Ven1 en1 0 {vdd*(code>1.5)}
Ven2 en2 0 {vdd*(code>2.5)}
Ven3 en3 0 {vdd*(code>3.5)}
Ven4 en4 0 {vdd*(code>4.5)}
Ven5 en5 0 {vdd*(code>5.5)}
Ven6 en6 0 {vdd*(code>6.5)}
Ven7 en7 0 {vdd*(code>7.5)}
Ven8 en8 0 {vdd*(code>8.5)}
Ven9 en9 0 {vdd*(code>9.5)}
Ven10 en10 0 {vdd*(code>10.5)}
Ven11 en11 0 {vdd*(code>11.5)}
Ven12 en12 0 {vdd*(code>12.5)}
Ven13 en13 0 {vdd*(code>13.5)}
Ven14 en14 0 {vdd*(code>14.5)}
Ven15 en15 0 {vdd*(code>15.5)}
Ven16 en16 0 {vdd*(code>16.5)}
Ven17 en17 0 {vdd*(code>17.5)}
Ven18 en18 0 {vdd*(code>18.5)}
Ven19 en19 0 {vdd*(code>19.5)}
Ven20 en20 0 {vdd*(code>20.5)}
Ven21 en21 0 {vdd*(code>21.5)}
Ven22 en22 0 {vdd*(code>22.5)}
Ven23 en23 0 {vdd*(code>23.5)}
Ven24 en24 0 {vdd*(code>24.5)}
Ven25 en25 0 {vdd*(code>25.5)}
Ven26 en26 0 {vdd*(code>26.5)}
Ven27 en27 0 {vdd*(code>27.5)}
Ven28 en28 0 {vdd*(code>28.5)}
Ven29 en29 0 {vdd*(code>29.5)}
Ven30 en30 0 {vdd*(code>30.5)}
Ven31 en31 0 {vdd*(code>31.5)}
Ven32 en32 0 {vdd*(code>32.5)}
Ven33 en33 0 {vdd*(code>33.5)}
Ven34 en34 0 {vdd*(code>34.5)}
Ven35 en35 0 {vdd*(code>35.5)}
Ven36 en36 0 {vdd*(code>36.5)}
Ven37 en37 0 {vdd*(code>37.5)}
Ven38 en38 0 {vdd*(code>38.5)}
Ven39 en39 0 {vdd*(code>39.5)}
Ven40 en40 0 {vdd*(code>40.5)}
Ven41 en41 0 {vdd*(code>41.5)}
Ven42 en42 0 {vdd*(code>42.5)}
Ven43 en43 0 {vdd*(code>43.5)}
Ven44 en44 0 {vdd*(code>44.5)}
Ven45 en45 0 {vdd*(code>45.5)}
Ven46 en46 0 {vdd*(code>46.5)}
Ven47 en47 0 {vdd*(code>47.5)}
Ven48 en48 0 {vdd*(code>48.5)}
Ven49 en49 0 {vdd*(code>49.5)}
Ven50 en50 0 {vdd*(code>50.5)}
Ven51 en51 0 {vdd*(code>51.5)}
Ven52 en52 0 {vdd*(code>52.5)}
Ven53 en53 0 {vdd*(code>53.5)}
Ven54 en54 0 {vdd*(code>54.5)}
Ven55 en55 0 {vdd*(code>55.5)}
Ven56 en56 0 {vdd*(code>56.5)}
Ven57 en57 0 {vdd*(code>57.5)}
Ven58 en58 0 {vdd*(code>58.5)}
Ven59 en59 0 {vdd*(code>59.5)}
Ven60 en60 0 {vdd*(code>60.5)}
Ven61 en61 0 {vdd*(code>61.5)}
Ven62 en62 0 {vdd*(code>62.5)}
Xdl a ab en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62
+ dcc0 dcc1 dcc2 dcc3 dcc4 y yb vddl 0 dline
* loads of levels/rx.sp as in tb_dline.sp, and the sensor's pins
Xlse y vdd 0 tb_slicer_clock
Nlle1 0 y 0 0 nmos_lvt l=20n nfin=2
Nlle2 0 y 0 0 nmos_lvt l=20n nfin=2
Xldivb y vdd 0 tb_divider_clock
Xlsy y vdd 0 tb_sense_clock
Xlso yb vdd 0 tb_slicer_clock
Xldiv yb vdd 0 tb_divider_clock
Nldle1 0 yb 0 0 nmos_lvt l=20n nfin=2
Nldle2 0 yb 0 0 nmos_lvt l=20n nfin=2
Xlsyb yb vdd 0 tb_sense_clock
.endif
* ---- (b) the sensor on ideal clocks, one strobe at 1 ns; part 4 strobes at 20 and 22 ns
.if (part == 2)
Vstb stb 0 PULSE(0 {vdd} 1n 20p 20p 1n 2n)
.endif
.if (part == 4)
Vstl stb 0 PULSE(0 {vdd} 20n 20p 20p 1n 2n)
.endif
.if (part == 2 || part == 4)
Vsck sck 0 PULSE(0 {vdd} 20p 15p 15p 47.5p 125p)
Vsckb sckb 0 PULSE(0 {vdd} {20p + 62.5p + err} 15p 15p 47.5p 125p)
Xsen sck sckb stb up vdd 0 dccsense
* The means start at their settled values: the ideal vdd/2 +- vdd err / period plus half
* the phase latch's own difference vlat (mV, from a first run at err = 0), so one strobe at
* 1 ns reads the settled sensor. Part 4 takes vlat = 0 and lets the means settle (slow pole
* 3.5 ns at ss_hot, 99.7 % by 20 ns) to check it.
.ic v(xsen.aq)={vdd/2 + vdd*err/125p + vlat/2000} v(xsen.aq1)={vdd/2 + vdd*err/125p + vlat/2000} v(xsen.q)=0
.ic v(xsen.ab)={vdd/2 - vdd*err/125p - vlat/2000} v(xsen.ab1)={vdd/2 - vdd*err/125p - vlat/2000} v(xsen.qb)={vdd}
.endif
* ---- (c) the rx clock path with the sensor, as in tb_rxclk.sp
.if (part == 3)
Vstl stb 0 PULSE(0 {vdd} 20n 20p 20p 1n 2n)
Vpk src 0 PULSE(0 {vddq/2} 100p 25p 25p {37.5p + dpad} 125p)
Rs src pad {25*rscale}
Cpad pad 0 {120f*cscale}
Ib vdd ibias 25u
Xb ibias nbias pbias vdd 0 bias
Xa pad nbias pbias ckd ckdb ckm ckmb vdd 0 ckamp
Xdd ckd ckdb en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62
+ dcc0 dcc1 dcc2 dcc3 dcc4 dck dckb vdd 0 dline
Xdm ckm ckmb hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hi mck mckb vdd 0 dline
Xrse dck vdd 0 tb_slicer_clock
Xrso dckb vdd 0 tb_slicer_clock
Xrsm mck vdd 0 tb_slicer_clock
Xrsmb mckb vdd 0 tb_slicer_clock
Nlep le dck vdd vdd pmos_lvt l=20n nfin=2
Nlen le dck 0 0 nmos_lvt l=20n nfin=2
Xrd dckb dck c4 c4b c2 c2b vdd 0 rxclkdiv
Xrm mckb mck m4 m4b m2 m2b vdd 0 rxclkdiv
Xlsen dck dckb stb lup vdd 0 dccsense
* ckamp's reference starts at the pad's mean, so the duty at dck does not drift in the run
.ic v(xa.vref)={vddq/2*(62.5p + dpad)/125p} v(xlsen.aq)={vdd/2} v(xlsen.aq1)={vdd/2} v(xlsen.ab)={vdd/2} v(xlsen.ab1)={vdd/2}
* Hold the sensor's four mean nodes at vdd/2 until 3 ns, then release them. The path's first
* edges kick the means by far more than a step, and the slow pole left 1.8 mV (0.15 ps) of that
* at 20 ns with R and C x 1.15. Released equal, they start within a few mV of their settled
* difference and reach it by 20 ns (note "tb_dcc: the sensor's means had not settled at the
* first strobe").
Vmid mid 0 {vdd/2}
Vhold hold 0 PWL(0 {vdd} 3n {vdd} 3.02n 0)
Shq1 xlsen.aq1 mid hold 0 swhold
Shq xlsen.aq mid hold 0 swhold
Shb1 xlsen.ab1 mid hold 0 swhold
Shb xlsen.ab mid hold 0 swhold
.model swhold sw vt={vdd/2} vh=0 ron=10 roff=1e12
.endif
.option method=trap
.if (part == 1)
.tran 0.5p 2n 0 1p uic
* ---- (a) after tk: a rise -> y rise; dck rise -> dckb rise and dck fall -> dckb fall, modulo
* a period (the trim moves both by the same amount when it delays both edges of yb alike)
.meas tran tak when v(a)={vdd/2} rise=1 td=tk
.meas tran tyr when v(y)={vdd/2} rise=1 td=tk
.meas tran tyf when v(y)={vdd/2} fall=1 td=tk
.meas tran tybr when v(yb)={vdd/2} rise=1 td=tk
.meas tran tybf when v(yb)={vdd/2} fall=1 td=tk
.meas tran dly_y_ps param='1e12*((tyr - tak) - 125p*floor((tyr - tak)/125p))'
.meas tran space_rise_ps param='1e12*((tybr - tyr) - 125p*floor((tybr - tyr)/125p))'
.meas tran space_fall_ps param='1e12*((tybf - tyf) - 125p*floor((tybf - tyf)/125p))'
.meas tran y_hi max v(y) from=tk to={tk + 250p}
.meas tran y_lo min v(y) from=tk to={tk + 250p}
.meas tran yb_hi max v(yb) from=tk to={tk + 250p}
.meas tran yb_lo min v(yb) from=tk to={tk + 250p}
.endif
.if (part == 2)
.tran 1p 1.5n 0 1p uic
* ---- (b) the phase latch's mean difference over eight periods less the ideal, its load on
* sck (charge of one rising edge over vdd), and the decision 0.45 ns after the strobe
.meas tran q_avg avg v(xsen.q) from=0.27n to=1.27n
.meas tran qb_avg avg v(xsen.qb) from=0.27n to=1.27n
.meas tran vlat_mv param='1e3*(q_avg - qb_avg) - 2e3*vdd*err/125p'
.meas tran q_ck integ i(vsck) from=0.645n to=0.7n
.meas tran ck_load_ff param='-1e15*q_ck/vdd'
.meas tran up1 find v(up) at=1.45n
.meas tran mean_diff_mv find par('1e3*(v(xsen.aq) - v(xsen.ab))') at=0.99n
.endif
.if (part == 4)
.tran 1p 22.6n 0 1p uic
.meas tran up1 find v(up) at=20.5n
.meas tran up2 find v(up) at=22.5n
.meas tran mean_diff_mv find par('1e3*(v(xsen.aq) - v(xsen.ab))') at=22n
.endif
.if (part == 3)
.tran 0.5p 23n 0 1p uic
* ---- (c) the sensor's decisions at 20 and 22 ns (the path's start settles in the first 3 ns,
* the means 17 ns later); dck rise -> dckb rise before them
.meas tran lup1 find v(lup) at=21n
.meas tran lup2 find v(lup) at=23n
.meas tran td1 when v(dck)={vdd/2} rise=1 td=19n
.meas tran td2 when v(dckb)={vdd/2} rise=1 td=19n
.meas tran spacing_ps param='1e12*((td2 - td1) - 125p*floor((td2 - td1)/125p))'
.meas tran skew_ps param='abs(spacing_ps - 62.5)'
.meas tran mean_diff_mv find par('1e3*(v(xlsen.aq) - v(xlsen.ab))') at=20n
* the spacing over four periods: the dividers load dck and dckb by the period's parity
.meas tran ta1 when v(dck)={vdd/2} rise=2 td=19n
.meas tran ta2 when v(dck)={vdd/2} rise=3 td=19n
.meas tran ta3 when v(dck)={vdd/2} rise=4 td=19n
.meas tran tb1 when v(dckb)={vdd/2} rise=2 td=19n
.meas tran tb2 when v(dckb)={vdd/2} rise=3 td=19n
.meas tran tb3 when v(dckb)={vdd/2} rise=4 td=19n
.meas tran tb0 when v(dckb)={vdd/2} rise=1 td=19n
.meas tran spacing4_ps param='1e12*((tb0 + tb1 + tb2 + tb3 - td1 - ta1 - ta2 - ta3)/4 - 125p*floor((tb0 - td1)/125p))'
* edges at the sensor's pins (20 to 80 %) and the depth of its two set pulses
.meas tran dck_r1 when v(dck)={0.2*vdd} rise=1 td=19n
.meas tran dck_r2 when v(dck)={0.8*vdd} rise=1 td=19n
.meas tran dckb_r1 when v(dckb)={0.2*vdd} rise=1 td=19n
.meas tran dckb_r2 when v(dckb)={0.8*vdd} rise=1 td=19n
* modulo a period: an edge in flight at 19 ns gives its 80 % crossing before the next edge's 20 %
.meas tran dck_edge_ps param='1e12*((dck_r2 - dck_r1) - 125p*floor((dck_r2 - dck_r1)/125p))'
.meas tran dckb_edge_ps param='1e12*((dckb_r2 - dckb_r1) - 125p*floor((dckb_r2 - dckb_r1)/125p))'
.meas tran sb_min min v(xlsen.sb) from=19n to=19.5n
.meas tran rb_min min v(xlsen.rb) from=19n to=19.5n
.endif
.end

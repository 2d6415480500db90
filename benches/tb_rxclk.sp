tb_rxclk: receive clock path, CK pad -> ckamp -> data and monitor delay lines -> their loads
* The pad is the clock lane's Thevenin (0 to vddq/2, 25 ohm, 8 GHz, 25 ps ramps) with its
* 120 fF. One pad pulse is left out at 2.5 ns as a marker: the first dck rise after the
* gap belongs to the first pad rise after it, so the insertion delay is measured
* whole, not modulo a period (the gap moves vref by ~1 mV). vref starts at vddq/4.
* Loads as in levels/rx.sp: dck = even slicer (~1 fF gate: inverter of 10 + 10 fins) +
* odd demux4 le (inverter of 2 + 2 fins) + the data rxclkdiv's ckb dummy; dckb = odd
* slicer + the data rxclkdiv's ck; mck = monitor slicer + the monitor rxclkdiv's ckb;
* mckb = the monitor rxclkdiv's ck + a dummy of the slicer gate. The monitor line sits
* at code 32; the data line runs once at code 0 and once at code 63.
* Prints (per data code c): ins_c_ps (pad rise at vddq/4 -> dck rise at vdd/2), skew_c_ps
* (|t(dckb rise) - t(dck rise) - 62.5 ps|, before the marker), mskew_c_ps (same for
* mck/mckb), irx_c_ua (ckamp, bias and both lines).
.param code=0
Vdd vdd 0 {vdd}
Vrx vddr 0 {vdd}
Vck src1 0 PULSE(0 {vddq/2} 100p 25p 25p 37.5p 125p)
* the marker: a series source that cancels the one pad pulse starting at 2.6 ns
Vgap src src1 PULSE(0 {-vddq/2} 2.6n 25p 25p 37.5p 100n)
Rs src pad {25*rscale}
Cpad pad 0 {120f*cscale}
Ib vddr ibias 25u
Xb ibias nbias pbias vddr 0 bias
Xa pad nbias pbias ckd ckdb ckm ckmb vddr 0 ckamp
Vhi hi 0 {vdd}
Ven0 en0 0 {vdd*(code>0)}
Ven1 en1 0 {vdd*(code>1)}
Ven2 en2 0 {vdd*(code>2)}
Ven3 en3 0 {vdd*(code>3)}
Ven4 en4 0 {vdd*(code>4)}
Ven5 en5 0 {vdd*(code>5)}
Ven6 en6 0 {vdd*(code>6)}
Ven7 en7 0 {vdd*(code>7)}
Ven8 en8 0 {vdd*(code>8)}
Ven9 en9 0 {vdd*(code>9)}
Ven10 en10 0 {vdd*(code>10)}
Ven11 en11 0 {vdd*(code>11)}
Ven12 en12 0 {vdd*(code>12)}
Ven13 en13 0 {vdd*(code>13)}
Ven14 en14 0 {vdd*(code>14)}
Ven15 en15 0 {vdd*(code>15)}
Ven16 en16 0 {vdd*(code>16)}
Ven17 en17 0 {vdd*(code>17)}
Ven18 en18 0 {vdd*(code>18)}
Ven19 en19 0 {vdd*(code>19)}
Ven20 en20 0 {vdd*(code>20)}
Ven21 en21 0 {vdd*(code>21)}
Ven22 en22 0 {vdd*(code>22)}
Ven23 en23 0 {vdd*(code>23)}
Ven24 en24 0 {vdd*(code>24)}
Ven25 en25 0 {vdd*(code>25)}
Ven26 en26 0 {vdd*(code>26)}
Ven27 en27 0 {vdd*(code>27)}
Ven28 en28 0 {vdd*(code>28)}
Ven29 en29 0 {vdd*(code>29)}
Ven30 en30 0 {vdd*(code>30)}
Ven31 en31 0 {vdd*(code>31)}
Ven32 en32 0 {vdd*(code>32)}
Ven33 en33 0 {vdd*(code>33)}
Ven34 en34 0 {vdd*(code>34)}
Ven35 en35 0 {vdd*(code>35)}
Ven36 en36 0 {vdd*(code>36)}
Ven37 en37 0 {vdd*(code>37)}
Ven38 en38 0 {vdd*(code>38)}
Ven39 en39 0 {vdd*(code>39)}
Ven40 en40 0 {vdd*(code>40)}
Ven41 en41 0 {vdd*(code>41)}
Ven42 en42 0 {vdd*(code>42)}
Ven43 en43 0 {vdd*(code>43)}
Ven44 en44 0 {vdd*(code>44)}
Ven45 en45 0 {vdd*(code>45)}
Ven46 en46 0 {vdd*(code>46)}
Ven47 en47 0 {vdd*(code>47)}
Ven48 en48 0 {vdd*(code>48)}
Ven49 en49 0 {vdd*(code>49)}
Ven50 en50 0 {vdd*(code>50)}
Ven51 en51 0 {vdd*(code>51)}
Ven52 en52 0 {vdd*(code>52)}
Ven53 en53 0 {vdd*(code>53)}
Ven54 en54 0 {vdd*(code>54)}
Ven55 en55 0 {vdd*(code>55)}
Ven56 en56 0 {vdd*(code>56)}
Ven57 en57 0 {vdd*(code>57)}
Ven58 en58 0 {vdd*(code>58)}
Ven59 en59 0 {vdd*(code>59)}
Ven60 en60 0 {vdd*(code>60)}
Ven61 en61 0 {vdd*(code>61)}
Ven62 en62 0 {vdd*(code>62)}
Xdd ckd ckdb en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 0 0 0 0 hi dck dckb vddr 0 dline
Xdm ckm ckmb hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hi mck mckb vddr 0 dline
* slicer clock inputs, ~1 fF each
Nldckp sdck dck vdd vdd pmos_lvt l=20n nfin=10
Nldckn sdck dck 0 0 nmos_lvt l=20n nfin=10
Cldck sdck 0 {0.15f*wscale*cscale}
Nldckbp sdckb dckb vdd vdd pmos_lvt l=20n nfin=10
Nldckbn sdckb dckb 0 0 nmos_lvt l=20n nfin=10
Cldckb sdckb 0 {0.15f*wscale*cscale}
Nlmckp smck mck vdd vdd pmos_lvt l=20n nfin=10
Nlmckn smck mck 0 0 nmos_lvt l=20n nfin=10
Clmck smck 0 {0.15f*wscale*cscale}
Nlmckbp smckb mckb vdd vdd pmos_lvt l=20n nfin=10
Nlmckbn smckb mckb 0 0 nmos_lvt l=20n nfin=10
Clmckb smckb 0 {0.15f*wscale*cscale}
* duty-cycle sensor's clock pin (cells/dccsense.sp: dcc_pulse's first inverter, 2 + 2, and NAND gates, 2 + 12)
.subckt tb_sense_clock ck vdd vss
Np1 d1 ck vdd vdd pmos_lvt l=20n nfin=2
Nn1 d1 ck vss vss nmos_lvt l=20n nfin=2
Nap vdd ck vdd vdd pmos_lvt l=20n nfin=2
Nan vss ck vss vss nmos_lvt l=20n nfin=12
Cw d1 vss {0.1f*wscale*cscale}
.ends tb_sense_clock
* the duty-cycle sensor on dck and dckb, its dummies on mck and mckb (levels/rx.sp)
Xsnd dck vdd 0 tb_sense_clock
Xsndb dckb vdd 0 tb_sense_clock
Xsnm mck vdd 0 tb_sense_clock
Xsnmb mckb vdd 0 tb_sense_clock
* odd demux4 latch enable on dck
Nlep le dck vdd vdd pmos_lvt l=20n nfin=2
Nlen le dck 0 0 nmos_lvt l=20n nfin=2
Cle le 0 {0.15f*wscale*cscale}
* dividers: data ck = dckb, ckb = dck; monitor ck = mckb, ckb = mck
Xrd dckb dck c4 c4b c2 c2b vdd 0 rxclkdiv
Xrm mckb mck m4 m4b m2 m2b vdd 0 rxclkdiv
.ic v(xa.vref)={vddq/4}
.control
save pad dck dckb mck mckb vdd vrx#branch
alterparam code = 0
reset
tran 0.5p 3.4n uic
meas tran vqa max v(pad) from=2n to=2.5n
let vq = vqa/2
let vh = v(vdd)[0]/2
* steady-state skew, before the marker
meas tran t1 when v(dck)=$&vh rise=1 td=2.0n
let tt1 = t1
meas tran t2 when v(dckb)=$&vh rise=1 td=$&tt1
let skew_0_ps = abs(t2 - t1 - 62.5e-12)*1e12
meas tran m1 when v(mck)=$&vh rise=1 td=2.0n
let mm1 = m1
meas tran m2 when v(mckb)=$&vh rise=1 td=$&mm1
let mskew_0_ps = abs(m2 - m1 - 62.5e-12)*1e12
* marker: first dck rise after a dck low time longer than 150 ps
meas tran tp when v(pad)=$&vq rise=1 td=2.7n
let k = 1
let found = 0
meas tran tprev when v(dck)=$&vh rise=1 td=2.55n
while found eq 0
  let k = k + 1
  meas tran tnext when v(dck)=$&vh rise=$&k td=2.55n
  if tnext - tprev gt 180e-12
    let found = 1
  else
    let tprev = tnext
  end
  if k gt 8
    let found = 2
  end
end
let ins_0_ps = (tnext - tp)*1e12
meas tran iavg avg i(vrx) from=2n to=2.5n
let irx_0_ua = -iavg*1e6
print ins_0_ps
print skew_0_ps
print mskew_0_ps
print irx_0_ua
destroy all
alterparam code = 63
reset
tran 0.5p 3.4n uic
meas tran vqa max v(pad) from=2n to=2.5n
let vq = vqa/2
let vh = v(vdd)[0]/2
* steady-state skew, before the marker
meas tran t1 when v(dck)=$&vh rise=1 td=2.0n
let tt1 = t1
meas tran t2 when v(dckb)=$&vh rise=1 td=$&tt1
let skew_63_ps = abs(t2 - t1 - 62.5e-12)*1e12
meas tran m1 when v(mck)=$&vh rise=1 td=2.0n
let mm1 = m1
meas tran m2 when v(mckb)=$&vh rise=1 td=$&mm1
let mskew_63_ps = abs(m2 - m1 - 62.5e-12)*1e12
* marker: first dck rise after a dck low time longer than 150 ps
meas tran tp when v(pad)=$&vq rise=1 td=2.7n
let k = 1
let found = 0
meas tran tprev when v(dck)=$&vh rise=1 td=2.55n
while found eq 0
  let k = k + 1
  meas tran tnext when v(dck)=$&vh rise=$&k td=2.55n
  if tnext - tprev gt 180e-12
    let found = 1
  else
    let tprev = tnext
  end
  if k gt 8
    let found = 2
  end
end
let ins_63_ps = (tnext - tp)*1e12
meas tran iavg avg i(vrx) from=2n to=2.5n
let irx_63_ua = -iavg*1e6
print ins_63_ps
print skew_63_ps
print mskew_63_ps
print irx_63_ua
destroy all
rusage time
.endc
.end

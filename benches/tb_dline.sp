tb_dline: rising-edge delay a->y and ab->yb at every thermometer code 0..63
* Both chains of one dline, driven by a CMOS 8 GHz clock pair from a ckamp-like
* source (pulse sources with 15 ps edges through 200 ohm into lvt inverters of 4 + 4
* fins, their outputs carrying the 2 fF clock wire of ckamp), each output loaded by a
* slicer-like gate load (an inverter of 10 + 10 fins, about 1 fF at tt; the 2 fF
* clock wire on y and yb is inside the cell). Code c sets en0..en(c-1) = vdd, the rest 0.
* The .control loop re-runs the transient for each code (alterparam, reset) and prints
* each delay, then span_ps (smaller of the two chains), step_max_ps, reversals and
* chain_mismatch_ps. Mid-edge step (review case 1): en31 (a unit on node 10 of each chain)
* is switched 31 -> 32 and 32 -> 31 at 8 phases across one clock period; each y rising
* edge is compared with the steady old code: midedge_move_max_ps (largest |shift|),
* midedge_step_ps (the steady step 31 -> 32) and midedge_edge_errors (y rises missing or
* added). Transients start from uic: idle ASAP7 OSDI devices make the operating point
* singular (their internal nodes), which the runner reads as an error.
.param code=0 sw=0 tsw=1n
Vdd vdd 0 {vdd}
* the line under test has its own supply (its current can be read from Vdl)
Vdl vddl 0 {vdd}
Vckp ckp 0 PULSE(0 {vdd} 500p 15p 15p 47.5p 125p)
Vckn ckn 0 PULSE({vdd} 0 500p 15p 15p 47.5p 125p)
Rckp ckp ckp1 {200*rscale}
Rckn ckn ckn1 {200*rscale}
Nsap a ckn1 vdd vdd pmos_lvt l=20n nfin=4
Nsan a ckn1 0 0 nmos_lvt l=20n nfin=4
Nsbp ab ckp1 vdd vdd pmos_lvt l=20n nfin=4
Nsbn ab ckp1 0 0 nmos_lvt l=20n nfin=4
Cwa a 0 {2f*wscale*cscale}
Cwab ab 0 {2f*wscale*cscale}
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
* en31 can also step mid-run (sw = 1): a flop-like 20 ps ramp through 200 ohm at tsw
Ven31 en31s 0 PULSE({vdd*(code>31)} {sw ? vdd*(code<=31) : vdd*(code>31)} {tsw} 20p 20p 10n 20n)
Ren31 en31s en31 {200*rscale}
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
Xdl a ab en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 y yb vddl 0 dline
* slicer-like gate loads, about 1 fF each
Nlap yl y vdd vdd pmos_lvt l=20n nfin=10
Nlan yl y 0 0 nmos_lvt l=20n nfin=10
Nlbp ybl yb vdd vdd pmos_lvt l=20n nfin=10
Nlbn ybl yb 0 0 nmos_lvt l=20n nfin=10
Cyl yl 0 {0.15f*wscale*cscale}
Cybl ybl 0 {0.15f*wscale*cscale}
.control
let da = vector(64)
let db = vector(64)
let k = 0
while k < 64
  alterparam code = $&k
  reset
  save a ab y yb vdd
  tran 0.5p 1.4n uic
  let vh = v(vdd)[0]/2
  meas tran ta trig v(a) val=$&vh rise=4 td=450p targ v(y) val=$&vh rise=4 td=450p
  meas tran tb trig v(ab) val=$&vh rise=4 td=450p targ v(yb) val=$&vh rise=4 td=450p
  let const.da[const.k] = ta*1e12
  let const.db[const.k] = tb*1e12
  setplot const
  destroy all
  let k = k + 1
end
setplot const
let k = 0
while k < 64
  let dak = da[k]
  let dbk = db[k]
  echo "dly_a_ps_$&k = $&dak"
  echo "dly_b_ps_$&k = $&dbk"
  let k = k + 1
end
let sa = da[63] - da[0]
let sb = db[63] - db[0]
let span_ps = sa
if sb < sa
  let span_ps = sb
end
let stpa = da[1,63] - da[0,62]
let stpb = db[1,63] - db[0,62]
let step_max_ps = vecmax(stpa)
if vecmax(stpb) > step_max_ps
  let step_max_ps = vecmax(stpb)
end
let step_min_ps = vecmin(stpa)
if vecmin(stpb) < step_min_ps
  let step_min_ps = vecmin(stpb)
end
let reversals = mean(stpa lt 0)*63 + mean(stpb lt 0)*63
let chain_mismatch_ps = vecmax(abs(da - db))
let dly0_ps = da[0]
let dly63_ps = da[63]
print span_ps
print step_max_ps
print step_min_ps
print reversals
print chain_mismatch_ps
print dly0_ps
print dly63_ps
* ---- mid-edge step of en31, both directions, 8 phases
setplot const
let r31 = vector(6)
let r32 = vector(6)
let mv = 0
let nerr = 0
let cc = 31
while cc < 33
  alterparam sw = 0
  alterparam code = $&cc
  reset
  save y vdd
  tran 0.5p 1.75n uic
  let vhv = v(vdd)[0]/2
  set vhs = "$&vhv"
  let j = 0
  while j < 6
    let jj = j + 1
    meas tran tq when v(y)=$vhs rise=$&jj td=0.9n
    if const.cc eq 31
      let const.r31[j] = tq
    else
      let const.r32[j] = tq
    end
    let j = j + 1
  end
  setplot const
  destroy all
  let cc = cc + 1
end
let midedge_step_ps = abs(r32[3] - r31[3])*1e12
let dir = 0
while dir < 2
  let ph = 0
  while ph < 8
    let tswv = 1e-9 + ph*15.625e-12
    let cc = 31 + dir
    alterparam code = $&cc
    alterparam sw = 1
    alterparam tsw = $&tswv
    reset
    save y vdd
    tran 0.5p 1.75n uic
    let j = 0
    while j < 6
      let jj = j + 1
      meas tran tq when v(y)=$vhs rise=$&jj td=0.9n
      if const.dir eq 0
        let dd = abs(tq - const.r31[j])*1e12
      else
        let dd = abs(tq - const.r32[j])*1e12
      end
      if dd gt const.mv
        let const.mv = dd
      end
      if dd gt 2*const.midedge_step_ps + 5
        let const.nerr = const.nerr + 1
      end
      let j = j + 1
    end
    setplot const
    destroy all
    let ph = ph + 1
  end
  let dir = dir + 1
end
alterparam sw = 0
let midedge_move_max_ps = mv
let midedge_edge_errors = nerr
print midedge_step_ps
print midedge_move_max_ps
print midedge_edge_errors
rusage time
.endc
.end

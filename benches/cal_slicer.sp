cal_slicer: offset calibration of one slicer with PRBS on the DQ pad (R3)
* Run: benches/run_deck.sh benches/cal_slicer.sp tt /work/main/build/run/slicer/cal_slicer_tt
* The DQ pad (cells/pad.sp, 120 fF) is driven through 25 ohm with PRBS-7 at 16 Gb/s,
* 0/200 mV, 15 ps edges. All three slicers sit on the pad: even (dck), odd (dckb), monitor
* (mck = dck 20 ps later), each q and qb loaded by a demux4 input gate pair. The even slicer
* is in calibration (cal = 1): its series gate isolates it from the pad and its shunt ties
* the pair's in gate to dref. dref (100 mV) and mref (150 mV) are the refdac's Thevenin
* equivalent at those codes (1.5 kohm: tap 1.1 kohm + tree 0.4 kohm) onto its 2 pF;
* tb_refdac covers the ladder itself. Clocks: pulse sources through 200 ohm and inverters.
* The .control loop walks the even slicer's trim up from code 24, 3.6 ns a code with traffic
* on the pad: q_cNN is the fraction of time q = 1 after the first 1 ns (0 or 1 when the
* toggle point stays put; a value between means the traffic moves it), qswing_cNN the
* largest minus smallest q in that time (0 when q never flips). The walk stops at the first
* code with q = 0 throughout (offcal's rule: walk until the output toggles).
* Then, at that code, cal = 0 and the pad quiet, the pad ramps slowly through dref (2 mV/ns,
* 0.25 mV a decision): offset_left_mv is in - ref where q first rises.
* Figures: q_cNN, qswing_cNN, trim_code_found, offset_left_mv.
.param code=24 calon=1 prbs=1 ramp=0
Vdd vdd 0 {vdd}
Vss vss 0 0
* pad source: PRBS (prbs = 1) in series with a slow ramp 85 -> 115 mV (ramp = 1)
Vpr prs 0 pwl(0p {0} 405p {0} 420p {0.2*prbs} 530p {0.2*prbs} 545p {0} 780p {0} 795p {0.2*prbs} 842.5p {0.2*prbs} 857.5p {0} 905p {0} 920p {0.2*prbs} 967.5p {0.2*prbs} 982.5p {0} 1155p {0} 1170p {0.2*prbs} 1405p {0.2*prbs} 1420p {0} 1530p {0} 1545p {0.2*prbs} 1592.5p {0.2*prbs} 1607.5p {0} 1780p {0} 1795p {0.2*prbs} 1842.5p {0.2*prbs} 1857.5p {0} 1905p {0} 1920p {0.2*prbs} 2030p {0.2*prbs} 2045p {0} 2155p {0} 2170p {0.2*prbs} 2342.5p {0.2*prbs} 2357.5p {0} 2405p {0} 2420p {0.2*prbs} 2467.5p {0.2*prbs} 2482.5p {0} 2530p {0} 2545p {0.2*prbs} 2592.5p {0.2*prbs} 2607.5p {0} 2717.5p {0} 2732.5p {0.2*prbs} 3030p {0.2*prbs} 3045p {0} 3092.5p {0} 3107.5p {0.2*prbs} 3155p {0.2*prbs} 3170p {0} 3405p {0} 3420p {0.2*prbs} 3592.5p {0.2*prbs} 3607.5p {0} 3780p {0} 3795p {0.2*prbs} 3842.5p {0.2*prbs} 3857.5p {0} 3967.5p {0} 3982.5p {0.2*prbs} 4030p {0.2*prbs} 4045p {0} 4155p {0} 4170p {0.2*prbs} 4280p {0.2*prbs} 4295p {0} 4342.5p {0} 4357.5p {0.2*prbs} 4467.5p {0.2*prbs} 4482.5p {0} 4530p {0} 4545p {0.2*prbs} 4592.5p {0.2*prbs} 4607.5p {0} 4655p {0} 4670p {0.2*prbs} 4780p {0.2*prbs} 4795p {0} 4842.5p {0} 4857.5p {0.2*prbs} 5092.5p {0.2*prbs} 5107.5p {0} 5155p {0} 5170p {0.2*prbs} 5280p {0.2*prbs} 5295p {0} 5467.5p {0} 5482.5p {0.2*prbs} 5592.5p {0.2*prbs} 5607.5p {0} 5655p {0} 5670p {0.2*prbs} 5717.5p {0.2*prbs} 5732.5p {0} 5842.5p {0} 5857.5p {0.2*prbs} 5905p {0.2*prbs} 5920p {0} 5967.5p {0} 5982.5p {0.2*prbs})
Vrp rps prs pwl(0 {0.085*ramp} 1n {0.085*ramp} 16n {0.115*ramp})
Rs rps dq 25
Xpad dq vss pad
* references: refdac Thevenin equivalents
Vdr drs 0 0.1
Rdr drs dref {1.5k*rscale}
Cdr dref vss {2p*cscale}
Vmr mrs 0 0.15
Rmr mrs mref {1.5k*rscale}
Cmr mref vss {2p*cscale}
* clocks: dck rises at 131.25 ps + n x 125 ps (centre of even bits), dckb half a period
* later, mck 20 ps after dck; each through 200 ohm and two inverters, 2 fF of wire
Vdck dcks 0 pulse(0 {vdd} 107.75p 15p 15p 47.5p 125p)
Rdck dcks dck0 200
Ndck1p dck1 dck0 vdd vdd pmos_lvt l=20n nfin=4
Ndck1n dck1 dck0 vss vss nmos_lvt l=20n nfin=4
Ndck2p dck dck1 vdd vdd pmos_lvt l=20n nfin=8
Ndck2n dck dck1 vss vss nmos_lvt l=20n nfin=8
Cw_dck dck vss {2f*wscale*cscale}
Vdckb dckbs 0 pulse(0 {vdd} 170.25p 15p 15p 47.5p 125p)
Rdckb dckbs dckb0 200
Ndckb1p dckb1 dckb0 vdd vdd pmos_lvt l=20n nfin=4
Ndckb1n dckb1 dckb0 vss vss nmos_lvt l=20n nfin=4
Ndckb2p dckb dckb1 vdd vdd pmos_lvt l=20n nfin=8
Ndckb2n dckb dckb1 vss vss nmos_lvt l=20n nfin=8
Cw_dckb dckb vss {2f*wscale*cscale}
Vmck mcks 0 pulse(0 {vdd} 127.75p 15p 15p 47.5p 125p)
Rmck mcks mck0 200
Nmck1p mck1 mck0 vdd vdd pmos_lvt l=20n nfin=4
Nmck1n mck1 mck0 vss vss nmos_lvt l=20n nfin=4
Nmck2p mck mck1 vdd vdd pmos_lvt l=20n nfin=8
Nmck2n mck mck1 vss vss nmos_lvt l=20n nfin=8
Cw_mck mck vss {2f*wscale*cscale}
* even slicer: trim = code, cal = calon; odd and monitor at mid-scale trim, cal = 0
Vte0 tes0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Rte0 tes0 trime0 1k
Vte1 tes1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Rte1 tes1 trime1 1k
Vte2 tes2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Rte2 tes2 trime2 1k
Vte3 tes3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Rte3 tes3 trime3 1k
Vte4 tes4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Rte4 tes4 trime4 1k
Vte5 tes5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rte5 tes5 trime5 1k
Vcal cals 0 {vdd*calon}
Rcal cals cale 1k
Vhi hi 0 {vdd}
Vlo lo 0 0
Xse dq dref dck trime0 trime1 trime2 trime3 trime4 trime5 cale qe qeb vdd vss slicer
Xso dq dref dckb hi hi hi hi hi lo lo qo qob vdd vss slicer
Xsm dq mref mck hi hi hi hi hi lo lo qm qmb vdd vss slicer
Nlqep lqe qe vdd vdd pmos_lvt l=20n nfin=2
Nlqen lqe qe vss vss nmos_lvt l=20n nfin=2
Nlqebp lqeb qeb vdd vdd pmos_lvt l=20n nfin=2
Nlqebn lqeb qeb vss vss nmos_lvt l=20n nfin=2
Nlqop lqo qo vdd vdd pmos_lvt l=20n nfin=2
Nlqon lqo qo vss vss nmos_lvt l=20n nfin=2
Nlqobp lqob qob vdd vdd pmos_lvt l=20n nfin=2
Nlqobn lqob qob vss vss nmos_lvt l=20n nfin=2
Nlqmp lqm qm vdd vdd pmos_lvt l=20n nfin=2
Nlqmn lqm qm vss vss nmos_lvt l=20n nfin=2
Nlqmbp lqmb qmb vdd vdd pmos_lvt l=20n nfin=2
Nlqmbn lqmb qmb vss vss nmos_lvt l=20n nfin=2
.control
let found = -1
let c = 24
while c <= 40
  alterparam code = $&c
  reset
  tran 0.5p 3.6n
  meas tran qa avg v(qe) from=1n to=3.5n
  meas tran qx max v(qe) from=1n to=3.5n
  meas tran qn min v(qe) from=1n to=3.5n
  let qf = qa/0.7
  let qs = (qx-qn)/0.7
  echo "q_c$&c = $&qf"
  echo "qswing_c$&c = $&qs"
  if qx < 0.35
    let found = c
    break
  end
  let c = c + 1
end
echo "trim_code_found = $&found"
alterparam code = $&found
alterparam calon = 0
alterparam prbs = 0
alterparam ramp = 1
reset
tran 0.5p 16n
meas tran vin_t find v(dq) when v(qe)=0.35 rise=1 td=1.5n
meas tran vref_t find v(dref) when v(qe)=0.35 rise=1 td=1.5n
let off = (vin_t-vref_t)*1e3
echo "offset_left_mv = $&off"
rusage
.endc
.end

margin_rx: slicer + rxclkdiv + demux4, setup and hold of the demux4 first stage (R4)
* Run (the review asks for ff_cold and ss_hot):
*   benches/run_deck.sh benches/margin_rx.sp ff_cold /work/main/build/run/slicer/margin_rx_ff_cold
*   benches/run_deck.sh benches/margin_rx.sp ss_hot  /work/main/build/run/slicer/margin_rx_ss_hot
* The even slicer (ck = dck, trim at mid-scale code 31, ref 100 mV) feeds a demux4 (le = vdd)
* clocked by rxclkdiv (ck = dckb, ckb = dck), as levels/rx.sp wires them. dck rises at
* 131.25 ps + n x 125 ps, dckb half a period later; both from pulse sources (15 ps edges)
* through 200 ohm and two inverters, 2 fF of wire each. The pad (120 fF) is driven through
* 25 ohm. The demux4 outputs drive RTL inputs (2 + 2-fin inverters); qb an equal load.
* 1) The slicer's toggle point at this corner (mismatch-free offset at code 31): a slow
*    ramp of the pad through ref, offset_mv = in - ref where q first rises.
* 2) For each overdrive (2, 10, 100 mV about that toggle point) the pad alternates every
*    cycle (q flips at every decision), changing at dck falling with 10 ps edges.
*    For decisions n and n+1 (t_n = 2.131 ns): tq = ck-to-q crossing; the sampling edge is
*    the first of c4/c4b to rise after t_n; setup = edge - q change of decision n; hold =
*    q change of decision n+1 - edge. Margins are against the slicer's output crossing,
*    before the flop's own setup/hold need (a few ps).
* Figures: offset_mv, tq_<od>mv_ps, setup_<od>mv_ps, hold_<od>mv_ps (worse of the two
*   edges), setup_min_ps, hold_min_ps over all overdrives.
.param ctr=0 od=2 mode=0
Vdd vdd 0 {vdd}
Vss vss 0 0
* pad source: ramp (mode 0) plus alternation (mode 1), in series, about ref = 100 mV
Vof ofs 0 0.1
Val als ofs pwl(0 {-mode*(ctr+od*1e-3)} 188.75p {mode*(ctr+-1*od*1e-3)} 198.75p {mode*(ctr+1*od*1e-3)} 313.75p {mode*(ctr+1*od*1e-3)} 323.75p {mode*(ctr+-1*od*1e-3)} 438.75p {mode*(ctr+-1*od*1e-3)} 448.75p {mode*(ctr+1*od*1e-3)} 563.75p {mode*(ctr+1*od*1e-3)} 573.75p {mode*(ctr+-1*od*1e-3)} 688.75p {mode*(ctr+-1*od*1e-3)} 698.75p {mode*(ctr+1*od*1e-3)} 813.75p {mode*(ctr+1*od*1e-3)} 823.75p {mode*(ctr+-1*od*1e-3)} 938.75p {mode*(ctr+-1*od*1e-3)} 948.75p {mode*(ctr+1*od*1e-3)} 1063.8p {mode*(ctr+1*od*1e-3)} 1073.8p {mode*(ctr+-1*od*1e-3)} 1188.8p {mode*(ctr+-1*od*1e-3)} 1198.8p {mode*(ctr+1*od*1e-3)} 1313.8p {mode*(ctr+1*od*1e-3)} 1323.8p {mode*(ctr+-1*od*1e-3)} 1438.8p {mode*(ctr+-1*od*1e-3)} 1448.8p {mode*(ctr+1*od*1e-3)} 1563.8p {mode*(ctr+1*od*1e-3)} 1573.8p {mode*(ctr+-1*od*1e-3)} 1688.8p {mode*(ctr+-1*od*1e-3)} 1698.8p {mode*(ctr+1*od*1e-3)} 1813.8p {mode*(ctr+1*od*1e-3)} 1823.8p {mode*(ctr+-1*od*1e-3)} 1938.8p {mode*(ctr+-1*od*1e-3)} 1948.8p {mode*(ctr+1*od*1e-3)} 2063.8p {mode*(ctr+1*od*1e-3)} 2073.8p {mode*(ctr+-1*od*1e-3)} 2188.8p {mode*(ctr+-1*od*1e-3)} 2198.8p {mode*(ctr+1*od*1e-3)} 2313.8p {mode*(ctr+1*od*1e-3)} 2323.8p {mode*(ctr+-1*od*1e-3)} 2438.8p {mode*(ctr+-1*od*1e-3)} 2448.8p {mode*(ctr+1*od*1e-3)} 2563.8p {mode*(ctr+1*od*1e-3)} 2573.8p {mode*(ctr+-1*od*1e-3)} 2688.8p {mode*(ctr+-1*od*1e-3)} 2698.8p {mode*(ctr+1*od*1e-3)} 2813.8p {mode*(ctr+1*od*1e-3)} 2823.8p {mode*(ctr+-1*od*1e-3)} 2938.8p {mode*(ctr+-1*od*1e-3)} 2948.8p {mode*(ctr+1*od*1e-3)} 3063.8p {mode*(ctr+1*od*1e-3)} 3073.8p {mode*(ctr+-1*od*1e-3)} 3188.8p {mode*(ctr+-1*od*1e-3)} 3198.8p {mode*(ctr+1*od*1e-3)} 3313.8p {mode*(ctr+1*od*1e-3)} 3323.8p {mode*(ctr+-1*od*1e-3)} 3438.8p {mode*(ctr+-1*od*1e-3)} 3448.8p {mode*(ctr+1*od*1e-3)} 3563.8p {mode*(ctr+1*od*1e-3)} 3573.8p {mode*(ctr+-1*od*1e-3)} 3688.8p {mode*(ctr+-1*od*1e-3)} 3698.8p {mode*(ctr+1*od*1e-3)} 3813.8p {mode*(ctr+1*od*1e-3)} 3823.7p {mode*(ctr+-1*od*1e-3)} 3938.8p {mode*(ctr+-1*od*1e-3)} 3948.8p {mode*(ctr+1*od*1e-3)} 4063.7p {mode*(ctr+1*od*1e-3)} 4073.7p {mode*(ctr+-1*od*1e-3)} 4188.8p {mode*(ctr+-1*od*1e-3)} 4198.8p {mode*(ctr+1*od*1e-3)} 4313.8p {mode*(ctr+1*od*1e-3)} 4323.8p {mode*(ctr+-1*od*1e-3)} 4438.8p {mode*(ctr+-1*od*1e-3)} 4448.8p {mode*(ctr+1*od*1e-3)} 4563.8p {mode*(ctr+1*od*1e-3)} 4573.8p {mode*(ctr+-1*od*1e-3)} 4688.8p {mode*(ctr+-1*od*1e-3)} 4698.8p {mode*(ctr+1*od*1e-3)} 4813.8p {mode*(ctr+1*od*1e-3)} 4823.8p {mode*(ctr+-1*od*1e-3)} 4938.8p {mode*(ctr+-1*od*1e-3)} 4948.8p {mode*(ctr+1*od*1e-3)} 5063.8p {mode*(ctr+1*od*1e-3)} 5073.8p {mode*(ctr+-1*od*1e-3)} 5188.8p {mode*(ctr+-1*od*1e-3)} 5198.8p {mode*(ctr+1*od*1e-3)} 5313.8p {mode*(ctr+1*od*1e-3)} 5323.8p {mode*(ctr+-1*od*1e-3)} 5438.8p {mode*(ctr+-1*od*1e-3)} 5448.8p {mode*(ctr+1*od*1e-3)} 5563.8p {mode*(ctr+1*od*1e-3)} 5573.8p {mode*(ctr+-1*od*1e-3)} 5688.8p {mode*(ctr+-1*od*1e-3)} 5698.8p {mode*(ctr+1*od*1e-3)} 5813.8p {mode*(ctr+1*od*1e-3)} 5823.8p {mode*(ctr+-1*od*1e-3)} 5938.8p {mode*(ctr+-1*od*1e-3)} 5948.8p {mode*(ctr+1*od*1e-3)} 6063.8p {mode*(ctr+1*od*1e-3)} 6073.8p {mode*(ctr+-1*od*1e-3)})
Vrm rms als pwl(0 {(1-mode)*(-0.03)} 1.5n {(1-mode)*(-0.03)} 13.5n {(1-mode)*0.03})
Rs rms in 25
Xpad in vss pad
Vrf rfs 0 0.1
Rrf rfs ref {1.5k*rscale}
Crf ref vss {2p*cscale}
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
Vhi hi 0 {vdd}
Vlo lo 0 0
Xs in ref dck hi hi hi hi hi lo lo q qb vdd vss slicer
Xdiv dckb dck c4 c4b c2 c2b vdd vss rxclkdiv
Cw_c4 c4 vss {2f*wscale*cscale}
Cw_c4b c4b vss {2f*wscale*cscale}
Cw_c2 c2 vss {2f*wscale*cscale}
Cw_c2b c2b vss {2f*wscale*cscale}
Xdm q hi c4 c4b c2 c2b q0 q1 q2 q3 vdd vss demux4
Nlbp lb qb vdd vdd pmos_lvt l=20n nfin=2
Nlbn lb qb vss vss nmos_lvt l=20n nfin=2
Nl0p l0 q0 vdd vdd pmos_lvt l=20n nfin=2
Nl0n l0 q0 vss vss nmos_lvt l=20n nfin=2
Nl1p l1 q1 vdd vdd pmos_lvt l=20n nfin=2
Nl1n l1 q1 vss vss nmos_lvt l=20n nfin=2
Nl2p l2 q2 vdd vdd pmos_lvt l=20n nfin=2
Nl2n l2 q2 vss vss nmos_lvt l=20n nfin=2
Nl3p l3 q3 vdd vdd pmos_lvt l=20n nfin=2
Nl3n l3 q3 vss vss nmos_lvt l=20n nfin=2
* start: divider state from cells/rxclkdiv.sp; the TSPC nodes float, so uic (no operating point)
.ic v(xdiv.q4)=0 v(xdiv.x4)={vdd} v(xdiv.y4)={vdd} v(xdiv.q2)=0 v(xdiv.x2)={vdd} v(xdiv.y2)={vdd} v(c4)=0 v(c4b)={vdd} v(c2)=0 v(c2b)={vdd} v(ref)=0.1 v(in)=0.1
.control
alterparam mode = 0
reset
tran 0.5p 14n uic
meas tran vi find v(in) when v(q)=0.35 rise=1 td=2n
meas tran vr find v(ref) when v(q)=0.35 rise=1 td=2n
let c = vi - vr
let cm = c*1e3
echo "offset_mv = $&cm"
alterparam ctr = $&c
alterparam mode = 1
alterparam od = 2
reset
tran 0.5p 2.6n uic
meas tran tck1 when v(dck)=0.35 rise=1 td=2101.2p
meas tran tq1 when v(q)=0.35 cross=1 td=2101.2p
meas tran tq2 when v(q)=0.35 cross=1 td=2226.2p
meas tran tq3 when v(q)=0.35 cross=1 td=2351.2p
meas tran ta1 when v(c4)=0.35 rise=1 td=2136.2p
meas tran tb1 when v(c4b)=0.35 rise=1 td=2136.2p
meas tran ta2 when v(c4)=0.35 rise=1 td=2261.2p
meas tran tb2 when v(c4b)=0.35 rise=1 td=2261.2p
let e1 = ta1
if tb1 < ta1
  let e1 = tb1
end
let e2 = ta2
if tb2 < ta2
  let e2 = tb2
end
let tq = (tq1-tck1)*1e12
let su = (e1-tq1)*1e12
if (e2-tq2)*1e12 < su
  let su = (e2-tq2)*1e12
end
let ho = (tq2-e1)*1e12
if (tq3-e2)*1e12 < ho
  let ho = (tq3-e2)*1e12
end
echo "tq_2mv_ps = $&tq"
echo "setup_2mv_ps = $&su"
echo "hold_2mv_ps = $&ho"
set su2 = "$&su"
set ho2 = "$&ho"
alterparam od = 10
reset
tran 0.5p 2.6n uic
meas tran tck1 when v(dck)=0.35 rise=1 td=2101.2p
meas tran tq1 when v(q)=0.35 cross=1 td=2101.2p
meas tran tq2 when v(q)=0.35 cross=1 td=2226.2p
meas tran tq3 when v(q)=0.35 cross=1 td=2351.2p
meas tran ta1 when v(c4)=0.35 rise=1 td=2136.2p
meas tran tb1 when v(c4b)=0.35 rise=1 td=2136.2p
meas tran ta2 when v(c4)=0.35 rise=1 td=2261.2p
meas tran tb2 when v(c4b)=0.35 rise=1 td=2261.2p
let e1 = ta1
if tb1 < ta1
  let e1 = tb1
end
let e2 = ta2
if tb2 < ta2
  let e2 = tb2
end
let tq = (tq1-tck1)*1e12
let su = (e1-tq1)*1e12
if (e2-tq2)*1e12 < su
  let su = (e2-tq2)*1e12
end
let ho = (tq2-e1)*1e12
if (tq3-e2)*1e12 < ho
  let ho = (tq3-e2)*1e12
end
echo "tq_10mv_ps = $&tq"
echo "setup_10mv_ps = $&su"
echo "hold_10mv_ps = $&ho"
set su10 = "$&su"
set ho10 = "$&ho"
alterparam od = 100
reset
tran 0.5p 2.6n uic
meas tran tck1 when v(dck)=0.35 rise=1 td=2101.2p
meas tran tq1 when v(q)=0.35 cross=1 td=2101.2p
meas tran tq2 when v(q)=0.35 cross=1 td=2226.2p
meas tran tq3 when v(q)=0.35 cross=1 td=2351.2p
meas tran ta1 when v(c4)=0.35 rise=1 td=2136.2p
meas tran tb1 when v(c4b)=0.35 rise=1 td=2136.2p
meas tran ta2 when v(c4)=0.35 rise=1 td=2261.2p
meas tran tb2 when v(c4b)=0.35 rise=1 td=2261.2p
let e1 = ta1
if tb1 < ta1
  let e1 = tb1
end
let e2 = ta2
if tb2 < ta2
  let e2 = tb2
end
let tq = (tq1-tck1)*1e12
let su = (e1-tq1)*1e12
if (e2-tq2)*1e12 < su
  let su = (e2-tq2)*1e12
end
let ho = (tq2-e1)*1e12
if (tq3-e2)*1e12 < ho
  let ho = (tq3-e2)*1e12
end
echo "tq_100mv_ps = $&tq"
echo "setup_100mv_ps = $&su"
echo "hold_100mv_ps = $&ho"
set su100 = "$&su"
set ho100 = "$&ho"
let s2 = $su2
let s10 = $su10
let s100 = $su100
let h2 = $ho2
let h10 = $ho10
let h100 = $ho100
let sumin = s2
if s10 < sumin
  let sumin = s10
end
if s100 < sumin
  let sumin = s100
end
let hmin = h2
if h10 < hmin
  let hmin = h10
end
if h100 < hmin
  let hmin = h100
end
echo "setup_min_ps = $&sumin"
echo "hold_min_ps = $&hmin"
rusage
.endc
.end

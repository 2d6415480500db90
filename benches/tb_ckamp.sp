tb_ckamp: CK pad clock of exact 50 % duty through 25 ohm into ckamp, loaded by the two lines' input stages
* Pad: a 50 ohm source of 0 to vddq into the pad's 120 fF and its 50 ohm termination (25 ohm,
* 0 to ~200 mV), 8 GHz, 25 ps ramps (~20 ps 10-90 at the pad, the channel's slope). Each of
* ckd ckdb ckm ckmb carries a line input stage (slvt, 8 P + 6 N fins) driving the first
* chain driver's gate (24 P + 16 N); ckamp holds its own 2 fF wires. vref starts at the
* pad's mean (.ic). The deck runs twice: at vdd, and with ckamp's rail 10 mV higher.
* Prints (ps, signed): skew_d_ps = t(ckdb rise) - t(ckd rise) - 62.5 ps, skew_m_ps the same
* for ckm/ckmb; high_d_ps = ckd's high time - 62.5 ps (a one-chain line's even/odd spacing),
* high_m_ps the same for ckm; dm_ps = t(ckm rise) - t(ckd rise); ins_ps (pad rise at its mean to ckd rise
* at vdd/2), ins_ps_per_mv (its change per mV of ckamp's rail); iamp_ua and eamp_fj_bit
* (ckamp, bias and the bench's 25 uA at 16 Gb/s).
.param dvdd=0 rsrc=50 padhi={vddq*rscale/(1+rscale)}
Vdd vdd 0 {vdd}
Vamp vdda 0 {vdd+dvdd}
Vph ph 0 {padhi/2}
Vck src 0 PULSE(0 {vddq} 100p 25p 25p 37.5p 125p)
Rsrc src pad {rsrc}
Xpad pad 0 pad
Xterm pad 0 term
Ib vdda ibias 25u
Xb ibias nbias pbias vdda 0 bias
Xa pad nbias pbias ckd ckdb ckm ckmb vdda 0 ckamp
* the lines' input stages: a (chain) and ab (dummy) of the data and monitor lines
.subckt tb_linein a vdd vss
Np s a vdd vdd pmos_slvt l=20n nfin=8
Nn s a vss vss nmos_slvt l=20n nfin=6
Cws s vss {0.15f*wscale*cscale}
Ndp n1 s vdd vdd pmos_slvt l=20n nfin=24
Ndn n1 s vss vss nmos_slvt l=20n nfin=16
Cwn n1 vss {0.15f*wscale*cscale}
.ends tb_linein
Xld ckd vdd 0 tb_linein
Xldb ckdb vdd 0 tb_linein
Xlm ckm vdd 0 tb_linein
Xlmb ckmb vdd 0 tb_linein
.ic v(xa.vref)={padhi/2}
.control
save pad ckd ckdb ckm ckmb vdda ph vamp#branch
tran 0.5p 3.2n uic
let vq = v(ph)[0]
let vh = v(vdda)[0]/2
meas tran td1 when v(ckd)=$&vh rise=1 td=2.5n
let t1 = td1
meas tran tdb1 when v(ckdb)=$&vh rise=1 td=$&t1
let skew_d_ps = (tdb1 - td1 - 62.5e-12)*1e12
meas tran tdf1 when v(ckd)=$&vh fall=1 td=$&t1
let high_d_ps = (tdf1 - td1 - 62.5e-12)*1e12
let t0 = td1 - 40e-12
meas tran tm1 when v(ckm)=$&vh rise=1 td=$&t0
let tt1 = tm1
meas tran tmb1 when v(ckmb)=$&vh rise=1 td=$&tt1
let skew_m_ps = (tmb1 - tm1 - 62.5e-12)*1e12
meas tran tmf1 when v(ckm)=$&vh fall=1 td=$&tt1
let high_m_ps = (tmf1 - tm1 - 62.5e-12)*1e12
let dm_ps = (tm1 - td1)*1e12
meas tran tp when v(pad)=$&vq rise=1 td=2.5n
let tpp = tp
meas tran tc when v(ckd)=$&vh rise=1 td=$&tpp
let ins_ps = (tc - tp)*1e12
meas tran iavg avg i(vamp) from=2n to=3n
let iamp_ua = -iavg*1e6
let eamp_fj_bit = -iavg*v(vdda)[0]/16e9*1e15
print skew_d_ps
print skew_m_ps
print high_d_ps
print high_m_ps
print dm_ps
print ins_ps
print iamp_ua
print eamp_fj_bit
set ins0 = "$&ins_ps"
destroy all
alterparam dvdd = 10m
reset
tran 0.5p 3.2n uic
let vq = v(ph)[0]
let vh = v(vdda)[0]/2
meas tran tp when v(pad)=$&vq rise=1 td=2.5n
let tpp = tp
meas tran tc when v(ckd)=$&vh rise=1 td=$&tpp
let ins_ps_per_mv = ((tc - tp)*1e12 - $ins0)/10
print ins_ps_per_mv
rusage time
.endc
.end

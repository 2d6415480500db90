tb_rxclkdiv: rxclkdiv on an 8 GHz CMOS clock pair, loaded like the lane
* ck and ckb come from lvt inverters of 4 + 4 fins driven by 15 ps pulses through 200 ohm,
* each carrying the 2 fF wire of the delay line's output. Loads: c4 and c4b each a demux4
* first stage (a few TSPC clock inputs: an inverter of 4 + 4 fins, ~0.4 fF), c2 and c2b
* the demux4 second stage and the RTL's capture (an inverter of 6 + 6 fins, ~0.6 fF each).
* Started from the .ic that the cell's comments give (ck low, c4 = c2 = 0).
* Prints: c4_period_ps and c2_period_ps (250 and 500 when it divides), tck_c4_ps (ck rising
* to c4 rising), tck_c4b_ps (the next ck rising to c4b rising), c4_skew_ps and c2_skew_ps
* (|t(c4b rise) - t(c4 fall)|, same for c2), tc4_c2_ps (c4 rising to c2 rising),
* idiv_ua and ediv_fj_bit (the divider's own supply, at 16 Gb/s).
Vdd vdd 0 {vdd}
Vdv vddv 0 {vdd}
Vckp ckp 0 PULSE(0 {vdd} 200p 15p 15p 47.5p 125p)
Vckn ckn 0 PULSE({vdd} 0 200p 15p 15p 47.5p 125p)
Rckp ckp ckp1 {200*rscale}
Rckn ckn ckn1 {200*rscale}
Nsap ck ckn1 vdd vdd pmos_lvt l=20n nfin=4
Nsan ck ckn1 0 0 nmos_lvt l=20n nfin=4
Nsbp ckb ckp1 vdd vdd pmos_lvt l=20n nfin=4
Nsbn ckb ckp1 0 0 nmos_lvt l=20n nfin=4
Cwck ck 0 {2f*wscale*cscale}
Cwckb ckb 0 {2f*wscale*cscale}
Xdv ck ckb c4 c4b c2 c2b vddv 0 rxclkdiv
Nl4p l4 c4 vdd vdd pmos_lvt l=20n nfin=4
Nl4n l4 c4 0 0 nmos_lvt l=20n nfin=4
Nl4bp l4b c4b vdd vdd pmos_lvt l=20n nfin=4
Nl4bn l4b c4b 0 0 nmos_lvt l=20n nfin=4
Nl2p l2 c2 vdd vdd pmos_lvt l=20n nfin=6
Nl2n l2 c2 0 0 nmos_lvt l=20n nfin=6
Nl2bp l2b c2b vdd vdd pmos_lvt l=20n nfin=6
Nl2bn l2b c2b 0 0 nmos_lvt l=20n nfin=6
Cl4 l4 0 {0.15f*wscale*cscale}
Cl4b l4b 0 {0.15f*wscale*cscale}
Cl2 l2 0 {0.15f*wscale*cscale}
Cl2b l2b 0 {0.15f*wscale*cscale}
.ic v(ck)=0 v(ckb)={vdd} v(xdv.q4)=0 v(xdv.x4)={vdd} v(xdv.y4)={vdd} v(xdv.c4n)={vdd} v(xdv.q2)=0 v(xdv.x2)={vdd} v(xdv.y2)={vdd} v(c4)=0 v(c4b)={vdd} v(c2)=0 v(c2b)={vdd}
.tran 0.5p 2.4n uic
.meas tran t4a when v(c4)={vdd/2} rise=2
.meas tran t4b when v(c4)={vdd/2} rise=3
.meas tran c4_period_ps param='(t4b - t4a)*1e12'
.meas tran t2a when v(c2)={vdd/2} rise=2
.meas tran t2b when v(c2)={vdd/2} rise=3
.meas tran c2_period_ps param='(t2b - t2a)*1e12'
.meas tran tck_c4 trig v(ck) val={vdd/2} rise=1 td=1.2n targ v(c4) val={vdd/2} rise=1 td=1.2n
.meas tran tck_c4b trig v(ck) val={vdd/2} rise=2 td=1.2n targ v(c4b) val={vdd/2} rise=1 td=1.2n
.meas tran tc4f when v(c4)={vdd/2} fall=2
.meas tran tc4br when v(c4b)={vdd/2} rise=2
.meas tran c4_skew_ps param='abs(tc4br - tc4f)*1e12'
.meas tran tc2f when v(c2)={vdd/2} fall=1 td=1.2n
.meas tran tc2br when v(c2b)={vdd/2} rise=1 td=1.2n
.meas tran c2_skew_ps param='abs(tc2br - tc2f)*1e12'
.meas tran tc4_c2 trig v(c4) val={vdd/2} rise=1 td=1.2n targ v(c2) val={vdd/2} rise=1 td=1.2n
.meas tran tck_c4_ps param='tck_c4*1e12'
.meas tran tck_c4b_ps param='tck_c4b*1e12'
.meas tran tc4_c2_ps param='tc4_c2*1e12'
.meas tran iavg avg i(Vdv) from=0.4n to=2.4n
.meas tran idiv_ua param='-iavg*1e6'
.meas tran ediv_fj_bit param='-iavg*vdd/16e9*1e15'
.end

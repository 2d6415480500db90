tb_ckamp: CK pad through 25 ohm into ckamp + bias, loaded by the two delay lines
* The pad is the Thevenin of the clock lane: 0 to vddq/2 (50 ohm SST into 50 ohm),
* 25 ohm, 8 GHz, 25 ps ramps (~20 ps 10-90 after the pad's 120 fF), the pad capacitance
* itself. ckamp's vref starts at vddq/4 (.ic); uic because the delay lines' units have
* idle OSDI devices whose operating point is singular. Both delay lines at code 32.
* Prints: dcd_ps (|ck high time - 62.5 ps|), dcdb_ps (same for ckb), skew_ps
* (|t(ckb rise) - t(ck rise) - 62.5 ps|), tpd_ps (pad crossing of vddq/4, rising, to ck
* rising at vdd/2), iamp_ua and eamp_fj_bit (ckamp + bias + the 25 uA, at 16 Gb/s).
Vdd vdd 0 {vdd}
Vamp vdda 0 {vdd}
Vck src 0 PULSE(0 {vddq/2} 100p 25p 25p 37.5p 125p)
Rs src pad {25*rscale}
Cpad pad 0 {120f*cscale}
Ib vdda ibias 25u
Xb ibias nbias pbias vdda 0 bias
Xa pad nbias pbias ck ckb vdda 0 ckamp
* delay lines (data and monitor) at code 32
Vhi hi 0 {vdd}
Xdd ck ckb hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dck dckb vdd 0 dline
Xdm ck ckb hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mck mckb vdd 0 dline
.ic v(xa.vref)={vddq/4}
.tran 0.5p 3.2n uic
.meas tran tr1 when v(ck)={vdd/2} rise=1 td=2.5n
.meas tran tf1 when v(ck)={vdd/2} fall=1 td=2.5n
.meas tran trb1 when v(ckb)={vdd/2} rise=1 td=2.5n
.meas tran tfb1 when v(ckb)={vdd/2} fall=1 td=2.5n
.meas tran thigh param='tf1 > tr1 ? tf1 - tr1 : tf1 + 125p - tr1'
.meas tran thighb param='tfb1 > trb1 ? tfb1 - trb1 : tfb1 + 125p - trb1'
.meas tran dcd_ps param='abs(thigh - 62.5p)*1e12'
.meas tran dcdb_ps param='abs(thighb - 62.5p)*1e12'
.meas tran skew_ps param='abs((trb1 > tr1 ? trb1 - tr1 : trb1 + 125p - tr1) - 62.5p)*1e12'
.meas tran tpad when v(pad)={vddq/4} rise=1 td=2.3n
.meas tran tcka when v(ck)={vdd/2} rise=1 td=2.3n
.meas tran tpd_ps param='(tcka - tpad)*1e12'
.meas tran iavg avg i(Vamp) from=2n to=3n
.meas tran iamp_ua param='-iavg*1e6'
.meas tran eamp_fj_bit param='-iavg*vdd/16e9*1e15'
.meas tran vrefv find v(xa.vref) at=3n
.meas tran vref_mv param='vrefv*1e3'
.end

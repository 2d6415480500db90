chan_xtalk: data edge at the RX pad, neighbours quiet versus both switching in phase
* Two copies of the data lane N1|DQ|N2 (chan3): q = neighbours quiet (held low), s = both
* neighbours rising on the victim's rising edge. Each line: a 50 ohm SST-like source
* (0 to vddq, 15 ps edge, 0-100 %), the TX pad (120 fF), chan3, the RX pad (120 fF) and
* the 50 ohm termination (cells/pad.sp, cells/term.sp). Ideal supplies: this is the
* crosstalk alone (R9's split run "ideal bumps"); bounce belongs to the sso bench.
* The crossing threshold is half the settled high level at the RX pad:
*   vddq * 50 rscale / (50 + 50 rscale + Rdc of the line), Rdc from channel/chan3.sp.
.param thr = '0.5*vddq*50*rscale/(50+50*rscale+chan_rdc*chan_len*rscale)'

Vdq  sdq  0 pulse(0 {vddq} 200p 15p 15p 2n 10n)
Vlo  slo  0 dc 0
* -- neighbours quiet
Rq1  slo  q1t 50
Rq2  sdq  q2t 50
Rq3  slo  q3t 50
Xpq1 q1t 0 pad
Xpq2 q2t 0 pad
Xpq3 q3t 0 pad
Xq   q1t q2t q3t q1r q2r q3r 0 chan3
Xrq1 q1r 0 pad
Xrq2 q2r 0 pad
Xrq3 q3r 0 pad
Xtq1 q1r 0 term
Xtq2 q2r 0 term
Xtq3 q3r 0 term
* -- both neighbours switching in phase with the victim
Rs1  sdq  s1t 50
Rs2  sdq  s2t 50
Rs3  sdq  s3t 50
Xps1 s1t 0 pad
Xps2 s2t 0 pad
Xps3 s3t 0 pad
Xs   s1t s2t s3t s1r s2r s3r 0 chan3
Xrs1 s1r 0 pad
Xrs2 s2r 0 pad
Xrs3 s3r 0 pad
Xts1 s1r 0 term
Xts2 s2r 0 term
Xts3 s3r 0 term

.tran 0.1p 600p 0 0.1p
.meas tran tq when v(q2r)=thr rise=1
.meas tran ts when v(s2r)=thr rise=1
.meas tran dq_cross_quiet_ps param='(tq-200p)*1e12'
.meas tran dq_cross_inphase_ps param='(ts-200p)*1e12'
.meas tran dq_shift_ps param='abs(ts-tq)*1e12'
.meas tran dq_thr_mv param='thr*1e3'
.end

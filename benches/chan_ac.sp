chan_ac: chan3 S21, NEXT, FEXT with matched 50 ohm ends; Z0 from open and short ends; chan1 S21
* Ports are 50 ohm reference terminations (not scaled: they define S21, the line is what
* the corner scales). A source of 2 V behind 50 ohm makes v(rx) = S21 directly.
* Writes chan_ac_s.txt (wrdata: f, re, im of S21, NEXT, FEXT, chan1 S21) for tools/pulse_check and
* tools/plot_channel.py.

* --- S21: victim driven, neighbours terminated at both ends
Vs   src 0 dc 0 ac 2
Rs   src tx2 50
Rt1  tx1 0 50
Rt3  tx3 0 50
Xs   tx1 tx2 tx3 rx1 rx2 rx3 0 chan3
Rr1  rx1 0 50
Rr2  rx2 0 50
Rr3  rx3 0 50

* --- chan1, the single line of N5..N7
V1   src1 0 dc 0 ac 2
R1s  src1 tx1s 50
X1   tx1s rx1s 0 chan1
R1r  rx1s 0 50

* --- crosstalk: neighbour 1 (the unshielded one) driven; victim's near and far ends
Vn   nsrc 0 dc 0 ac 2
Rn   nsrc ntx1 50
Rnt2 ntx2 0 50
Rnt3 ntx3 0 50
Xn   ntx1 ntx2 ntx3 nrx1 nrx2 nrx3 0 chan3
Rnr1 nrx1 0 50
Rnr2 nrx2 0 50
Rnr3 nrx3 0 50

* --- Z0: 1 A into the victim, far end open (o) or shorted (s), neighbours terminated
Io   0 ozin dc 0 ac 1
Ro1  otx1 0 50
Ro3  otx3 0 50
Xo   otx1 ozin otx3 orx1 orx2 orx3 0 chan3
Ror1 orx1 0 50
Ror3 orx3 0 50
Ror2 orx2 0 1e9
Isc  0 szin dc 0 ac 1
Rs1  stx1 0 50
Rs3  stx3 0 50
Xsc  stx1 szin stx3 srx1 srx2 srx3 0 chan3
Rsr1 srx1 0 50
Rsr3 srx3 0 50
Rsr2 srx2 0 1m

.ac lin 4000 50meg 200g
.meas ac s21_8g_db find vdb(rx2) at=8g
.meas ac il_8g_db param='-s21_8g_db'
.meas ac chan1_s21_8g_db find vdb(rx1s) at=8g
.meas ac fext_8g_db find vdb(nrx2) at=8g
.meas ac next_8g_db find vdb(ntx2) at=8g

.control
run
wrdata chan_ac_s.txt v(rx2) v(ntx2) v(nrx2) v(rx1s)
* Z0 (low-loss, sqrt(L/C)) from the open and short input impedances, as for a uniform
* line: Zc = sqrt(Zsc Zoc), tanh(gl) = sqrt(Zsc/Zoc), series Z = gl Zc = R + jwL,
* shunt Y = gl/Zc = G + jwC, so Z0 = sqrt(Im Z / Im Y) at 8 GHz (a common sign of the
* two square roots cancels in the ratio)
let th = sqrt(v(szin)/v(ozin))
let zc = sqrt(v(szin)*v(ozin))
let gl = 0.5*ln((1+th)/(1-th))
let z0r = real(sqrt(imag(gl*zc)/imag(gl/zc)))
meas ac z0_ohm find z0r at=8g
rusage time
quit
.endc
.end

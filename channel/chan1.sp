* chan1: the chan3 line alone, self terms only (bench side, not IP), for the neighbours
* N5..N7 that drive single lines. a TX end, b RX end, gnd the interposer ground plane.
* Same cross-section, per-unit-length numbers, fit and section count as channel/chan3.sp,
* whose global .params (chan_*) and branch subcircuits (chan_skin, chan_g) it uses: the
* runner loads every channel/*.sp, so both files travel together. Self L and Maxwell self
* C of the victim (339.4 nH/m, 135.9 pF/m): Z0 = 50.0 ohm, delay 13.6 ps, the victim's
* loss with its neighbours quiet, no coupling.

* one section: pi form, half of C at either end, dielectric branches at the far end
.subckt chan1_sec a b gnd
R0 a x {chan_rdc*chan_dl*rscale}
Lx x y {chan_lx}
XK y b chan_skin
Ca a gnd {0.5*chan_frac*chan_cs*chan_dl*cscale}
Cb b gnd {0.5*chan_frac*chan_cs*chan_dl*cscale}
XG b gnd chan_g
.ends

.subckt chan1 a b gnd
XS1 a m1 gnd chan1_sec
XS2 m1 m2 gnd chan1_sec
XS3 m2 m3 gnd chan1_sec
XS4 m3 m4 gnd chan1_sec
XS5 m4 m5 gnd chan1_sec
XS6 m5 m6 gnd chan1_sec
XS7 m6 m7 gnd chan1_sec
XS8 m7 m8 gnd chan1_sec
XS9 m8 m9 gnd chan1_sec
XS10 m9 e gnd chan1_sec
* delay behind the ladder
T1 e gnd b gnd z0={chan_z0/sqrt(cscale)} td={chan_td*sqrt(cscale)} rel=10
.ends

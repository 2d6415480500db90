* chan3: 2 mm, 3-conductor coupled interposer line (bench side, not IP).
* Conductor 2 is the victim (DQ or CK), 1 and 3 its neighbours; a* TX ends, b* RX ends,
* gnd the interposer ground plane. Lossy coupled RLGC ladder (skin and dielectric branches,
* mutual L and C) with part of the delay, then an ideal T line per conductor for the rest.
*
* Cross-section (silicon interposer, Cu damascene RDL; doc/channel.md):
*   signal layer: Cu, w = 2.0 um, t = 1.05 um, rho = 1.72e-8 ohm m
*   solid Cu ground plane one level below; SiO2 between, h = 2.1 um (strip bottom to
*   plane), er = 3.9, tan(delta) = 0.004; >= 3 um of oxide above, so the medium is
*   homogeneous: every mode travels at c/sqrt(er), L*C = er/c^2 (no reactive FEXT)
*   signal pitch p = 4.0 um (s = 2.0 um); a grounded shield line (same w, via to the
*   plane every <= 50 um) after every second signal:
*     G | N1 DQ | G | N2 x | G | N3 CK | G | N4 x | G ...
*   so each signal has one signal neighbour and one shield: N1 sits next to DQ (N3 next
*   to CK), N2 (N4) is behind the shield. Conductor 1 = the unshielded neighbour.
*   The shield takes the far neighbour's coupling from k = 0.09 (bare, 8 um away) to
*   0.024; with the near one at k = 0.24, two in-phase neighbours move the data edge at
*   the RX pad by 0.24 ps at tt, 0.05 ps at ss_hot (benches/chan_xtalk.sp), inside
*   the 1.5 ps of review R9.
*
* Per-unit-length numbers (per metre; tools/plot_channel.py --fit prints them):
*   Z0 of the strip alone (Hammerstad, covered, er_eff = er):
*     dw = (t/pi)(1 + ln(2h/t)) = 0.80 um, u = (w+dw)/h = 1.33,
*     Z0 = 120 pi / sqrt(er) / (u + 1.393 + 0.667 ln(u + 1.444)) = 56.0 ohm
*     L_self = Z0 sqrt(er)/c = 369.2 nH/m
*   mutuals over the plane by images (filaments at H = h + t/2 = 2.63 um, spacing D):
*     M(D) = (mu0/4pi) ln(1 + (2H/D)^2)
*   the two shields (zero voltage, free current) taken out of the 5x5 L matrix
*   (G N1 DQ G N2) by its Schur complement, C = (er/c^2) L^-1:
*     L22 = 339.4 nH/m, M12 = 82.1 nH/m (k = 0.242), M23 = 8.2 nH/m (k = 0.024),
*     M13 = 6.3 nH/m (k = 0.019)
*     C22 = 135.9 pF/m (Maxwell), Cm12 = 32.8 pF/m, Cm23 = 2.6 pF/m, Cm13 = 1.7 pF/m
*     sqrt(L22/C22) = 50.0 ohm, delay 2 mm x sqrt(L22 C22) = 13.6 ps
*   The victim's self terms serve all three lines (a periodic bus: each signal has one
*   signal neighbour and one shield).
*   R(f) = sqrt(Rdc^2 + Ks^2 f): Rdc = rho/(w t) = 8190 ohm/m,
*     Ks = sqrt(pi mu0 rho) (1/(w+t) + 1/(2 pi H)) (strip: current on its lower face and
*     sides; plane: return current of a filament at H, 1/(2 pi H)); R(8 GHz) = 12.2 ohm/mm
*   G(f) = 2 pi f C22 tan(delta): 27 mS/m at 8 GHz (0.02 dB: the dielectric loss is small)
*
* The fit:
*   skin: R = Rdc + sum Rk (f/fk)^2/(1+(f/fk)^2), parallel Rk || Lk, Lk = Rk/(2 pi fk),
*     corners 3, 10, 30 GHz, Rk by least squares on R(f)/R over 0.3-30 GHz (<= 3.1 %)
*   dielectric: G = sum Gk (f/fg)^2/(1+(f/fg)^2), series 1/Gk + Ck, Ck = Gk/(2 pi fg),
*     corners 2, 8, 32 GHz, Gk by least squares over 0.3-30 GHz (<= 5 % above 3 GHz)
*   the skin branches add 102 nH/m of internal inductance at 8 GHz
*     (sum Rk x/(1+x^2)/omega, x = f/fk); it is taken out of the ladder's external L,
*     so the line's L at 8 GHz is L22
*   delay: the ladder carries chan_frac = 0.9 of L and C (10 sections of 1.2 ps, good
*     well past 30 GHz) and all of R, G and the coupling; the T line behind it carries the
*     rest of the delay at Z0 = sqrt(L22/C22). The coupling lives only in the ladder, so
*     its share of the delay is its share of the coupled length: at 0.5 the ladder gave a
*     quarter of the in-phase shift (doc/notes/channel-coupled-length.md).
*   With 50 ohm ends: 2.02 dB at 8 GHz, Z0 50.3 ohm (benches/chan_ac.sp, tt). The
*     thickness (1.05 um) and height (2.1 um) are the two numbers chosen for 2 dB and
*     50 ohm; no factor is applied on top of the cross-section.
* Every R is {R*rscale}, every C {C*cscale}, L is not scaled; the T line follows the
* ladder: Z0/sqrt(cscale), delay*sqrt(cscale).

.param chan_len   = 2m
.param chan_frac  = 0.9
.param chan_nsec  = 10
.param chan_ls    = 339.4n
.param chan_lm12  = 82.1n
.param chan_lm23  = 8.2n
.param chan_lm13  = 6.3n
.param chan_cs    = 135.9p
.param chan_cm12  = 32.8p
.param chan_cm23  = 2.6p
.param chan_cm13  = 1.7p
.param chan_rdc   = 8190
.param chan_rk1 = 3112   chan_fk1 = 3g
.param chan_rk2 = 844.2  chan_fk2 = 10g
.param chan_rk3 = 14850  chan_fk3 = 30g
.param chan_gk1 = 11.00m chan_fg1 = 2g
.param chan_gk2 = 14.03m chan_fg2 = 8g
.param chan_gk3 = 163.7m chan_fg3 = 32g
.param chan_lint8 = 102.1n
* per section
.param chan_dl  = 'chan_len/chan_nsec'
.param chan_lx  = '(chan_frac*chan_ls - chan_lint8)*chan_dl'
.param chan_k12 = 'chan_frac*chan_lm12/(chan_frac*chan_ls - chan_lint8)'
.param chan_k23 = 'chan_frac*chan_lm23/(chan_frac*chan_ls - chan_lint8)'
.param chan_k13 = 'chan_frac*chan_lm13/(chan_frac*chan_ls - chan_lint8)'
.param chan_z0  = 'sqrt(chan_ls/chan_cs)'
.param chan_td  = '(1-chan_frac)*chan_len*sqrt(chan_ls*chan_cs)'

* one conductor's skin branches of one section: parallel Rk || Lk in series
.subckt chan_skin a b
Rs1 a  x2 {chan_rk1*chan_dl*rscale}
Ls1 a  x2 {chan_rk1*chan_dl/(6.283185*chan_fk1)}
Rs2 x2 x3 {chan_rk2*chan_dl*rscale}
Ls2 x2 x3 {chan_rk2*chan_dl/(6.283185*chan_fk2)}
Rs3 x3 b  {chan_rk3*chan_dl*rscale}
Ls3 x3 b  {chan_rk3*chan_dl/(6.283185*chan_fk3)}
.ends

* one conductor's dielectric loss of one section: series RC branches to ground
.subckt chan_g a gnd
Rg1 a y1 {rscale/(chan_gk1*chan_dl)}
Cg1 y1 gnd {chan_gk1*chan_dl/(6.283185*chan_fg1)*cscale}
Rg2 a y2 {rscale/(chan_gk2*chan_dl)}
Cg2 y2 gnd {chan_gk2*chan_dl/(6.283185*chan_fg2)*cscale}
Rg3 a y3 {rscale/(chan_gk3*chan_dl)}
Cg3 y3 gnd {chan_gk3*chan_dl/(6.283185*chan_fg3)*cscale}
.ends

* one coupled section: pi form, half of each C at either end
.subckt chan3_sec a1 a2 a3 b1 b2 b3 gnd
* series: Rdc, external L (coupled to the adjacent conductors), skin branches
R01 a1 x1 {chan_rdc*chan_dl*rscale}
R02 a2 x2 {chan_rdc*chan_dl*rscale}
R03 a3 x3 {chan_rdc*chan_dl*rscale}
Lx1 x1 y1 {chan_lx}
Lx2 x2 y2 {chan_lx}
Lx3 x3 y3 {chan_lx}
K12 Lx1 Lx2 {chan_k12}
K23 Lx2 Lx3 {chan_k23}
K13 Lx1 Lx3 {chan_k13}
XK1 y1 b1 chan_skin
XK2 y2 b2 chan_skin
XK3 y3 b3 chan_skin
* to ground: Maxwell self C less the mutual C to the other two lines
Ca1 a1 gnd {0.5*chan_frac*(chan_cs-chan_cm12-chan_cm13)*chan_dl*cscale}
Cb1 b1 gnd {0.5*chan_frac*(chan_cs-chan_cm12-chan_cm13)*chan_dl*cscale}
Ca2 a2 gnd {0.5*chan_frac*(chan_cs-chan_cm12-chan_cm23)*chan_dl*cscale}
Cb2 b2 gnd {0.5*chan_frac*(chan_cs-chan_cm12-chan_cm23)*chan_dl*cscale}
Ca3 a3 gnd {0.5*chan_frac*(chan_cs-chan_cm23-chan_cm13)*chan_dl*cscale}
Cb3 b3 gnd {0.5*chan_frac*(chan_cs-chan_cm23-chan_cm13)*chan_dl*cscale}
Cma12 a1 a2 {0.5*chan_frac*chan_cm12*chan_dl*cscale}
Cmb12 b1 b2 {0.5*chan_frac*chan_cm12*chan_dl*cscale}
Cma23 a2 a3 {0.5*chan_frac*chan_cm23*chan_dl*cscale}
Cmb23 b2 b3 {0.5*chan_frac*chan_cm23*chan_dl*cscale}
Cma13 a1 a3 {0.5*chan_frac*chan_cm13*chan_dl*cscale}
Cmb13 b1 b3 {0.5*chan_frac*chan_cm13*chan_dl*cscale}
XG1 b1 gnd chan_g
XG2 b2 gnd chan_g
XG3 b3 gnd chan_g
.ends

.subckt chan3 a1 a2 a3 b1 b2 b3 gnd
* chan_nsec = 10 sections
XS1 a1 a2 a3 m11 m12 m13 gnd chan3_sec
XS2 m11 m12 m13 m21 m22 m23 gnd chan3_sec
XS3 m21 m22 m23 m31 m32 m33 gnd chan3_sec
XS4 m31 m32 m33 m41 m42 m43 gnd chan3_sec
XS5 m41 m42 m43 m51 m52 m53 gnd chan3_sec
XS6 m51 m52 m53 m61 m62 m63 gnd chan3_sec
XS7 m61 m62 m63 m71 m72 m73 gnd chan3_sec
XS8 m71 m72 m73 m81 m82 m83 gnd chan3_sec
XS9 m81 m82 m83 m91 m92 m93 gnd chan3_sec
XS10 m91 m92 m93 e1 e2 e3 gnd chan3_sec
* delay behind the ladder, one ideal line per conductor (uncoupled)
T1 e1 gnd b1 gnd z0={chan_z0/sqrt(cscale)} td={chan_td*sqrt(cscale)} rel=10
T2 e2 gnd b2 gnd z0={chan_z0/sqrt(cscale)} td={chan_td*sqrt(cscale)} rel=10
T3 e3 gnd b3 gnd z0={chan_z0/sqrt(cscale)} td={chan_td*sqrt(cscale)} rel=10
.ends

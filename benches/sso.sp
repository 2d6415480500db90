sso: data-to-clock timing at the RX pads, neighbours quiet against all seven switching in phase
* Six copies of the TX die's nine drivers (cells/txdrv: victim DQ, clock CK, neighbours
* N1..N7) with their TX pads, the TX bumps and decap (channel/bumps.sp), the lines
* (channel/chan3.sp N1|DQ|N2 and N3|CK|N4, chan1.sp for N5..N7) and the RX pads and
* terminations, on one time base:
*   q, s    TX bumps, coupled lines; neighbours held low (q) or in phase (s)
*   qi, si  the same with the TX rails tied ideally (crosstalk alone)
*   qu, su  the same with every line a chan1 (bounce alone)
* In phase: the seven neighbours carry the victim's own PRBS-7, so each switches with
* every victim edge and in its direction (the worst for bounce).
* q and s also carry the rx clock path behind the CK pad (bias, ckamp, the data delay line
* at code 32 with its loads as levels/rx.sp wires them) on an ideal RX supply.
* Figures, each the largest over the 64 data edges of one PRBS-7 period:
*   dq_ck_shift_ps         |change| of a DQ pad crossing minus the CK pad crossings on
*                          either side of it (which sample the bits it ends and begins)
*   dq_ck_shift_slicer_ps  the same against the slicer clocks (dck and dckb rising) on
*                          either side of the DQ pad crossing: L4 of the design review
*   dq_ck_shift_ideal_bumps_ps, dq_ck_shift_uncoupled_ps   the pad figure of the splits
*   dq_ck_shift_slicer_record_ps  the slicer figure with the CK pad record delayed by the
*                          insertion in place of the slicer clocks (review L4's first form)
*   dq_edge_shift_ps, ck_edge_shift_ps, dck_edge_shift_ps   each edge's own largest move
*   clock_insertion_ps     CK pad rise to dck rise in q, measured hop by hop along the path
* Crossings: the pads at the quiet CK pad's mean (ckamp's own reference), dck at vdd/2.

.include $ROOT/channel/chan3.sp
.include $ROOT/channel/chan1.sp
.include $ROOT/channel/bumps.sp

.param ui=62.5p t0=100p
* measured window: one PRBS-7 period
.param tw0=1.6n tw1='tw0+127*ui' tstop='tw1+0.4n'
.csparam ui={ui}
.csparam tw0={tw0}
.csparam tw1={tw1}
.csparam vddv={vdd}

* nine drivers of the TX die, each fed by a bench buffer
.subckt sso_tx dq_in ck_in nb_in dqt ckt n1t n2t n3t n4t n5t n6t n7t vdd vddq vssq
* bench buffers: mux2's output stage (6 P + 7 N fins), on the TX core rail
Nbdqp dqb dq_in vdd vdd pmos_lvt l=20n nfin=6
Nbdqn dqb dq_in 0 0 nmos_lvt l=20n nfin=7
Nbckp ckb ck_in vdd vdd pmos_lvt l=20n nfin=6
Nbckn ckb ck_in 0 0 nmos_lvt l=20n nfin=7
Nb1p n1b nb_in vdd vdd pmos_lvt l=20n nfin=6
Nb1n n1b nb_in 0 0 nmos_lvt l=20n nfin=7
Nb2p n2b nb_in vdd vdd pmos_lvt l=20n nfin=6
Nb2n n2b nb_in 0 0 nmos_lvt l=20n nfin=7
Nb3p n3b nb_in vdd vdd pmos_lvt l=20n nfin=6
Nb3n n3b nb_in 0 0 nmos_lvt l=20n nfin=7
Nb4p n4b nb_in vdd vdd pmos_lvt l=20n nfin=6
Nb4n n4b nb_in 0 0 nmos_lvt l=20n nfin=7
Nb5p n5b nb_in vdd vdd pmos_lvt l=20n nfin=6
Nb5n n5b nb_in 0 0 nmos_lvt l=20n nfin=7
Nb6p n6b nb_in vdd vdd pmos_lvt l=20n nfin=6
Nb6n n6b nb_in 0 0 nmos_lvt l=20n nfin=7
Nb7p n7b nb_in vdd vdd pmos_lvt l=20n nfin=6
Nb7n n7b nb_in 0 0 nmos_lvt l=20n nfin=7
Cwdq dqb 0 {0.15f*wscale*cscale}
Cwck ckb 0 {0.15f*wscale*cscale}
Cw1 n1b 0 {0.15f*wscale*cscale}
Cw2 n2b 0 {0.15f*wscale*cscale}
Cw3 n3b 0 {0.15f*wscale*cscale}
Cw4 n4b 0 {0.15f*wscale*cscale}
Cw5 n5b 0 {0.15f*wscale*cscale}
Cw6 n6b 0 {0.15f*wscale*cscale}
Cw7 n7b 0 {0.15f*wscale*cscale}
* drivers: pre-drivers on the TX core rail, SST stages on the shared VDDQ/VSSQ
Xdq dqb dqt vdd 0 vddq vssq txdrv
Xck ckb ckt vdd 0 vddq vssq txdrv
Xn1 n1b n1t vdd 0 vddq vssq txdrv
Xn2 n2b n2t vdd 0 vddq vssq txdrv
Xn3 n3b n3t vdd 0 vddq vssq txdrv
Xn4 n4b n4t vdd 0 vddq vssq txdrv
Xn5 n5b n5t vdd 0 vddq vssq txdrv
Xn6 n6b n6t vdd 0 vddq vssq txdrv
Xn7 n7b n7t vdd 0 vddq vssq txdrv
* TX pads on the driver ground
Xpdq dqt vssq pad
Xpck ckt vssq pad
Xp1 n1t vssq pad
Xp2 n2t vssq pad
Xp3 n3t vssq pad
Xp4 n4t vssq pad
Xp5 n5t vssq pad
Xp6 n6t vssq pad
Xp7 n7t vssq pad
.ends sso_tx

* RX pads and 50 ohm terminations of the nine lines
.subckt sso_rxend dqr ckr n1r n2r n3r n4r n5r n6r n7r
Xpdq dqr 0 pad
Xpck ckr 0 pad
Xp1 n1r 0 pad
Xp2 n2r 0 pad
Xp3 n3r 0 pad
Xp4 n4r 0 pad
Xp5 n5r 0 pad
Xp6 n6r 0 pad
Xp7 n7r 0 pad
Xtdq dqr 0 term
Xtck ckr 0 term
Xt1 n1r 0 term
Xt2 n2r 0 term
Xt3 n3r 0 term
Xt4 n4r 0 term
Xt5 n5r 0 term
Xt6 n6r 0 term
Xt7 n7r 0 term
.ends sso_rxend

* lines as in the lane: N1|DQ|N2 and N3|CK|N4 coupled, N5..N7 single
.subckt sso_lines dqt ckt n1t n2t n3t n4t n5t n6t n7t dqr ckr
Xdl n1t dqt n2t n1r dqr n2r 0 chan3
Xcl n3t ckt n4t n3r ckr n4r 0 chan3
Xl5 n5t n5r 0 chan1
Xl6 n6t n6r 0 chan1
Xl7 n7t n7r 0 chan1
Xend dqr ckr n1r n2r n3r n4r n5r n6r n7r sso_rxend
.ends sso_lines

* the same lines uncoupled: each a chan1 (the victim's self terms)
.subckt sso_lines_uncoupled dqt ckt n1t n2t n3t n4t n5t n6t n7t dqr ckr
Xldq dqt dqr 0 chan1
Xlck ckt ckr 0 chan1
Xl1 n1t n1r 0 chan1
Xl2 n2t n2r 0 chan1
Xl3 n3t n3r 0 chan1
Xl4 n4t n4r 0 chan1
Xl5 n5t n5r 0 chan1
Xl6 n6t n6r 0 chan1
Xl7 n7t n7r 0 chan1
Xend dqr ckr n1r n2r n3r n4r n5r n6r n7r sso_rxend
.ends sso_lines_uncoupled

* rx clock path behind the CK pad: bias, ckamp, data delay line at code 32, its loads
.subckt sso_rxclk ck dck dckb vdd
* bench bias: 25 uA with 200 kohm of output resistance
Ibias vdd ibias 25u
Rbias vdd ibias 200k
Xbias ibias nbias pbias vdd 0 bias
Xamp ck nbias pbias ckd ckdb ckm ckmb vdd 0 ckamp
Xline ckd ckdb vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd dck dckb vdd 0 dline
* the monitor line's input stage on ckm and its dummy on ckmb (slvt, 8 P + 6 N fins)
Nmap ma ckm vdd vdd pmos_slvt l=20n nfin=8
Nman ma ckm 0 0 nmos_slvt l=20n nfin=6
Nmbp mb ckmb vdd vdd pmos_slvt l=20n nfin=8
Nmbn mb ckmb 0 0 nmos_slvt l=20n nfin=6
Cwma ma 0 {0.15f*wscale*cscale}
Cwmb mb 0 {0.15f*wscale*cscale}
* even slicer clock on dck, odd on dckb: clock inverter (6 + 6) with its ckn gates (10 + 10)
Nsep sen dck vdd vdd pmos_lvt l=20n nfin=6
Nsen sen dck 0 0 nmos_lvt l=20n nfin=6
Nselp vdd sen vdd vdd pmos_lvt l=20n nfin=10
Nseln 0 sen 0 0 nmos_lvt l=20n nfin=10
Nsop son dckb vdd vdd pmos_lvt l=20n nfin=6
Nson son dckb 0 0 nmos_lvt l=20n nfin=6
Nsolp vdd son vdd vdd pmos_lvt l=20n nfin=10
Nsoln 0 son 0 0 nmos_lvt l=20n nfin=10
Cwsen sen 0 {0.15f*wscale*cscale}
Cwson son 0 {0.15f*wscale*cscale}
* odd demux4's latch enable on dck (two 2-fin gates) and levels/rx.sp's dummy on dckb
Nle1 0 dck 0 0 nmos_lvt l=20n nfin=2
Nle2 0 dck 0 0 nmos_lvt l=20n nfin=2
Ndle1 0 dckb 0 0 nmos_lvt l=20n nfin=2
Ndle2 0 dckb 0 0 nmos_lvt l=20n nfin=2
* the duty-cycle sensor's clock pins on dck and dckb (dcc_pulse's first inverter and NAND gates)
Nsndp snd dck vdd vdd pmos_lvt l=20n nfin=2
Nsndn snd dck 0 0 nmos_lvt l=20n nfin=2
Nsndap vdd dck vdd vdd pmos_lvt l=20n nfin=2
Nsndan 0 dck 0 0 nmos_lvt l=20n nfin=12
Nsnbp snb dckb vdd vdd pmos_lvt l=20n nfin=2
Nsnbn snb dckb 0 0 nmos_lvt l=20n nfin=2
Nsnbap vdd dckb vdd vdd pmos_lvt l=20n nfin=2
Nsnban 0 dckb 0 0 nmos_lvt l=20n nfin=12
Cwsnd snd 0 {0.1f*wscale*cscale}
Cwsnb snb 0 {0.1f*wscale*cscale}
* data divider (ck = dckb, ckb = dck); its outputs carry the two demux4s' clock gates
Xdiv dckb dck c4 c4b c2 c2b vdd 0 rxclkdiv
Cc4 c4 0 {0.6f*cscale}     $ 12 fins
Cc4b c4b 0 {1.0f*cscale}   $ 20 fins
Cc2 c2 0 {1.2f*cscale}     $ 24 fins
Cc2b c2b 0 {2.0f*cscale}   $ 40 fins
.ends sso_rxclk

* supplies: TX core and RX rails ideal, VDDQ from the interposer through the bumps
Vdd vdd 0 {vdd}
Vddq vddq_ext 0 {vddq}

* victim data: PRBS-7 (x^7 + x^6 + 1, seed 1111111, first bit out first) at 16 Gb/s, one
* period repeated; the bench buffer inverts, so the source is high for a 0
Vdq dq_in 0 PWL(0p {vdd} 15p 0 437.5p 0 452.5p {vdd} 812.5p {vdd} 827.5p 0 875p 0 890p {vdd}
+ 1187.5p {vdd} 1202.5p 0 1312.5p 0 1327.5p {vdd} 1562.5p {vdd} 1577.5p 0 1625p 0
+ 1640p {vdd} 1687.5p {vdd} 1702.5p 0 1750p 0 1765p {vdd} 1937.5p {vdd} 1952.5p 0 2187.5p 0
+ 2202.5p {vdd} 2312.5p {vdd} 2327.5p 0 2375p 0 2390p {vdd} 2562.5p {vdd} 2577.5p 0 2625p 0
+ 2640p {vdd} 2687.5p {vdd} 2702.5p 0 2812.5p 0 2827.5p {vdd} 2937.5p {vdd} 2952.5p 0
+ 3125p 0 3140p {vdd} 3187.5p {vdd} 3202.5p 0 3250p 0 3265p {vdd} 3312.5p {vdd} 3327.5p 0
+ 3375p 0 3390p {vdd} 3500p {vdd} 3515p 0 3812.5p 0 3827.5p {vdd} 3875p {vdd} 3890p 0
+ 3937.5p 0 3952.5p {vdd} 4187.5p {vdd} 4202.5p 0 4375p 0 4390p {vdd} 4562.5p {vdd}
+ 4577.5p 0 4625p 0 4640p {vdd} 4750p {vdd} 4765p 0 4812.5p 0 4827.5p {vdd} 4937.5p {vdd}
+ 4952.5p 0 5062.5p 0 5077.5p {vdd} 5125p {vdd} 5140p 0 5250p 0 5265p {vdd} 5312.5p {vdd}
+ 5327.5p 0 5375p 0 5390p {vdd} 5437.5p {vdd} 5452.5p 0 5562.5p 0 5577.5p {vdd} 5625p {vdd}
+ 5640p 0 5875p 0 5890p {vdd} 5937.5p {vdd} 5952.5p 0 6062.5p 0 6077.5p {vdd} 6250p {vdd}
+ 6265p 0 6375p 0 6390p {vdd} 6437.5p {vdd} 6452.5p 0 6500p 0 6515p {vdd} 6625p {vdd}
+ 6640p 0 6687.5p 0 6702.5p {vdd} 6750p {vdd} 6765p 0 6937.5p 0 6952.5p {vdd} 7000p {vdd}
+ 7015p 0 7187.5p 0 7202.5p {vdd} 7312.5p {vdd} 7327.5p 0 7437.5p 0 7452.5p {vdd}
+ 7562.5p {vdd} 7577.5p 0 7625p 0 7640p {vdd} 7687.5p {vdd} 7702.5p 0 7750p 0 7765p {vdd}
+ 7812.5p {vdd} 7827.5p 0 7875p 0 7890p {vdd} 7937.5p {vdd}) r=0 td={t0}
* clock: 8 GHz, pad edges half a UI after the data's
Vck ck_in 0 PULSE({vdd} 0 {t0+ui/2} 15p 15p 47.5p 125p)

* q: TX bumps, coupled lines, neighbours held low
Xbq vddq_ext 0 vddq_q vssq_q txbumps
Xtq dq_in ck_in vdd dqt_q ckt_q n1t_q n2t_q n3t_q n4t_q n5t_q n6t_q n7t_q vdd vddq_q vssq_q sso_tx
Xlq dqt_q ckt_q n1t_q n2t_q n3t_q n4t_q n5t_q n6t_q n7t_q dqr_q ckr_q sso_lines
Xcq ckr_q dck_q dckb_q vdd sso_rxclk
* s: the same, neighbours in phase
Xbs vddq_ext 0 vddq_s vssq_s txbumps
Xts dq_in ck_in dq_in dqt_s ckt_s n1t_s n2t_s n3t_s n4t_s n5t_s n6t_s n7t_s vdd vddq_s vssq_s sso_tx
Xls dqt_s ckt_s n1t_s n2t_s n3t_s n4t_s n5t_s n6t_s n7t_s dqr_s ckr_s sso_lines
Xcs ckr_s dck_s dckb_s vdd sso_rxclk
* qi, si: TX rails tied ideally
Xtqi dq_in ck_in vdd dqt_qi ckt_qi n1t_qi n2t_qi n3t_qi n4t_qi n5t_qi n6t_qi n7t_qi vdd vddq_ext 0 sso_tx
Xlqi dqt_qi ckt_qi n1t_qi n2t_qi n3t_qi n4t_qi n5t_qi n6t_qi n7t_qi dqr_qi ckr_qi sso_lines
Xtsi dq_in ck_in dq_in dqt_si ckt_si n1t_si n2t_si n3t_si n4t_si n5t_si n6t_si n7t_si vdd vddq_ext 0 sso_tx
Xlsi dqt_si ckt_si n1t_si n2t_si n3t_si n4t_si n5t_si n6t_si n7t_si dqr_si ckr_si sso_lines
* qu, su: TX bumps, uncoupled lines
Xbqu vddq_ext 0 vddq_qu vssq_qu txbumps
Xtqu dq_in ck_in vdd dqt_qu ckt_qu n1t_qu n2t_qu n3t_qu n4t_qu n5t_qu n6t_qu n7t_qu vdd vddq_qu vssq_qu sso_tx
Xlqu dqt_qu ckt_qu n1t_qu n2t_qu n3t_qu n4t_qu n5t_qu n6t_qu n7t_qu dqr_qu ckr_qu sso_lines_uncoupled
Xbsu vddq_ext 0 vddq_su vssq_su txbumps
Xtsu dq_in ck_in dq_in dqt_su ckt_su n1t_su n2t_su n3t_su n4t_su n5t_su n6t_su n7t_su vdd vddq_su vssq_su sso_tx
Xlsu dqt_su ckt_su n1t_su n2t_su n3t_su n4t_su n5t_su n6t_su n7t_su dqr_su ckr_su sso_lines_uncoupled

* start: rails at their levels, ckamp's RC mean at the CK pad's mean (it would take five
* 10 ns time constants), the dividers in the state cells/rxclkdiv.sp names.
* pbias: uic starts vdd at 0 and the bias cell's 50 fF from pbias to vdd keeps its start
* voltage across vdd's step, so pbias gets 0.22 V - vdd to land near its settled 0.19 to
* 0.25 V; left at 0 it sits at vdd and ckamp's tail stays off for 1.3 to 1.8 ns.
.ic v(xcq.pbias)={0.22-vdd} v(xcq.nbias)=0.45 v(xcq.ibias)=0.45
.ic v(xcs.pbias)={0.22-vdd} v(xcs.nbias)=0.45 v(xcs.ibias)=0.45
.ic v(vddq_q)={vddq} v(vssq_q)=0 v(vddq_s)={vddq} v(vssq_s)=0
.ic v(vddq_qu)={vddq} v(vssq_qu)=0 v(vddq_su)={vddq} v(vssq_su)=0
.ic v(xcq.xamp.vref)={0.5*vddq*50/(100+16.4*rscale)} v(xcs.xamp.vref)={0.5*vddq*50/(100+16.4*rscale)}
.ic v(xcq.xdiv.q4)=0 v(xcq.xdiv.x4)={vdd} v(xcq.xdiv.y4)={vdd} v(xcq.xdiv.c4n)={vdd}
+ v(xcq.xdiv.q2)=0 v(xcq.xdiv.x2)={vdd} v(xcq.xdiv.y2)={vdd}
+ v(xcq.c4)=0 v(xcq.c4b)={vdd} v(xcq.c2)=0 v(xcq.c2b)={vdd}
.ic v(xcs.xdiv.q4)=0 v(xcs.xdiv.x4)={vdd} v(xcs.xdiv.y4)={vdd} v(xcs.xdiv.c4n)={vdd}
+ v(xcs.xdiv.q2)=0 v(xcs.xdiv.x2)={vdd} v(xcs.xdiv.y2)={vdd}
+ v(xcs.c4)=0 v(xcs.c4b)={vdd} v(xcs.c2)=0 v(xcs.c2b)={vdd}

* Gear: trapezoidal integration rings on the lines (as in the lane)
.option klu method=gear abstol=1e-10 vntol=1e-5
.save v(dqr_q) v(dqr_s) v(dqr_qi) v(dqr_si) v(dqr_qu) v(dqr_su)
.save v(ckr_q) v(ckr_s) v(ckr_qi) v(ckr_si) v(ckr_qu) v(ckr_su)
.save v(dck_q) v(dckb_q) v(dck_s) v(dckb_s)
.save v(vddq_q) v(vssq_q) v(vddq_s) v(vssq_s)
.save v(xcq.ckd) v(xcq.xline.n7) v(xcq.xline.n13) v(xcq.xline.n19)
.tran 2p {tstop} 0 2p uic

.control
run
* Each meas goes to /dev/null: it prints name = value, which signoff would take for a figure.
* A failed one still prints its error, which voids the run.
* levels: the quiet CK pad's mean over the window for the pads, vdd/2 for the slicer clocks
meas tran ck_mean avg v(ckr_q) from=$&tw0 to=$&tw1 > /dev/null
let thr = ck_mean
let vh = vddv/2

* insertion, whole: a CK pad rise in the window, then hop by hop (ckamp's output, line
* nodes n7, n13 and n19, which rise with the pad, dck), each hop shorter than a clock period
meas tran pad_rise when v(ckr_q)=$&thr rise=1 td=$&tw0 > /dev/null
meas tran hop1 when v(xcq.ckd)=$&vh rise=1 td=$&pad_rise > /dev/null
meas tran hop2 when v(xcq.xline.n7)=$&vh rise=1 td=$&hop1 > /dev/null
meas tran hop3 when v(xcq.xline.n13)=$&vh rise=1 td=$&hop2 > /dev/null
meas tran hop4 when v(xcq.xline.n19)=$&vh rise=1 td=$&hop3 > /dev/null
meas tran hop5 when v(dck_q)=$&vh rise=1 td=$&hop4 > /dev/null
let ins = hop5 - pad_rise

* edge by edge over one PRBS-7 period (64 DQ crossings)
let pad = 0
let pad_ib = 0
let pad_un = 0
let slicer = 0
let rec = 0
let dq_edge = 0
let ck_edge = 0
let dck_edge = 0
let n = 0
let tref = tw0
while n lt 64
  * DQ crossings, quiet copy first; each copy's is the first after it less half a UI
  meas tran dq_q when v(dqr_q)=$&thr cross=1 td=$&tref > /dev/null
  let t = dq_q - ui/2
  meas tran dq_s when v(dqr_s)=$&thr cross=1 td=$&t > /dev/null
  meas tran dq_qi when v(dqr_qi)=$&thr cross=1 td=$&t > /dev/null
  meas tran dq_si when v(dqr_si)=$&thr cross=1 td=$&t > /dev/null
  meas tran dq_qu when v(dqr_qu)=$&thr cross=1 td=$&t > /dev/null
  meas tran dq_su when v(dqr_su)=$&thr cross=1 td=$&t > /dev/null
  * CK pad crossings after (a) and before (b) the DQ crossing
  meas tran ck_ref when v(ckr_q)=$&thr cross=1 td=$&dq_q > /dev/null
  let t = ck_ref - ui/2
  meas tran ca_q when v(ckr_q)=$&thr cross=1 td=$&t > /dev/null
  meas tran ca_s when v(ckr_s)=$&thr cross=1 td=$&t > /dev/null
  meas tran ca_qi when v(ckr_qi)=$&thr cross=1 td=$&t > /dev/null
  meas tran ca_si when v(ckr_si)=$&thr cross=1 td=$&t > /dev/null
  meas tran ca_qu when v(ckr_qu)=$&thr cross=1 td=$&t > /dev/null
  meas tran ca_su when v(ckr_su)=$&thr cross=1 td=$&t > /dev/null
  let t = ck_ref - 3*ui/2
  meas tran cb_q when v(ckr_q)=$&thr cross=1 td=$&t > /dev/null
  meas tran cb_s when v(ckr_s)=$&thr cross=1 td=$&t > /dev/null
  meas tran cb_qi when v(ckr_qi)=$&thr cross=1 td=$&t > /dev/null
  meas tran cb_si when v(ckr_si)=$&thr cross=1 td=$&t > /dev/null
  meas tran cb_qu when v(ckr_qu)=$&thr cross=1 td=$&t > /dev/null
  meas tran cb_su when v(ckr_su)=$&thr cross=1 td=$&t > /dev/null
  * slicer clocks (dck or dckb rising) after and before the DQ crossing
  meas tran ra when v(dck_q)=$&vh rise=1 td=$&dq_q > /dev/null
  meas tran rb when v(dckb_q)=$&vh rise=1 td=$&dq_q > /dev/null
  let s_ref = min(ra, rb)
  let t = s_ref - ui/2
  meas tran ra when v(dck_q)=$&vh rise=1 td=$&t > /dev/null
  meas tran rb when v(dckb_q)=$&vh rise=1 td=$&t > /dev/null
  let sa_q = min(ra, rb)
  meas tran ra when v(dck_s)=$&vh rise=1 td=$&t > /dev/null
  meas tran rb when v(dckb_s)=$&vh rise=1 td=$&t > /dev/null
  let sa_s = min(ra, rb)
  let t = s_ref - 3*ui/2
  meas tran ra when v(dck_q)=$&vh rise=1 td=$&t > /dev/null
  meas tran rb when v(dckb_q)=$&vh rise=1 td=$&t > /dev/null
  let sb_q = min(ra, rb)
  meas tran ra when v(dck_s)=$&vh rise=1 td=$&t > /dev/null
  meas tran rb when v(dckb_s)=$&vh rise=1 td=$&t > /dev/null
  let sb_s = min(ra, rb)
  * the CK pad record one insertion before those slicer clocks
  let t = s_ref - ins - ui/2
  meas tran pa_q when v(ckr_q)=$&thr cross=1 td=$&t > /dev/null
  meas tran pa_s when v(ckr_s)=$&thr cross=1 td=$&t > /dev/null
  let t = s_ref - ins - 3*ui/2
  meas tran pb_q when v(ckr_q)=$&thr cross=1 td=$&t > /dev/null
  meas tran pb_s when v(ckr_s)=$&thr cross=1 td=$&t > /dev/null
  * changes, in phase against quiet
  let pad = max(pad, abs((ca_s - dq_s) - (ca_q - dq_q)))
  let pad = max(pad, abs((dq_s - cb_s) - (dq_q - cb_q)))
  let pad_ib = max(pad_ib, abs((ca_si - dq_si) - (ca_qi - dq_qi)))
  let pad_ib = max(pad_ib, abs((dq_si - cb_si) - (dq_qi - cb_qi)))
  let pad_un = max(pad_un, abs((ca_su - dq_su) - (ca_qu - dq_qu)))
  let pad_un = max(pad_un, abs((dq_su - cb_su) - (dq_qu - cb_qu)))
  let slicer = max(slicer, abs((sa_s - dq_s) - (sa_q - dq_q)))
  let slicer = max(slicer, abs((dq_s - sb_s) - (dq_q - sb_q)))
  let rec = max(rec, abs((pa_s - dq_s) - (pa_q - dq_q)))
  let rec = max(rec, abs((dq_s - pb_s) - (dq_q - pb_q)))
  let dq_edge = max(dq_edge, abs(dq_s - dq_q))
  let ck_edge = max(ck_edge, abs(ca_s - ca_q))
  let dck_edge = max(dck_edge, abs(sa_s - sa_q))
  let tref = dq_q + ui/2
  let n = n + 1
end

* rails of the quiet and in-phase copies over the window, peak to peak
meas tran vssq_pp_q pp v(vssq_q) from=$&tw0 to=$&tw1 > /dev/null
meas tran vssq_pp_s pp v(vssq_s) from=$&tw0 to=$&tw1 > /dev/null
let vq = v(vddq_q) - v(vssq_q)
let vs = v(vddq_s) - v(vssq_s)
meas tran vddq_pp_q pp vq from=$&tw0 to=$&tw1 > /dev/null
meas tran vddq_pp_s pp vs from=$&tw0 to=$&tw1 > /dev/null

let dq_ck_shift_ps = pad*1e12
let dq_ck_shift_slicer_ps = slicer*1e12
let dq_ck_shift_ideal_bumps_ps = pad_ib*1e12
let dq_ck_shift_uncoupled_ps = pad_un*1e12
let dq_ck_shift_slicer_record_ps = rec*1e12
let dq_edge_shift_ps = dq_edge*1e12
let ck_edge_shift_ps = ck_edge*1e12
let dck_edge_shift_ps = dck_edge*1e12
let clock_insertion_ps = ins*1e12
let crossing_threshold_mv = thr*1e3
let vssq_bounce_quiet_mv = vssq_pp_q*1e3
let vssq_bounce_mv = vssq_pp_s*1e3
let vddq_vssq_ripple_quiet_mv = vddq_pp_q*1e3
let vddq_vssq_ripple_mv = vddq_pp_s*1e3
let edges_compared = n
print dq_ck_shift_ps
print dq_ck_shift_slicer_ps
print dq_ck_shift_ideal_bumps_ps
print dq_ck_shift_uncoupled_ps
print dq_ck_shift_slicer_record_ps
print dq_edge_shift_ps
print ck_edge_shift_ps
print dck_edge_shift_ps
print clock_insertion_ps
print crossing_threshold_mv
print vssq_bounce_quiet_mv
print vssq_bounce_mv
print vddq_vssq_ripple_quiet_mv
print vddq_vssq_ripple_mv
print edges_compared
rusage time
.endc
.end

* ckamp: continuous-time PMOS-input clock amplifier, CML to CMOS.
* in is the CK pad (0 to 200 mV, 8 GHz, 25 ohm). Its fixed mid-swing reference is the RC
* mean of in (node vref, no code): 100k and 100f, tau = 10 ns at tt, 7.2 ns at ff (>= 5 ns).
* A bench or the lane starts vref with .ic at vddq/4 (the mean of 0 .. vddq/2); left
* alone it needs ~3 tau (30 ns) to settle.
* ck rises when the pad rises: in up -> Nmp1 off -> om down -> qm down (stage 1b) -> xm
* down -> ym up -> zm down -> ck up. ckb is the same chain from op.
*
* Stage 1, PMOS pair in vs vref with resistor loads (~170 uA, op/om at ~0.13 V): the pad is
* single-ended, so the tail follows the pad and op/om carry a common-mode part that is not
* the same on the two edges. Stage 1b, a second PMOS pair driven by op/om, passes their
* difference and rejects that common mode (without it the even/odd skew was 1.6 to 1.9 ps
* at ss_hot, doc/notes/ckamp-duty.md). Stage 2: each side is AC coupled into a
* self-biased inverter, which sits at its own trip point, so neither the CML common mode
* nor the inverter threshold moves the edges over corners. Stage 3 restores rail levels;
* a weak cross-coupled pair there pulls the two sides' crossings together (on the linear
* stage 2 it latched at ss_hot). Stage 4 drives ck/ckb.
*
* What the input pairs alone hold (no duty-cycle correction yet): an input-referred
* offset Vos moves the pad's rising crossing one way and its falling crossing the other,
* at the pad's ~8 mV/ps, so t(ckb rise) - t(ck rise) - 62.5 ps = 0.25 ps per mV of Vos.
* Nmp1/2 at 16 fins: sigma(dVth) = 15 mV x sqrt(2/16) = 5.3 mV. Nmq1/2 at 16 fins, 5.3 mV,
* divided by stage 1's gain of ~1.5: 3.5 mV. Together 6.4 mV sigma, 19 mV at 3 sigma:
* ~5 ps of even/odd skew (and of each output's high time) at 3 sigma, against the 1 ps
* target and the 3 ps row. The later stages add < 0.3 ps (self-biased stages cancel their
* own thresholds; the rest see ~10 ps edges). So the duty-cycle correction loop of R5
* (mean of ck - ckb, RC-filtered, fed back as an offset current into op/om through an
* NMOS pair whose tail is on nbias) is needed; it is the next step. nbias carries no
* load in this cut. Nominal (no mismatch): even/odd skew 0.17 to 0.55 ps, each output's
* high-time error 0.05 to 1.1 ps (ss_hot) over the five corners (doc/rxclk.md).
.subckt ckamp in nbias pbias ck ckb vdd vss
* reference: RC mean of the pad
Rref in vref {100k*rscale}                 $ 100k: loads the 25 ohm pad by nothing
Cref vref vss {100f*cscale}                $ 100f: tau 10 ns; ripple at 8 GHz ~0.6 mV p-p
* stage 1: PMOS pair, tail from pbias (bias.sp: 25 uA for 2 fins)
Nmt tail pbias vdd vdd pmos_lvt l=20n nfin=16     $ 16 fins: 200 uA when saturated, ~170 uA with the ~0.25 V left at ss
Nmp1 om in tail vdd pmos_slvt l=20n nfin=16       $ slvt: the pad sits near 0.1 V, so the tail needs the low Vt for headroom; 16 fins for offset; ~0.8 fF on the pad
Nmp2 op vref tail vdd pmos_slvt l=20n nfin=16
Rlp op vss {1.5k*rscale}                   $ 1.5k: ~0.13 V common mode keeps the pair saturated; RC ~2 ps
Rlm om vss {1.5k*rscale}
Cwt tail vss {0.15f*wscale*cscale}
Cwop op vss {0.15f*wscale*cscale}
Cwom om vss {0.15f*wscale*cscale}
Cwvr vref vss {0.15f*wscale*cscale}
* stage 1b: PMOS pair on op/om
Nmt2 tail2 pbias vdd vdd pmos_lvt l=20n nfin=8    $ 8 fins: ~85 uA, enough to limit the ~0.1 V difference
Nmq1 qm op tail2 vdd pmos_slvt l=20n nfin=16      $ 16 fins: its offset, divided by stage 1's gain, stays below stage 1's own
Nmq2 qp om tail2 vdd pmos_slvt l=20n nfin=16
Rlqp qp vss {2k*rscale}                    $ 2k: ~80 mV common mode, ~80 mV swing a side
Rlqm qm vss {2k*rscale}
Cwt2 tail2 vss {0.15f*wscale*cscale}
Cwqp qp vss {0.15f*wscale*cscale}
Cwqm qm vss {0.15f*wscale*cscale}
* stage 2: AC coupling into self-biased inverters
Ccp qp xp {10f*cscale}                     $ 10f against ~0.3 fF of inverter input: 97 % of the swing passes
Ccm qm xm {10f*cscale}
Nsp1 yp xp vdd vdd pmos_lvt l=20n nfin=2   $ 2 + 2 fins: gain ~5 at 8 GHz at its trip point
Nsn1 yp xp vss vss nmos_lvt l=20n nfin=2
Nsp2 ym xm vdd vdd pmos_lvt l=20n nfin=2
Nsn2 ym xm vss vss nmos_lvt l=20n nfin=2
Rfp yp xp {50k*rscale}                     $ 50k / (1 + gain) with 10f: high-pass ~2 GHz, below 8 GHz; lower values cut the gain (notes)
Rfm ym xm {50k*rscale}
Cwxp xp vss {0.15f*wscale*cscale}
Cwxm xm vss {0.15f*wscale*cscale}
Cwyp yp vss {0.15f*wscale*cscale}
Cwym ym vss {0.15f*wscale*cscale}
* stage 3: restoring inverters, same P/N as stage 2 so they switch at stage 2's mean
Nbp1 zp yp vdd vdd pmos_lvt l=20n nfin=2
Nbn1 zp yp vss vss nmos_lvt l=20n nfin=2
Nbp2 zm ym vdd vdd pmos_lvt l=20n nfin=2
Nbn2 zm ym vss vss nmos_lvt l=20n nfin=2
Cwzp zp vss {0.15f*wscale*cscale}
Cwzm zm vss {0.15f*wscale*cscale}
* cross-coupled pair on the restored nodes: 1 fin against the 2-fin stage-3 inverters
Nkp1 zm zp vdd vdd pmos_lvt l=20n nfin=1
Nkn1 zm zp vss vss nmos_lvt l=20n nfin=1
Nkp2 zp zm vdd vdd pmos_lvt l=20n nfin=1
Nkn2 zp zm vss vss nmos_lvt l=20n nfin=1
* stage 4: outputs. Load each: two delay-line inputs (1 P + 2 N slvt fins each, ~0.3 fF)
* and the 2 fF clock wire
Nop1 ckb zp vdd vdd pmos_lvt l=20n nfin=4  $ 4 + 4 fins: ~2.5 fF in ~6 ps; 5 P fins left ck high 1 ps long (notes)
Non1 ckb zp vss vss nmos_lvt l=20n nfin=4
Nop2 ck zm vdd vdd pmos_lvt l=20n nfin=4
Non2 ck zm vss vss nmos_lvt l=20n nfin=4
Cwck ck vss {2f*wscale*cscale}             $ clock wire to the two delay lines
Cwckb ckb vss {2f*wscale*cscale}
.ends ckamp

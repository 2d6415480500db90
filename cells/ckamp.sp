* ckamp: CT PMOS-input clock amplifier on its own RC-mean reference, one CMOS buffer pair a delay line
.subckt ckamp in nbias pbias ckd ckdb ckm ckmb vdd vss
* reference: RC mean of the pad
Rref in vref {100k*rscale}                 $ 100k: loads the 25 ohm pad by nothing
Cref vref vss {100f*cscale}                $ 100f: tau 10 ns; ripple at 8 GHz ~0.6 mV p-p
Cwvr vref vss {0.15f*wscale*cscale}
* stage 1: PMOS pair, tail from pbias (bias.sp: 25 uA for 2 fins)
Nmt tail pbias vdd vdd pmos_lvt l=20n nfin=16     $ 16 fins: ~170 uA with the ~0.25 V left at ss
Nmp1 om in tail vdd pmos_slvt l=20n nfin=16       $ slvt: tail headroom with the pad near 0.1 V; 16 fins for offset
Nmp2 op vref tail vdd pmos_slvt l=20n nfin=16
Rlp op vss {1.5k*rscale}                   $ 1.5k: ~0.13 V common mode keeps the pair saturated
Rlm om vss {1.5k*rscale}
Cwt tail vss {0.15f*wscale*cscale}
Cwop op vss {0.15f*wscale*cscale}
Cwom om vss {0.15f*wscale*cscale}
* stage 1b: second PMOS pair on op/om, passes their difference and drops the pad's common mode
Nmt2 tail2 pbias vdd vdd pmos_lvt l=20n nfin=8    $ 8 fins: ~85 uA, limits the ~0.1 V difference
Nmq1 qm op tail2 vdd pmos_slvt l=20n nfin=16      $ 16 fins: its offset over stage 1's gain stays below stage 1's
Nmq2 qp om tail2 vdd pmos_slvt l=20n nfin=16
Rlqp qp vss {2k*rscale}                    $ 2k: ~80 mV common mode and swing a side
Rlqm qm vss {2k*rscale}
Cwt2 tail2 vss {0.15f*wscale*cscale}
Cwqp qp vss {0.15f*wscale*cscale}
Cwqm qm vss {0.15f*wscale*cscale}
* stage 2: AC coupling into self-biased inverters, each at its own trip point
Ccp qp xp {40f*cscale}                     $ 40f: 4 x 10f for 4 x the fins; xp carries 97 % of qp
Ccm qm xm {40f*cscale}
Nsp1 yp xp vdd vdd pmos_lvt l=20n nfin=8   $ 8 + 8 fins: matching, the trip point is set by feedback
Nsn1 yp xp vss vss nmos_lvt l=20n nfin=8
Nsp2 ym xm vdd vdd pmos_lvt l=20n nfin=8
Nsn2 ym xm vss vss nmos_lvt l=20n nfin=8
Rfp yp xp {50k*rscale}                     $ 50k: 12.5k / (1 + gain) loaded stage 1b and cut qp by a third; high-pass ~0.5 GHz
Rfm ym xm {50k*rscale}
Cwxp xp vss {0.15f*wscale*cscale}
Cwxm xm vss {0.15f*wscale*cscale}
Cwyp yp vss {0.15f*wscale*cscale}
Cwym ym vss {0.15f*wscale*cscale}
* stage 3: restoring inverters, same P/N as stage 2 so they switch at its mean
Nbp1 zp yp vdd vdd pmos_lvt l=20n nfin=8   $ 8 + 8 fins: matching
Nbn1 zp yp vss vss nmos_lvt l=20n nfin=8
Nbp2 zm ym vdd vdd pmos_lvt l=20n nfin=8
Nbn2 zm ym vss vss nmos_lvt l=20n nfin=8
Cwzp zp vss {0.15f*wscale*cscale}
Cwzm zm vss {0.15f*wscale*cscale}
* cross-coupled pair on the restored nodes: aligns the crossings, half of stage 3 so it never latches
Nkp1 zm zp vdd vdd pmos_lvt l=20n nfin=4   $ 4 + 4 fins: matching, weaker than stage 3
Nkn1 zm zp vss vss nmos_lvt l=20n nfin=4
Nkp2 zp zm vdd vdd pmos_lvt l=20n nfin=4
Nkn2 zp zm vss vss nmos_lvt l=20n nfin=4
* stage 4: one buffer pair a line; each drives its 2 fF wire and the line's 8 + 6 fin input stage
Nodp ckdb zp vdd vdd pmos_lvt l=20n nfin=8  $ data line: 8 + 8 fins, matching and ~4 fF in ~6 ps
Nodn ckdb zp vss vss nmos_lvt l=20n nfin=8
Nodp2 ckd zm vdd vdd pmos_lvt l=20n nfin=8
Nodn2 ckd zm vss vss nmos_lvt l=20n nfin=8
Nomp ckmb zp vdd vdd pmos_lvt l=20n nfin=8  $ monitor line: a copy of the data buffer
Nomn ckmb zp vss vss nmos_lvt l=20n nfin=8
Nomp2 ckm zm vdd vdd pmos_lvt l=20n nfin=8
Nomn2 ckm zm vss vss nmos_lvt l=20n nfin=8
Cwckd ckd vss {2f*wscale*cscale}           $ clock wires to the lines
Cwckdb ckdb vss {2f*wscale*cscale}
Cwckm ckm vss {2f*wscale*cscale}
Cwckmb ckmb vss {2f*wscale*cscale}
.ends ckamp

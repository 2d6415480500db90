* dccsense: duty-cycle sensor on dck/dckb, rising-edge phase latch, two-pole RC mean, StrongARM
* ---- low pulse at each rise of ck: ck and its third inversion into a NAND, about 15 ps wide
.subckt dcc_pulse ck sb vdd vss
Np1 d1 ck vdd vdd pmos_lvt l=20n nfin=2     $ 2 + 2: sets only the pulse's end, not its timing
Nn1 d1 ck vss vss nmos_lvt l=20n nfin=2
Np2 d2 d1 vdd vdd pmos_lvt l=20n nfin=2
Nn2 d2 d1 vss vss nmos_lvt l=20n nfin=2
Np3 d3 d2 vdd vdd pmos_lvt l=20n nfin=4     $ 4 + 4: drives the 12-fin stack device
Nn3 d3 d2 vss vss nmos_lvt l=20n nfin=4
Nap sb ck vdd vdd pmos_lvt l=20n nfin=2     $ pull-ups 2: only restore sb after the pulse
Nbp sb d3 vdd vdd pmos_lvt l=20n nfin=2
Nan sb ck m vss nmos_lvt l=20n nfin=12      $ stack 12 + 12: sb's fall times q's edges, 7.5 to 4.3 mV a device
Nbn m d3 vss vss nmos_lvt l=20n nfin=12
Cw1 d1 vss {0.1f*wscale*cscale}
Cw2 d2 vss {0.1f*wscale*cscale}
Cw3 d3 vss {0.1f*wscale*cscale}
Cws sb vss {0.1f*wscale*cscale}
.ends dcc_pulse
* ---- two-input NAND for the latches
.subckt dcc_nand a b z vdd vss
Nap z a vdd vdd pmos_lvt l=20n nfin=12      $ 12: the pull-up times q's rise, 7.5 to 4.3 mV a device
Nbp z b vdd vdd pmos_lvt l=20n nfin=12
Nan z a m vss nmos_lvt l=20n nfin=16        $ stack 16 + 16: times the fall (half weight in the offset)
Nbn m b vss vss nmos_lvt l=20n nfin=16
Cw z vss {0.15f*wscale*cscale}
.ends dcc_nand
* ---- two-input NOR for the output latch
.subckt dcc_nor a b z vdd vss
Nap m a vdd vdd pmos_lvt l=20n nfin=8       $ 8 + 8 stacked and 4 + 4: drives up's wire and the other NOR
Nbp z b m vdd pmos_lvt l=20n nfin=8
Nan z a vss vss nmos_lvt l=20n nfin=4
Nbn z b vss vss nmos_lvt l=20n nfin=4
Cw z vss {0.15f*wscale*cscale}
.ends dcc_nor
* ---- the sensor: q high from dck rise to dckb rise, qb from dckb rise to dck rise
* Each output rises through one NAND and falls through two, on q and qb alike, so the latch's
* own delays cancel in avg(q) - avg(qb) = vdd (2 spacing / period - 1), 10.6 mV a ps at ss.
.subckt dccsense dck dckb dcc_ck up vdd vss
Xps dck sb vdd vss dcc_pulse
Xpr dckb rb vdd vss dcc_pulse
Xlq sb qb q vdd vss dcc_nand
Xlqb rb q qb vdd vss dcc_nand
* mean: two RC sections a side, 20k and 50f (1 ns each); ripple at 8 GHz about 0.2 mV a side
* (0.03 ps); slow pole 2.6 ns (3.5 ns at ss), settled to 0.05 ps 16 ns after a 2.9 ps step
Rq1 q aq1 {20k*rscale}
Cq1 aq1 vss {50f*cscale}
Rq2 aq1 aq {20k*rscale}
Cq2 aq vss {50f*cscale}
Rb1 qb ab1 {20k*rscale}
Cb1 ab1 vss {50f*cscale}
Rb2 ab1 ab {20k*rscale}
Cb2 ab vss {50f*cscale}
* StrongARM on dcc_ck rise: the side over the higher mean falls; inputs near vdd/2
Nt tail dcc_ck vss vss nmos_lvt l=20n nfin=32      $ tail 32 fins: decides in under 100 ps at ss_hot
Ni1 dq aq tail vss nmos_slvt l=20n nfin=128         $ 128 fins: 1.3 mV a device, about 0.18 ps for the pair
Ni2 db ab tail vss nmos_slvt l=20n nfin=128
Nl1 xq xb dq vss nmos_lvt l=20n nfin=24             $ latch 24 + 24: at 8 + 8 it set most of the offset
Nl2 xb xq db vss nmos_lvt l=20n nfin=24
Nk1 xq xb vdd vdd pmos_lvt l=20n nfin=24
Nk2 xb xq vdd vdd pmos_lvt l=20n nfin=24
Nr1 xq dcc_ck vdd vdd pmos_lvt l=20n nfin=8         $ resets, 8 fins: back high inside the strobe's low half
Nr2 xb dcc_ck vdd vdd pmos_lvt l=20n nfin=8
Nr3 dq dcc_ck vdd vdd pmos_lvt l=20n nfin=8          $ 8 on the pair's drains: twice the pair
Nr4 db dcc_ck vdd vdd pmos_lvt l=20n nfin=8
Cwxq xq vss {0.15f*wscale*cscale}
Cwxb xb vss {0.15f*wscale*cscale}
* output latch behind one inverter a side: both inverters sit in the same state before each
* decision. Driving the latch's NAND gates from xq and xb directly loaded them by the held
* state, and up kept its old value against 11 mV (doc/notes/dcc-sensor-hysteresis.md).
Nsqp sq xq vdd vdd pmos_lvt l=20n nfin=2            $ 2 + 2: small and equal loads on xq and xb
Nsqn sq xq vss vss nmos_lvt l=20n nfin=2
Nsbp sb2 xb vdd vdd pmos_lvt l=20n nfin=2
Nsbn sb2 xb vss vss nmos_lvt l=20n nfin=2
Cwsq sq vss {0.1f*wscale*cscale}
Cwsb sb2 vss {0.1f*wscale*cscale}
* NOR latch: sb2 high (avg(qb) above avg(q), spacing short of half a period) sets up
Xo1 sb2 up upb vdd vss dcc_nor
Xo2 sq upb up vdd vss dcc_nor
Cwu up vss {0.5f*wscale*cscale}
.ends dccsense

* ser4: TSPC 4:1 serializer, 4 bits at 2 GHz -> 8 Gb/s, d0 first.
* Timing (c4 toggles on i falling, c2 toggles on c4 rising, both from txclkdiv):
*  - four TSPC flops clocked by c2b sample d0..d3 on c2 falling, half a 2 GHz cycle after
*    the RTL launched them on c2 rising; their outputs sN_n = not dN hold for 500 ps.
*  - stage 1 (select by c2): a = d0 while c2 is low, d2 while c2 is high; b = d1 / d3
*    likewise. The flops change just after c2 falls, at the start of the d0/d1 half, and
*    stage 2 reads a and b only in the middle of each half, so no retiming is needed here.
*  - stage 2 (select by c4): y = not a while c4 is low, not bl while c4 is high, where bl
*    is b through a latch transparent while c4 is low. The latch closes on c4 rising and b
*    changes one flop delay after (c2 follows c4 rising): hold margin by construction.
*  - q = not y: d0 (c4 low), d1 (c4 high), d2 (c4 low), d3 (c4 high); q changes one
*    clocked-inverter delay after each c4 edge, so inside the half period where i is low.
* Clocked inverters (C2MOS) put their clock devices next to the output, so the output
* edge follows the clock edge with the data devices already on.
.subckt ser4 d0 d1 d2 d3 c2 c2b c4 c4b q vdd vss
* ---- input flops: 9-transistor TSPC D flops clocked by c2b (rising = c2 falling)
* 1 fin: a 2 GHz flop has 250 ps to settle; its output node is dynamic for the 250 ps
* while c2b is low and drives only two clocked-inverter gates (0.1 fF)
Nf0p1 f0a d0 vdd vdd pmos_lvt l=20n nfin=1
Nf0p2 f0x c2b f0a vdd pmos_lvt l=20n nfin=1
Nf0n1 f0x d0 vss vss nmos_lvt l=20n nfin=1
Nf0p3 f0y c2b vdd vdd pmos_lvt l=20n nfin=1
Nf0n2 f0y f0x f0b vss nmos_lvt l=20n nfin=1
Nf0n3 f0b c2b vss vss nmos_lvt l=20n nfin=1
Nf0p4 s0_n f0y vdd vdd pmos_lvt l=20n nfin=1
Nf0n4 s0_n c2b f0c vss nmos_lvt l=20n nfin=1
Nf0n5 f0c f0y vss vss nmos_lvt l=20n nfin=1
Nf1p1 f1a d1 vdd vdd pmos_lvt l=20n nfin=1
Nf1p2 f1x c2b f1a vdd pmos_lvt l=20n nfin=1
Nf1n1 f1x d1 vss vss nmos_lvt l=20n nfin=1
Nf1p3 f1y c2b vdd vdd pmos_lvt l=20n nfin=1
Nf1n2 f1y f1x f1b vss nmos_lvt l=20n nfin=1
Nf1n3 f1b c2b vss vss nmos_lvt l=20n nfin=1
Nf1p4 s1_n f1y vdd vdd pmos_lvt l=20n nfin=1
Nf1n4 s1_n c2b f1c vss nmos_lvt l=20n nfin=1
Nf1n5 f1c f1y vss vss nmos_lvt l=20n nfin=1
Nf2p1 f2a d2 vdd vdd pmos_lvt l=20n nfin=1
Nf2p2 f2x c2b f2a vdd pmos_lvt l=20n nfin=1
Nf2n1 f2x d2 vss vss nmos_lvt l=20n nfin=1
Nf2p3 f2y c2b vdd vdd pmos_lvt l=20n nfin=1
Nf2n2 f2y f2x f2b vss nmos_lvt l=20n nfin=1
Nf2n3 f2b c2b vss vss nmos_lvt l=20n nfin=1
Nf2p4 s2_n f2y vdd vdd pmos_lvt l=20n nfin=1
Nf2n4 s2_n c2b f2c vss nmos_lvt l=20n nfin=1
Nf2n5 f2c f2y vss vss nmos_lvt l=20n nfin=1
Nf3p1 f3a d3 vdd vdd pmos_lvt l=20n nfin=1
Nf3p2 f3x c2b f3a vdd pmos_lvt l=20n nfin=1
Nf3n1 f3x d3 vss vss nmos_lvt l=20n nfin=1
Nf3p3 f3y c2b vdd vdd pmos_lvt l=20n nfin=1
Nf3n2 f3y f3x f3b vss nmos_lvt l=20n nfin=1
Nf3n3 f3b c2b vss vss nmos_lvt l=20n nfin=1
Nf3p4 s3_n f3y vdd vdd pmos_lvt l=20n nfin=1
Nf3n4 s3_n c2b f3c vss nmos_lvt l=20n nfin=1
Nf3n5 f3c f3y vss vss nmos_lvt l=20n nfin=1
* ---- stage 1: a = d0 (c2 low) / d2 (c2 high); b = d1 (c2 low) / d3 (c2 high)
* 1-fin clocked inverters: a and b have 125 ps to settle before stage 2 reads them
Nca0p1 ca0p s0_n vdd vdd pmos_lvt l=20n nfin=1
Nca0p2 a c2 ca0p vdd pmos_lvt l=20n nfin=1
Nca0n2 a c2b ca0n vss nmos_lvt l=20n nfin=1
Nca0n1 ca0n s0_n vss vss nmos_lvt l=20n nfin=1
Nca2p1 ca2p s2_n vdd vdd pmos_lvt l=20n nfin=1
Nca2p2 a c2b ca2p vdd pmos_lvt l=20n nfin=1
Nca2n2 a c2 ca2n vss nmos_lvt l=20n nfin=1
Nca2n1 ca2n s2_n vss vss nmos_lvt l=20n nfin=1
Ncb1p1 cb1p s1_n vdd vdd pmos_lvt l=20n nfin=1
Ncb1p2 b c2 cb1p vdd pmos_lvt l=20n nfin=1
Ncb1n2 b c2b cb1n vss nmos_lvt l=20n nfin=1
Ncb1n1 cb1n s1_n vss vss nmos_lvt l=20n nfin=1
Ncb3p1 cb3p s3_n vdd vdd pmos_lvt l=20n nfin=1
Ncb3p2 b c2b cb3p vdd pmos_lvt l=20n nfin=1
Ncb3n2 b c2 cb3n vss nmos_lvt l=20n nfin=1
Ncb3n1 cb3n s3_n vss vss nmos_lvt l=20n nfin=1
* ---- latch on b: transparent while c4 is low, holds bl_n while c4 is high (125 ps)
* 1 fin; the held node drives one inverter
Nclp1 clp b vdd vdd pmos_lvt l=20n nfin=1
Nclp2 bl_n c4 clp vdd pmos_lvt l=20n nfin=1
Ncln2 bl_n c4b cln vss nmos_lvt l=20n nfin=1
Ncln1 cln b vss vss nmos_lvt l=20n nfin=1
Nilp bl bl_n vdd vdd pmos_lvt l=20n nfin=1
Niln bl bl_n vss vss nmos_lvt l=20n nfin=1
* ---- stage 2 (8 Gb/s): y = not a while c4 is low, not bl while c4 is high
* 3 fins: y's edge sets where q changes inside i's low half (early is better: mux2's
* setup at ss is the tightest margin); it drives the output inverter (6 fins, 0.3 fF)
Ncy0p1 cy0p a vdd vdd pmos_lvt l=20n nfin=3
Ncy0p2 y c4 cy0p vdd pmos_lvt l=20n nfin=3
Ncy0n2 y c4b cy0n vss nmos_lvt l=20n nfin=3
Ncy0n1 cy0n a vss vss nmos_lvt l=20n nfin=3
Ncy1p1 cy1p bl vdd vdd pmos_lvt l=20n nfin=3
Ncy1p2 y c4b cy1p vdd pmos_lvt l=20n nfin=3
Ncy1n2 y c4 cy1n vss nmos_lvt l=20n nfin=3
Ncy1n1 cy1n bl vss vss nmos_lvt l=20n nfin=3
* ---- output: q = not y, 3 fins into mux2 (a latch or clocked-inverter input, up to
* 0.3 fF of gate, plus the wire between the cells)
Noutp q y vdd vdd pmos_lvt l=20n nfin=3
Noutn q y vss vss nmos_lvt l=20n nfin=3
Cw_f0a f0a vss {0.15f*wscale*cscale}
Cw_f0x f0x vss {0.15f*wscale*cscale}
Cw_f0y f0y vss {0.15f*wscale*cscale}
Cw_f0b f0b vss {0.15f*wscale*cscale}
Cw_f0c f0c vss {0.15f*wscale*cscale}
Cw_s0_n s0_n vss {0.15f*wscale*cscale}
Cw_f1a f1a vss {0.15f*wscale*cscale}
Cw_f1x f1x vss {0.15f*wscale*cscale}
Cw_f1y f1y vss {0.15f*wscale*cscale}
Cw_f1b f1b vss {0.15f*wscale*cscale}
Cw_f1c f1c vss {0.15f*wscale*cscale}
Cw_s1_n s1_n vss {0.15f*wscale*cscale}
Cw_f2a f2a vss {0.15f*wscale*cscale}
Cw_f2x f2x vss {0.15f*wscale*cscale}
Cw_f2y f2y vss {0.15f*wscale*cscale}
Cw_f2b f2b vss {0.15f*wscale*cscale}
Cw_f2c f2c vss {0.15f*wscale*cscale}
Cw_s2_n s2_n vss {0.15f*wscale*cscale}
Cw_f3a f3a vss {0.15f*wscale*cscale}
Cw_f3x f3x vss {0.15f*wscale*cscale}
Cw_f3y f3y vss {0.15f*wscale*cscale}
Cw_f3b f3b vss {0.15f*wscale*cscale}
Cw_f3c f3c vss {0.15f*wscale*cscale}
Cw_s3_n s3_n vss {0.15f*wscale*cscale}
Cw_ca0p ca0p vss {0.15f*wscale*cscale}
Cw_ca0n ca0n vss {0.15f*wscale*cscale}
Cw_ca2p ca2p vss {0.15f*wscale*cscale}
Cw_ca2n ca2n vss {0.15f*wscale*cscale}
Cw_cb1p cb1p vss {0.15f*wscale*cscale}
Cw_cb1n cb1n vss {0.15f*wscale*cscale}
Cw_cb3p cb3p vss {0.15f*wscale*cscale}
Cw_cb3n cb3n vss {0.15f*wscale*cscale}
Cw_clp clp vss {0.15f*wscale*cscale}
Cw_cln cln vss {0.15f*wscale*cscale}
Cw_cy0p cy0p vss {0.15f*wscale*cscale}
Cw_cy0n cy0n vss {0.15f*wscale*cscale}
Cw_cy1p cy1p vss {0.15f*wscale*cscale}
Cw_cy1n cy1n vss {0.15f*wscale*cscale}
Cw_a a vss {0.15f*wscale*cscale}
Cw_b b vss {0.15f*wscale*cscale}
Cw_bl_n bl_n vss {0.15f*wscale*cscale}
Cw_bl bl vss {0.15f*wscale*cscale}
Cw_y y vss {0.15f*wscale*cscale}
Cw_q q vss {0.15f*wscale*cscale}
.ends ser4

* demux4: TSPC 1:4 demultiplexer behind one slicer, four decisions in time order
* ---- 9T TSPC flop (Yuan-Svensson): qb = not d at ck rising
.subckt demux4_flop d ck qb vdd vss
Np1 a d vdd vdd pmos_lvt l=20n nfin=2  $ data stages 2 fins: their loads are 2..4 fins of gate
Np2 x ck a vdd pmos_lvt l=20n nfin=2  $ clocked stages 2 fins
Nn1 x d vss vss nmos_lvt l=20n nfin=2
Np3 y ck vdd vdd pmos_lvt l=20n nfin=2
Nn2 y x b vss nmos_lvt l=20n nfin=2
Nn3 b ck vss vss nmos_lvt l=20n nfin=2
Np4 qb y vdd vdd pmos_lvt l=20n nfin=2
Nn4 qb ck c vss nmos_lvt l=20n nfin=2
Nn5 c y vss vss nmos_lvt l=20n nfin=2
Cw_a a vss {0.15f*wscale*cscale}
Cw_x x vss {0.15f*wscale*cscale}
Cw_y y vss {0.15f*wscale*cscale}
Cw_b b vss {0.15f*wscale*cscale}
Cw_c c vss {0.15f*wscale*cscale}
.ends demux4_flop
* ---- the same flop with a 3-fin output stage, for q2 and q3
.subckt demux4_output_flop d ck qb vdd vss
Np1 a d vdd vdd pmos_lvt l=20n nfin=2
Np2 x ck a vdd pmos_lvt l=20n nfin=2
Nn1 x d vss vss nmos_lvt l=20n nfin=2
Np3 y ck vdd vdd pmos_lvt l=20n nfin=2
Nn2 y x b vss nmos_lvt l=20n nfin=2
Nn3 b ck vss vss nmos_lvt l=20n nfin=2
Np4 qb y vdd vdd pmos_lvt l=20n nfin=3  $ 3 fins drive the RTL's input flop (~1 fF)
Nn4 qb ck c vss nmos_lvt l=20n nfin=3
Nn5 c y vss vss nmos_lvt l=20n nfin=3
Cw_a a vss {0.15f*wscale*cscale}
Cw_x x vss {0.15f*wscale*cscale}
Cw_y y vss {0.15f*wscale*cscale}
Cw_b b vss {0.15f*wscale*cscale}
Cw_c c vss {0.15f*wscale*cscale}
.ends demux4_output_flop
* ---- 6T TSPC n-latch: q = d while ck is high, held while it is low
.subckt demux4_latch d ck q vdd vss
Np1 a d vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins, as in the flop
Nn1 a ck b vss nmos_lvt l=20n nfin=2
Nn2 b d vss vss nmos_lvt l=20n nfin=2
Np2 q a vdd vdd pmos_lvt l=20n nfin=2
Nn3 q ck c vss nmos_lvt l=20n nfin=2
Nn4 c a vss vss nmos_lvt l=20n nfin=2
Cw_a a vss {0.15f*wscale*cscale}
Cw_b b vss {0.15f*wscale*cscale}
Cw_c c vss {0.15f*wscale*cscale}
.ends demux4_latch
* ---- the same latch with a 3-fin output stage, for q0 and q1
.subckt demux4_output_latch d ck q vdd vss
Np1 a d vdd vdd pmos_lvt l=20n nfin=2
Nn1 a ck b vss nmos_lvt l=20n nfin=2
Nn2 b d vss vss nmos_lvt l=20n nfin=2
Np2 q a vdd vdd pmos_lvt l=20n nfin=3  $ 3 fins drive the RTL's input flop (~1 fF)
Nn3 q ck c vss nmos_lvt l=20n nfin=3
Nn4 c a vss vss nmos_lvt l=20n nfin=3
Cw_a a vss {0.15f*wscale*cscale}
Cw_b b vss {0.15f*wscale*cscale}
Cw_c c vss {0.15f*wscale*cscale}
.ends demux4_output_latch
* ---- the demultiplexer
.subckt demux4 d le c4 c4b c2 c2b q0 q1 q2 q3 vdd vss
* input latch: transparent while le is high
Xli d le dl vdd vss demux4_latch
* A = d(2k) on c4, B = d(2k+1) on c4b; A' = A while c4b is high, so A' and B change together
Xfa dl c4 an vdd vss demux4_flop
Xfb dl c4b bn vdd vss demux4_flop
Xla an c4b apn vdd vss demux4_latch
* hold on c2: d(4m+2), d(4m+3)
Xh2 apn c2 h2q vdd vss demux4_flop
Xh3 bn c2 h3q vdd vss demux4_flop
* outputs, all updated on c2b: q0, q1 pass the held pair, q2, q3 take A', B
Xo0 h2q c2b q0 vdd vss demux4_output_latch
Xo1 h3q c2b q1 vdd vss demux4_output_latch
Xo2 apn c2b q2 vdd vss demux4_output_flop
Xo3 bn c2b q3 vdd vss demux4_output_flop
Cw_dl dl vss {0.15f*wscale*cscale}
Cw_an an vss {0.15f*wscale*cscale}
Cw_bn bn vss {0.15f*wscale*cscale}
Cw_apn apn vss {0.15f*wscale*cscale}
Cw_h2q h2q vss {0.15f*wscale*cscale}
Cw_h3q h3q vss {0.15f*wscale*cscale}
.ends demux4

* demux4: TSPC 1:4 demultiplexer behind one slicer (R4, review case 5).
* Timing, in T = 125 ps (one decision per T; c4 rises on even ck edges, c4b on odd ones;
* c2 toggles on c4's rising edges, so c2's edges fall in the middle of c4b's windows):
*   li : input latch, transparent while le is high (le = vdd: a two-stage buffer; odd
*        demux le = dck: holds the odd decision, made on dckb, across the divider's edges)
*   fa : flop on c4 rising     -> A  = d(2k)   held [0.5, 2.5] + 2k (half a clock period
*        after the even decision: R4)
*   fb : flop on c4b rising    -> B  = d(2k+1) held [1.5, 3.5] + 2k
*   la : latch open while c4b high (c4 low) -> A' = d(2k) held [1.5, 3.5] + 2k, so A' and
*        B change together on c4b rising and are steady across every c4 (and c2) edge
*   h2, h3 : flops on c2 rising take A', B  -> d(4m+2), d(4m+3), held 4 T
*   o2, o3 : flops on c2b rising take A', B -> q2 = d(4m+4), q3 = d(4m+5)
*   o0, o1 : latches open while c2b high pass h2, h3 -> q0 = d(4m+2), q1 = d(4m+3)
* So q0..q3 are four consecutive decisions in time order (q0 earliest), all updated
* just after c2b rises and steady across c2's rising edge (the RTL's capture edge); each
* is held one c2 period (500 ps) less the skew of its update (>= 400 ps).
* Flops: 9-transistor TSPC (Yuan-Svensson), inverting: QB = not D at the rising clock.
* Latches: 6-transistor TSPC n-latches, non-inverting, transparent while their clock is
* high. Polarity: d -> fa(inv) -> la -> h2(inv) -> o0 = d, and so on for every path:
* each output passes two inverting flops, so q = the slicer's q.
* Device sizes: 2 fins in data stages (the loads are 2..4 fins of gate), clocked stages
* 2 fins; outputs o0..o3 drive the RTL's input flops (~1 fF) with 3-fin output stages.
* Transistors: 6 (li) + 9 x 6 flops + 6 x 3 latches = 78 (budget 80).
* Clock loads (gates): c4: fa 6 fins; c4b: fb 6 + la 4 = 10 fins; c2: h2 + h3 12 fins;
* c2b: o2 + o3 (12) + o0 + o1 (8) = 20 fins; le: 4 fins. d: 4 fins.
.subckt demux4 d le c4 c4b c2 c2b q0 q1 q2 q3 vdd vss
* li: 6T TSPC n-latch, dl = d while le is high, held while it is low
Nlip1 li_a d vdd vdd pmos_lvt l=20n nfin=2
Nlin1 li_a le li_b vss nmos_lvt l=20n nfin=2
Nlin2 li_b d vss vss nmos_lvt l=20n nfin=2
Nlip2 dl li_a vdd vdd pmos_lvt l=20n nfin=2
Nlin3 dl le li_c vss nmos_lvt l=20n nfin=2
Nlin4 li_c li_a vss vss nmos_lvt l=20n nfin=2
* fa: 9T TSPC flop, clock c4, an = not dl at c4 rising
Nfap1 fa_a dl vdd vdd pmos_lvt l=20n nfin=2
Nfap2 fa_x c4 fa_a vdd pmos_lvt l=20n nfin=2
Nfan1 fa_x dl vss vss nmos_lvt l=20n nfin=2
Nfap3 fa_y c4 vdd vdd pmos_lvt l=20n nfin=2
Nfan2 fa_y fa_x fa_b vss nmos_lvt l=20n nfin=2
Nfan3 fa_b c4 vss vss nmos_lvt l=20n nfin=2
Nfap4 an fa_y vdd vdd pmos_lvt l=20n nfin=2
Nfan4 an c4 fa_c vss nmos_lvt l=20n nfin=2
Nfan5 fa_c fa_y vss vss nmos_lvt l=20n nfin=2
* fb: 9T TSPC flop, clock c4b, bn = not dl at c4b rising
Nfbp1 fb_a dl vdd vdd pmos_lvt l=20n nfin=2
Nfbp2 fb_x c4b fb_a vdd pmos_lvt l=20n nfin=2
Nfbn1 fb_x dl vss vss nmos_lvt l=20n nfin=2
Nfbp3 fb_y c4b vdd vdd pmos_lvt l=20n nfin=2
Nfbn2 fb_y fb_x fb_b vss nmos_lvt l=20n nfin=2
Nfbn3 fb_b c4b vss vss nmos_lvt l=20n nfin=2
Nfbp4 bn fb_y vdd vdd pmos_lvt l=20n nfin=2
Nfbn4 bn c4b fb_c vss nmos_lvt l=20n nfin=2
Nfbn5 fb_c fb_y vss vss nmos_lvt l=20n nfin=2
* la: 6T TSPC n-latch, apn = an while c4b is high, held while it is low
Nlap1 la_a an vdd vdd pmos_lvt l=20n nfin=2
Nlan1 la_a c4b la_b vss nmos_lvt l=20n nfin=2
Nlan2 la_b an vss vss nmos_lvt l=20n nfin=2
Nlap2 apn la_a vdd vdd pmos_lvt l=20n nfin=2
Nlan3 apn c4b la_c vss nmos_lvt l=20n nfin=2
Nlan4 la_c la_a vss vss nmos_lvt l=20n nfin=2
* h2: 9T TSPC flop, clock c2, h2q = not apn at c2 rising
Nh2p1 h2_a apn vdd vdd pmos_lvt l=20n nfin=2
Nh2p2 h2_x c2 h2_a vdd pmos_lvt l=20n nfin=2
Nh2n1 h2_x apn vss vss nmos_lvt l=20n nfin=2
Nh2p3 h2_y c2 vdd vdd pmos_lvt l=20n nfin=2
Nh2n2 h2_y h2_x h2_b vss nmos_lvt l=20n nfin=2
Nh2n3 h2_b c2 vss vss nmos_lvt l=20n nfin=2
Nh2p4 h2q h2_y vdd vdd pmos_lvt l=20n nfin=2
Nh2n4 h2q c2 h2_c vss nmos_lvt l=20n nfin=2
Nh2n5 h2_c h2_y vss vss nmos_lvt l=20n nfin=2
* h3: 9T TSPC flop, clock c2, h3q = not bn at c2 rising
Nh3p1 h3_a bn vdd vdd pmos_lvt l=20n nfin=2
Nh3p2 h3_x c2 h3_a vdd pmos_lvt l=20n nfin=2
Nh3n1 h3_x bn vss vss nmos_lvt l=20n nfin=2
Nh3p3 h3_y c2 vdd vdd pmos_lvt l=20n nfin=2
Nh3n2 h3_y h3_x h3_b vss nmos_lvt l=20n nfin=2
Nh3n3 h3_b c2 vss vss nmos_lvt l=20n nfin=2
Nh3p4 h3q h3_y vdd vdd pmos_lvt l=20n nfin=2
Nh3n4 h3q c2 h3_c vss nmos_lvt l=20n nfin=2
Nh3n5 h3_c h3_y vss vss nmos_lvt l=20n nfin=2
* o0: 6T TSPC n-latch, q0 = h2q while c2b is high, held while it is low
No0p1 o0_a h2q vdd vdd pmos_lvt l=20n nfin=2
No0n1 o0_a c2b o0_b vss nmos_lvt l=20n nfin=2
No0n2 o0_b h2q vss vss nmos_lvt l=20n nfin=2
No0p2 q0 o0_a vdd vdd pmos_lvt l=20n nfin=3
No0n3 q0 c2b o0_c vss nmos_lvt l=20n nfin=3
No0n4 o0_c o0_a vss vss nmos_lvt l=20n nfin=3
* o1: 6T TSPC n-latch, q1 = h3q while c2b is high, held while it is low
No1p1 o1_a h3q vdd vdd pmos_lvt l=20n nfin=2
No1n1 o1_a c2b o1_b vss nmos_lvt l=20n nfin=2
No1n2 o1_b h3q vss vss nmos_lvt l=20n nfin=2
No1p2 q1 o1_a vdd vdd pmos_lvt l=20n nfin=3
No1n3 q1 c2b o1_c vss nmos_lvt l=20n nfin=3
No1n4 o1_c o1_a vss vss nmos_lvt l=20n nfin=3
* o2: 9T TSPC flop, clock c2b, q2 = not apn at c2b rising
No2p1 o2_a apn vdd vdd pmos_lvt l=20n nfin=2
No2p2 o2_x c2b o2_a vdd pmos_lvt l=20n nfin=2
No2n1 o2_x apn vss vss nmos_lvt l=20n nfin=2
No2p3 o2_y c2b vdd vdd pmos_lvt l=20n nfin=2
No2n2 o2_y o2_x o2_b vss nmos_lvt l=20n nfin=2
No2n3 o2_b c2b vss vss nmos_lvt l=20n nfin=2
No2p4 q2 o2_y vdd vdd pmos_lvt l=20n nfin=3
No2n4 q2 c2b o2_c vss nmos_lvt l=20n nfin=3
No2n5 o2_c o2_y vss vss nmos_lvt l=20n nfin=3
* o3: 9T TSPC flop, clock c2b, q3 = not bn at c2b rising
No3p1 o3_a bn vdd vdd pmos_lvt l=20n nfin=2
No3p2 o3_x c2b o3_a vdd pmos_lvt l=20n nfin=2
No3n1 o3_x bn vss vss nmos_lvt l=20n nfin=2
No3p3 o3_y c2b vdd vdd pmos_lvt l=20n nfin=2
No3n2 o3_y o3_x o3_b vss nmos_lvt l=20n nfin=2
No3n3 o3_b c2b vss vss nmos_lvt l=20n nfin=2
No3p4 q3 o3_y vdd vdd pmos_lvt l=20n nfin=3
No3n4 q3 c2b o3_c vss nmos_lvt l=20n nfin=3
No3n5 o3_c o3_y vss vss nmos_lvt l=20n nfin=3
* ---- local wire loads
Cw_li_a li_a vss {0.15f*wscale*cscale}
Cw_li_b li_b vss {0.15f*wscale*cscale}
Cw_li_c li_c vss {0.15f*wscale*cscale}
Cw_fa_a fa_a vss {0.15f*wscale*cscale}
Cw_fa_x fa_x vss {0.15f*wscale*cscale}
Cw_fa_y fa_y vss {0.15f*wscale*cscale}
Cw_fa_b fa_b vss {0.15f*wscale*cscale}
Cw_fa_c fa_c vss {0.15f*wscale*cscale}
Cw_fb_a fb_a vss {0.15f*wscale*cscale}
Cw_fb_x fb_x vss {0.15f*wscale*cscale}
Cw_fb_y fb_y vss {0.15f*wscale*cscale}
Cw_fb_b fb_b vss {0.15f*wscale*cscale}
Cw_fb_c fb_c vss {0.15f*wscale*cscale}
Cw_la_a la_a vss {0.15f*wscale*cscale}
Cw_la_b la_b vss {0.15f*wscale*cscale}
Cw_la_c la_c vss {0.15f*wscale*cscale}
Cw_h2_a h2_a vss {0.15f*wscale*cscale}
Cw_h2_x h2_x vss {0.15f*wscale*cscale}
Cw_h2_y h2_y vss {0.15f*wscale*cscale}
Cw_h2_b h2_b vss {0.15f*wscale*cscale}
Cw_h2_c h2_c vss {0.15f*wscale*cscale}
Cw_h3_a h3_a vss {0.15f*wscale*cscale}
Cw_h3_x h3_x vss {0.15f*wscale*cscale}
Cw_h3_y h3_y vss {0.15f*wscale*cscale}
Cw_h3_b h3_b vss {0.15f*wscale*cscale}
Cw_h3_c h3_c vss {0.15f*wscale*cscale}
Cw_o0_a o0_a vss {0.15f*wscale*cscale}
Cw_o0_b o0_b vss {0.15f*wscale*cscale}
Cw_o0_c o0_c vss {0.15f*wscale*cscale}
Cw_o1_a o1_a vss {0.15f*wscale*cscale}
Cw_o1_b o1_b vss {0.15f*wscale*cscale}
Cw_o1_c o1_c vss {0.15f*wscale*cscale}
Cw_o2_a o2_a vss {0.15f*wscale*cscale}
Cw_o2_x o2_x vss {0.15f*wscale*cscale}
Cw_o2_y o2_y vss {0.15f*wscale*cscale}
Cw_o2_b o2_b vss {0.15f*wscale*cscale}
Cw_o2_c o2_c vss {0.15f*wscale*cscale}
Cw_o3_a o3_a vss {0.15f*wscale*cscale}
Cw_o3_x o3_x vss {0.15f*wscale*cscale}
Cw_o3_y o3_y vss {0.15f*wscale*cscale}
Cw_o3_b o3_b vss {0.15f*wscale*cscale}
Cw_o3_c o3_c vss {0.15f*wscale*cscale}
Cw_dl dl vss {0.15f*wscale*cscale}
Cw_an an vss {0.15f*wscale*cscale}
Cw_bn bn vss {0.15f*wscale*cscale}
Cw_apn apn vss {0.15f*wscale*cscale}
Cw_h2q h2q vss {0.15f*wscale*cscale}
Cw_h3q h3q vss {0.15f*wscale*cscale}
.ends demux4

margin_tx: setup and hold margins of every sampling point of ser4 + mux2 (R4)
* i/ib: 8 GHz, 0 to vdd, 8 ps edges through 100 ohm (i rises through vdd/2 at 100 ps +
* k*125 ps) -> txclkdiv (its .ic) -> c2/c2b/c4/c4b -> even and odd ser4 -> mux2 (ck = i)
* -> txdrv, pad and 50 ohm: the data path of levels/tx.sp.
* Data: 7 random words (seed 7) per ser4, then 0, launched at 250 ps + n*500 ps (22 ps
* after c2's rising edges at tt, 228 ps + n*500 ps), 10 ps edges through 1 kohm. At another corner c2
* moves by a few ps against these fixed launches: c2_rise_ps prints where it is.
* Wire: 1000110000001100000000111101010111010000001001010101111000000000
* Margins (ps) are slacks measured in this run: for a flop or latch, the time from the
* last change of its data to its sampling (closing) edge (setup) and from that edge to the
* next change (hold); for a clocked-inverter input of a mux, the time from the data's last
* change to the opening of its window and from the window's close to the next change.
* Data crossings and clock edges are taken at vdd/2; a clocked inverter's window is
* timed on the later of its two clock phases (c4 or i). The flops' own setup and hold
* times are inside these slacks, not subtracted; the bits at the pad are checked as well.
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vi is 0 pulse(0 {vdd} 96p 8p 8p 54.5p 125p)
Vib ibs 0 pulse({vdd} 0 96p 8p 8p 54.5p 125p)
Ri is i 100
Rib ibs ib 100
Cwi i 0 {2f*wscale*cscale}
Cwib ib 0 {2f*wscale*cscale}
Xdiv i ib c4 c4b c2 c2b vdd 0 txclkdiv
Nrtlp rtl c2 vdd vdd pmos_lvt l=20n nfin=2
Nrtln rtl c2 0 0 nmos_lvt l=20n nfin=2
Vde0 se0 0 pwl(0p 0 245.4p 0 255.4p {vdd} 745.4p {vdd} 755.4p 0 1745.4p 0 1755.4p {vdd} 2745.4p {vdd} 2755.4p 0)
Vdo0 so0 0 pwl(0p 0 1745.4p 0 1755.4p {vdd} 2745.4p {vdd} 2755.4p 0 3245.4p 0 3255.4p {vdd} 3745.4p {vdd} 3755.4p 0)
Vde1 se1 0 pwl(0p 0 2745.4p 0 2755.4p {vdd} 3245.4p {vdd} 3255.4p 0)
Vdo1 so1 0 pwl(0p 0 1745.4p 0 1755.4p {vdd} 2745.4p {vdd} 2755.4p 0 3245.4p 0 3255.4p {vdd} 3745.4p {vdd} 3755.4p 0)
Vde2 se2 0 pwl(0p 0 245.4p 0 255.4p {vdd} 1245.4p {vdd} 1255.4p 0 3245.4p 0 3255.4p {vdd} 3745.4p {vdd} 3755.4p 0)
Vdo2 so2 0 pwl(0p 0 245.4p 0 255.4p {vdd} 1245.4p {vdd} 1255.4p 0 1745.4p 0 1755.4p {vdd} 2245.4p {vdd} 2255.4p 0 2745.4p 0 2755.4p {vdd} 3745.4p {vdd} 3755.4p 0)
Vde3 se3 0 pwl(0p 0 1245.4p 0 1255.4p {vdd} 1745.4p {vdd} 1755.4p 0 3245.4p 0 3255.4p {vdd} 3745.4p {vdd} 3755.4p 0)
Vdo3 so3 0 pwl(0p 0 1245.4p 0 1255.4p {vdd} 2245.4p {vdd} 2255.4p 0 2745.4p 0 2755.4p {vdd} 3245.4p {vdd} 3255.4p 0)
Rde0 se0 e0 1k
Rdo0 so0 o0 1k
Rde1 se1 e1 1k
Rdo1 so1 o1 1k
Rde2 se2 e2 1k
Rdo2 so2 o2 1k
Rde3 se3 e3 1k
Rdo3 so3 o3 1k
Xse e0 e1 e2 e3 c2 c2b c4 c4b de vdd 0 ser4
Xso o0 o1 o2 o3 c2 c2b c4 c4b do vdd 0 ser4
Xm de do i ib dm vdd 0 mux2
Xd dm pad vdd 0 vddq 0 txdrv
Xp pad 0 pad
Xt pad 0 term
.ic v(xdiv.o1)=0 v(xdiv.x1)=0 v(xdiv.y1)={vdd} v(xdiv.o2)=0 v(xdiv.x2)=0 v(xdiv.y2)={vdd}
* No operating point: the TSPC flops' dynamic nodes leave Newton without a DC solution
* at some corners, so the run starts from zero (uic) with the divider's .ic, powers up in
* the first 30 ps, and every measure waits past 50 ps. 10 Gohm from every node (70 pA
* against nA of leakage) keeps the matrix regular on nodes behind off devices.
.option rshunt=1e10
.tran 0.5p 4400p uic
.meas tran tc2r1 when v(c2)='vdd/2' rise=1 td=50p
.meas tran c2_rise_ps param='tc2r1*1e12'
.meas tran ec2b when v(c2b)='vdd/2' rise=1 td=450p
.meas tran ec4r when v(c4)='vdd/2' rise=1 td=450p
.meas tran ec4f when v(c4)='vdd/2' fall=1 td=450p
.meas tran eir when v(i)='vdd/2' rise=1 td=450p
.meas tran eif when v(i)='vdd/2' fall=1 td=450p
.meas tran ec4r2 when v(c4)='vdd/2' rise=2 td=450p
.meas tran ec4f2 when v(c4)='vdd/2' fall=2 td=450p
.meas tran eir2 when v(i)='vdd/2' rise=2 td=450p
.meas tran eif2 when v(i)='vdd/2' fall=2 td=450p
.meas tran wc4lo param='ec4f<ec4r ? ec4r-ec4f : ec4r2-ec4f'
.meas tran wc4hi param='ec4r<ec4f ? ec4f-ec4r : ec4f2-ec4r'
.meas tran wihi param='eir<eif ? eif-eir : eif2-eir'
.meas tran wilo param='eif<eir ? eir-eif : eir2-eif'
* -- ser4 input flops (c2 falling)
.meas tran ff_e0_1 when v(e0)='vdd/2' cross=1 td=450p
.meas tran pff_e0_1 param='(ff_e0_1-ec2b)-500p*floor((ff_e0_1-ec2b)/500p)'
.meas tran ff_e0_2 when v(e0)='vdd/2' cross=2 td=450p
.meas tran pff_e0_2 param='(ff_e0_2-ec2b)-500p*floor((ff_e0_2-ec2b)/500p)'
.meas tran ff_e0_3 when v(e0)='vdd/2' cross=3 td=450p
.meas tran pff_e0_3 param='(ff_e0_3-ec2b)-500p*floor((ff_e0_3-ec2b)/500p)'
.meas tran ff_e1_1 when v(e1)='vdd/2' cross=1 td=450p
.meas tran pff_e1_1 param='(ff_e1_1-ec2b)-500p*floor((ff_e1_1-ec2b)/500p)'
.meas tran ff_e1_2 when v(e1)='vdd/2' cross=2 td=450p
.meas tran pff_e1_2 param='(ff_e1_2-ec2b)-500p*floor((ff_e1_2-ec2b)/500p)'
.meas tran ff_e2_1 when v(e2)='vdd/2' cross=1 td=450p
.meas tran pff_e2_1 param='(ff_e2_1-ec2b)-500p*floor((ff_e2_1-ec2b)/500p)'
.meas tran ff_e2_2 when v(e2)='vdd/2' cross=2 td=450p
.meas tran pff_e2_2 param='(ff_e2_2-ec2b)-500p*floor((ff_e2_2-ec2b)/500p)'
.meas tran ff_e2_3 when v(e2)='vdd/2' cross=3 td=450p
.meas tran pff_e2_3 param='(ff_e2_3-ec2b)-500p*floor((ff_e2_3-ec2b)/500p)'
.meas tran ff_e3_1 when v(e3)='vdd/2' cross=1 td=450p
.meas tran pff_e3_1 param='(ff_e3_1-ec2b)-500p*floor((ff_e3_1-ec2b)/500p)'
.meas tran ff_e3_2 when v(e3)='vdd/2' cross=2 td=450p
.meas tran pff_e3_2 param='(ff_e3_2-ec2b)-500p*floor((ff_e3_2-ec2b)/500p)'
.meas tran ff_e3_3 when v(e3)='vdd/2' cross=3 td=450p
.meas tran pff_e3_3 param='(ff_e3_3-ec2b)-500p*floor((ff_e3_3-ec2b)/500p)'
.meas tran ff_e3_4 when v(e3)='vdd/2' cross=4 td=450p
.meas tran pff_e3_4 param='(ff_e3_4-ec2b)-500p*floor((ff_e3_4-ec2b)/500p)'
.meas tran ff_o0_1 when v(o0)='vdd/2' cross=1 td=450p
.meas tran pff_o0_1 param='(ff_o0_1-ec2b)-500p*floor((ff_o0_1-ec2b)/500p)'
.meas tran ff_o0_2 when v(o0)='vdd/2' cross=2 td=450p
.meas tran pff_o0_2 param='(ff_o0_2-ec2b)-500p*floor((ff_o0_2-ec2b)/500p)'
.meas tran ff_o0_3 when v(o0)='vdd/2' cross=3 td=450p
.meas tran pff_o0_3 param='(ff_o0_3-ec2b)-500p*floor((ff_o0_3-ec2b)/500p)'
.meas tran ff_o0_4 when v(o0)='vdd/2' cross=4 td=450p
.meas tran pff_o0_4 param='(ff_o0_4-ec2b)-500p*floor((ff_o0_4-ec2b)/500p)'
.meas tran ff_o1_1 when v(o1)='vdd/2' cross=1 td=450p
.meas tran pff_o1_1 param='(ff_o1_1-ec2b)-500p*floor((ff_o1_1-ec2b)/500p)'
.meas tran ff_o1_2 when v(o1)='vdd/2' cross=2 td=450p
.meas tran pff_o1_2 param='(ff_o1_2-ec2b)-500p*floor((ff_o1_2-ec2b)/500p)'
.meas tran ff_o1_3 when v(o1)='vdd/2' cross=3 td=450p
.meas tran pff_o1_3 param='(ff_o1_3-ec2b)-500p*floor((ff_o1_3-ec2b)/500p)'
.meas tran ff_o1_4 when v(o1)='vdd/2' cross=4 td=450p
.meas tran pff_o1_4 param='(ff_o1_4-ec2b)-500p*floor((ff_o1_4-ec2b)/500p)'
.meas tran ff_o2_1 when v(o2)='vdd/2' cross=1 td=450p
.meas tran pff_o2_1 param='(ff_o2_1-ec2b)-500p*floor((ff_o2_1-ec2b)/500p)'
.meas tran ff_o2_2 when v(o2)='vdd/2' cross=2 td=450p
.meas tran pff_o2_2 param='(ff_o2_2-ec2b)-500p*floor((ff_o2_2-ec2b)/500p)'
.meas tran ff_o2_3 when v(o2)='vdd/2' cross=3 td=450p
.meas tran pff_o2_3 param='(ff_o2_3-ec2b)-500p*floor((ff_o2_3-ec2b)/500p)'
.meas tran ff_o2_4 when v(o2)='vdd/2' cross=4 td=450p
.meas tran pff_o2_4 param='(ff_o2_4-ec2b)-500p*floor((ff_o2_4-ec2b)/500p)'
.meas tran ff_o2_5 when v(o2)='vdd/2' cross=5 td=450p
.meas tran pff_o2_5 param='(ff_o2_5-ec2b)-500p*floor((ff_o2_5-ec2b)/500p)'
.meas tran ff_o3_1 when v(o3)='vdd/2' cross=1 td=450p
.meas tran pff_o3_1 param='(ff_o3_1-ec2b)-500p*floor((ff_o3_1-ec2b)/500p)'
.meas tran ff_o3_2 when v(o3)='vdd/2' cross=2 td=450p
.meas tran pff_o3_2 param='(ff_o3_2-ec2b)-500p*floor((ff_o3_2-ec2b)/500p)'
.meas tran ff_o3_3 when v(o3)='vdd/2' cross=3 td=450p
.meas tran pff_o3_3 param='(ff_o3_3-ec2b)-500p*floor((ff_o3_3-ec2b)/500p)'
.meas tran ff_o3_4 when v(o3)='vdd/2' cross=4 td=450p
.meas tran pff_o3_4 param='(ff_o3_4-ec2b)-500p*floor((ff_o3_4-ec2b)/500p)'
.meas tran ff_hold_ps param='min(pff_e0_1,min(pff_e0_2,min(pff_e0_3,min(pff_e1_1,min(pff_e1_2,min(pff_e2_1,min(pff_e2_2,min(pff_e2_3,min(pff_e3_1,min(pff_e3_2,min(pff_e3_3,min(pff_e3_4,min(pff_o0_1,min(pff_o0_2,min(pff_o0_3,min(pff_o0_4,min(pff_o1_1,min(pff_o1_2,min(pff_o1_3,min(pff_o1_4,min(pff_o2_1,min(pff_o2_2,min(pff_o2_3,min(pff_o2_4,min(pff_o2_5,min(pff_o3_1,min(pff_o3_2,min(pff_o3_3,pff_o3_4))))))))))))))))))))))))))))*1e12'
.meas tran ff_setup_ps param='(500p-max(pff_e0_1,max(pff_e0_2,max(pff_e0_3,max(pff_e1_1,max(pff_e1_2,max(pff_e2_1,max(pff_e2_2,max(pff_e2_3,max(pff_e3_1,max(pff_e3_2,max(pff_e3_3,max(pff_e3_4,max(pff_o0_1,max(pff_o0_2,max(pff_o0_3,max(pff_o0_4,max(pff_o1_1,max(pff_o1_2,max(pff_o1_3,max(pff_o1_4,max(pff_o2_1,max(pff_o2_2,max(pff_o2_3,max(pff_o2_4,max(pff_o2_5,max(pff_o3_1,max(pff_o3_2,max(pff_o3_3,pff_o3_4)))))))))))))))))))))))))))))*1e12'
* -- ser4 stage 2, input a (window: c4 low)
.meas tran s2a_ea_1 when v(xse.a)='vdd/2' cross=1 td=450p
.meas tran ps2a_ea_1 param='(s2a_ea_1-ec4r)-250p*floor((s2a_ea_1-ec4r)/250p)'
.meas tran s2a_ea_2 when v(xse.a)='vdd/2' cross=2 td=450p
.meas tran ps2a_ea_2 param='(s2a_ea_2-ec4r)-250p*floor((s2a_ea_2-ec4r)/250p)'
.meas tran s2a_ea_3 when v(xse.a)='vdd/2' cross=3 td=450p
.meas tran ps2a_ea_3 param='(s2a_ea_3-ec4r)-250p*floor((s2a_ea_3-ec4r)/250p)'
.meas tran s2a_ea_4 when v(xse.a)='vdd/2' cross=4 td=450p
.meas tran ps2a_ea_4 param='(s2a_ea_4-ec4r)-250p*floor((s2a_ea_4-ec4r)/250p)'
.meas tran s2a_ea_5 when v(xse.a)='vdd/2' cross=5 td=450p
.meas tran ps2a_ea_5 param='(s2a_ea_5-ec4r)-250p*floor((s2a_ea_5-ec4r)/250p)'
.meas tran s2a_ea_6 when v(xse.a)='vdd/2' cross=6 td=450p
.meas tran ps2a_ea_6 param='(s2a_ea_6-ec4r)-250p*floor((s2a_ea_6-ec4r)/250p)'
.meas tran s2a_ea_7 when v(xse.a)='vdd/2' cross=7 td=450p
.meas tran ps2a_ea_7 param='(s2a_ea_7-ec4r)-250p*floor((s2a_ea_7-ec4r)/250p)'
.meas tran s2a_ea_8 when v(xse.a)='vdd/2' cross=8 td=450p
.meas tran ps2a_ea_8 param='(s2a_ea_8-ec4r)-250p*floor((s2a_ea_8-ec4r)/250p)'
.meas tran s2a_ea_9 when v(xse.a)='vdd/2' cross=9 td=450p
.meas tran ps2a_ea_9 param='(s2a_ea_9-ec4r)-250p*floor((s2a_ea_9-ec4r)/250p)'
.meas tran s2a_ea_10 when v(xse.a)='vdd/2' cross=10 td=450p
.meas tran ps2a_ea_10 param='(s2a_ea_10-ec4r)-250p*floor((s2a_ea_10-ec4r)/250p)'
.meas tran s2a_oa_1 when v(xso.a)='vdd/2' cross=1 td=450p
.meas tran ps2a_oa_1 param='(s2a_oa_1-ec4r)-250p*floor((s2a_oa_1-ec4r)/250p)'
.meas tran s2a_oa_2 when v(xso.a)='vdd/2' cross=2 td=450p
.meas tran ps2a_oa_2 param='(s2a_oa_2-ec4r)-250p*floor((s2a_oa_2-ec4r)/250p)'
.meas tran s2a_oa_3 when v(xso.a)='vdd/2' cross=3 td=450p
.meas tran ps2a_oa_3 param='(s2a_oa_3-ec4r)-250p*floor((s2a_oa_3-ec4r)/250p)'
.meas tran s2a_oa_4 when v(xso.a)='vdd/2' cross=4 td=450p
.meas tran ps2a_oa_4 param='(s2a_oa_4-ec4r)-250p*floor((s2a_oa_4-ec4r)/250p)'
.meas tran s2a_oa_5 when v(xso.a)='vdd/2' cross=5 td=450p
.meas tran ps2a_oa_5 param='(s2a_oa_5-ec4r)-250p*floor((s2a_oa_5-ec4r)/250p)'
.meas tran s2a_oa_6 when v(xso.a)='vdd/2' cross=6 td=450p
.meas tran ps2a_oa_6 param='(s2a_oa_6-ec4r)-250p*floor((s2a_oa_6-ec4r)/250p)'
.meas tran s2a_oa_7 when v(xso.a)='vdd/2' cross=7 td=450p
.meas tran ps2a_oa_7 param='(s2a_oa_7-ec4r)-250p*floor((s2a_oa_7-ec4r)/250p)'
.meas tran s2a_oa_8 when v(xso.a)='vdd/2' cross=8 td=450p
.meas tran ps2a_oa_8 param='(s2a_oa_8-ec4r)-250p*floor((s2a_oa_8-ec4r)/250p)'
.meas tran s2a_hold_ps param='min(ps2a_ea_1,min(ps2a_ea_2,min(ps2a_ea_3,min(ps2a_ea_4,min(ps2a_ea_5,min(ps2a_ea_6,min(ps2a_ea_7,min(ps2a_ea_8,min(ps2a_ea_9,min(ps2a_ea_10,min(ps2a_oa_1,min(ps2a_oa_2,min(ps2a_oa_3,min(ps2a_oa_4,min(ps2a_oa_5,min(ps2a_oa_6,min(ps2a_oa_7,ps2a_oa_8)))))))))))))))))*1e12'
.meas tran s2a_setup_ps param='(250p-wc4lo-max(ps2a_ea_1,max(ps2a_ea_2,max(ps2a_ea_3,max(ps2a_ea_4,max(ps2a_ea_5,max(ps2a_ea_6,max(ps2a_ea_7,max(ps2a_ea_8,max(ps2a_ea_9,max(ps2a_ea_10,max(ps2a_oa_1,max(ps2a_oa_2,max(ps2a_oa_3,max(ps2a_oa_4,max(ps2a_oa_5,max(ps2a_oa_6,max(ps2a_oa_7,ps2a_oa_8))))))))))))))))))*1e12'
* -- ser4 latch on b (closes on c4 rising)
.meas tran lb_eb_1 when v(xse.b)='vdd/2' cross=1 td=450p
.meas tran plb_eb_1 param='(lb_eb_1-ec4r)-250p*floor((lb_eb_1-ec4r)/250p)'
.meas tran lb_eb_2 when v(xse.b)='vdd/2' cross=2 td=450p
.meas tran plb_eb_2 param='(lb_eb_2-ec4r)-250p*floor((lb_eb_2-ec4r)/250p)'
.meas tran lb_eb_3 when v(xse.b)='vdd/2' cross=3 td=450p
.meas tran plb_eb_3 param='(lb_eb_3-ec4r)-250p*floor((lb_eb_3-ec4r)/250p)'
.meas tran lb_eb_4 when v(xse.b)='vdd/2' cross=4 td=450p
.meas tran plb_eb_4 param='(lb_eb_4-ec4r)-250p*floor((lb_eb_4-ec4r)/250p)'
.meas tran lb_eb_5 when v(xse.b)='vdd/2' cross=5 td=450p
.meas tran plb_eb_5 param='(lb_eb_5-ec4r)-250p*floor((lb_eb_5-ec4r)/250p)'
.meas tran lb_eb_6 when v(xse.b)='vdd/2' cross=6 td=450p
.meas tran plb_eb_6 param='(lb_eb_6-ec4r)-250p*floor((lb_eb_6-ec4r)/250p)'
.meas tran lb_ob_1 when v(xso.b)='vdd/2' cross=1 td=450p
.meas tran plb_ob_1 param='(lb_ob_1-ec4r)-250p*floor((lb_ob_1-ec4r)/250p)'
.meas tran lb_ob_2 when v(xso.b)='vdd/2' cross=2 td=450p
.meas tran plb_ob_2 param='(lb_ob_2-ec4r)-250p*floor((lb_ob_2-ec4r)/250p)'
.meas tran lb_ob_3 when v(xso.b)='vdd/2' cross=3 td=450p
.meas tran plb_ob_3 param='(lb_ob_3-ec4r)-250p*floor((lb_ob_3-ec4r)/250p)'
.meas tran lb_ob_4 when v(xso.b)='vdd/2' cross=4 td=450p
.meas tran plb_ob_4 param='(lb_ob_4-ec4r)-250p*floor((lb_ob_4-ec4r)/250p)'
.meas tran lb_ob_5 when v(xso.b)='vdd/2' cross=5 td=450p
.meas tran plb_ob_5 param='(lb_ob_5-ec4r)-250p*floor((lb_ob_5-ec4r)/250p)'
.meas tran lb_ob_6 when v(xso.b)='vdd/2' cross=6 td=450p
.meas tran plb_ob_6 param='(lb_ob_6-ec4r)-250p*floor((lb_ob_6-ec4r)/250p)'
.meas tran lb_ob_7 when v(xso.b)='vdd/2' cross=7 td=450p
.meas tran plb_ob_7 param='(lb_ob_7-ec4r)-250p*floor((lb_ob_7-ec4r)/250p)'
.meas tran lb_ob_8 when v(xso.b)='vdd/2' cross=8 td=450p
.meas tran plb_ob_8 param='(lb_ob_8-ec4r)-250p*floor((lb_ob_8-ec4r)/250p)'
.meas tran lb_hold_ps param='min(plb_eb_1,min(plb_eb_2,min(plb_eb_3,min(plb_eb_4,min(plb_eb_5,min(plb_eb_6,min(plb_ob_1,min(plb_ob_2,min(plb_ob_3,min(plb_ob_4,min(plb_ob_5,min(plb_ob_6,min(plb_ob_7,plb_ob_8)))))))))))))*1e12'
.meas tran lb_setup_ps param='(250p-max(plb_eb_1,max(plb_eb_2,max(plb_eb_3,max(plb_eb_4,max(plb_eb_5,max(plb_eb_6,max(plb_ob_1,max(plb_ob_2,max(plb_ob_3,max(plb_ob_4,max(plb_ob_5,max(plb_ob_6,max(plb_ob_7,plb_ob_8))))))))))))))*1e12'
* -- ser4 stage 2, input bl (window: c4 high)
.meas tran s2b_ebl_1 when v(xse.bl)='vdd/2' cross=1 td=450p
.meas tran ps2b_ebl_1 param='(s2b_ebl_1-ec4f)-250p*floor((s2b_ebl_1-ec4f)/250p)'
.meas tran s2b_ebl_2 when v(xse.bl)='vdd/2' cross=2 td=450p
.meas tran ps2b_ebl_2 param='(s2b_ebl_2-ec4f)-250p*floor((s2b_ebl_2-ec4f)/250p)'
.meas tran s2b_ebl_3 when v(xse.bl)='vdd/2' cross=3 td=450p
.meas tran ps2b_ebl_3 param='(s2b_ebl_3-ec4f)-250p*floor((s2b_ebl_3-ec4f)/250p)'
.meas tran s2b_ebl_4 when v(xse.bl)='vdd/2' cross=4 td=450p
.meas tran ps2b_ebl_4 param='(s2b_ebl_4-ec4f)-250p*floor((s2b_ebl_4-ec4f)/250p)'
.meas tran s2b_ebl_5 when v(xse.bl)='vdd/2' cross=5 td=450p
.meas tran ps2b_ebl_5 param='(s2b_ebl_5-ec4f)-250p*floor((s2b_ebl_5-ec4f)/250p)'
.meas tran s2b_ebl_6 when v(xse.bl)='vdd/2' cross=6 td=450p
.meas tran ps2b_ebl_6 param='(s2b_ebl_6-ec4f)-250p*floor((s2b_ebl_6-ec4f)/250p)'
.meas tran s2b_obl_1 when v(xso.bl)='vdd/2' cross=1 td=450p
.meas tran ps2b_obl_1 param='(s2b_obl_1-ec4f)-250p*floor((s2b_obl_1-ec4f)/250p)'
.meas tran s2b_obl_2 when v(xso.bl)='vdd/2' cross=2 td=450p
.meas tran ps2b_obl_2 param='(s2b_obl_2-ec4f)-250p*floor((s2b_obl_2-ec4f)/250p)'
.meas tran s2b_obl_3 when v(xso.bl)='vdd/2' cross=3 td=450p
.meas tran ps2b_obl_3 param='(s2b_obl_3-ec4f)-250p*floor((s2b_obl_3-ec4f)/250p)'
.meas tran s2b_obl_4 when v(xso.bl)='vdd/2' cross=4 td=450p
.meas tran ps2b_obl_4 param='(s2b_obl_4-ec4f)-250p*floor((s2b_obl_4-ec4f)/250p)'
.meas tran s2b_hold_ps param='min(ps2b_ebl_1,min(ps2b_ebl_2,min(ps2b_ebl_3,min(ps2b_ebl_4,min(ps2b_ebl_5,min(ps2b_ebl_6,min(ps2b_obl_1,min(ps2b_obl_2,min(ps2b_obl_3,ps2b_obl_4)))))))))*1e12'
.meas tran s2b_setup_ps param='(250p-wc4hi-max(ps2b_ebl_1,max(ps2b_ebl_2,max(ps2b_ebl_3,max(ps2b_ebl_4,max(ps2b_ebl_5,max(ps2b_ebl_6,max(ps2b_obl_1,max(ps2b_obl_2,max(ps2b_obl_3,ps2b_obl_4))))))))))*1e12'
* -- mux2 input de (window: i high)
.meas tran mxe_de_1 when v(de)='vdd/2' cross=1 td=450p
.meas tran pmxe_de_1 param='(mxe_de_1-eif)-125p*floor((mxe_de_1-eif)/125p)'
.meas tran mxe_de_2 when v(de)='vdd/2' cross=2 td=450p
.meas tran pmxe_de_2 param='(mxe_de_2-eif)-125p*floor((mxe_de_2-eif)/125p)'
.meas tran mxe_de_3 when v(de)='vdd/2' cross=3 td=450p
.meas tran pmxe_de_3 param='(mxe_de_3-eif)-125p*floor((mxe_de_3-eif)/125p)'
.meas tran mxe_de_4 when v(de)='vdd/2' cross=4 td=450p
.meas tran pmxe_de_4 param='(mxe_de_4-eif)-125p*floor((mxe_de_4-eif)/125p)'
.meas tran mxe_de_5 when v(de)='vdd/2' cross=5 td=450p
.meas tran pmxe_de_5 param='(mxe_de_5-eif)-125p*floor((mxe_de_5-eif)/125p)'
.meas tran mxe_de_6 when v(de)='vdd/2' cross=6 td=450p
.meas tran pmxe_de_6 param='(mxe_de_6-eif)-125p*floor((mxe_de_6-eif)/125p)'
.meas tran mxe_de_7 when v(de)='vdd/2' cross=7 td=450p
.meas tran pmxe_de_7 param='(mxe_de_7-eif)-125p*floor((mxe_de_7-eif)/125p)'
.meas tran mxe_de_8 when v(de)='vdd/2' cross=8 td=450p
.meas tran pmxe_de_8 param='(mxe_de_8-eif)-125p*floor((mxe_de_8-eif)/125p)'
.meas tran mxe_de_9 when v(de)='vdd/2' cross=9 td=450p
.meas tran pmxe_de_9 param='(mxe_de_9-eif)-125p*floor((mxe_de_9-eif)/125p)'
.meas tran mxe_de_10 when v(de)='vdd/2' cross=10 td=450p
.meas tran pmxe_de_10 param='(mxe_de_10-eif)-125p*floor((mxe_de_10-eif)/125p)'
.meas tran mxe_de_11 when v(de)='vdd/2' cross=11 td=450p
.meas tran pmxe_de_11 param='(mxe_de_11-eif)-125p*floor((mxe_de_11-eif)/125p)'
.meas tran mxe_de_12 when v(de)='vdd/2' cross=12 td=450p
.meas tran pmxe_de_12 param='(mxe_de_12-eif)-125p*floor((mxe_de_12-eif)/125p)'
.meas tran mxe_de_13 when v(de)='vdd/2' cross=13 td=450p
.meas tran pmxe_de_13 param='(mxe_de_13-eif)-125p*floor((mxe_de_13-eif)/125p)'
.meas tran mxe_de_14 when v(de)='vdd/2' cross=14 td=450p
.meas tran pmxe_de_14 param='(mxe_de_14-eif)-125p*floor((mxe_de_14-eif)/125p)'
.meas tran mxe_hold_ps param='min(pmxe_de_1,min(pmxe_de_2,min(pmxe_de_3,min(pmxe_de_4,min(pmxe_de_5,min(pmxe_de_6,min(pmxe_de_7,min(pmxe_de_8,min(pmxe_de_9,min(pmxe_de_10,min(pmxe_de_11,min(pmxe_de_12,min(pmxe_de_13,pmxe_de_14)))))))))))))*1e12'
.meas tran mxe_setup_ps param='(125p-wihi-max(pmxe_de_1,max(pmxe_de_2,max(pmxe_de_3,max(pmxe_de_4,max(pmxe_de_5,max(pmxe_de_6,max(pmxe_de_7,max(pmxe_de_8,max(pmxe_de_9,max(pmxe_de_10,max(pmxe_de_11,max(pmxe_de_12,max(pmxe_de_13,pmxe_de_14))))))))))))))*1e12'
* -- mux2 latch on do (closes on i falling)
.meas tran mxl_do_1 when v(do)='vdd/2' cross=1 td=450p
.meas tran pmxl_do_1 param='(mxl_do_1-eif)-125p*floor((mxl_do_1-eif)/125p)'
.meas tran mxl_do_2 when v(do)='vdd/2' cross=2 td=450p
.meas tran pmxl_do_2 param='(mxl_do_2-eif)-125p*floor((mxl_do_2-eif)/125p)'
.meas tran mxl_do_3 when v(do)='vdd/2' cross=3 td=450p
.meas tran pmxl_do_3 param='(mxl_do_3-eif)-125p*floor((mxl_do_3-eif)/125p)'
.meas tran mxl_do_4 when v(do)='vdd/2' cross=4 td=450p
.meas tran pmxl_do_4 param='(mxl_do_4-eif)-125p*floor((mxl_do_4-eif)/125p)'
.meas tran mxl_do_5 when v(do)='vdd/2' cross=5 td=450p
.meas tran pmxl_do_5 param='(mxl_do_5-eif)-125p*floor((mxl_do_5-eif)/125p)'
.meas tran mxl_do_6 when v(do)='vdd/2' cross=6 td=450p
.meas tran pmxl_do_6 param='(mxl_do_6-eif)-125p*floor((mxl_do_6-eif)/125p)'
.meas tran mxl_do_7 when v(do)='vdd/2' cross=7 td=450p
.meas tran pmxl_do_7 param='(mxl_do_7-eif)-125p*floor((mxl_do_7-eif)/125p)'
.meas tran mxl_do_8 when v(do)='vdd/2' cross=8 td=450p
.meas tran pmxl_do_8 param='(mxl_do_8-eif)-125p*floor((mxl_do_8-eif)/125p)'
.meas tran mxl_hold_ps param='min(pmxl_do_1,min(pmxl_do_2,min(pmxl_do_3,min(pmxl_do_4,min(pmxl_do_5,min(pmxl_do_6,min(pmxl_do_7,pmxl_do_8)))))))*1e12'
.meas tran mxl_setup_ps param='(125p-max(pmxl_do_1,max(pmxl_do_2,max(pmxl_do_3,max(pmxl_do_4,max(pmxl_do_5,max(pmxl_do_6,max(pmxl_do_7,pmxl_do_8))))))))*1e12'
* -- mux2 input dl (window: i low)
.meas tran mxo_mdl_1 when v(xm.dl)='vdd/2' cross=1 td=450p
.meas tran pmxo_mdl_1 param='(mxo_mdl_1-eir)-125p*floor((mxo_mdl_1-eir)/125p)'
.meas tran mxo_mdl_2 when v(xm.dl)='vdd/2' cross=2 td=450p
.meas tran pmxo_mdl_2 param='(mxo_mdl_2-eir)-125p*floor((mxo_mdl_2-eir)/125p)'
.meas tran mxo_mdl_3 when v(xm.dl)='vdd/2' cross=3 td=450p
.meas tran pmxo_mdl_3 param='(mxo_mdl_3-eir)-125p*floor((mxo_mdl_3-eir)/125p)'
.meas tran mxo_mdl_4 when v(xm.dl)='vdd/2' cross=4 td=450p
.meas tran pmxo_mdl_4 param='(mxo_mdl_4-eir)-125p*floor((mxo_mdl_4-eir)/125p)'
.meas tran mxo_mdl_5 when v(xm.dl)='vdd/2' cross=5 td=450p
.meas tran pmxo_mdl_5 param='(mxo_mdl_5-eir)-125p*floor((mxo_mdl_5-eir)/125p)'
.meas tran mxo_mdl_6 when v(xm.dl)='vdd/2' cross=6 td=450p
.meas tran pmxo_mdl_6 param='(mxo_mdl_6-eir)-125p*floor((mxo_mdl_6-eir)/125p)'
.meas tran mxo_mdl_7 when v(xm.dl)='vdd/2' cross=7 td=450p
.meas tran pmxo_mdl_7 param='(mxo_mdl_7-eir)-125p*floor((mxo_mdl_7-eir)/125p)'
.meas tran mxo_mdl_8 when v(xm.dl)='vdd/2' cross=8 td=450p
.meas tran pmxo_mdl_8 param='(mxo_mdl_8-eir)-125p*floor((mxo_mdl_8-eir)/125p)'
.meas tran mxo_hold_ps param='min(pmxo_mdl_1,min(pmxo_mdl_2,min(pmxo_mdl_3,min(pmxo_mdl_4,min(pmxo_mdl_5,min(pmxo_mdl_6,min(pmxo_mdl_7,pmxo_mdl_8)))))))*1e12'
.meas tran mxo_setup_ps param='(125p-wilo-max(pmxo_mdl_1,max(pmxo_mdl_2,max(pmxo_mdl_3,max(pmxo_mdl_4,max(pmxo_mdl_5,max(pmxo_mdl_6,max(pmxo_mdl_7,pmxo_mdl_8))))))))*1e12'
* -- bits at the pad: 56 bits sampled 36 ps after each bit's start at tt (631.8 ps +
* k*62.5 ps, the path delay moves it by less than 15 ps over corners), against the wire
.meas tran v0 find v(pad) at=667.8p
.meas tran v1 find v(pad) at=730.3p
.meas tran v2 find v(pad) at=792.8p
.meas tran v3 find v(pad) at=855.3p
.meas tran v4 find v(pad) at=917.8p
.meas tran v5 find v(pad) at=980.3p
.meas tran v6 find v(pad) at=1042.8p
.meas tran v7 find v(pad) at=1105.3p
.meas tran v8 find v(pad) at=1167.8p
.meas tran v9 find v(pad) at=1230.3p
.meas tran v10 find v(pad) at=1292.8p
.meas tran v11 find v(pad) at=1355.3p
.meas tran v12 find v(pad) at=1417.8p
.meas tran v13 find v(pad) at=1480.3p
.meas tran v14 find v(pad) at=1542.8p
.meas tran v15 find v(pad) at=1605.3p
.meas tran v16 find v(pad) at=1667.8p
.meas tran v17 find v(pad) at=1730.3p
.meas tran v18 find v(pad) at=1792.8p
.meas tran v19 find v(pad) at=1855.3p
.meas tran v20 find v(pad) at=1917.8p
.meas tran v21 find v(pad) at=1980.3p
.meas tran v22 find v(pad) at=2042.8p
.meas tran v23 find v(pad) at=2105.3p
.meas tran v24 find v(pad) at=2167.8p
.meas tran v25 find v(pad) at=2230.3p
.meas tran v26 find v(pad) at=2292.8p
.meas tran v27 find v(pad) at=2355.3p
.meas tran v28 find v(pad) at=2417.8p
.meas tran v29 find v(pad) at=2480.3p
.meas tran v30 find v(pad) at=2542.8p
.meas tran v31 find v(pad) at=2605.3p
.meas tran v32 find v(pad) at=2667.8p
.meas tran v33 find v(pad) at=2730.3p
.meas tran v34 find v(pad) at=2792.8p
.meas tran v35 find v(pad) at=2855.3p
.meas tran v36 find v(pad) at=2917.8p
.meas tran v37 find v(pad) at=2980.3p
.meas tran v38 find v(pad) at=3042.8p
.meas tran v39 find v(pad) at=3105.3p
.meas tran v40 find v(pad) at=3167.8p
.meas tran v41 find v(pad) at=3230.3p
.meas tran v42 find v(pad) at=3292.8p
.meas tran v43 find v(pad) at=3355.3p
.meas tran v44 find v(pad) at=3417.8p
.meas tran v45 find v(pad) at=3480.3p
.meas tran v46 find v(pad) at=3542.8p
.meas tran v47 find v(pad) at=3605.3p
.meas tran v48 find v(pad) at=3667.8p
.meas tran v49 find v(pad) at=3730.3p
.meas tran v50 find v(pad) at=3792.8p
.meas tran v51 find v(pad) at=3855.3p
.meas tran v52 find v(pad) at=3917.8p
.meas tran v53 find v(pad) at=3980.3p
.meas tran v54 find v(pad) at=4042.8p
.meas tran v55 find v(pad) at=4105.3p
.meas tran pad_bit_errors param='((v0>vddq/4 ? 1 : 0)-1)*((v0>vddq/4 ? 1 : 0)-1)+((v1>vddq/4 ? 1 : 0)-0)*((v1>vddq/4 ? 1 : 0)-0)+((v2>vddq/4 ? 1 : 0)-0)*((v2>vddq/4 ? 1 : 0)-0)+((v3>vddq/4 ? 1 : 0)-0)*((v3>vddq/4 ? 1 : 0)-0)+((v4>vddq/4 ? 1 : 0)-1)*((v4>vddq/4 ? 1 : 0)-1)+((v5>vddq/4 ? 1 : 0)-1)*((v5>vddq/4 ? 1 : 0)-1)+((v6>vddq/4 ? 1 : 0)-0)*((v6>vddq/4 ? 1 : 0)-0)+((v7>vddq/4 ? 1 : 0)-0)*((v7>vddq/4 ? 1 : 0)-0)+((v8>vddq/4 ? 1 : 0)-0)*((v8>vddq/4 ? 1 : 0)-0)+((v9>vddq/4 ? 1 : 0)-0)*((v9>vddq/4 ? 1 : 0)-0)+((v10>vddq/4 ? 1 : 0)-0)*((v10>vddq/4 ? 1 : 0)-0)+((v11>vddq/4 ? 1 : 0)-0)*((v11>vddq/4 ? 1 : 0)-0)+((v12>vddq/4 ? 1 : 0)-1)*((v12>vddq/4 ? 1 : 0)-1)+((v13>vddq/4 ? 1 : 0)-1)*((v13>vddq/4 ? 1 : 0)-1)+((v14>vddq/4 ? 1 : 0)-0)*((v14>vddq/4 ? 1 : 0)-0)+((v15>vddq/4 ? 1 : 0)-0)*((v15>vddq/4 ? 1 : 0)-0)+((v16>vddq/4 ? 1 : 0)-0)*((v16>vddq/4 ? 1 : 0)-0)+((v17>vddq/4 ? 1 : 0)-0)*((v17>vddq/4 ? 1 : 0)-0)+((v18>vddq/4 ? 1 : 0)-0)*((v18>vddq/4 ? 1 : 0)-0)+((v19>vddq/4 ? 1 : 0)-0)*((v19>vddq/4 ? 1 : 0)-0)+((v20>vddq/4 ? 1 : 0)-0)*((v20>vddq/4 ? 1 : 0)-0)+((v21>vddq/4 ? 1 : 0)-0)*((v21>vddq/4 ? 1 : 0)-0)+((v22>vddq/4 ? 1 : 0)-1)*((v22>vddq/4 ? 1 : 0)-1)+((v23>vddq/4 ? 1 : 0)-1)*((v23>vddq/4 ? 1 : 0)-1)+((v24>vddq/4 ? 1 : 0)-1)*((v24>vddq/4 ? 1 : 0)-1)+((v25>vddq/4 ? 1 : 0)-1)*((v25>vddq/4 ? 1 : 0)-1)+((v26>vddq/4 ? 1 : 0)-0)*((v26>vddq/4 ? 1 : 0)-0)+((v27>vddq/4 ? 1 : 0)-1)*((v27>vddq/4 ? 1 : 0)-1)+((v28>vddq/4 ? 1 : 0)-0)*((v28>vddq/4 ? 1 : 0)-0)+((v29>vddq/4 ? 1 : 0)-1)*((v29>vddq/4 ? 1 : 0)-1)+((v30>vddq/4 ? 1 : 0)-0)*((v30>vddq/4 ? 1 : 0)-0)+((v31>vddq/4 ? 1 : 0)-1)*((v31>vddq/4 ? 1 : 0)-1)+((v32>vddq/4 ? 1 : 0)-1)*((v32>vddq/4 ? 1 : 0)-1)+((v33>vddq/4 ? 1 : 0)-1)*((v33>vddq/4 ? 1 : 0)-1)+((v34>vddq/4 ? 1 : 0)-0)*((v34>vddq/4 ? 1 : 0)-0)+((v35>vddq/4 ? 1 : 0)-1)*((v35>vddq/4 ? 1 : 0)-1)+((v36>vddq/4 ? 1 : 0)-0)*((v36>vddq/4 ? 1 : 0)-0)+((v37>vddq/4 ? 1 : 0)-0)*((v37>vddq/4 ? 1 : 0)-0)+((v38>vddq/4 ? 1 : 0)-0)*((v38>vddq/4 ? 1 : 0)-0)+((v39>vddq/4 ? 1 : 0)-0)*((v39>vddq/4 ? 1 : 0)-0)+((v40>vddq/4 ? 1 : 0)-0)*((v40>vddq/4 ? 1 : 0)-0)+((v41>vddq/4 ? 1 : 0)-0)*((v41>vddq/4 ? 1 : 0)-0)+((v42>vddq/4 ? 1 : 0)-1)*((v42>vddq/4 ? 1 : 0)-1)+((v43>vddq/4 ? 1 : 0)-0)*((v43>vddq/4 ? 1 : 0)-0)+((v44>vddq/4 ? 1 : 0)-0)*((v44>vddq/4 ? 1 : 0)-0)+((v45>vddq/4 ? 1 : 0)-1)*((v45>vddq/4 ? 1 : 0)-1)+((v46>vddq/4 ? 1 : 0)-0)*((v46>vddq/4 ? 1 : 0)-0)+((v47>vddq/4 ? 1 : 0)-1)*((v47>vddq/4 ? 1 : 0)-1)+((v48>vddq/4 ? 1 : 0)-0)*((v48>vddq/4 ? 1 : 0)-0)+((v49>vddq/4 ? 1 : 0)-1)*((v49>vddq/4 ? 1 : 0)-1)+((v50>vddq/4 ? 1 : 0)-0)*((v50>vddq/4 ? 1 : 0)-0)+((v51>vddq/4 ? 1 : 0)-1)*((v51>vddq/4 ? 1 : 0)-1)+((v52>vddq/4 ? 1 : 0)-1)*((v52>vddq/4 ? 1 : 0)-1)+((v53>vddq/4 ? 1 : 0)-1)*((v53>vddq/4 ? 1 : 0)-1)+((v54>vddq/4 ? 1 : 0)-1)*((v54>vddq/4 ? 1 : 0)-1)+((v55>vddq/4 ? 1 : 0)-0)*((v55>vddq/4 ? 1 : 0)-0)'
.end

tb_txclkdiv: TSPC divide by 2 and 4, loaded by two ser4 and the RTL's clock input
* i/ib: 8 GHz, 0 to vdd, 8 ps edges (txclkbuf's), through 100 ohm; i crosses vdd/2
* rising at 100 ps + k*125 ps. A: started by the .ic of the cell's comment. B: the same
* without .ic (self-start). The RTL's clock input on c2 is a 2 + 2 fin inverter.
Vvdd vdd 0 {vdd}
Vvddb vddb 0 {vdd}
Vi is 0 pulse(0 {vdd} 96p 8p 8p 54.5p 125p)
Vib ibs 0 pulse({vdd} 0 96p 8p 8p 54.5p 125p)
Ri is i 100
Rib ibs ib 100
XA i ib c4 c4b c2 c2b vdd 0 txclkdiv
XB i ib c4x c4bx c2x c2bx vddb 0 txclkdiv
* loads of A: two ser4 (data held at 0) and the RTL's clock input
XsA1 0 0 0 0 c2 c2b c4 c4b sq1 vdd 0 ser4
XsA2 0 0 0 0 c2 c2b c4 c4b sq2 vdd 0 ser4
NrtlpA rtl c2 vdd vdd pmos_lvt l=20n nfin=2
NrtlnA rtl c2 0 0 nmos_lvt l=20n nfin=2
* loads of B: the same
XsB1 0 0 0 0 c2x c2bx c4x c4bx sq3 vddb 0 ser4
XsB2 0 0 0 0 c2x c2bx c4x c4bx sq4 vddb 0 ser4
NrtlpB rtlx c2x vddb vddb pmos_lvt l=20n nfin=2
NrtlnB rtlx c2x 0 0 nmos_lvt l=20n nfin=2
.ic v(xa.o1)=0 v(xa.x1)=0 v(xa.y1)={vdd} v(xa.o2)=0 v(xa.x2)=0 v(xa.y2)={vdd}
* No operating point: the TSPC flops' dynamic nodes leave Newton without a DC solution
* at some corners, so the run starts from zero (uic) with the divider's .ic, powers up in
* the first 30 ps, and every measure waits past 50 ps. 10 Gohm from every node (70 pA
* against nA of leakage) keeps the matrix regular on nodes behind off devices.
.option rshunt=1e10
.tran 0.5p 2400p uic
* A: first edges after the start (i falls at 162.5 ps + k*125 ps)
.meas tran tib1 when v(ib)='vdd/2' rise=1 td=50p
.meas tran tc4r1 when v(c4)='vdd/2' rise=1 td=50p
.meas tran tc2r1 when v(c2)='vdd/2' rise=1 td=50p
.meas tran c4_rise_ps param='tc4r1*1e12'
.meas tran c2_rise_ps param='tc2r1*1e12'
.meas tran ib_to_c4_ps param='(tc4r1-tib1)*1e12'
.meas tran c4_to_c2_ps param='(tc2r1-tc4r1)*1e12'
* steady state: periods and duty cycles
.meas tran m4a when v(c4)='vdd/2' rise=5 td=50p
.meas tran m4b when v(c4)='vdd/2' fall=5 td=50p
.meas tran m4c when v(c4)='vdd/2' rise=6 td=50p
.meas tran c4_period_ps param='(m4c-m4a)*1e12'
.meas tran c4_dcd_ps param='(m4b-m4a)*1e12-125'
.meas tran m2a when v(c2)='vdd/2' rise=3 td=50p
.meas tran m2b when v(c2)='vdd/2' fall=3 td=50p
.meas tran m2c when v(c2)='vdd/2' rise=4 td=50p
.meas tran c2_period_ps param='(m2c-m2a)*1e12'
.meas tran c2_dcd_ps param='(m2b-m2a)*1e12-250'
* c4 against c4b and c2 against c2b (edges of the complementary pair)
.meas tran c4bf when v(c4b)='vdd/2' fall=5 td=50p
.meas tran c4_c4b_ps param='(m4a-c4bf)*1e12'
* B, no .ic: it divides by itself (period of c2 after 1.5 ns)
.meas tran c2xa when v(c2x)='vdd/2' rise=1 td=1400p
.meas tran c2xb when v(c2x)='vdd/2' rise=2 td=1400p
.meas tran selfstart_c2_ps param='(c2xb-c2xa)*1e12'
* energy of A (with its buffers) per bit at 16 Gb/s over 2 c2 periods (16 bits)
.meas tran qv integ i(Vvdd) from=1000p to=2000p
.meas tran e_vdd_fj_bit param='-qv*vdd/16*1e15'
.end

* tx: the transmit side of one data bit and its forwarded clock lane.
*   cki/ckib/ckq/ckqb (bench, 8 GHz, quadrature) -> txclkbuf -> i ib q qb
*   i, ib -> txclkdiv -> c4 c4b (4 GHz), c2 c2b (2 GHz); ck2g_tx = c2 (RTL launch clock)
*   txd0,2,4,6 -> ser4 even -> se ; txd1,3,5,7 -> ser4 odd -> so
*   data lane:  mux2(de = se, do = so, ck = i, ckb = ib) -> txdrv -> pad -> dq
*   clock lane: mux2(de = vdd, do = vss, ck = q, ckb = qb) -> txdrv -> pad -> ck
* The clock lane is the data lane's circuit (same mux2, txdrv, pad) driven from Q, a
* quarter period (half a UI) after I, so the pad clock sits in the middle of the data eye
* and supply bounce moves both lanes alike. The pads' vss is vssq (the driver ground).
*
* For decks that place tx (benches/tb_tx.sp figures at tt unless named; X = this instance):
*  - start state of txclkdiv, for cki low (ckib high) at t = 0:
*      .ic v(X.xdiv.o1)=0 v(X.xdiv.x1)=0 v(X.xdiv.y1)={vdd}
*      +   v(X.xdiv.o2)=0 v(X.xdiv.x2)=0 v(X.xdiv.y2)={vdd}
*    (with cki high at t = 0 the set should start it the same way, by the flops' logic;
*    that case was not simulated). The TSPC nodes have no
*    DC solution that Newton finds reliably: the tx benches run `.tran ... uic` with this
*    .ic and `.option rshunt=1e10`, and measure after 50 ps (power-up).
*  - timing: with cki crossing vdd/2 rising at T0 + k*125 ps (T0 = 100 ps in tb_tx, cki
*    low before T0), c4 rises first at T0 + 62.5 + 40 ps (26 ps after ib rises) and c2
*    (ck2g_tx) rises at T0 + 142.9 ps + m*500 ps, i.e. 142.9 ps after the cki rising edges
*    k = 4m; c2's period is 500 ps and it is high 247 ps of it.
*  - latency: txd0 of a word launched on c2 rising starts on the dq pad (vddq/4 crossing,
*    pad + 120 fF + 50 ohm at the far end, no line) 6.50 UI = 406 ps after that c2 edge;
*    txd1..txd7 follow at one UI each. The clock pad's crossings lie 29.4 to 31.3 ps
*    (half a UI) from every data crossing.
*  - ser4 samples txd on c2 falling. With the words launched 22 ps after c2 rises (tt),
*    margin_tx leaves at least 202 ps of setup (ff_cold) and 265 ps of hold (ss_hot) at
*    the pins; the flops' own setup and hold times were not swept.
*  - input capacitance of a ser4 d pin (txd0..txd7): 0.11 fF (tb_ser4, tt: 1 + 1 fins of
*    TSPC flop gate; no wire inside ser4, the RTL's wire adds to it).
*  - ck2g_tx is driven by a 6 + 6 fin inverter with 2 fF of wire and 4 ser4 clocked-
*    inverter gates already on it; the RTL's clock tree input hangs on it (tb_tx: one
*    BUFx2-sized buffer).
*  - energy by rail at tt, fJ per bit at 16 Gb/s: vdd (everything but the driver rail)
*    18.0, vddq (both SST stages) 108.3, total 126 (tb_tx, W2..W6, 20 ones in 40 bits).
*    Split from the cell benches: data driver rail 51.3 and clock driver rail 53.9
*    (tb_txdrv), pre-drivers 3.0 + 5.5 (tb_txdrv), serializer and TX clocks about 9.5
*    (the rest of vdd: txclkbuf 4.6, txclkdiv 2.4, mux2 about 1.4 each, ser4 0.8).
*  - devices: 244 (txclkbuf 28, txclkdiv 28, ser4 2 x 68, mux2 2 x 16, txdrv 2 x 10).
.subckt tx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 cki ckib ckq ckqb dq ck ck2g_tx
+ vdd vss vddq vssq
Xbuf cki ckib ckq ckqb i ib q qb vdd vss txclkbuf
Xdiv i ib c4 c4b ck2g_tx c2b vdd vss txclkdiv
Xsere txd0 txd2 txd4 txd6 ck2g_tx c2b c4 c4b se vdd vss ser4
Xsero txd1 txd3 txd5 txd7 ck2g_tx c2b c4 c4b so vdd vss ser4
Xmuxd se so i ib dmux vdd vss mux2
Xdrvd dmux dq vdd vss vddq vssq txdrv
Xpadd dq vssq pad
Xmuxc vdd vss q qb cmux vdd vss mux2
Xdrvc cmux ck vdd vss vddq vssq txdrv
Xpadc ck vssq pad
.ends tx

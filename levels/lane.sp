* lane: one erdwin-scan data bit from the 8-bit 2 GHz serializer input to the 8-bit 2 GHz
* demux outputs, with its forwarded clock lane, the interposer lines and both dies' bumps.
* The IP is tx and rx; the lines (chan3: N1|DQ|N2 and N3|CK|N4) and the bumps are the
* bench side's models of the package (channel/). The neighbours' drivers are the bench's:
* they reach the lines at n1t..n4t (TX pads) and n1r..n4r (RX pads), and draw on the same
* on-die VDDQ/VSSQ (vddq_die, vssq_die) behind the one bump pair.
* vdd_tx / gnd: TX core rail (serializer, TX clocks, the lane's pre-drivers).
* vdd_txq: the lane's own driver rail branch (data and clock SST stages), which the bench
*   connects to vddq_die through a metered on-die rail segment (R11).
* vdd_rx_ext / vss_rx_ext: the RX supply outside its bumps; every RX block sits behind them.
.subckt lane txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 cki ckib ckq ckqb ibias dlyd0 dlyd1
+ dlyd2 dlyd3 dlyd4 dlyd5 dlyd6 dlyd7 dlyd8 dlyd9 dlyd10 dlyd11 dlyd12 dlyd13 dlyd14 dlyd15
+ dlyd16 dlyd17 dlyd18 dlyd19 dlyd20 dlyd21 dlyd22 dlyd23 dlyd24 dlyd25 dlyd26 dlyd27 dlyd28
+ dlyd29 dlyd30 dlyd31 dlyd32 dlyd33 dlyd34 dlyd35 dlyd36 dlyd37 dlyd38 dlyd39 dlyd40 dlyd41
+ dlyd42 dlyd43 dlyd44 dlyd45 dlyd46 dlyd47 dlyd48 dlyd49 dlyd50 dlyd51 dlyd52 dlyd53 dlyd54
+ dlyd55 dlyd56 dlyd57 dlyd58 dlyd59 dlyd60 dlyd61 dlyd62 dlym0 dlym1 dlym2 dlym3 dlym4
+ dlym5 dlym6 dlym7 dlym8 dlym9 dlym10 dlym11 dlym12 dlym13 dlym14 dlym15 dlym16 dlym17
+ dlym18 dlym19 dlym20 dlym21 dlym22 dlym23 dlym24 dlym25 dlym26 dlym27 dlym28 dlym29 dlym30
+ dlym31 dlym32 dlym33 dlym34 dlym35 dlym36 dlym37 dlym38 dlym39 dlym40 dlym41 dlym42 dlym43
+ dlym44 dlym45 dlym46 dlym47 dlym48 dlym49 dlym50 dlym51 dlym52 dlym53 dlym54 dlym55 dlym56
+ dlym57 dlym58 dlym59 dlym60 dlym61 dlym62 dref0 dref1 dref2 dref3 dref4 dref5 mref0 mref1
+ mref2 mref3 mref4 mref5 trime0 trime1 trime2 trime3 trime4 trime5 trimo0 trimo1 trimo2
+ trimo3 trimo4 trimo5 trimm0 trimm1 trimm2 trimm3 trimm4 trimm5 cale calo calm rxd0 rxd1
+ rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxm0 rxm1 rxm2 rxm3 ck2g_tx ck2g_rx ck2g_mon n1t n2t n3t n4t
+ n1r n2r n3r n4r dqt dqr ckt ckr vdd_tx vdd_txq vddq_die vssq_die vddq_ext vssq_ext
+ vdd_rx_ext vss_rx_ext gnd dcc0 dcc1 dcc2 dcc3 dcc4 dcc_ck up
Xtx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 cki ckib ckq ckqb dqt ckt ck2g_tx vdd_tx gnd
+ vdd_txq vssq_die tx
* TX bumps: VDDQ and VSSQ shared by the eight data drivers and the clock driver, on-die decap
Xtxb vddq_ext vssq_ext vddq_die vssq_die txbumps
* the interposer: data line between N1 and N2, clock line between N3 and N4
Xchd n1t dqt n2t n1r dqr n2r gnd chan3
Xchc n3t ckt n4t n3r ckr n4r gnd chan3
* RX bumps: one vdd/vss pair with its decap, shared by every RX block (R10)
Xrxb vdd_rx_ext vss_rx_ext vdd_rx vss_rx rxbumps
Xrx dqr ckr ibias dlyd0 dlyd1 dlyd2 dlyd3 dlyd4 dlyd5 dlyd6 dlyd7 dlyd8 dlyd9 dlyd10 dlyd11
+ dlyd12 dlyd13 dlyd14 dlyd15 dlyd16 dlyd17 dlyd18 dlyd19 dlyd20 dlyd21 dlyd22 dlyd23 dlyd24
+ dlyd25 dlyd26 dlyd27 dlyd28 dlyd29 dlyd30 dlyd31 dlyd32 dlyd33 dlyd34 dlyd35 dlyd36 dlyd37
+ dlyd38 dlyd39 dlyd40 dlyd41 dlyd42 dlyd43 dlyd44 dlyd45 dlyd46 dlyd47 dlyd48 dlyd49 dlyd50
+ dlyd51 dlyd52 dlyd53 dlyd54 dlyd55 dlyd56 dlyd57 dlyd58 dlyd59 dlyd60 dlyd61 dlyd62 dlym0
+ dlym1 dlym2 dlym3 dlym4 dlym5 dlym6 dlym7 dlym8 dlym9 dlym10 dlym11 dlym12 dlym13 dlym14
+ dlym15 dlym16 dlym17 dlym18 dlym19 dlym20 dlym21 dlym22 dlym23 dlym24 dlym25 dlym26 dlym27
+ dlym28 dlym29 dlym30 dlym31 dlym32 dlym33 dlym34 dlym35 dlym36 dlym37 dlym38 dlym39 dlym40
+ dlym41 dlym42 dlym43 dlym44 dlym45 dlym46 dlym47 dlym48 dlym49 dlym50 dlym51 dlym52 dlym53
+ dlym54 dlym55 dlym56 dlym57 dlym58 dlym59 dlym60 dlym61 dlym62 dref0 dref1 dref2 dref3
+ dref4 dref5 mref0 mref1 mref2 mref3 mref4 mref5 trime0 trime1 trime2 trime3 trime4 trime5
+ trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 trimm0 trimm1 trimm2 trimm3 trimm4 trimm5 cale
+ calo calm rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxm0 rxm1 rxm2 rxm3 ck2g_rx ck2g_mon
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc_ck up vdd_rx vss_rx rx
.ends lane

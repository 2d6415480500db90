* rx: the receive side of one erdwin-scan data bit (level above the leaf cells).
* DQ and CK pads with their 50 ohm terminations; ckamp turns the forwarded clock into
* CMOS phases; two matched delay lines give the data slicers' clock (ddly, thermometer
* dlyd*) and the monitor's (mdly, dlym*); two identical unbuffered ladders give dref and
* mref; three StrongARM slicers on the DQ pad (even on dck, odd on dckb, monitor on mck);
* three TSPC demultiplexers bring the data to 8 bits and the monitor to 4 bits at 2 GHz.
* Ports and timing: doc/interfaces.md. rxd[0..7] are the word's bits in time order:
* rxd = {odd q0, even q0, odd q1, even q1, ...}. The odd decision held by the odd demux's
* input latch reaches the same first-stage edge as the even decision made half a clock
* period after it, so within a word each odd bit comes before its even partner.
* One data divider serves both demuxes, so it toggles on dckb
* (c4's edges fall half a period after each even decision) and the odd demux's input
* latch is transparent while dck is high, holding the odd decision across those edges.
.subckt rx dq ck ibias dlyd0 dlyd1 dlyd2 dlyd3 dlyd4 dlyd5 dlyd6 dlyd7 dlyd8 dlyd9 dlyd10
+ dlyd11 dlyd12 dlyd13 dlyd14 dlyd15 dlyd16 dlyd17 dlyd18 dlyd19 dlyd20 dlyd21 dlyd22 dlyd23
+ dlyd24 dlyd25 dlyd26 dlyd27 dlyd28 dlyd29 dlyd30 dlyd31 dlyd32 dlyd33 dlyd34 dlyd35 dlyd36
+ dlyd37 dlyd38 dlyd39 dlyd40 dlyd41 dlyd42 dlyd43 dlyd44 dlyd45 dlyd46 dlyd47 dlyd48 dlyd49
+ dlyd50 dlyd51 dlyd52 dlyd53 dlyd54 dlyd55 dlyd56 dlyd57 dlyd58 dlyd59 dlyd60 dlyd61 dlyd62
+ dlym0 dlym1 dlym2 dlym3 dlym4 dlym5 dlym6 dlym7 dlym8 dlym9 dlym10 dlym11 dlym12 dlym13
+ dlym14 dlym15 dlym16 dlym17 dlym18 dlym19 dlym20 dlym21 dlym22 dlym23 dlym24 dlym25 dlym26
+ dlym27 dlym28 dlym29 dlym30 dlym31 dlym32 dlym33 dlym34 dlym35 dlym36 dlym37 dlym38 dlym39
+ dlym40 dlym41 dlym42 dlym43 dlym44 dlym45 dlym46 dlym47 dlym48 dlym49 dlym50 dlym51 dlym52
+ dlym53 dlym54 dlym55 dlym56 dlym57 dlym58 dlym59 dlym60 dlym61 dlym62 dref0 dref1 dref2
+ dref3 dref4 dref5 mref0 mref1 mref2 mref3 mref4 mref5 trime0 trime1 trime2 trime3 trime4
+ trime5 trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 trimm0 trimm1 trimm2 trimm3 trimm4 trimm5
+ cale calo calm rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxm0 rxm1 rxm2 rxm3 ck2g_rx
+ ck2g_mon dcc0 dcc1 dcc2 dcc3 dcc4 dcc_ck up vdd vss
* pads: pad and ESD capacitance, and the 50 ohm termination, on the RX ground
Xpad_dq dq vss pad
Xterm_dq dq vss term
Xpad_ck ck vss pad
Xterm_ck ck vss term
* forwarded clock: bias mirror, then the CT amplifier with its own RC-mean reference
Xbias ibias nbias pbias vdd vss bias
* ckd/ckdb/ckm/ckmb and dck/dckb/mck/mckb carry no wire capacitor here: ckamp and dline
* already hold their own 2 fF clock wires on these nets
Xckamp ck nbias pbias ckd ckdb ckm ckmb vdd vss ckamp
* the data line's yb trim takes dcc0 .. dcc4 (offset binary, 16 nominal); the monitor line's
* is tied at 16, so the two lines stay equal
Xddly ckd ckdb dlyd0 dlyd1 dlyd2 dlyd3 dlyd4 dlyd5 dlyd6 dlyd7 dlyd8 dlyd9 dlyd10 dlyd11
+ dlyd12 dlyd13 dlyd14 dlyd15 dlyd16 dlyd17 dlyd18 dlyd19 dlyd20 dlyd21 dlyd22 dlyd23 dlyd24
+ dlyd25 dlyd26 dlyd27 dlyd28 dlyd29 dlyd30 dlyd31 dlyd32 dlyd33 dlyd34 dlyd35 dlyd36 dlyd37
+ dlyd38 dlyd39 dlyd40 dlyd41 dlyd42 dlyd43 dlyd44 dlyd45 dlyd46 dlyd47 dlyd48 dlyd49 dlyd50
+ dlyd51 dlyd52 dlyd53 dlyd54 dlyd55 dlyd56 dlyd57 dlyd58 dlyd59 dlyd60 dlyd61 dlyd62 dcc0
+ dcc1 dcc2 dcc3 dcc4 dck dckb vdd vss dline
Xmdly ckm ckmb dlym0 dlym1 dlym2 dlym3 dlym4 dlym5 dlym6 dlym7 dlym8 dlym9 dlym10 dlym11
+ dlym12 dlym13 dlym14 dlym15 dlym16 dlym17 dlym18 dlym19 dlym20 dlym21 dlym22 dlym23 dlym24
+ dlym25 dlym26 dlym27 dlym28 dlym29 dlym30 dlym31 dlym32 dlym33 dlym34 dlym35 dlym36 dlym37
+ dlym38 dlym39 dlym40 dlym41 dlym42 dlym43 dlym44 dlym45 dlym46 dlym47 dlym48 dlym49 dlym50
+ dlym51 dlym52 dlym53 dlym54 dlym55 dlym56 dlym57 dlym58 dlym59 dlym60 dlym61 dlym62 vss
+ vss vss vss vdd mck mckb vdd vss dline
* duty-cycle sensor on the data slicers' clock pins: strobe dcc_ck, decision up
Xdcc dck dckb dcc_ck up vdd vss dccsense
* dummies so dck/dckb and mck/mckb carry equal loads (even/odd skew)
* mck, mckb: the sensor's clock pins (dcc_pulse's first inverter, 2 + 2, and NAND gates, 2 + 12)
Ndsmp dsm mck vdd vdd pmos_lvt l=20n nfin=2
Ndsmn dsm mck vss vss nmos_lvt l=20n nfin=2
Ndsmap vdd mck vdd vdd pmos_lvt l=20n nfin=2
Ndsman vss mck vss vss nmos_lvt l=20n nfin=12
Cw_dsm dsm vss {0.1f*wscale*cscale}
Ndsbp dsb mckb vdd vdd pmos_lvt l=20n nfin=2
Ndsbn dsb mckb vss vss nmos_lvt l=20n nfin=2
Ndsbap vdd mckb vdd vdd pmos_lvt l=20n nfin=2
Ndsban vss mckb vss vss nmos_lvt l=20n nfin=12
Cw_dsb dsb vss {0.1f*wscale*cscale}
* dckb: the odd demux's le load on dck (two 2-fin NMOS gates in its input latch)
Ndle1 vss dckb vss vss nmos_lvt l=20n nfin=2
Ndle2 vss dckb vss vss nmos_lvt l=20n nfin=2
* mckb: the monitor slicer's clock inverter (6 + 6 fins) with its ckn load (10 P + 10 N
* fins of tail and reset gates), as the slicer's Miller share depends on that output
Ndckp mckd mckb vdd vdd pmos_lvt l=20n nfin=6
Ndckn mckd mckb vss vss nmos_lvt l=20n nfin=6
Ndcklp vdd mckd vdd vdd pmos_lvt l=20n nfin=10
Ndckln vss mckd vss vss nmos_lvt l=20n nfin=10
Cw_mckd mckd vss {0.15f*wscale*cscale}
* references: two identical ladders that share nothing (R2)
Xdref dref0 dref1 dref2 dref3 dref4 dref5 vref_d vdd vss refdac
Xmref mref0 mref1 mref2 mref3 mref4 mref5 vref_m vdd vss refdac
* slicers: even and odd on the data reference, the monitor on its own
* Every slicer sits behind equal resistors on both inputs. Its kickback reaches the shared
* pad spread out instead of at once; both inputs hold the same kick (with a resistor on the
* pad side alone the toggle point moved by -38 mV at tt). The data slicers carry the same
* front end as the monitor, so the scan sees the eye as they do and its centre carries over
* to ddly unbiased. Calibration shorts the pair behind the front and does not see the offset
* the front makes with the pair's mismatch: 3 kohm left the monitor 9.1 mV off at 10 mV after
* trim (ss_hot), 1 kohm 10.98 mV at ff_cold (doc/notes/slicer-front-offset.md)
Rse_dq dq dqe {1000*rscale}
Rse_ref vref_d vrefe {1000*rscale}
Xse dqe vrefe dck trime0 trime1 trime2 trime3 trime4 trime5 cale qe qeb vdd vss slicer
Rso_dq dq dqo {1000*rscale}
Rso_ref vref_d vrefo {1000*rscale}
Xso dqo vrefo dckb trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 calo qo qob vdd vss slicer
Rmon_dq dq dqm {1000*rscale}
Rmon_ref vref_m vrefm {1000*rscale}
Xsm dqm vrefm mck trimm0 trimm1 trimm2 trimm3 trimm4 trimm5 calm qm qmb vdd vss slicer
* qb loads: the demux's d pin (4 fins of gate, about 0.25 fF) on the unused side, so the
* slicers' SR latches see equal loads on q and qb (cells/slicer.sp)
Cqeb qeb vss {0.25f*cscale}
Cqob qob vss {0.25f*cscale}
Cqmb qmb vss {0.25f*cscale}
* data demux: one divider toggled by dckb; odd input latched while dck is high
Xdivd dckb dck c4d c4db ck2g_rx c2db vdd vss rxclkdiv
Xdme qe vdd c4d c4db ck2g_rx c2db rxd1 rxd3 rxd5 rxd7 vdd vss demux4
Xdmo qo dck c4d c4db ck2g_rx c2db rxd0 rxd2 rxd4 rxd6 vdd vss demux4
* monitor demux: its own divider toggled by mckb
Xdivm mckb mck c4m c4mb ck2g_mon c2mb vdd vss rxclkdiv
Xdmm qm vdd c4m c4mb ck2g_mon c2mb rxm0 rxm1 rxm2 rxm3 vdd vss demux4
.ends rx

* blocks_slips: the monitor's delay line and divider while mdly steps 0 -> 63 -> 0 (R6)
* The monitor's clock path of the rx level of one seed (levels/rx.sp with mismatch.py's
* offsets): CK pad and termination, bias, ckamp, the monitor line dline__xmdly, the
* monitor slicer on mck with dq traffic, mckb's dummy load, the monitor's divider
* rxclkdiv__xdivm (clocked by mckb) and demux demux4__xdmm, behind the RX bumps.
* benches/blocks_scan.py writes the run lines below (corner header, the seed's netlist, the
* bumps, the clock, traffic and enable sources, vref_m, the start state, the stop time and
* the fixed maximum step) and counts slips from mck, mckb, c4m and ck2g_mon against ckm
* (mck follows ckm's rise through the line's one chain, mckb its fall). The pad clock
* carries the seed's duty error, as in the line deck (benches/blocks_dline.py).
* The enables step one unit an update with 20 ps edges, 0.618 clock periods apart, so the
* 126 updates land at phases spread evenly over the pad clock's period. That is faster
* than the logic (one update per 2 ns at most) and up to two units change between two
* edges of a chain, a harder case for the divider; each edge still meets at most one
* unit switching at its own node, which is the hazard.
* The clock bench runs it at each of its seeds: a seed whose line output has a narrow half
* period may lose a pulse only there.
* Stand-ins, none on the clock path: the data line's input stage and its dummy on ckd and
* ckdb and
* mckb's slicer-clock dummy as MOS gate loads, and the monitor ladder as its code's
* voltage behind 1.2 kohm and 2 pF (it loads no clock).
* ---- run lines
* ---- supply: the RX rail outside its bumps
Vdd_rx vdd_ext 0 {vdd}
Xrxb vdd_ext 0 vdd vss rxbumps
* ---- bias: 25 uA from a current source with 200 kohm output resistance
Ibias vdd_ext ibias 25u
Rbias vdd_ext ibias 200k
* ---- pads: clock and traffic from the Thevenin sources cks and dqs (run lines)
Rck cks ck 50
Rdq dqs dq 50
Xpad_dq dq vss pad__xpad_dq
Xterm_dq dq vss term__xterm_dq
Xpad_ck ck vss pad__xpad_ck
Xterm_ck ck vss term__xterm_ck
* ---- clock amplifier and the monitor line
Xbias ibias nbias pbias vdd vss bias__xbias
Xckamp ck nbias pbias ckd ckdb ckm ckmb vdd vss ckamp__xckamp
Xmdly ckm ckmb men0 men1 men2 men3 men4 men5 men6 men7 men8 men9 men10 men11 men12 men13 men14 men15
+ men16 men17 men18 men19 men20 men21 men22 men23 men24 men25 men26 men27 men28 men29 men30 men31
+ men32 men33 men34 men35 men36 men37 men38 men39 men40 men41 men42 men43 men44 men45 men46 men47
+ men48 men49 men50 men51 men52 men53 men54 men55 men56 men57 men58 men59 men60 men61 men62 vss vss
+ vss vss vdd mck mckb vdd vss dline__xmdly
* the data line's input stage on ckd and its dummy on ckdb (dline_input: 16 P and 12 N slvt fins each)
Ndap vdd ckd vdd vdd pmos_slvt l=20n nfin=16
Ndan vss ckd vss vss nmos_slvt l=20n nfin=12
Ndbp vdd ckdb vdd vdd pmos_slvt l=20n nfin=16
Ndbn vss ckdb vss vss nmos_slvt l=20n nfin=12
* mckb: the monitor slicer's clock inverter with its ckn load, as in levels/rx.sp
Ndckp mckd mckb vdd vdd pmos_lvt l=20n nfin=6
Ndckn mckd mckb vss vss nmos_lvt l=20n nfin=6
Ndcklp vdd mckd vdd vdd pmos_lvt l=20n nfin=10
Ndckln vss mckd vss vss nmos_lvt l=20n nfin=10
Cw_mckd mckd vss {0.15f*wscale*cscale}
* ---- monitor reference: the ladder's code voltage v_mref behind its output (run lines)
Vmref vmref_s vss {v_mref}
Rmref vmref_s vref_m {1.2k*rscale}
Cmref vref_m vss {2p*cscale}
* ---- monitor slicer (trim 32, cal off), divider and demux
Vtrim vtrim 0 {vdd}
Xsm dq vref_m mck 0 0 0 0 0 vtrim 0 qm qmb vdd vss slicer__xsm
Cqmb qmb vss {0.25f*cscale}
Xdivm mckb mck c4m c4mb ck2g_mon c2mb vdd vss rxclkdiv__xdivm
Xdmm qm vdd c4m c4mb ck2g_mon c2mb rxm0 rxm1 rxm2 rxm3 vdd vss demux4__xdmm
* the logic's capture loads
Cl_rxm0 rxm0 0 0.5f
Cl_rxm1 rxm1 0 0.5f
Cl_rxm2 rxm2 0 0.5f
Cl_rxm3 rxm3 0 0.5f
Cl_ck2g_mon ck2g_mon 0 0.5f
* ---- what the count reads
.save v(ckm) v(ckmb) v(mck) v(mckb) v(c4m) v(ck2g_mon) v(vdd) v(vss)
* Gear, abstol 100 pA and vntol 10 uV as in the lane (doc/notes/lane-simulation-speed.md)
.option klu method=gear abstol=1e-10 vntol=1e-5
.tran {t_max} {t_stop} 0 {t_max} uic
.control
run
set wr_singlescale
wrdata slips.dat v(ckm) v(ckmb) v(mck) v(mckb) v(c4m) v(ck2g_mon) v(vdd) v(vss)
echo DECK-COMPLETE
quit
.endc
.end

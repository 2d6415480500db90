* blocks_slips: the monitor's delay line and divider while mdly steps 0 -> 63 -> 0 (R6)
* The monitor's clock path of one seed (mismatch.py's copies of the cells): CK pad and
* termination, bias, ckamp, the monitor line dline__xmdly and the monitor's divider
* rxclkdiv__xdivm (clocked by mckb), behind the RX bumps, in the loads of levels/rx.sp.
* benches/blocks_scan.py writes the run lines below (corner header, the seed's netlist, the
* bumps, the clock, traffic and enable sources, the start state and the stop time) and
* counts slips from mck, mckb, c4m and ck2g_mon against ckm (mck follows ckm's rise
* through the line's one chain, mckb its fall). The pad clock carries the seed's duty
* error, as in the line deck (benches/blocks_dline.py).
* The enables step one unit an update with 20 ps edges, 0.382 clock periods apart, so the
* 126 updates land at phases spread evenly over the pad clock's period. That is far faster
* than the logic (one update per 2 ns at most) and up to three units change between two
* edges of a chain, a harder case for the divider; each edge still meets at most one
* unit switching at its own node, which is the hazard.
* The clock bench runs it at each of its seeds: a seed whose line output has a narrow half
* period may lose a pulse only there.
* Loads, none with mismatch: the data line's input stage and its dummy on ckd and ckdb, the
* monitor slicer's clock inverter with its ckn load on mck and its dummy on mckb, and the
* monitor demux's clock pins on the divider's outputs, all as MOS gate loads. The slicer,
* demux and ladder are left out: they are downstream of every node the count reads. The
* traffic from the run lines ends in the DQ pad and its termination.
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
* the monitor line's trim tied at 16 (dcc4 high), as in levels/rx.sp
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
* ---- monitor divider
Xdivm mckb mck c4m c4mb ck2g_mon c2mb vdd vss rxclkdiv__xdivm
Cl_ck2g_mon ck2g_mon 0 0.5f
* ---- loads
* mck: the monitor slicer's clock inverter (6 + 6 fins) with its ckn load, as on mckb
Nmckp mckn mck vdd vdd pmos_lvt l=20n nfin=6
Nmckn mckn mck vss vss nmos_lvt l=20n nfin=6
Nmcklp vdd mckn vdd vdd pmos_lvt l=20n nfin=10
Nmckln vss mckn vss vss nmos_lvt l=20n nfin=10
Cw_mckn mckn vss {0.15f*cscale*wscale}
* the monitor demux's clock pins as MOS gate loads: the fins of its clocked gates
* c4m: one flop (2 P + 2 N of 2 fins)
Nc4p vdd c4m vdd vdd pmos_lvt l=20n nfin=4
Nc4n vss c4m vss vss nmos_lvt l=20n nfin=4
* c4mb: one flop and one latch (2 N of 2 fins)
Nc4bp vdd c4mb vdd vdd pmos_lvt l=20n nfin=4
Nc4bn vss c4mb vss vss nmos_lvt l=20n nfin=8
* ck2g_mon: two flops
Nc2p vdd ck2g_mon vdd vdd pmos_lvt l=20n nfin=8
Nc2n vss ck2g_mon vss vss nmos_lvt l=20n nfin=8
* c2mb: two output latches (2 + 3 N fins each) and two output flops (2 + 2 P, 2 + 3 N each)
Nc2bp vdd c2mb vdd vdd pmos_lvt l=20n nfin=8
Nc2bn vss c2mb vss vss nmos_lvt l=20n nfin=20
* ---- what the count reads
.save v(ckm) v(mck) v(mckb) v(c4m) v(ck2g_mon)
* Gear, abstol 100 pA and vntol 10 uV as in the lane (doc/notes/lane-simulation-speed.md).
* Keep the 2 ps step: at 3 ps 18 of 20 seeds stopped on "timestep too small" at the
* bumps' node xrxb.bv at ff_cold (doc/notes/clock-bench-cost-twenty.md)
.option klu method=gear abstol=1e-10 vntol=1e-5
* from an operating point, with the line deck's fallback (optran): from uic ckamp stayed
* still for 1.4 ns
.tran {t_max} {t_stop} 0 {t_max}
.control
optran 1 1 1 1p 2n 0
run
set wr_singlescale
wrdata slips.dat v(ckm) v(mck) v(mckb) v(c4m) v(ck2g_mon)
echo DECK-COMPLETE
quit
.endc
.end

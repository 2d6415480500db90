* blocks_scan: the rx level with its monitor scanning against the same level frozen (R10)
* Two copies of the rx level of seed 1 (levels/rx.sp with mismatch.py's offsets): copy f
* keeps the monitor's codes frozen, copy s steps them as a scan does. Everything else is
* equal: the same pad clock and dq traffic through their own 50 ohm, the same data codes,
* each copy behind its own RX bumps with their on-die decap (channel/bumps.sp rxbumps, as
* levels/lane.sp has them). The copies share no node but ideal sources, so they are two
* runs in one transient that share every time point: the comparison carries no time-grid
* error, and with both copies frozen (blocks_scan.py --floor) they agree to the last digit.
* benches/blocks_scan.py writes the run lines below (corner header, the seed's netlist,
* the bumps, the kit buffer, the sources, the start state, the stop time and the fixed
* maximum step) and compares the data slicers' input dq - vref_d of s against f at the data
* slicers' sampling instants (ckn falling inside the even slicer, on dck, and the odd, on
* dckb: cells/slicer.sp), and the edges of dck and dckb.
* Codes: ddly 20 (thermometer), dref 28, data trims 32 (mid scale), cal off, tied to each
* copy's own RX rails. The monitor's pins (men*, mref*, trimm*, one set a copy) come from the
* run lines: every one is the output of the kit's BUFx2 on its copy's RX rails, as the
* logic's flops drive them in the product, so each code edge's charge returns through that
* copy's RX bumps. The moving ones switch only in copy s.
* Floor of the comparison, ss_hot, seed 1 (schematic): both copies frozen agree to
* 0.000000 mV and ps (benches/blocks_scan.py --floor, doc/notes/scan-disturb-attempts.md).
* One seed serves: these rows are about coupling through the shared rail and pad and about
* timing, not about matching, so the model's seed 1 stands for the twenty.
* ---- run lines
* ---- supply: the RX rail outside the bumps
Vdd_rx vdd_ext 0 {vdd}
Xbf vdd_ext 0 f_vdd f_vss rxbumps
Xbs vdd_ext 0 s_vdd s_vss rxbumps
* ---- bias: 25 uA from a current source with 200 kohm output resistance, one a copy
If_bias vdd_ext f_ibias 25u
Rf_bias vdd_ext f_ibias 200k
Is_bias vdd_ext s_ibias 25u
Rs_bias vdd_ext s_ibias 200k
* ---- pad clock and dq traffic: Thevenin sources cks and dqs (run lines), 50 ohm a copy
Rf_ck cks f_ck 50
Rs_ck cks s_ck 50
Rf_dq dqs f_dq 50
Rs_dq dqs s_dq 50
* ---- the two copies
Xf f_dq f_ck f_ibias f_vdd f_vdd f_vdd f_vdd f_vdd f_vdd f_vdd f_vdd f_vdd f_vdd f_vdd f_vdd
+ f_vdd f_vdd f_vdd f_vdd f_vdd f_vdd f_vdd f_vdd f_vss f_vss f_vss f_vss f_vss f_vss f_vss
+ f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss
+ f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss f_vss
+ f_vss f_vss f_vss f_vss f_vss f_vss f_men0 f_men1 f_men2 f_men3 f_men4 f_men5 f_men6 f_men7
+ f_men8 f_men9 f_men10 f_men11 f_men12 f_men13 f_men14 f_men15 f_men16 f_men17 f_men18 f_men19
+ f_men20 f_men21 f_men22 f_men23 f_men24 f_men25 f_men26 f_men27 f_men28 f_men29 f_men30
+ f_men31 f_men32 f_men33 f_men34 f_men35 f_men36 f_men37 f_men38 f_men39 f_men40 f_men41
+ f_men42 f_men43 f_men44 f_men45 f_men46 f_men47 f_men48 f_men49 f_men50 f_men51 f_men52
+ f_men53 f_men54 f_men55 f_men56 f_men57 f_men58 f_men59 f_men60 f_men61 f_men62 f_vss f_vss
+ f_vdd f_vdd f_vdd f_vss f_mref0 f_mref1 f_mref2 f_mref3 f_mref4 f_mref5 f_vss f_vss f_vss
+ f_vss f_vss f_vdd f_vss f_vss f_vss f_vss f_vss f_vdd f_trimm0 f_trimm1 f_trimm2 f_trimm3
+ f_trimm4 f_trimm5 f_vss f_vss f_vss f_rxd0 f_rxd1 f_rxd2 f_rxd3 f_rxd4 f_rxd5 f_rxd6 f_rxd7
+ f_rxm0 f_rxm1 f_rxm2 f_rxm3 f_ck2g_rx f_ck2g_mon f_vss f_vss f_vss f_vss f_vdd
+ f_vss f_up f_vdd f_vss rx
* dcc0 .. dcc4 at 16 and dcc_ck low on the die's rails, up loaded as in the lane
Cl_f_up f_up 0 0.5f
Cl_f_rxd0 f_rxd0 0 0.5f
Cl_f_rxd1 f_rxd1 0 0.5f
Cl_f_rxd2 f_rxd2 0 0.5f
Cl_f_rxd3 f_rxd3 0 0.5f
Cl_f_rxd4 f_rxd4 0 0.5f
Cl_f_rxd5 f_rxd5 0 0.5f
Cl_f_rxd6 f_rxd6 0 0.5f
Cl_f_rxd7 f_rxd7 0 0.5f
Cl_f_rxm0 f_rxm0 0 0.5f
Cl_f_rxm1 f_rxm1 0 0.5f
Cl_f_rxm2 f_rxm2 0 0.5f
Cl_f_rxm3 f_rxm3 0 0.5f
Cl_f_ck2g_rx f_ck2g_rx 0 0.5f
Cl_f_ck2g_mon f_ck2g_mon 0 0.5f
Xs s_dq s_ck s_ibias s_vdd s_vdd s_vdd s_vdd s_vdd s_vdd s_vdd s_vdd s_vdd s_vdd s_vdd s_vdd
+ s_vdd s_vdd s_vdd s_vdd s_vdd s_vdd s_vdd s_vdd s_vss s_vss s_vss s_vss s_vss s_vss s_vss
+ s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss
+ s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss s_vss
+ s_vss s_vss s_vss s_vss s_vss s_vss s_men0 s_men1 s_men2 s_men3 s_men4 s_men5 s_men6 s_men7
+ s_men8 s_men9 s_men10 s_men11 s_men12 s_men13 s_men14 s_men15 s_men16 s_men17 s_men18 s_men19
+ s_men20 s_men21 s_men22 s_men23 s_men24 s_men25 s_men26 s_men27 s_men28 s_men29 s_men30
+ s_men31 s_men32 s_men33 s_men34 s_men35 s_men36 s_men37 s_men38 s_men39 s_men40 s_men41
+ s_men42 s_men43 s_men44 s_men45 s_men46 s_men47 s_men48 s_men49 s_men50 s_men51 s_men52
+ s_men53 s_men54 s_men55 s_men56 s_men57 s_men58 s_men59 s_men60 s_men61 s_men62 s_vss s_vss
+ s_vdd s_vdd s_vdd s_vss s_mref0 s_mref1 s_mref2 s_mref3 s_mref4 s_mref5 s_vss s_vss s_vss
+ s_vss s_vss s_vdd s_vss s_vss s_vss s_vss s_vss s_vdd s_trimm0 s_trimm1 s_trimm2 s_trimm3
+ s_trimm4 s_trimm5 s_vss s_vss s_vss s_rxd0 s_rxd1 s_rxd2 s_rxd3 s_rxd4 s_rxd5 s_rxd6 s_rxd7
+ s_rxm0 s_rxm1 s_rxm2 s_rxm3 s_ck2g_rx s_ck2g_mon s_vss s_vss s_vss s_vss s_vdd
+ s_vss s_up s_vdd s_vss rx
Cl_s_up s_up 0 0.5f
Cl_s_rxd0 s_rxd0 0 0.5f
Cl_s_rxd1 s_rxd1 0 0.5f
Cl_s_rxd2 s_rxd2 0 0.5f
Cl_s_rxd3 s_rxd3 0 0.5f
Cl_s_rxd4 s_rxd4 0 0.5f
Cl_s_rxd5 s_rxd5 0 0.5f
Cl_s_rxd6 s_rxd6 0 0.5f
Cl_s_rxd7 s_rxd7 0 0.5f
Cl_s_rxm0 s_rxm0 0 0.5f
Cl_s_rxm1 s_rxm1 0 0.5f
Cl_s_rxm2 s_rxm2 0 0.5f
Cl_s_rxm3 s_rxm3 0 0.5f
Cl_s_ck2g_rx s_ck2g_rx 0 0.5f
Cl_s_ck2g_mon s_ck2g_mon 0 0.5f
* ---- what the comparison reads
.save v(f_vdd) v(s_vdd) v(f_vss) v(s_vss) v(f_dq) v(s_dq)
+ v(xf.dck) v(xs.dck) v(xf.dckb) v(xs.dckb) v(xf.vref_d) v(xs.vref_d) v(xf.mck) v(xs.mck) v(xs.vref_m)
+ v(xf.xse.ckn) v(xf.xso.ckn)
* Gear, abstol 100 pA and vntol 10 uV as in the lane (doc/notes/lane-simulation-speed.md)
.option klu method=gear abstol=1e-10 vntol=1e-5
.tran {t_max} {t_stop} 0 {t_max} uic
.control
run
set wr_singlescale
wrdata scan.dat v(xf.dck) v(xs.dck) v(xf.dckb) v(xs.dckb) v(xf.vref_d) v(xs.vref_d) v(f_vdd) v(s_vdd) v(f_vss) v(s_vss) v(f_dq) v(s_dq) v(xf.mck) v(xs.mck) v(xs.vref_m) v(xf.xse.ckn) v(xf.xso.ckn)
echo DECK-COMPLETE
quit
.endc
.end

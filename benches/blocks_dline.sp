* blocks_dline: CK pad -> ckamp -> data and monitor delay lines in their loads, one mismatch seed, codes 0 to 63
* benches/blocks_dline.py writes the lines above this circuit: the corner header, the seed's
* netlist from benches/mismatch.py (bias__xbias, ckamp__xckamp, dline__xddly, dline__xmdly
* carry that seed's DELVTRAND), and .param tck0 (first pad rise), tstop, tmax, tramp, the
* pad clock (padlo, padhi, tpr, tpf, thigh) and ton0 .. ton62: unit k of both lines turns
* on at ton_k and stays on, so the lines hold code c from ton_(c-1) to ton_c; below the
* trim mark the sources of the data line's trim dcc0 .. dcc4 (16 in this pass) and below
* the chain mark the .save lines of the chain nodes.
* Ideal vdd, no bumps. The loads are equivalent gate loads of levels/rx.sp's cells, without
* mismatch (below).
.param period=125p
Vdd vdd 0 {vdd}
* bias: the bench's 25 uA with 200 kohm of output resistance, as in the lane
Ibias vdd ibias 25u
Rbias vdd ibias 200k
Xbias ibias nbias pbias vdd 0 bias__xbias
* CK pad: a trapezoid between padlo and padhi with ramps of tpr and tpf (0 to 100 %),
* high for thigh between its mid-swing crossings (the TX clock's duty error: never 50 %),
* behind the driver's 50 ohm and the line's 16.4 ohm x rscale into the pad and its 50 ohm
* termination; the source is scaled so the pad itself swings from padlo to padhi. A B
* source sets no breakpoints (a pulse source cuts the step at each of its corners).
* The pad sits at its mean until the first rise passes it, so ckamp's operating point has
* its coupling capacitors near their running charge: from the pad held low its duty took
* 22 periods to settle within 0.05 ps, from the mean 12 (ss_hot, seed 1)
.param rsrc={50 + 16.4*rscale} gpad={(50 + 16.4*rscale + 50*rscale) / (50*rscale)}
.param tstart={tck0 + tpr * thigh / period}
Bck cks 0 V = {gpad} * ({padlo} + ({padhi} - {padlo}) * (time < tstart ? thigh / period : max(0, min(1,
+ min((time - tck0 - period * floor((time - tck0) / period)) / tpr,
+ (thigh + tpr / 2 + tpf / 2 - (time - tck0 - period * floor((time - tck0) / period))) / tpf)))))
Rck cks ck {rsrc}
Xpad ck 0 pad
Xterm ck 0 term
* ckamp: ckd and ckdb into the data line, ckm and ckmb into the monitor line
Xckamp ck nbias pbias ckd ckdb ckm ckmb vdd 0 ckamp__xckamp
* both lines at the same code: unit k of each line turns on at ton_k in a ramp of tramp
Ben0 en0 0 V = {vdd} * min(1, max(0, (time - ton0) / tramp))
Ben1 en1 0 V = {vdd} * min(1, max(0, (time - ton1) / tramp))
Ben2 en2 0 V = {vdd} * min(1, max(0, (time - ton2) / tramp))
Ben3 en3 0 V = {vdd} * min(1, max(0, (time - ton3) / tramp))
Ben4 en4 0 V = {vdd} * min(1, max(0, (time - ton4) / tramp))
Ben5 en5 0 V = {vdd} * min(1, max(0, (time - ton5) / tramp))
Ben6 en6 0 V = {vdd} * min(1, max(0, (time - ton6) / tramp))
Ben7 en7 0 V = {vdd} * min(1, max(0, (time - ton7) / tramp))
Ben8 en8 0 V = {vdd} * min(1, max(0, (time - ton8) / tramp))
Ben9 en9 0 V = {vdd} * min(1, max(0, (time - ton9) / tramp))
Ben10 en10 0 V = {vdd} * min(1, max(0, (time - ton10) / tramp))
Ben11 en11 0 V = {vdd} * min(1, max(0, (time - ton11) / tramp))
Ben12 en12 0 V = {vdd} * min(1, max(0, (time - ton12) / tramp))
Ben13 en13 0 V = {vdd} * min(1, max(0, (time - ton13) / tramp))
Ben14 en14 0 V = {vdd} * min(1, max(0, (time - ton14) / tramp))
Ben15 en15 0 V = {vdd} * min(1, max(0, (time - ton15) / tramp))
Ben16 en16 0 V = {vdd} * min(1, max(0, (time - ton16) / tramp))
Ben17 en17 0 V = {vdd} * min(1, max(0, (time - ton17) / tramp))
Ben18 en18 0 V = {vdd} * min(1, max(0, (time - ton18) / tramp))
Ben19 en19 0 V = {vdd} * min(1, max(0, (time - ton19) / tramp))
Ben20 en20 0 V = {vdd} * min(1, max(0, (time - ton20) / tramp))
Ben21 en21 0 V = {vdd} * min(1, max(0, (time - ton21) / tramp))
Ben22 en22 0 V = {vdd} * min(1, max(0, (time - ton22) / tramp))
Ben23 en23 0 V = {vdd} * min(1, max(0, (time - ton23) / tramp))
Ben24 en24 0 V = {vdd} * min(1, max(0, (time - ton24) / tramp))
Ben25 en25 0 V = {vdd} * min(1, max(0, (time - ton25) / tramp))
Ben26 en26 0 V = {vdd} * min(1, max(0, (time - ton26) / tramp))
Ben27 en27 0 V = {vdd} * min(1, max(0, (time - ton27) / tramp))
Ben28 en28 0 V = {vdd} * min(1, max(0, (time - ton28) / tramp))
Ben29 en29 0 V = {vdd} * min(1, max(0, (time - ton29) / tramp))
Ben30 en30 0 V = {vdd} * min(1, max(0, (time - ton30) / tramp))
Ben31 en31 0 V = {vdd} * min(1, max(0, (time - ton31) / tramp))
Ben32 en32 0 V = {vdd} * min(1, max(0, (time - ton32) / tramp))
Ben33 en33 0 V = {vdd} * min(1, max(0, (time - ton33) / tramp))
Ben34 en34 0 V = {vdd} * min(1, max(0, (time - ton34) / tramp))
Ben35 en35 0 V = {vdd} * min(1, max(0, (time - ton35) / tramp))
Ben36 en36 0 V = {vdd} * min(1, max(0, (time - ton36) / tramp))
Ben37 en37 0 V = {vdd} * min(1, max(0, (time - ton37) / tramp))
Ben38 en38 0 V = {vdd} * min(1, max(0, (time - ton38) / tramp))
Ben39 en39 0 V = {vdd} * min(1, max(0, (time - ton39) / tramp))
Ben40 en40 0 V = {vdd} * min(1, max(0, (time - ton40) / tramp))
Ben41 en41 0 V = {vdd} * min(1, max(0, (time - ton41) / tramp))
Ben42 en42 0 V = {vdd} * min(1, max(0, (time - ton42) / tramp))
Ben43 en43 0 V = {vdd} * min(1, max(0, (time - ton43) / tramp))
Ben44 en44 0 V = {vdd} * min(1, max(0, (time - ton44) / tramp))
Ben45 en45 0 V = {vdd} * min(1, max(0, (time - ton45) / tramp))
Ben46 en46 0 V = {vdd} * min(1, max(0, (time - ton46) / tramp))
Ben47 en47 0 V = {vdd} * min(1, max(0, (time - ton47) / tramp))
Ben48 en48 0 V = {vdd} * min(1, max(0, (time - ton48) / tramp))
Ben49 en49 0 V = {vdd} * min(1, max(0, (time - ton49) / tramp))
Ben50 en50 0 V = {vdd} * min(1, max(0, (time - ton50) / tramp))
Ben51 en51 0 V = {vdd} * min(1, max(0, (time - ton51) / tramp))
Ben52 en52 0 V = {vdd} * min(1, max(0, (time - ton52) / tramp))
Ben53 en53 0 V = {vdd} * min(1, max(0, (time - ton53) / tramp))
Ben54 en54 0 V = {vdd} * min(1, max(0, (time - ton54) / tramp))
Ben55 en55 0 V = {vdd} * min(1, max(0, (time - ton55) / tramp))
Ben56 en56 0 V = {vdd} * min(1, max(0, (time - ton56) / tramp))
Ben57 en57 0 V = {vdd} * min(1, max(0, (time - ton57) / tramp))
Ben58 en58 0 V = {vdd} * min(1, max(0, (time - ton58) / tramp))
Ben59 en59 0 V = {vdd} * min(1, max(0, (time - ton59) / tramp))
Ben60 en60 0 V = {vdd} * min(1, max(0, (time - ton60) / tramp))
Ben61 en61 0 V = {vdd} * min(1, max(0, (time - ton61) / tramp))
Ben62 en62 0 V = {vdd} * min(1, max(0, (time - ton62) / tramp))
Xddly ckd ckdb en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16
+ en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34
+ en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52
+ en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 dcc0 dcc1 dcc2 dcc3 dcc4 dck dckb vdd 0 dline__xddly
* the monitor line's trim tied at 16 (dcc4 high), as in levels/rx.sp
Xmdly ckm ckmb en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16
+ en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34
+ en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52
+ en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 0 0 0 0 vdd mck mckb vdd 0 dline__xmdly
* ---- loads as in levels/rx.sp; the 2 fF clock wire of each output is inside dline, those
* of ckd, ckdb, ckm and ckmb inside ckamp
* slicer clock pin: its clock inverter (6 + 6 fins) driving ckn (tail 10 P fins, resets 10 N fins)
.subckt slicer_clock ck vdd vss
Nkp ckn ck vdd vdd pmos_lvt l=20n nfin=6
Nkn ckn ck vss vss nmos_lvt l=20n nfin=6
Nlp vdd ckn vdd vdd pmos_lvt l=20n nfin=10
Nln vss ckn vss vss nmos_lvt l=20n nfin=10
Cw ckn vss {0.15f*wscale*cscale}
.ends slicer_clock
* rxclkdiv clock pin, or its dummy on ckb: the gates of 2 P and 2 N of 2 fins, as MOS capacitors
.subckt divider_clock ck vdd vss
Ndp vdd ck vdd vdd pmos_lvt l=20n nfin=4
Ndn vss ck vss vss nmos_lvt l=20n nfin=4
.ends divider_clock
* duty-cycle sensor's clock pin (cells/dccsense.sp: dcc_pulse's first inverter, 2 + 2, and NAND gates, 2 + 12)
.subckt sense_clock ck vdd vss
Np1 d1 ck vdd vdd pmos_lvt l=20n nfin=2
Nn1 d1 ck vss vss nmos_lvt l=20n nfin=2
Nap vdd ck vdd vdd pmos_lvt l=20n nfin=2
Nan vss ck vss vss nmos_lvt l=20n nfin=12
Cw d1 vss {0.1f*wscale*cscale}
.ends sense_clock
* dck: even slicer, the odd demux's latch enable (two 2-fin NMOS gates), the data divider's ckb
Xlse dck vdd 0 slicer_clock
Nlle1 0 dck 0 0 nmos_lvt l=20n nfin=2
Nlle2 0 dck 0 0 nmos_lvt l=20n nfin=2
Xldivdb dck vdd 0 divider_clock
* dckb: odd slicer, the data divider's ck, the dummy of the latch enable
Xlso dckb vdd 0 slicer_clock
Xldivd dckb vdd 0 divider_clock
Nldle1 0 dckb 0 0 nmos_lvt l=20n nfin=2
Nldle2 0 dckb 0 0 nmos_lvt l=20n nfin=2
* mck: monitor slicer, the monitor divider's ckb
Xlsm mck vdd 0 slicer_clock
Xldivmb mck vdd 0 divider_clock
* mckb: the monitor divider's ck, the dummy of the monitor slicer's clock
Xldivm mckb vdd 0 divider_clock
Xldsm mckb vdd 0 slicer_clock
* the duty-cycle sensor on dck and dckb, its dummies on mck and mckb
Xlsnd dck vdd 0 sense_clock
Xlsndb dckb vdd 0 sense_clock
Xlsnm mck vdd 0 sense_clock
Xlsnmb mckb vdd 0 sense_clock
* ---- trim
* ckamp's RC-mean reference starts at the pad clock's mean (tau is 10 ns), which the duty
* error moves by (thigh / period - 0.5) of the swing
.ic v(xckamp.vref)={padlo + (padhi - padlo) * thigh / period}
.save v(ck) v(ckd) v(ckm) v(dck) v(dckb) v(mck) v(mckb)
* ---- chain nodes
.option klu method=trap abstol=1e-10 vntol=1e-5
* from an operating point: from uic ckamp stayed still for 1.8 ns. Where gmin and source
* stepping both fail, the operating point comes from a transient of 2 ns in 1 ps steps with
* the sources held (optran): ngspice's own fallback, 10 us in 100 ns steps, and 10 ps steps
* stopped on "timestep too small" at ibias (doc/notes/blocks-clock-bench.md)
.tran 1p {tstop} 0 {tmax}
.control
set filetype=binary
optran 1 1 1 1p 2n 0
run
write dline.raw
rusage time
echo DECK-COMPLETE
quit
.endc
.end

* blocks_offset: input offset of the three slicers after offcal's trim, one mismatch seed (R3, R8)
* Run by benches/blocks_offset.py, which writes the deck around this file: the corner header,
* the seed's netlist (benches/mismatch.py: slicer__xse, slicer__xso, slicer__xsm carry the
* seed's offsets), the stimulus (PRBS or search pulses), .param lines and the control block.
* phase = 0, 1, 2, calibration of the even, odd or monitor slicer: the three slicers on one
* DQ pad (cells' pad and term as in levels/rx.sp) driven through 25 ohm with PRBS-7 at
* 16 Gb/s; rtl/offcal.sv runs in the loop (d_cosim, Icarus) one edge a decision and sets
* cal, trims and mref (offcal_bench in benches/blocks_offset.py). The slicer under
* calibration is transistors with its clock and q loads; the other two are on the pad and
* their reference as their input capacitance, since with cal on the pad reaches the slicer
* under calibration only through its open isolation gate (doc/notes/offset-bench-cost.md).
* dref stays at DrefMid, mref follows offcal.
* phase = 3, residual: cal off, pad quiet, each case on its own pad copy: even and odd at
* dref's mid-swing voltage with their trims, the monitor at 10, 100 and 200 mV with the trim
* of the band each lies in. A search per case drives its pad to ref + x, x stepped down
* after q = 1 and up after q = 0, halving each decision.
* References are ideal sources behind the ladder's Thevenin resistance onto its 2 pF
* (1.5 kohm: tap ~1.1 kohm, tree ~0.4 kohm, as benches/cal_slicer.sp; tb_refdac holds the
* ladder): the offset is input-referred to the slicer's ref pin, read between the pad and that pin.
* Loads: q drives a demux4 d pin (its input latch's 2-fin PMOS and 2-fin NMOS gates), qb
* 0.25 fF as in levels/rx.sp. Clocks: a trapezoid through 200 ohm and two inverters, one a
* slicer, dckb half a period after dck, mck 20 ps after dck (benches/cal_slicer.sp).
* Periodic sources are B sources of time: a pulse source's corners are breakpoints, and
* 24 of them a period held ngspice's step near 1 ps (doc/notes/offset-bench-cost.md).
.param rth={1.5k*rscale}
Vdd vdd 0 {vdd}
Vlo lo 0 0
* ---- periodic trapezoid of time, 125 ps period, no breakpoints
.func offset_trap(t, d, rise, high, fall) {u(t-d)*max(0, min(1, min((t-d-125p*floor((t-d)/125p))/rise, (rise+high+fall-(t-d-125p*floor((t-d)/125p)))/fall)))}
* ---- clock buffer: 15 ps edges through 200 ohm and two inverters, 2 fF of wire
.subckt offset_buffer s ck vdd
Rs s c0 200
N1p c1 c0 vdd vdd pmos_lvt l=20n nfin=4
N1n c1 c0 0 0 nmos_lvt l=20n nfin=4
N2p ck c1 vdd vdd pmos_lvt l=20n nfin=8
N2n ck c1 0 0 nmos_lvt l=20n nfin=8
Cw ck 0 {2f*wscale*cscale}
.ends offset_buffer
* calibration: the edge from a B source
.subckt offset_clock ck vdd delay=0
Bs s 0 V = {vdd}*offset_trap(time, {delay}, 15p, 47.5p, 15p)
Xb s ck vdd offset_buffer
.ends offset_clock
* residual: the edge from a pulse source. The search's charge pulses have 1 ps ramps, and
* with the B source's longer steps across them the search missed its 0.25 mV bracket
.subckt offset_clock_pulse ck vdd delay=0
Vs s 0 pulse(0 {vdd} {delay} 15p 15p 47.5p 125p)
Xb s ck vdd offset_buffer
.ends offset_clock_pulse
* ---- q loads: a demux4 d pin on q, 0.25 fF on qb
.subckt offset_qload q qb vdd
Np lq q vdd vdd pmos_lvt l=20n nfin=2
Nn lq q 0 0 nmos_lvt l=20n nfin=2
Cqb qb 0 {0.25f*cscale}
.ends offset_qload
* ---- trim pins from a code (phase 3)
.subckt offset_code t0 t1 t2 t3 t4 t5 code=32
Vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
.ends offset_code

.if (phase < 3)
* ======== calibration, common: pad, references, offcal
* pad: cells' pad and term; the source swings 0 .. vprbs behind 25 ohm (stimulus file)
Rs prbs dq 25
Xpad dq 0 pad
Xterm dq 0 term
* dref at DrefMid; mref from offcal's code on the ladder's nominal transfer, its 2 pF
* reloaded through 5 ohm for one decision after a code change (the logic blanks 20 ns)
Vdr drs 0 {vdref}
Rdr drs dref {rth}
Cdr dref 0 {2p*cscale}
Bmr mrs 0 V = {vdd}*(20 + 35*((v(mr0)>{vdd/2}) + 2*(v(mr1)>{vdd/2}) + 4*(v(mr2)>{vdd/2})
+ + 8*(v(mr3)>{vdd/2}) + 16*(v(mr4)>{vdd/2}) + 32*(v(mr5)>{vdd/2})))/7000
Rmr mrs mref {rth}
Cmr mref 0 {2p*cscale}
Smr mrs mref mload 0 offset_reload
.model offset_reload sw vt={vdd/2} vh=0 ron=5 roff=1e12
* offcal in the loop: its edge 108 ps after the clock of the slicer under calibration (q
* steady) and its reset from sources, q through a threshold bridge; cal, trims and mref back
* through bridges with 5 ps edges (the logic's flops). XSPICE's bridges default to 1 ns of
* delay (doc/notes/blocks-offset-cosim.md)
Bedge edge 0 V = {vdd}*offset_trap(time, {t_edge+t_phase}, 1p, 10p, 1p)
Vrst rst 0 pwl(0 0 {t_start} 0 {t_start+1p} {vdd})
aq [edge rst q] [dedge drst dq_] offset_sample
.model offset_sample adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
acal [dedge drst dq_]
+ [dcale dcalo dcalm dte5 dte4 dte3 dte2 dte1 dte0 dto5 dto4 dto3 dto2 dto1 dto0
+ dtm5 dtm4 dtm3 dtm2 dtm1 dtm0 dmr5 dmr4 dmr3 dmr2 dmr1 dmr0 dmload ddone] offcal_bench
.model offcal_bench d_cosim simulation="ivlng" sim_args=["offcal_bench.vvp"] delay=1e-12
apin [dcale dcalo dcalm dte5 dte4 dte3 dte2 dte1 dte0 dto5 dto4 dto3 dto2 dto1 dto0
+ dtm5 dtm4 dtm3 dtm2 dtm1 dtm0 dmr5 dmr4 dmr3 dmr2 dmr1 dmr0 dmload ddone]
+ [cale calo calm te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0
+ tm5 tm4 tm3 tm2 tm1 tm0 mr5 mr4 mr3 mr2 mr1 mr0 mload done] offset_pin
.model offset_pin dac_bridge out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12
* a slicer not under calibration: its capacitance on the pad and on its reference
.subckt offset_inload in ref
Cin in 0 {cin_slicer}
Cref ref 0 {cin_slicer}
.ends offset_inload
.ic v(dref)={vdref} v(mref)={vmref0}
.endif
.if (phase == 0)
* each slicer behind its 1 kohm front resistors on both inputs, as in levels/rx.sp
* even slicer on dck
Xck dck vdd offset_clock delay={t_dck}
Rfei dq fie {1000*rscale}
Rfer dref fre {1000*rscale}
Xse fie fre dck te0 te1 te2 te3 te4 te5 cale q qb vdd 0 slicer__xse
Xlq q qb vdd offset_qload
Xlo dq dref offset_inload
Xlm dq mref offset_inload
.endif
.if (phase == 1)
* odd slicer on dckb
Xck dckb vdd offset_clock delay={t_dck+62.5p}
Rfoi dq fio {1000*rscale}
Rfor dref fro {1000*rscale}
Xso fio fro dckb to0 to1 to2 to3 to4 to5 calo q qb vdd 0 slicer__xso
Xlq q qb vdd offset_qload
Xle dq dref offset_inload
Xlm dq mref offset_inload
.endif
.if (phase == 2)
* monitor slicer on mck, its four bands
Xck mck vdd offset_clock delay={t_dck+20p}
Rfmi dq fim {1000*rscale}
Rfmr mref frm {1000*rscale}
Xsm fim frm mck tm0 tm1 tm2 tm3 tm4 tm5 calm q qb vdd 0 slicer__xsm
Xlq q qb vdd offset_qload
Xle dq dref offset_inload
Xlo dq dref offset_inload
.endif

.if (phase == 3)
* ======== residual: one pad copy a case, cal off
* search front: pad and term driven through 25 ohm to ref + x; x (1 pF) charged by g
* (stimulus file: one pulse a decision, halving) down after q = 1, up after q = 0
.subckt offset_front in ref q g vdd vref=0.1
Bs s 0 V = ({vref} + v(x))*(25 + 50*{rscale})/(50*{rscale})
Rs s in 25
Xpad in 0 pad
Xterm in 0 term
Vr rs 0 {vref}
Rr rs ref {rth}
Cr ref 0 {2p*cscale}
Cx x 0 1p
Bx 0 x I = v(g)*(1 - 2*(v(q) > {vdd/2}))
.ends offset_front
Xfe in_e ref_e q_e ge vdd offset_front vref={vdref}
Xfo in_o ref_o q_o go vdd offset_front vref={vdref}
Xf10 in_m10 ref_m10 q_m10 gm vdd offset_front vref={v_m10}
Xf100 in_m100 ref_m100 q_m100 gm vdd offset_front vref={v_m100}
Xf200 in_m200 ref_m200 q_m200 gm vdd offset_front vref={v_m200}
Xce te0 te1 te2 te3 te4 te5 offset_code code={trim_e}
Xco to0 to1 to2 to3 to4 to5 offset_code code={trim_o}
Xc10 ta0 ta1 ta2 ta3 ta4 ta5 offset_code code={trim_m10}
Xc100 tb0 tb1 tb2 tb3 tb4 tb5 offset_code code={trim_m100}
Xc200 tc0 tc1 tc2 tc3 tc4 tc5 offset_code code={trim_m200}
Xcke ck_e vdd offset_clock_pulse delay={t_dck}
Xcko ck_o vdd offset_clock_pulse delay={t_dck+62.5p}
Xck10 ck_m10 vdd offset_clock_pulse delay={t_dck+20p}
Xck100 ck_m100 vdd offset_clock_pulse delay={t_dck+20p}
Xck200 ck_m200 vdd offset_clock_pulse delay={t_dck+20p}
Rfei in_e fie {1000*rscale}
Rfer ref_e fre {1000*rscale}
Xse fie fre ck_e te0 te1 te2 te3 te4 te5 lo q_e qb_e vdd 0 slicer__xse
Rfoi in_o fio {1000*rscale}
Rfor ref_o fro {1000*rscale}
Xso fio fro ck_o to0 to1 to2 to3 to4 to5 lo q_o qb_o vdd 0 slicer__xso
Rfm10i in_m10 fim10 {1000*rscale}
Rfm10r ref_m10 frm10 {1000*rscale}
Xs10 fim10 frm10 ck_m10 ta0 ta1 ta2 ta3 ta4 ta5 lo q_m10 qb_m10 vdd 0 slicer__xsm
Rfm100i in_m100 fim100 {1000*rscale}
Rfm100r ref_m100 frm100 {1000*rscale}
Xs100 fim100 frm100 ck_m100 tb0 tb1 tb2 tb3 tb4 tb5 lo q_m100 qb_m100 vdd 0 slicer__xsm
Rfm200i in_m200 fim200 {1000*rscale}
Rfm200r ref_m200 frm200 {1000*rscale}
Xs200 fim200 frm200 ck_m200 tc0 tc1 tc2 tc3 tc4 tc5 lo q_m200 qb_m200 vdd 0 slicer__xsm
Xle q_e qb_e vdd offset_qload
Xlo q_o qb_o vdd offset_qload
Xl10 q_m10 qb_m10 vdd offset_qload
Xl100 q_m100 qb_m100 vdd offset_qload
Xl200 q_m200 qb_m200 vdd offset_qload
.ic v(xfe.x)=0 v(xfo.x)=0 v(xf10.x)=0 v(xf100.x)=0 v(xf200.x)=0
.ic v(ref_e)={vdref} v(ref_o)={vdref} v(ref_m10)={v_m10} v(ref_m100)={v_m100} v(ref_m200)={v_m200}
.endif

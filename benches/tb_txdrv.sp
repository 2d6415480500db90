tb_txdrv: SST driver, R_out, swing, edges and energy per rail at 16 Gb/s
* A: 32-bit pattern (16 ones) into pad + 50 ohm to ground -> high level, R_out high,
*    delays, edges, energy of a data lane.
* B: same pattern, 50 ohm to vddq -> low level, R_out low.
* C: 1010 clock pattern into pad + 50 ohm to ground -> energy of the clock lane.
* `in` comes through 1 kohm (a small inverter's output) with 15 ps edges.
Vvdda vdda 0 {vdd}
Vvddqa vddqa 0 {vddq}
Vvddb vddb 0 {vdd}
Vvddqb vddqb 0 {vddq}
Vvddc vddc 0 {vdd}
Vvddqc vddqc 0 {vddq}
Vpat pat 0 pwl(0p 0 192.5p 0 207.5p {vdd} 442.5p {vdd} 457.5p 0 692.5p 0 707.5p {vdd} 755p {vdd} 770p 0 817.5p 0 832.5p {vdd} 880p {vdd} 895p 0 942.5p 0 957.5p {vdd} 1067.5p {vdd} 1082.5p 0 1130p 0 1145p {vdd} 1192.5p {vdd} 1207.5p 0 1317.5p 0 1332.5p {vdd} 1442.5p {vdd} 1457.5p 0 1505p 0 1520p {vdd} 1692.5p {vdd} 1707.5p 0 1817.5p 0 1832.5p {vdd} 1880p {vdd} 1895p 0 2005p 0 2020p {vdd} 2067.5p {vdd} 2082.5p 0)
Vclk clk 0 pulse(0 {vdd} 192.5p 15p 15p 47.5p 125p)
Rina pat ina 1k
Rinb pat inb 1k
Rinc clk inc 1k
Xa ina pada vdda 0 vddqa 0 txdrv
Xpa pada 0 pad
Xta pada 0 term
Xb inb padb vddb 0 vddqb 0 txdrv
Xpb padb 0 pad
Xtb padb vddqb term
Xc inc padc vddc 0 vddqc 0 txdrv
Xpc padc 0 pad
Xtc padc 0 term
* 10 Gohm from every node (70 pA at vdd, against nA of device leakage) keeps the
* operating point's Newton steps non-singular at nodes behind gates and off channels;
* source stepping settles them where gmin stepping stops with a warning
.option rshunt=1e10 gminsteps=0
.tran 0.5p 2400p
* levels at the end of long runs (4 ones from 200 ps, 4 zeros from 450 ps)
.meas tran v_hi_v find v(pada) at=440p
.meas tran v_lo_v find v(pada) at=690p
.meas tran vb_lo_v find v(padb) at=690p
.meas tran vb_hi_v find v(padb) at=440p
.meas tran r_out_hi_ohm param='50*rscale*(vddq-v_hi_v)/v_hi_v'
.meas tran r_out_lo_ohm param='50*rscale*vb_lo_v/(vddq-vb_lo_v)'
.meas tran swing_mv param='(v_hi_v-v_lo_v)*1e3'
* delays from in (vdd/2) to the pad (vddq/4), first rise and first fall
.meas tran t_rise_s trig v(ina) val='vdd/2' rise=1 targ v(pada) val='vddq/4' rise=1
.meas tran t_fall_s trig v(ina) val='vdd/2' fall=1 targ v(pada) val='vddq/4' fall=1
.meas tran dcd_ps param='(t_rise_s-t_fall_s)*1e12'
.meas tran t_rise_ps param='t_rise_s*1e12'
.meas tran t_fall_ps param='t_fall_s*1e12'
.meas tran tr2080_s trig v(pada) val='0.1*vddq' rise=1 targ v(pada) val='0.4*vddq' rise=1
.meas tran tf8020_s trig v(pada) val='0.4*vddq' fall=1 targ v(pada) val='0.1*vddq' fall=1
.meas tran tr2080_ps param='tr2080_s*1e12'
.meas tran tf8020_ps param='tf8020_s*1e12'
* energy over the 32 bits (window shifted by the driver delay)
.meas tran qpre_a integ i(Vvdda) from=225p to=2225p
.meas tran qrail_a integ i(Vvddqa) from=225p to=2225p
.meas tran qpre_c integ i(Vvddc) from=225p to=2225p
.meas tran qrail_c integ i(Vvddqc) from=225p to=2225p
.meas tran e_pre_data_fj_bit param='-qpre_a*vdd/32*1e15'
.meas tran e_rail_data_fj_bit param='-qrail_a*vddq/32*1e15'
.meas tran e_pre_clk_fj_bit param='-qpre_c*vdd/32*1e15'
.meas tran e_rail_clk_fj_bit param='-qrail_c*vddq/32*1e15'
.end

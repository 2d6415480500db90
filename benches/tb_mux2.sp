tb_mux2: half-rate 2:1 mux with its retiming latch, into txdrv, pad and 50 ohm
* ck/ckb: 8 GHz, 0 to vdd, 10 ps edges (txclkbuf's), through 100 ohm onto 2 fF clock nets;
* ck crosses vdd/2 rising at 100 ps + k*125 ps.
* de/do: 8 Gb/s as ser4 sends them, changing 30 ps after ck falls (inside ck's low half),
* 10 ps edges through 1 kohm (ser4's 2-fin output inverter).
* D: data lane (de even, do odd), wire = de0 do0 de1 do1 ... = 1010 0110 1001 0100 1100
* 1011 0110 0100 (15 ones in 32); C: clock lane (de = vdd,
* do = vss). Each into txdrv, pad and term, the next stages in tx.
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vck cks 0 pulse(0 {vdd} 95p 10p 10p 52.5p 125p)
Vckb ckbs 0 pulse({vdd} 0 95p 10p 10p 52.5p 125p)
Rck cks ck 100
Rckb ckbs ckb 100
Cck ck 0 {2f*wscale*cscale}
Cckb ckb 0 {2f*wscale*cscale}
Vde des 0 pwl(0p 0 187.5p 0 197.5p {vdd} 437.5p {vdd} 447.5p 0 562.5p 0 572.5p {vdd} 812.5p {vdd} 822.5p 0 1187.5p 0 1197.5p {vdd} 1312.5p {vdd} 1322.5p 0 1437.5p 0 1447.5p {vdd} 1687.5p {vdd} 1697.5p 0 1812.5p 0 1822.5p {vdd} 1937.5p {vdd} 1947.5p 0)
Vdo dos 0 pwl(0p 0 437.5p 0 447.5p {vdd} 562.5p {vdd} 572.5p 0 812.5p 0 822.5p {vdd} 1062.5p {vdd} 1072.5p 0 1187.5p 0 1197.5p {vdd} 1312.5p {vdd} 1322.5p 0 1562.5p 0 1572.5p {vdd} 1812.5p {vdd} 1822.5p 0 1937.5p 0 1947.5p {vdd} 2062.5p {vdd} 2072.5p 0)
Rde des de 1k
Rdo dos do 1k
XmD de do ck ckb qd vdd 0 mux2
XdD qd padd vdd 0 vddq 0 txdrv
XpD padd 0 pad
XtD padd 0 term
XmC vdd 0 ck ckb qc vdd 0 mux2
XdC qc padc vdd 0 vddq 0 txdrv
XpC padc 0 pad
XtC padc 0 term
* No operating point: the latch's held node and the clocked inverters' stacks leave
* Newton without a DC solution, so the run starts from zero (uic) and powers up in the
* first 30 ps; the measures below start after 200 ps. 10 Gohm from every node (70 pA
* against nA of leakage) keeps the matrix regular on nodes behind off devices.
.option rshunt=1e10
.tran 0.5p 2400p uic
* clock lane: pad high and low times (steady state, after 640 ps), delay from ck to the pad
.meas tran tc1 when v(padc)='vddq/4' rise=1 td=640p
.meas tran tc2 when v(padc)='vddq/4' fall=2 td=640p
.meas tran tc3 when v(padc)='vddq/4' rise=2 td=640p
.meas tran ck_high_ps param='(tc2-tc1)*1e12'
.meas tran ck_low_ps param='(tc3-tc2)*1e12'
.meas tran ck_dcd_ps param='(tc2-tc1)*1e12-62.5'
.meas tran tckr when v(ck)='vdd/2' rise=1 td=640p
.meas tran ck_to_pad_ps param='(tc1-tckr)*1e12'
* data lane: first bits 1 0 1 0 (de0 do0 de1 do1): even and odd bit widths
.meas tran td1 when v(padd)='vddq/4' rise=1 td=200p
.meas tran td2 when v(padd)='vddq/4' fall=1 td=200p
.meas tran td3 when v(padd)='vddq/4' rise=2 td=200p
.meas tran even_bit_ps param='(td2-td1)*1e12'
.meas tran odd_bit_ps param='(td3-td2)*1e12'
.meas tran tckr2 when v(ck)='vdd/2' rise=2 td=50p
.meas tran ck_to_dq_ps param='(td1-tckr2)*1e12'
* energy of the two mux2 + txdrv pre-drivers (vdd) per bit over 32 bits
.meas tran qv integ i(Vvdd) from=225p to=2225p
.meas tran e_vdd_fj_bit param='-qv*vdd/32*1e15'
.end

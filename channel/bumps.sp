* bumps: the TX driver-rail bumps and the RX supply bumps with their on-die decap
* (bench side, not IP). Each bump: 30 pH + 20 mOhm. *_ext is the package / interposer
* side (vddq_ext to the bench's 0.4 V source, vssq_ext and vss_ext to the interposer
* ground), vddq/vssq and vdd/vss the on-die rails behind the bumps.

* txbumps: one VDDQ and one VSSQ bump for the eight data drivers and the clock driver.
* A driver in the high state sends about vddq/2 into 50 ohm, ~3.5-4 mA from VDDQ; the
* seven neighbours and the victim going high together step the rail current by ~30 mA
* within an edge (15 ps).
* - Common mode (die rails against the interposer ground): the two bumps in parallel,
*   15 pH x 30 mA / 15 ps ~ 30-60 mV on both rails during the edge, whatever the decap
*   (it sits between two die nodes). This is most of the bounce, and the bumps set it.
* - Differential (vddq - vssq): the decap carries the step until the 60 pH loop through
*   both bumps takes it over. Cdec = 500 pF: f0 = 1/(2 pi sqrt(60p x 500p)) = 920 MHz,
*   sqrt(L/C) = 0.35 ohm, so a 30 mA step sags the rail by at most ~10 mV, ~5 mV at the
*   pad, ~0.5 ps on the RX pad's ~9 mV/ps edge even if all of it reached the edge.
* - Resr = 0.2 ohm: with the bumps' 40 mOhm, 0.24 ohm in the 0.35 ohm loop, Q ~ 1.4,
*   so PRBS-7 energy near 920 MHz (17 UI) does not ring up: the rail impedance peaks at
*   0.58 ohm (0.21 ohm at 8 GHz).
* Scratch sizing run at tt (doc/channel.md: nine cells/txdrv, these bumps, chan3 x2,
* chan1 x3, pads, terminations; victim DQ edges, neighbours quiet vs stepping high vs
* toggling with it): DQ edge shift 1.19-1.51 ps with 250 pF, 500 pF or 1 nF alike
* (0.25-0.30 ps of it crosstalk, the ideal-bump split), later edges in a 2.6 ns run
* within 0.03 ps: the decap is not what limits bounce, so 500 pF, not 1 nF. About
* 0.03 mm2 of MOS decap on ASAP7 (15-20 fF/um2); its series resistance is set by the
* decap cells' channel length, 0.2 ohm for the array. benches/sso.sp is the check (review
* R9: <= 2 ps from bounce): 1.43 ps at ss_hot, 1.50 ps at ss_cold with uncoupled lines.
.subckt txbumps vddq_ext vssq_ext vddq vssq
Lbq  vddq_ext bq  30p
Rbq  bq  vddq {20m*rscale}
Lbs  vssq_ext bs  30p
Rbs  bs  vssq {20m*rscale}
Cdec vddq dq  {500p*cscale}
Resr dq  vssq {0.2*rscale}
.ends txbumps

* rxbumps: one vdd and one vss bump for every RX block (ckamp, both delay lines, three
* slicers, demuxes and dividers, the two ladders), so the monitor's activity reaches the
* data slicers through the shared rail as it would (review R10).
* The RX side draws about 1.5 mA on average in charge packets at the 8 GHz clock edges:
* 1.5 mA / 16e9 edges/s ~ 94 fC an edge.
* - Cdec = 300 pF: each packet moves the rail by 94 fC / 300 pF = 0.3 mV, and the same
*   every cycle, so it repeats with the clock instead of moving edges. (The energy budget's
*   ~180 fJ/bit for the RX blocks is ~4 mA; that is 0.9 mV a packet, still small.)
* - loop: 60 pH with 300 pF: f0 = 1.2 GHz, sqrt(L/C) = 0.45 ohm.
* - Resr = 0.25 ohm: Q ~ 1.5 with the bumps' 40 mOhm, so the rail impedance peaks at
*   0.8 ohm near f0 (1.5 ohm with 0.1 ohm); a 0.5 mA change of average current (a
*   monitor code step, review R10) rings the rail by ~0.4 mV. The price is ~0.25 ohm at
*   8 GHz: ~1 mV of ripple at the clock edges, the same every cycle.
.subckt rxbumps vdd_ext vss_ext vdd vss
Lbv  vdd_ext bv  30p
Rbv  bv  vdd {20m*rscale}
Lbg  vss_ext bg  30p
Rbg  bg  vss {20m*rscale}
Cdec vdd dr  {300p*cscale}
Resr dr  vss {0.25*rscale}
.ends rxbumps

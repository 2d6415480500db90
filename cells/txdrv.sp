* txdrv: pre-driver on vdd/vss and an N-over-N source-series-terminated stage on vddq/vssq.
* in = 1 drives the pad high. Into 50 ohm to ground the pad swings 0 to vddq/2; R_out is
* 50 ohm at tt: a transistor of about 30 ohm in series with a 20 ohm resistor, so the
* resistor (+-15 %) and not the transistor (+-30 % over corners) carries part of the spread
* and the output stays near-linear across the swing.
* Both output gates come from `in` through two stages of equal delay (inverter + inverter
* for the pull-up, always-on transmission gate + inverter for the pull-down), so pad rise
* and pad fall leave `in` after the same time: no DCD from the pre-driver.
.subckt txdrv in pad vdd vss vddq vssq
* -- pull-up path: in -> n1 -> pu (pu = in)
* inv1: 6 fins, drives inv2 (44 fins, 2.2 fF): fanout about 4, 6.5 ps
Nmp1 n1 in vdd vdd pmos_lvt l=20n nfin=6
Nmn1 n1 in vss vss nmos_lvt l=20n nfin=6
* inv2 drives the pull-up gate (300 fins, about 15 fF). Skewed: the pad's rise needs pu
* well above the pad (source follower) while its fall needs pd only above Vth, so pu
* rises hard (28 fins) and falls softer (16 fins); with inv3 skewed the other way the
* pad's rise and fall leave `in` within 0.1 ps of each other (tb_txdrv, tt).
Nmp2 pu n1 vdd vdd pmos_lvt l=20n nfin=28
Nmn2 pu n1 vss vss nmos_lvt l=20n nfin=16
* -- pull-down path: in -> TG -> n2 -> pd (pd = not in)
* always-on transmission gate: 3 + 3 fins, about the delay of inv1 into inv3
Nmt1 n2 vdd in vss nmos_lvt l=20n nfin=3
Nmt2 n2 vss in vdd pmos_lvt l=20n nfin=3
* inv3 drives the pull-down gate (180 fins, about 9 fF): falls hard (16 fins) so the
* pull-down is off before the pull-up turns on, rises softer (8 fins)
Nmp3 pd n2 vdd vdd pmos_lvt l=20n nfin=8
Nmn3 pd n2 vss vss nmos_lvt l=20n nfin=16
* -- SST stage on vddq/vssq. slvt for overdrive: the pull-up's gate-source voltage is
* only vdd - 0.3 V in the high state.
* pull-up: Vgs 0.4 V, Vds 0.1 V in the high state, about 11 uA a fin: 300 fins -> ~30 ohm
Nmpu vddq pu m vssq nmos_slvt l=20n nfin=300
* pull-down: Vgs 0.7 V, Vds ~0 in the low state, about 5.4 kohm a fin: 180 fins -> ~30 ohm
Nmpd m pd vssq vssq nmos_slvt l=20n nfin=180
* series resistor: 20 ohm of the 50, linear part of R_out
Rs m pad {20*rscale}
Cw_n1 n1 vss {0.15f*wscale*cscale}
Cw_n2 n2 vss {0.15f*wscale*cscale}
Cw_pu pu vss {0.15f*wscale*cscale}
Cw_pd pd vss {0.15f*wscale*cscale}
Cw_m m vssq {0.15f*wscale*cscale}
.ends txdrv

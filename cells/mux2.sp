* mux2: half-rate 2:1 mux, q = de while ck is high, do while ckb is high.
* `do` first passes a latch transparent while ck is high (clocked inverter + inverter), so
* the value mux2 sends while ckb is high was taken while ck was high and is steady however
* late `do` changes in ckb's half (R4). Both mux inputs are clocked inverters onto y with
* their clock devices next to y: each edge of q follows an edge of ck or ckb by the same
* path, so the even and odd bits get equal widths when ck and ckb are complementary.
* The clock lane uses the same cell with de = vdd, do = vss, ck = q, ckb = qb: its pad
* clock then leaves the same stacks at the same delay as the data.
.subckt mux2 de do ck ckb q vdd vss
* ---- latch on do: transparent while ck is high, holds dl_n while ckb is high (62.5 ps)
* 1 fin: do is steady while ck is high (ser4 changes q only while i is low), 50 ps to settle
Nclp1 clp do vdd vdd pmos_lvt l=20n nfin=1
Nclp2 dl_n ckb clp vdd pmos_lvt l=20n nfin=1
Ncln2 dl_n ck cln vss nmos_lvt l=20n nfin=1
Ncln1 cln do vss vss nmos_lvt l=20n nfin=1
Nilp dl dl_n vdd vdd pmos_lvt l=20n nfin=1
Niln dl dl_n vss vss nmos_lvt l=20n nfin=1
* ---- 2:1 onto y: 3-fin stacks (two in series, each about a 1.5-fin inverter) drive y
* (output inverter 12 fins, 0.6 fF, plus 0.15 fF) in about 6 ps
Ncep1 cep de vdd vdd pmos_lvt l=20n nfin=3
Ncep2 y ckb cep vdd pmos_lvt l=20n nfin=3
Ncen2 y ck cen vss nmos_lvt l=20n nfin=3
Ncen1 cen de vss vss nmos_lvt l=20n nfin=3
Ncop1 cop dl vdd vdd pmos_lvt l=20n nfin=3
Ncop2 y ck cop vdd pmos_lvt l=20n nfin=3
Ncon2 y ckb con vss nmos_lvt l=20n nfin=3
Ncon1 con dl vss vss nmos_lvt l=20n nfin=3
* ---- output: q = not y, 6 + 7 fins into txdrv: inv1 (12 fins) and, through its
* transmission gate, inv3 (24 fins): about 2 fF. The seventh n fin evens out the pad
* clock: y rises through two pmos in series and falls through two nmos, and 6 + 6 fins
* left the pad high 1 ps longer than low (tb_mux2, tt: 7 fins -> 0.1 ps).
Noutp q y vdd vdd pmos_lvt l=20n nfin=6
Noutn q y vss vss nmos_lvt l=20n nfin=7
Cw_clp clp vss {0.15f*wscale*cscale}
Cw_cln cln vss {0.15f*wscale*cscale}
Cw_dl_n dl_n vss {0.15f*wscale*cscale}
Cw_dl dl vss {0.15f*wscale*cscale}
Cw_cep cep vss {0.15f*wscale*cscale}
Cw_cen cen vss {0.15f*wscale*cscale}
Cw_cop cop vss {0.15f*wscale*cscale}
Cw_con con vss {0.15f*wscale*cscale}
Cw_y y vss {0.15f*wscale*cscale}
Cw_q q vss {0.15f*wscale*cscale}
.ends mux2

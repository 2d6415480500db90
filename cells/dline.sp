* dline: 6-bit switched-capacitor delay line, one chain of 23 nodes, 63 thermometer units, 5-bit yb trim
* ---- stage: one chain driver and its node's wire
.subckt dline_stage in out vdd vss
Np out in vdd vdd pmos_slvt l=20n nfin=36  $ 36 P over 22 N: a unit slows rising and falling nodes alike at ss_hot
Nn out in vss vss nmos_slvt l=20n nfin=22  $ 58 fins a stage: at 29 the lines differed by 3.7 ps at code 63 (twenty seeds)
Cw out vss {0.15f*wscale*cscale}
.ends dline_stage
* ---- unit: capacitor from the node to x, switch from x to vss
* Off, x floats and the node sees Cu in series with x (its wire and the switch's junction,
* about 0.6 fF; 0.75 fF at wscale 2, estimate), so an off unit costs about 0.55 fF against 5.4 fF on.
.subckt dline_unit node en vss
Cu node x {5.4f*cscale}                     $ 5.4 fF: about 82 ps of span at ff_cold, steps under 4 ps at ss
Ns x en vss vss nmos_slvt l=20n nfin=24     $ 24 fins: Cu charges well inside the node's edge, so steps stay even over the codes
Cw x vss {0.15f*wscale*cscale}
.ends dline_unit
* ---- input stage from a (and the dummy from ab)
.subckt dline_input in out vdd vss
Np out in vdd vdd pmos_slvt l=20n nfin=16  $ 16 + 12: drives the first chain driver, ~1 fF on ckamp's buffer
Nn out in vss vss nmos_slvt l=20n nfin=12
Cw out vss {0.15f*wscale*cscale}
.ends dline_input
* ---- trim units: switch on the node side, capacitor to vss, so an off unit's plate is held
* by its own capacitor and the node sees only the switch's drain. One code is a unit on each of
* the trim's two nodes; a bit's units are one switch and one capacitor of that many units.
.subckt dline_tunit1 node en vss
Ns node en x vss nmos_slvt l=20n nfin=2      $ slvt, 2 fins: an NMOS passes a rising node to vdd - vt only; slvt keeps it high
Cu x vss {0.36f*cscale}                     $ 0.36 fF, one on each node a code: 1 ps a code at ss_hot
Cw x vss {0.02f*wscale*cscale}
.ends dline_tunit1
.subckt dline_tunit2 node en vss
Ns node en x vss nmos_slvt l=20n nfin=4
Cu x vss {0.72f*cscale}
Cw x vss {0.04f*wscale*cscale}
.ends dline_tunit2
.subckt dline_tunit4 node en vss
Ns node en x vss nmos_slvt l=20n nfin=8
Cu x vss {1.44f*cscale}
Cw x vss {0.08f*wscale*cscale}
.ends dline_tunit4
.subckt dline_tunit8 node en vss
Ns node en x vss nmos_slvt l=20n nfin=16
Cu x vss {2.88f*cscale}
Cw x vss {0.16f*wscale*cscale}
.ends dline_tunit8
.subckt dline_tunit16 node en vss
Ns node en x vss nmos_slvt l=20n nfin=32
Cu x vss {5.76f*cscale}
Cw x vss {0.32f*wscale*cscale}
.ends dline_tunit16
* ---- trim stage
.subckt dline_tinv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=16    $ 16 + 16: sets the step and the lines' matching
Nn out in vss vss nmos_lvt l=20n nfin=16
Cw out vss {0.15f*wscale*cscale}
.ends dline_tinv
* ---- yb's trim: two stages; bit k switches 2^k units on t1 and 2^k on out. t1 and out move in
* opposite senses, so each bit slows a rising and a falling node alike and yb's edges move together.
.subckt dline_trim in out c0 c1 c2 c3 c4 vdd vss
X1 in t1 vdd vss dline_tinv
X2 t1 out vdd vss dline_tinv
Xa0 t1 c0 vss dline_tunit1
Xa1 t1 c1 vss dline_tunit2
Xa2 t1 c2 vss dline_tunit4
Xa3 t1 c3 vss dline_tunit8
Xa4 t1 c4 vss dline_tunit16
Xb0 out c0 vss dline_tunit1
Xb1 out c1 vss dline_tunit2
Xb2 out c2 vss dline_tunit4
Xb3 out c3 vss dline_tunit8
Xb4 out c4 vss dline_tunit16
.ends dline_trim
* ---- y's trim: the same stages with yb's load at code 16 on each node, 16 units on and 15
* off as one switch each (32 and 30 fins), so y matches yb at 16 with few, large devices
.subckt dline_tfix node vdd vss
Non node vdd xon vss nmos_slvt l=20n nfin=32   $ 16 units on
Con xon vss {5.76f*cscale}
Cwon xon vss {0.32f*wscale*cscale}
Noff node vss xoff vss nmos_slvt l=20n nfin=30  $ 15 units off: their drains load yb's nodes too
Coff xoff vss {5.40f*cscale}
Cwoff xoff vss {0.30f*wscale*cscale}
.ends dline_tfix
.subckt dline_tref in out vdd vss
X1 in t1 vdd vss dline_tinv
X2 t1 out vdd vss dline_tinv
Xf1 t1 vdd vss dline_tfix
Xf2 out vdd vss dline_tfix
.ends dline_tref
* ---- splitter: y = n23 through an inverter, y's trim and an inverter; yb = not n23 through a
* transmission gate, yb's trim at dcc0 .. dcc4 and an inverter
.subckt dline_split in c0 c1 c2 c3 c4 y yb vdd vss
Nqp q in vdd vdd pmos_lvt l=20n nfin=4      $ y's first inverter, 4 + 4
Nqn q in vss vss nmos_lvt l=20n nfin=4
Cwq q vss {0.15f*wscale*cscale}
Ntn p vdd in vss nmos_lvt l=20n nfin=4      $ always-on gate, 4 + 4: its delay stands for y's first inverter
Ntp p vss in vdd pmos_lvt l=20n nfin=4
Cwp p vss {0.15f*wscale*cscale}
Nxpp p q vdd vdd pmos_lvt l=20n nfin=2      $ weak cross-coupled pair, 2 + 2: aligns the crossings of p and q
Nxpn p q vss vss nmos_lvt l=20n nfin=2
Nxqp q p vdd vdd pmos_lvt l=20n nfin=2
Nxqn q p vss vss nmos_lvt l=20n nfin=2
Xty q qt vdd vss dline_tref
Xtb p pt c0 c1 c2 c3 c4 vdd vss dline_trim
Nyp y qt vdd vdd pmos_lvt l=20n nfin=8      $ outputs 8 + 8: slicer, divider and latch enable (~3 fF) and the wire
Nyn y qt vss vss nmos_lvt l=20n nfin=8
Cwy y vss {2f*wscale*cscale}
Nbp yb pt vdd vdd pmos_lvt l=20n nfin=8
Nbn yb pt vss vss nmos_lvt l=20n nfin=8
Cwb yb vss {2f*wscale*cscale}
.ends dline_split
* ---- the line: a -> nin -> n1 .. n23 -> y, yb; unit k on n((k mod 22) + 1), n23 unit-free
.subckt dline a ab en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33
+ en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51
+ en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 dcc0 dcc1 dcc2 dcc3 dcc4 y yb vdd vss
Xin a nin vdd vss dline_input
* dummy on ab: the input stage and the first driver's gates, so ckamp's two outputs carry equal loads
Xdin ab nind vdd vss dline_input
Ndp vdd nind vdd vdd pmos_slvt l=20n nfin=36  $ gate of the first driver's P
Ndn vss nind vss vss nmos_slvt l=20n nfin=22  $ and its N
* chain: n1 and every odd node follow a, so n23 and y rise with a
X1 nin n1 vdd vss dline_stage
X2 n1 n2 vdd vss dline_stage
X3 n2 n3 vdd vss dline_stage
X4 n3 n4 vdd vss dline_stage
X5 n4 n5 vdd vss dline_stage
X6 n5 n6 vdd vss dline_stage
X7 n6 n7 vdd vss dline_stage
X8 n7 n8 vdd vss dline_stage
X9 n8 n9 vdd vss dline_stage
X10 n9 n10 vdd vss dline_stage
X11 n10 n11 vdd vss dline_stage
X12 n11 n12 vdd vss dline_stage
X13 n12 n13 vdd vss dline_stage
X14 n13 n14 vdd vss dline_stage
X15 n14 n15 vdd vss dline_stage
X16 n15 n16 vdd vss dline_stage
X17 n16 n17 vdd vss dline_stage
X18 n17 n18 vdd vss dline_stage
X19 n18 n19 vdd vss dline_stage
X20 n19 n20 vdd vss dline_stage
X21 n20 n21 vdd vss dline_stage
X22 n21 n22 vdd vss dline_stage
X23 n22 n23 vdd vss dline_stage
* units: consecutive codes on consecutive nodes of opposite sense, 22 loaded nodes (even, so
* the sense also alternates across each wrap), three units on n1 .. n19, two on n20 .. n22
* units 0 to 21
Xu0 n1 en0 vss dline_unit
Xu1 n2 en1 vss dline_unit
Xu2 n3 en2 vss dline_unit
Xu3 n4 en3 vss dline_unit
Xu4 n5 en4 vss dline_unit
Xu5 n6 en5 vss dline_unit
Xu6 n7 en6 vss dline_unit
Xu7 n8 en7 vss dline_unit
Xu8 n9 en8 vss dline_unit
Xu9 n10 en9 vss dline_unit
Xu10 n11 en10 vss dline_unit
Xu11 n12 en11 vss dline_unit
Xu12 n13 en12 vss dline_unit
Xu13 n14 en13 vss dline_unit
Xu14 n15 en14 vss dline_unit
Xu15 n16 en15 vss dline_unit
Xu16 n17 en16 vss dline_unit
Xu17 n18 en17 vss dline_unit
Xu18 n19 en18 vss dline_unit
Xu19 n20 en19 vss dline_unit
Xu20 n21 en20 vss dline_unit
Xu21 n22 en21 vss dline_unit
* units 22 to 43
Xu22 n1 en22 vss dline_unit
Xu23 n2 en23 vss dline_unit
Xu24 n3 en24 vss dline_unit
Xu25 n4 en25 vss dline_unit
Xu26 n5 en26 vss dline_unit
Xu27 n6 en27 vss dline_unit
Xu28 n7 en28 vss dline_unit
Xu29 n8 en29 vss dline_unit
Xu30 n9 en30 vss dline_unit
Xu31 n10 en31 vss dline_unit
Xu32 n11 en32 vss dline_unit
Xu33 n12 en33 vss dline_unit
Xu34 n13 en34 vss dline_unit
Xu35 n14 en35 vss dline_unit
Xu36 n15 en36 vss dline_unit
Xu37 n16 en37 vss dline_unit
Xu38 n17 en38 vss dline_unit
Xu39 n18 en39 vss dline_unit
Xu40 n19 en40 vss dline_unit
Xu41 n20 en41 vss dline_unit
Xu42 n21 en42 vss dline_unit
Xu43 n22 en43 vss dline_unit
* units 44 to 62
Xu44 n1 en44 vss dline_unit
Xu45 n2 en45 vss dline_unit
Xu46 n3 en46 vss dline_unit
Xu47 n4 en47 vss dline_unit
Xu48 n5 en48 vss dline_unit
Xu49 n6 en49 vss dline_unit
Xu50 n7 en50 vss dline_unit
Xu51 n8 en51 vss dline_unit
Xu52 n9 en52 vss dline_unit
Xu53 n10 en53 vss dline_unit
Xu54 n11 en54 vss dline_unit
Xu55 n12 en55 vss dline_unit
Xu56 n13 en56 vss dline_unit
Xu57 n14 en57 vss dline_unit
Xu58 n15 en58 vss dline_unit
Xu59 n16 en59 vss dline_unit
Xu60 n17 en60 vss dline_unit
Xu61 n18 en61 vss dline_unit
Xu62 n19 en62 vss dline_unit
* dcc0 .. dcc4: yb's delay trim, offset binary, code 16 nominal
Xs n23 dcc0 dcc1 dcc2 dcc3 dcc4 y yb vdd vss dline_split
.ends dline

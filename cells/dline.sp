* dline: 6-bit switched-load delay line, 63 thermometer units on two matched chains
* ---- stage: one inverter and the wire of its loaded node
.subckt dline_stage in out vdd vss
Np out in vdd vdd pmos_slvt l=20n nfin=1  $ 1 P fin: weakest stage, so a 6-fin unit is ~1.7 ps at ff
Nn out in vss vss nmos_slvt l=20n nfin=2  $ 2 N fins: the unit charge sits low in the swing, where the pull-down is in triode
Cw out vss {0.15f*wscale*cscale}
.ends dline_stage
* ---- unit k of both chains on one enable, so the chains see the same load at every code
.subckt dline_unit na nb en vss
Nua na en na vss nmos_slvt l=20n nfin=6  $ unit cell: 6 fins, drain = source = node, loaded while en = 1
Nub nb en nb vss nmos_slvt l=20n nfin=6
.ends dline_unit
* ---- output: two inverters after the last loaded node
.subckt dline_output in out vdd vss
Npo mid in vdd vdd pmos_lvt l=20n nfin=2  $ restores polarity, 2 fins: the load of n22 stays close to the other nodes'
Nno mid in vss vss nmos_lvt l=20n nfin=2
Cwo mid vss {0.15f*wscale*cscale}
Npy out mid vdd vdd pmos_lvt l=20n nfin=4  $ output: 4 + 4 fins drive ~4 fF (wire, slicer, divider) in ~8 ps
Nny out mid vss vss nmos_lvt l=20n nfin=4
Cwy out vss {2f*wscale*cscale}  $ clock wire to the slicer and divider
.ends dline_output
* ---- the line
.subckt dline a ab en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33
+ en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51
+ en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 y yb vdd vss
* chain a: a -> na1 .. na22 -> y
Xa1 a na1 vdd vss dline_stage
Xa2 na1 na2 vdd vss dline_stage
Xa3 na2 na3 vdd vss dline_stage
Xa4 na3 na4 vdd vss dline_stage
Xa5 na4 na5 vdd vss dline_stage
Xa6 na5 na6 vdd vss dline_stage
Xa7 na6 na7 vdd vss dline_stage
Xa8 na7 na8 vdd vss dline_stage
Xa9 na8 na9 vdd vss dline_stage
Xa10 na9 na10 vdd vss dline_stage
Xa11 na10 na11 vdd vss dline_stage
Xa12 na11 na12 vdd vss dline_stage
Xa13 na12 na13 vdd vss dline_stage
Xa14 na13 na14 vdd vss dline_stage
Xa15 na14 na15 vdd vss dline_stage
Xa16 na15 na16 vdd vss dline_stage
Xa17 na16 na17 vdd vss dline_stage
Xa18 na17 na18 vdd vss dline_stage
Xa19 na18 na19 vdd vss dline_stage
Xa20 na19 na20 vdd vss dline_stage
Xa21 na20 na21 vdd vss dline_stage
Xa22 na21 na22 vdd vss dline_stage
Xay na22 y vdd vss dline_output
* chain b: ab -> nb1 .. nb22 -> yb, a copy of chain a
Xb1 ab nb1 vdd vss dline_stage
Xb2 nb1 nb2 vdd vss dline_stage
Xb3 nb2 nb3 vdd vss dline_stage
Xb4 nb3 nb4 vdd vss dline_stage
Xb5 nb4 nb5 vdd vss dline_stage
Xb6 nb5 nb6 vdd vss dline_stage
Xb7 nb6 nb7 vdd vss dline_stage
Xb8 nb7 nb8 vdd vss dline_stage
Xb9 nb8 nb9 vdd vss dline_stage
Xb10 nb9 nb10 vdd vss dline_stage
Xb11 nb10 nb11 vdd vss dline_stage
Xb12 nb11 nb12 vdd vss dline_stage
Xb13 nb12 nb13 vdd vss dline_stage
Xb14 nb13 nb14 vdd vss dline_stage
Xb15 nb14 nb15 vdd vss dline_stage
Xb16 nb15 nb16 vdd vss dline_stage
Xb17 nb16 nb17 vdd vss dline_stage
Xb18 nb17 nb18 vdd vss dline_stage
Xb19 nb18 nb19 vdd vss dline_stage
Xb20 nb19 nb20 vdd vss dline_stage
Xb21 nb20 nb21 vdd vss dline_stage
Xb22 nb21 nb22 vdd vss dline_stage
Xby nb22 yb vdd vss dline_output
* units, round robin: unit k on node (k mod 22) + 1, so consecutive codes load nodes of
* opposite sense and both edges of y move alike
* units 0 to 21 on nodes 1 to 22
Xu0 na1 nb1 en0 vss dline_unit
Xu1 na2 nb2 en1 vss dline_unit
Xu2 na3 nb3 en2 vss dline_unit
Xu3 na4 nb4 en3 vss dline_unit
Xu4 na5 nb5 en4 vss dline_unit
Xu5 na6 nb6 en5 vss dline_unit
Xu6 na7 nb7 en6 vss dline_unit
Xu7 na8 nb8 en7 vss dline_unit
Xu8 na9 nb9 en8 vss dline_unit
Xu9 na10 nb10 en9 vss dline_unit
Xu10 na11 nb11 en10 vss dline_unit
Xu11 na12 nb12 en11 vss dline_unit
Xu12 na13 nb13 en12 vss dline_unit
Xu13 na14 nb14 en13 vss dline_unit
Xu14 na15 nb15 en14 vss dline_unit
Xu15 na16 nb16 en15 vss dline_unit
Xu16 na17 nb17 en16 vss dline_unit
Xu17 na18 nb18 en17 vss dline_unit
Xu18 na19 nb19 en18 vss dline_unit
Xu19 na20 nb20 en19 vss dline_unit
Xu20 na21 nb21 en20 vss dline_unit
Xu21 na22 nb22 en21 vss dline_unit
* units 22 to 43 on nodes 1 to 22
Xu22 na1 nb1 en22 vss dline_unit
Xu23 na2 nb2 en23 vss dline_unit
Xu24 na3 nb3 en24 vss dline_unit
Xu25 na4 nb4 en25 vss dline_unit
Xu26 na5 nb5 en26 vss dline_unit
Xu27 na6 nb6 en27 vss dline_unit
Xu28 na7 nb7 en28 vss dline_unit
Xu29 na8 nb8 en29 vss dline_unit
Xu30 na9 nb9 en30 vss dline_unit
Xu31 na10 nb10 en31 vss dline_unit
Xu32 na11 nb11 en32 vss dline_unit
Xu33 na12 nb12 en33 vss dline_unit
Xu34 na13 nb13 en34 vss dline_unit
Xu35 na14 nb14 en35 vss dline_unit
Xu36 na15 nb15 en36 vss dline_unit
Xu37 na16 nb16 en37 vss dline_unit
Xu38 na17 nb17 en38 vss dline_unit
Xu39 na18 nb18 en39 vss dline_unit
Xu40 na19 nb19 en40 vss dline_unit
Xu41 na20 nb20 en41 vss dline_unit
Xu42 na21 nb21 en42 vss dline_unit
Xu43 na22 nb22 en43 vss dline_unit
* units 44 to 62 on nodes 1 to 19: nodes 20 to 22 carry two units
Xu44 na1 nb1 en44 vss dline_unit
Xu45 na2 nb2 en45 vss dline_unit
Xu46 na3 nb3 en46 vss dline_unit
Xu47 na4 nb4 en47 vss dline_unit
Xu48 na5 nb5 en48 vss dline_unit
Xu49 na6 nb6 en49 vss dline_unit
Xu50 na7 nb7 en50 vss dline_unit
Xu51 na8 nb8 en51 vss dline_unit
Xu52 na9 nb9 en52 vss dline_unit
Xu53 na10 nb10 en53 vss dline_unit
Xu54 na11 nb11 en54 vss dline_unit
Xu55 na12 nb12 en55 vss dline_unit
Xu56 na13 nb13 en56 vss dline_unit
Xu57 na14 nb14 en57 vss dline_unit
Xu58 na15 nb15 en58 vss dline_unit
Xu59 na16 nb16 en59 vss dline_unit
Xu60 na17 nb17 en60 vss dline_unit
Xu61 na18 nb18 en61 vss dline_unit
Xu62 na19 nb19 en62 vss dline_unit
.ends dline

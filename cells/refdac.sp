* refdac: unbuffered 6-bit reference ladder (R2). 64 taps of ideal resistors from vdd, a
* binary tree of NMOS switches selects tap `code`, 2 pF decap at ref. No buffer, so the
* reference has no offset of its own: two instances at equal code give equal voltage.
* Ladder at vdd = 0.70 V: vdd - Rtop 4775 - tap63 - 63 x 35 ohm - tap0 - Rbot 20 - vss,
* 7.0 kohm, 100 uA (70 uW: both ladders 8.75 fJ/bit at 16 Gb/s, budget 10).
* tap k = vdd x (20 + 35 k)/7000 = 2 mV + 3.5 mV x k: 2 mV at code 0, 222.5 mV at code 63,
* monotonic by construction, scaling with vdd (step 3.33 mV at 0.665 V, 3.68 mV at 0.735 V).
* Switches: NMOS slvt (0..222 mV passes with Vgs >= 0.48 V; ~6.2 kohm.fin at 0.22 V).
* Settling: the tap's Thevenin resistance (1.5 kohm at code 63) and the tree (~0.38 kohm)
* charge 2 pF with tau ~ 3.8 ns: 20 ns after a 0 -> 63 step ref is 1.35 mV (< 0.5 LSB)
* from its final value, downward and one-code steps far less (tb_refdac, tt). Fins per
* level grow toward ref (fins ~ 1/sqrt(switches in the level) minimises R for total area):
* level 0 (64 switches) 48 fins, then 72, 96, 144, 192, 288 -> series R ~ 0.38 kohm
* (32..192 fins left a full-scale step 1.9 mV off after 20 ns: doc/notes/refdac-settling.md).
* Code 28 gives 100 mV at tt (99.96 mV, tb_refdac). Loads on the logic: code k drives half
* of level k's switch gates (code0: 32 x 48 fins, ~80 fF) and a 4+4-fin inverter; static.
* Transistors: 126 switches + 6 inverters = 138 (budget 140). Resistors: 65.
.subckt refdac code0 code1 code2 code3 code4 code5 ref vdd vss
* ---- ladder
Rtop vdd t63 {4775*rscale}
Ru63 t63 t62 {35*rscale}
Ru62 t62 t61 {35*rscale}
Ru61 t61 t60 {35*rscale}
Ru60 t60 t59 {35*rscale}
Ru59 t59 t58 {35*rscale}
Ru58 t58 t57 {35*rscale}
Ru57 t57 t56 {35*rscale}
Ru56 t56 t55 {35*rscale}
Ru55 t55 t54 {35*rscale}
Ru54 t54 t53 {35*rscale}
Ru53 t53 t52 {35*rscale}
Ru52 t52 t51 {35*rscale}
Ru51 t51 t50 {35*rscale}
Ru50 t50 t49 {35*rscale}
Ru49 t49 t48 {35*rscale}
Ru48 t48 t47 {35*rscale}
Ru47 t47 t46 {35*rscale}
Ru46 t46 t45 {35*rscale}
Ru45 t45 t44 {35*rscale}
Ru44 t44 t43 {35*rscale}
Ru43 t43 t42 {35*rscale}
Ru42 t42 t41 {35*rscale}
Ru41 t41 t40 {35*rscale}
Ru40 t40 t39 {35*rscale}
Ru39 t39 t38 {35*rscale}
Ru38 t38 t37 {35*rscale}
Ru37 t37 t36 {35*rscale}
Ru36 t36 t35 {35*rscale}
Ru35 t35 t34 {35*rscale}
Ru34 t34 t33 {35*rscale}
Ru33 t33 t32 {35*rscale}
Ru32 t32 t31 {35*rscale}
Ru31 t31 t30 {35*rscale}
Ru30 t30 t29 {35*rscale}
Ru29 t29 t28 {35*rscale}
Ru28 t28 t27 {35*rscale}
Ru27 t27 t26 {35*rscale}
Ru26 t26 t25 {35*rscale}
Ru25 t25 t24 {35*rscale}
Ru24 t24 t23 {35*rscale}
Ru23 t23 t22 {35*rscale}
Ru22 t22 t21 {35*rscale}
Ru21 t21 t20 {35*rscale}
Ru20 t20 t19 {35*rscale}
Ru19 t19 t18 {35*rscale}
Ru18 t18 t17 {35*rscale}
Ru17 t17 t16 {35*rscale}
Ru16 t16 t15 {35*rscale}
Ru15 t15 t14 {35*rscale}
Ru14 t14 t13 {35*rscale}
Ru13 t13 t12 {35*rscale}
Ru12 t12 t11 {35*rscale}
Ru11 t11 t10 {35*rscale}
Ru10 t10 t9 {35*rscale}
Ru9 t9 t8 {35*rscale}
Ru8 t8 t7 {35*rscale}
Ru7 t7 t6 {35*rscale}
Ru6 t6 t5 {35*rscale}
Ru5 t5 t4 {35*rscale}
Ru4 t4 t3 {35*rscale}
Ru3 t3 t2 {35*rscale}
Ru2 t2 t1 {35*rscale}
Ru1 t1 t0 {35*rscale}
Rbot t0 vss {20*rscale}
* ---- code inverters: cNb = not codeN; 4+4 fins drive ~0.1 pF of static switch gates
Nip0 c0b code0 vdd vdd pmos_lvt l=20n nfin=4
Nin0 c0b code0 vss vss nmos_lvt l=20n nfin=4
Nip1 c1b code1 vdd vdd pmos_lvt l=20n nfin=4
Nin1 c1b code1 vss vss nmos_lvt l=20n nfin=4
Nip2 c2b code2 vdd vdd pmos_lvt l=20n nfin=4
Nin2 c2b code2 vss vss nmos_lvt l=20n nfin=4
Nip3 c3b code3 vdd vdd pmos_lvt l=20n nfin=4
Nin3 c3b code3 vss vss nmos_lvt l=20n nfin=4
Nip4 c4b code4 vdd vdd pmos_lvt l=20n nfin=4
Nin4 c4b code4 vss vss nmos_lvt l=20n nfin=4
Nip5 c5b code5 vdd vdd pmos_lvt l=20n nfin=4
Nin5 c5b code5 vss vss nmos_lvt l=20n nfin=4
* ---- tree: level k picks between pairs with code k (odd child on codek, even on codekb)
* level 0: 64 switches, 48 fins each
Ns0_0 t0 c0b a0 vss nmos_slvt l=20n nfin=48
Ns0_1 t1 code0 a0 vss nmos_slvt l=20n nfin=48
Ns0_2 t2 c0b a1 vss nmos_slvt l=20n nfin=48
Ns0_3 t3 code0 a1 vss nmos_slvt l=20n nfin=48
Ns0_4 t4 c0b a2 vss nmos_slvt l=20n nfin=48
Ns0_5 t5 code0 a2 vss nmos_slvt l=20n nfin=48
Ns0_6 t6 c0b a3 vss nmos_slvt l=20n nfin=48
Ns0_7 t7 code0 a3 vss nmos_slvt l=20n nfin=48
Ns0_8 t8 c0b a4 vss nmos_slvt l=20n nfin=48
Ns0_9 t9 code0 a4 vss nmos_slvt l=20n nfin=48
Ns0_10 t10 c0b a5 vss nmos_slvt l=20n nfin=48
Ns0_11 t11 code0 a5 vss nmos_slvt l=20n nfin=48
Ns0_12 t12 c0b a6 vss nmos_slvt l=20n nfin=48
Ns0_13 t13 code0 a6 vss nmos_slvt l=20n nfin=48
Ns0_14 t14 c0b a7 vss nmos_slvt l=20n nfin=48
Ns0_15 t15 code0 a7 vss nmos_slvt l=20n nfin=48
Ns0_16 t16 c0b a8 vss nmos_slvt l=20n nfin=48
Ns0_17 t17 code0 a8 vss nmos_slvt l=20n nfin=48
Ns0_18 t18 c0b a9 vss nmos_slvt l=20n nfin=48
Ns0_19 t19 code0 a9 vss nmos_slvt l=20n nfin=48
Ns0_20 t20 c0b a10 vss nmos_slvt l=20n nfin=48
Ns0_21 t21 code0 a10 vss nmos_slvt l=20n nfin=48
Ns0_22 t22 c0b a11 vss nmos_slvt l=20n nfin=48
Ns0_23 t23 code0 a11 vss nmos_slvt l=20n nfin=48
Ns0_24 t24 c0b a12 vss nmos_slvt l=20n nfin=48
Ns0_25 t25 code0 a12 vss nmos_slvt l=20n nfin=48
Ns0_26 t26 c0b a13 vss nmos_slvt l=20n nfin=48
Ns0_27 t27 code0 a13 vss nmos_slvt l=20n nfin=48
Ns0_28 t28 c0b a14 vss nmos_slvt l=20n nfin=48
Ns0_29 t29 code0 a14 vss nmos_slvt l=20n nfin=48
Ns0_30 t30 c0b a15 vss nmos_slvt l=20n nfin=48
Ns0_31 t31 code0 a15 vss nmos_slvt l=20n nfin=48
Ns0_32 t32 c0b a16 vss nmos_slvt l=20n nfin=48
Ns0_33 t33 code0 a16 vss nmos_slvt l=20n nfin=48
Ns0_34 t34 c0b a17 vss nmos_slvt l=20n nfin=48
Ns0_35 t35 code0 a17 vss nmos_slvt l=20n nfin=48
Ns0_36 t36 c0b a18 vss nmos_slvt l=20n nfin=48
Ns0_37 t37 code0 a18 vss nmos_slvt l=20n nfin=48
Ns0_38 t38 c0b a19 vss nmos_slvt l=20n nfin=48
Ns0_39 t39 code0 a19 vss nmos_slvt l=20n nfin=48
Ns0_40 t40 c0b a20 vss nmos_slvt l=20n nfin=48
Ns0_41 t41 code0 a20 vss nmos_slvt l=20n nfin=48
Ns0_42 t42 c0b a21 vss nmos_slvt l=20n nfin=48
Ns0_43 t43 code0 a21 vss nmos_slvt l=20n nfin=48
Ns0_44 t44 c0b a22 vss nmos_slvt l=20n nfin=48
Ns0_45 t45 code0 a22 vss nmos_slvt l=20n nfin=48
Ns0_46 t46 c0b a23 vss nmos_slvt l=20n nfin=48
Ns0_47 t47 code0 a23 vss nmos_slvt l=20n nfin=48
Ns0_48 t48 c0b a24 vss nmos_slvt l=20n nfin=48
Ns0_49 t49 code0 a24 vss nmos_slvt l=20n nfin=48
Ns0_50 t50 c0b a25 vss nmos_slvt l=20n nfin=48
Ns0_51 t51 code0 a25 vss nmos_slvt l=20n nfin=48
Ns0_52 t52 c0b a26 vss nmos_slvt l=20n nfin=48
Ns0_53 t53 code0 a26 vss nmos_slvt l=20n nfin=48
Ns0_54 t54 c0b a27 vss nmos_slvt l=20n nfin=48
Ns0_55 t55 code0 a27 vss nmos_slvt l=20n nfin=48
Ns0_56 t56 c0b a28 vss nmos_slvt l=20n nfin=48
Ns0_57 t57 code0 a28 vss nmos_slvt l=20n nfin=48
Ns0_58 t58 c0b a29 vss nmos_slvt l=20n nfin=48
Ns0_59 t59 code0 a29 vss nmos_slvt l=20n nfin=48
Ns0_60 t60 c0b a30 vss nmos_slvt l=20n nfin=48
Ns0_61 t61 code0 a30 vss nmos_slvt l=20n nfin=48
Ns0_62 t62 c0b a31 vss nmos_slvt l=20n nfin=48
Ns0_63 t63 code0 a31 vss nmos_slvt l=20n nfin=48
* level 1: 32 switches, 72 fins each
Ns1_0 a0 c1b b0 vss nmos_slvt l=20n nfin=72
Ns1_1 a1 code1 b0 vss nmos_slvt l=20n nfin=72
Ns1_2 a2 c1b b1 vss nmos_slvt l=20n nfin=72
Ns1_3 a3 code1 b1 vss nmos_slvt l=20n nfin=72
Ns1_4 a4 c1b b2 vss nmos_slvt l=20n nfin=72
Ns1_5 a5 code1 b2 vss nmos_slvt l=20n nfin=72
Ns1_6 a6 c1b b3 vss nmos_slvt l=20n nfin=72
Ns1_7 a7 code1 b3 vss nmos_slvt l=20n nfin=72
Ns1_8 a8 c1b b4 vss nmos_slvt l=20n nfin=72
Ns1_9 a9 code1 b4 vss nmos_slvt l=20n nfin=72
Ns1_10 a10 c1b b5 vss nmos_slvt l=20n nfin=72
Ns1_11 a11 code1 b5 vss nmos_slvt l=20n nfin=72
Ns1_12 a12 c1b b6 vss nmos_slvt l=20n nfin=72
Ns1_13 a13 code1 b6 vss nmos_slvt l=20n nfin=72
Ns1_14 a14 c1b b7 vss nmos_slvt l=20n nfin=72
Ns1_15 a15 code1 b7 vss nmos_slvt l=20n nfin=72
Ns1_16 a16 c1b b8 vss nmos_slvt l=20n nfin=72
Ns1_17 a17 code1 b8 vss nmos_slvt l=20n nfin=72
Ns1_18 a18 c1b b9 vss nmos_slvt l=20n nfin=72
Ns1_19 a19 code1 b9 vss nmos_slvt l=20n nfin=72
Ns1_20 a20 c1b b10 vss nmos_slvt l=20n nfin=72
Ns1_21 a21 code1 b10 vss nmos_slvt l=20n nfin=72
Ns1_22 a22 c1b b11 vss nmos_slvt l=20n nfin=72
Ns1_23 a23 code1 b11 vss nmos_slvt l=20n nfin=72
Ns1_24 a24 c1b b12 vss nmos_slvt l=20n nfin=72
Ns1_25 a25 code1 b12 vss nmos_slvt l=20n nfin=72
Ns1_26 a26 c1b b13 vss nmos_slvt l=20n nfin=72
Ns1_27 a27 code1 b13 vss nmos_slvt l=20n nfin=72
Ns1_28 a28 c1b b14 vss nmos_slvt l=20n nfin=72
Ns1_29 a29 code1 b14 vss nmos_slvt l=20n nfin=72
Ns1_30 a30 c1b b15 vss nmos_slvt l=20n nfin=72
Ns1_31 a31 code1 b15 vss nmos_slvt l=20n nfin=72
* level 2: 16 switches, 96 fins each
Ns2_0 b0 c2b c0 vss nmos_slvt l=20n nfin=96
Ns2_1 b1 code2 c0 vss nmos_slvt l=20n nfin=96
Ns2_2 b2 c2b c1 vss nmos_slvt l=20n nfin=96
Ns2_3 b3 code2 c1 vss nmos_slvt l=20n nfin=96
Ns2_4 b4 c2b c2 vss nmos_slvt l=20n nfin=96
Ns2_5 b5 code2 c2 vss nmos_slvt l=20n nfin=96
Ns2_6 b6 c2b c3 vss nmos_slvt l=20n nfin=96
Ns2_7 b7 code2 c3 vss nmos_slvt l=20n nfin=96
Ns2_8 b8 c2b c4 vss nmos_slvt l=20n nfin=96
Ns2_9 b9 code2 c4 vss nmos_slvt l=20n nfin=96
Ns2_10 b10 c2b c5 vss nmos_slvt l=20n nfin=96
Ns2_11 b11 code2 c5 vss nmos_slvt l=20n nfin=96
Ns2_12 b12 c2b c6 vss nmos_slvt l=20n nfin=96
Ns2_13 b13 code2 c6 vss nmos_slvt l=20n nfin=96
Ns2_14 b14 c2b c7 vss nmos_slvt l=20n nfin=96
Ns2_15 b15 code2 c7 vss nmos_slvt l=20n nfin=96
* level 3: 8 switches, 144 fins each
Ns3_0 c0 c3b d0 vss nmos_slvt l=20n nfin=144
Ns3_1 c1 code3 d0 vss nmos_slvt l=20n nfin=144
Ns3_2 c2 c3b d1 vss nmos_slvt l=20n nfin=144
Ns3_3 c3 code3 d1 vss nmos_slvt l=20n nfin=144
Ns3_4 c4 c3b d2 vss nmos_slvt l=20n nfin=144
Ns3_5 c5 code3 d2 vss nmos_slvt l=20n nfin=144
Ns3_6 c6 c3b d3 vss nmos_slvt l=20n nfin=144
Ns3_7 c7 code3 d3 vss nmos_slvt l=20n nfin=144
* level 4: 4 switches, 192 fins each
Ns4_0 d0 c4b e0 vss nmos_slvt l=20n nfin=192
Ns4_1 d1 code4 e0 vss nmos_slvt l=20n nfin=192
Ns4_2 d2 c4b e1 vss nmos_slvt l=20n nfin=192
Ns4_3 d3 code4 e1 vss nmos_slvt l=20n nfin=192
* level 5: 2 switches, 288 fins each
Ns5_0 e0 c5b ref vss nmos_slvt l=20n nfin=288
Ns5_1 e1 code5 ref vss nmos_slvt l=20n nfin=288
* ---- decap at ref: 2 pF holds ref against the slicers' kickback (R2)
* (2 pF x cscale: 1.7 pF at the ff corners, where the ladder is also 15 % faster)
Cdec ref vss {2p*cscale}
* ---- local wire loads
Cw_t0 t0 vss {0.15f*wscale*cscale}
Cw_t1 t1 vss {0.15f*wscale*cscale}
Cw_t2 t2 vss {0.15f*wscale*cscale}
Cw_t3 t3 vss {0.15f*wscale*cscale}
Cw_t4 t4 vss {0.15f*wscale*cscale}
Cw_t5 t5 vss {0.15f*wscale*cscale}
Cw_t6 t6 vss {0.15f*wscale*cscale}
Cw_t7 t7 vss {0.15f*wscale*cscale}
Cw_t8 t8 vss {0.15f*wscale*cscale}
Cw_t9 t9 vss {0.15f*wscale*cscale}
Cw_t10 t10 vss {0.15f*wscale*cscale}
Cw_t11 t11 vss {0.15f*wscale*cscale}
Cw_t12 t12 vss {0.15f*wscale*cscale}
Cw_t13 t13 vss {0.15f*wscale*cscale}
Cw_t14 t14 vss {0.15f*wscale*cscale}
Cw_t15 t15 vss {0.15f*wscale*cscale}
Cw_t16 t16 vss {0.15f*wscale*cscale}
Cw_t17 t17 vss {0.15f*wscale*cscale}
Cw_t18 t18 vss {0.15f*wscale*cscale}
Cw_t19 t19 vss {0.15f*wscale*cscale}
Cw_t20 t20 vss {0.15f*wscale*cscale}
Cw_t21 t21 vss {0.15f*wscale*cscale}
Cw_t22 t22 vss {0.15f*wscale*cscale}
Cw_t23 t23 vss {0.15f*wscale*cscale}
Cw_t24 t24 vss {0.15f*wscale*cscale}
Cw_t25 t25 vss {0.15f*wscale*cscale}
Cw_t26 t26 vss {0.15f*wscale*cscale}
Cw_t27 t27 vss {0.15f*wscale*cscale}
Cw_t28 t28 vss {0.15f*wscale*cscale}
Cw_t29 t29 vss {0.15f*wscale*cscale}
Cw_t30 t30 vss {0.15f*wscale*cscale}
Cw_t31 t31 vss {0.15f*wscale*cscale}
Cw_t32 t32 vss {0.15f*wscale*cscale}
Cw_t33 t33 vss {0.15f*wscale*cscale}
Cw_t34 t34 vss {0.15f*wscale*cscale}
Cw_t35 t35 vss {0.15f*wscale*cscale}
Cw_t36 t36 vss {0.15f*wscale*cscale}
Cw_t37 t37 vss {0.15f*wscale*cscale}
Cw_t38 t38 vss {0.15f*wscale*cscale}
Cw_t39 t39 vss {0.15f*wscale*cscale}
Cw_t40 t40 vss {0.15f*wscale*cscale}
Cw_t41 t41 vss {0.15f*wscale*cscale}
Cw_t42 t42 vss {0.15f*wscale*cscale}
Cw_t43 t43 vss {0.15f*wscale*cscale}
Cw_t44 t44 vss {0.15f*wscale*cscale}
Cw_t45 t45 vss {0.15f*wscale*cscale}
Cw_t46 t46 vss {0.15f*wscale*cscale}
Cw_t47 t47 vss {0.15f*wscale*cscale}
Cw_t48 t48 vss {0.15f*wscale*cscale}
Cw_t49 t49 vss {0.15f*wscale*cscale}
Cw_t50 t50 vss {0.15f*wscale*cscale}
Cw_t51 t51 vss {0.15f*wscale*cscale}
Cw_t52 t52 vss {0.15f*wscale*cscale}
Cw_t53 t53 vss {0.15f*wscale*cscale}
Cw_t54 t54 vss {0.15f*wscale*cscale}
Cw_t55 t55 vss {0.15f*wscale*cscale}
Cw_t56 t56 vss {0.15f*wscale*cscale}
Cw_t57 t57 vss {0.15f*wscale*cscale}
Cw_t58 t58 vss {0.15f*wscale*cscale}
Cw_t59 t59 vss {0.15f*wscale*cscale}
Cw_t60 t60 vss {0.15f*wscale*cscale}
Cw_t61 t61 vss {0.15f*wscale*cscale}
Cw_t62 t62 vss {0.15f*wscale*cscale}
Cw_t63 t63 vss {0.15f*wscale*cscale}
Cw_c0b c0b vss {0.15f*wscale*cscale}
Cw_c1b c1b vss {0.15f*wscale*cscale}
Cw_c2b c2b vss {0.15f*wscale*cscale}
Cw_c3b c3b vss {0.15f*wscale*cscale}
Cw_c4b c4b vss {0.15f*wscale*cscale}
Cw_c5b c5b vss {0.15f*wscale*cscale}
Cw_a0 a0 vss {0.15f*wscale*cscale}
Cw_a1 a1 vss {0.15f*wscale*cscale}
Cw_a2 a2 vss {0.15f*wscale*cscale}
Cw_a3 a3 vss {0.15f*wscale*cscale}
Cw_a4 a4 vss {0.15f*wscale*cscale}
Cw_a5 a5 vss {0.15f*wscale*cscale}
Cw_a6 a6 vss {0.15f*wscale*cscale}
Cw_a7 a7 vss {0.15f*wscale*cscale}
Cw_a8 a8 vss {0.15f*wscale*cscale}
Cw_a9 a9 vss {0.15f*wscale*cscale}
Cw_a10 a10 vss {0.15f*wscale*cscale}
Cw_a11 a11 vss {0.15f*wscale*cscale}
Cw_a12 a12 vss {0.15f*wscale*cscale}
Cw_a13 a13 vss {0.15f*wscale*cscale}
Cw_a14 a14 vss {0.15f*wscale*cscale}
Cw_a15 a15 vss {0.15f*wscale*cscale}
Cw_a16 a16 vss {0.15f*wscale*cscale}
Cw_a17 a17 vss {0.15f*wscale*cscale}
Cw_a18 a18 vss {0.15f*wscale*cscale}
Cw_a19 a19 vss {0.15f*wscale*cscale}
Cw_a20 a20 vss {0.15f*wscale*cscale}
Cw_a21 a21 vss {0.15f*wscale*cscale}
Cw_a22 a22 vss {0.15f*wscale*cscale}
Cw_a23 a23 vss {0.15f*wscale*cscale}
Cw_a24 a24 vss {0.15f*wscale*cscale}
Cw_a25 a25 vss {0.15f*wscale*cscale}
Cw_a26 a26 vss {0.15f*wscale*cscale}
Cw_a27 a27 vss {0.15f*wscale*cscale}
Cw_a28 a28 vss {0.15f*wscale*cscale}
Cw_a29 a29 vss {0.15f*wscale*cscale}
Cw_a30 a30 vss {0.15f*wscale*cscale}
Cw_a31 a31 vss {0.15f*wscale*cscale}
Cw_b0 b0 vss {0.15f*wscale*cscale}
Cw_b1 b1 vss {0.15f*wscale*cscale}
Cw_b2 b2 vss {0.15f*wscale*cscale}
Cw_b3 b3 vss {0.15f*wscale*cscale}
Cw_b4 b4 vss {0.15f*wscale*cscale}
Cw_b5 b5 vss {0.15f*wscale*cscale}
Cw_b6 b6 vss {0.15f*wscale*cscale}
Cw_b7 b7 vss {0.15f*wscale*cscale}
Cw_b8 b8 vss {0.15f*wscale*cscale}
Cw_b9 b9 vss {0.15f*wscale*cscale}
Cw_b10 b10 vss {0.15f*wscale*cscale}
Cw_b11 b11 vss {0.15f*wscale*cscale}
Cw_b12 b12 vss {0.15f*wscale*cscale}
Cw_b13 b13 vss {0.15f*wscale*cscale}
Cw_b14 b14 vss {0.15f*wscale*cscale}
Cw_b15 b15 vss {0.15f*wscale*cscale}
Cw_c0 c0 vss {0.15f*wscale*cscale}
Cw_c1 c1 vss {0.15f*wscale*cscale}
Cw_c2 c2 vss {0.15f*wscale*cscale}
Cw_c3 c3 vss {0.15f*wscale*cscale}
Cw_c4 c4 vss {0.15f*wscale*cscale}
Cw_c5 c5 vss {0.15f*wscale*cscale}
Cw_c6 c6 vss {0.15f*wscale*cscale}
Cw_c7 c7 vss {0.15f*wscale*cscale}
Cw_d0 d0 vss {0.15f*wscale*cscale}
Cw_d1 d1 vss {0.15f*wscale*cscale}
Cw_d2 d2 vss {0.15f*wscale*cscale}
Cw_d3 d3 vss {0.15f*wscale*cscale}
Cw_e0 e0 vss {0.15f*wscale*cscale}
Cw_e1 e1 vss {0.15f*wscale*cscale}
.ends refdac

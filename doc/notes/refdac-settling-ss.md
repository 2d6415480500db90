# refdac: full-scale step 4 mV off after 20 ns at the slow passives

**What failed.** The 0 -> 63 step is 1.35 mV from final after 20 ns at tt (0.5 LSB is
1.75 mV), but 4.72 mV at ss_hot and 4.27 mV at ss_cold (locked corners, not run before),
4.47 mV at ss_cold with vdd 0.735 V, 4.13 mV at ff_hot and 3.82 mV at ff_cold with R and C
x 1.15 (tb_refdac). With R and C x 0.85 it is 0.3 to 0.4 mV.

**Why.** tau is the tap's Thevenin resistance (1.5 kohm x rscale at code 63) plus the tree,
times 2 pF x cscale: rscale x cscale = 1.32 turns ~3.8 ns into ~5 ns, and 20 ns is then 4
tau. The ladder current (100 uA budget) fixes the Thevenin resistance and R2 fixes the 2 pF.

**Fix (proposed).** Give the DAC the time rather than the current: `SettleCycles` in
rtl/erdwin_logic.sv from 18 to 22 (28 ns for the DAC instead of 20, plus the 16 ns from
slicer to word). A short step deck with tb_refdac's loads (4.47 mV at 20 ns, as tb_refdac)
gives 0.97 mV after 28 ns at ss_cold with vdd 0.735 V (1.42 mV after 26 ns) and 1.09 mV at
ss_hot. Each code change then blanks 8 ns longer (44 ns): a scan point at the reset
settings (8 words, 16 ns) takes 60 ns instead of 52. The logic bench and the flow rerun on
the new parameter; the plan's "DACs settle within 20 ns" becomes 28.

# slicer: 2 mV resolved in 48 to 57 ps at the slow crossings

**What failed.** tb_slicer ck-to-q at 2 mV overdrive: 48.4 ps at ss_cold with vdd 0.735 V,
57.1 ps at ss_hot and 52.8 ps at ss_cold with R and C x 0.85, against 40 ps at ss. The
locked ss_hot gives 61.7 ps (pending item slicer_speed_ss), so the crossings sit inside
the known miss. margin_rx keeps 46.9 ps of setup (ss_hot with fast passives) against
50.6 ps at the locked ss_hot.

**Why and fix.** As in pending slicer_speed_ss: the SR latch adds about 12 ps to the
StrongARM's decision. No new cause at the crossings.

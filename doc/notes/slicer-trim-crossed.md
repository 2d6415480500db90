# slicer: trim not monotonic with the fast passives, short of 47 mV with the slow ones

**What failed.** The trim's steps at the carries change sign with the passives. Toggle
points in mV (schematic, no mismatch; tb_slicer, and a copy of it with 16-ns windows of
+-24 mV where a toggle point fell outside tb_slicer's +-8 mV window):

| run | code 0 | 15 -> 16 | 31 -> 32 | 47 -> 48 | code 63 |
|---|---|---|---|---|---|
| tt (tb_slicer) | -42.7 | +0.98 | +0.44 | +0.44 | +49.4 |
| ss_hot, locked (tb_slicer) | -45.0 | +3.08 | +3.36 | +2.54 | above +55 |
| ff_hot, locked (tb_slicer) | -47.7 | +0.18 | **-0.61** | **-0.35** | above +55 |
| ff_cold, locked (tb_slicer) | -42.5 | -0.08 | **-1.66** | **-0.87** | +47.6 |
| ss_hot, R and C x 0.85 (wide windows) | -55.5 | **-1.58** | **-2.74** | **-2.70** | +66.7 |
| ss_cold, R and C x 0.85 (tb_slicer) | -50.8 | **-2.19** | **-4.03** | **-2.71** | above +55 |
| ff_hot, vdd 0.665 V (tb_slicer) | -47.4 | **-0.61** | **-1.66** | **-0.88** | +54.7 |
| tt, vdd 0.665 V, vddq 0.42 V (tb_slicer) | -43.0 | +0.71 | **-0.34** | +0.18 | +48.9 |
| ff_hot, R and C x 1.15 (wide windows) | **-36.3** | +3.81 | +4.96 | +3.04 | +47.4 |
| ff_cold, R and C x 1.15 (wide windows) | **-32.5** | +2.66 | +3.03 | +1.49 | **+40.1** |

With the fast passives the trim steps backwards at the carries (up to 4 mV, 2.7 codes), at
the locked ff corners (whose passives are the fast ones) as well, which tb_slicer had only
run at tt; with the slow ones it leaves gaps of 5 mV and reaches only -32.5 / +40.1 mV
(ff_cold) against the plan's +-47 mV. The slicer still resolves and decides at every crossing.

**Why.** Each trim branch is a PMOS switch on the tail in series with a resistor. Bits 0 to 2
are resistor branches (349k, 199k, 84.5k against a ~30 kohm 1-fin switch), while bits 3 to 5
and the fixed branch are about half switch (27.3k with 1 fin, 18.8k with 2, 8.47k with 4,
8.7k with 4). The low bits' weights follow 1/rscale; the high bits' follow the switches
as much as the resistors. At a carry (31 -> 32: bits 0..4 against bit 5) the difference of
those two groups is the step. ss_hot and ss_hot with fast passives share transistors,
temperature and supply; the passives alone turn the 31 -> 32 step from +3.4 to -2.7 mV.
The whole trim scales with 1/rscale, so the slow passives shorten the reach.

**Fix (proposed, cells/slicer.sp).** Give every branch the same switch share, about 10 %:
switch fins as the branch conductance (a 1-fin switch is ~30 kohm; bits 0 and 1 stay at 1
fin, bit 2 at 3, bit 3 at 5, bit 4 at 9, bit 5 and the fixed branch at 19, the di-side
dummies the same), each resistor lowered by the switch resistance it loses, then one
correction pass from measured weights as in doc/notes/slicer-trim-weights.md. The carries
then follow the passives with the low bits. Centre the unit so that the reach is +-47 mV at
rscale 1.15 (about 1.7 mV a code at tt, an estimate). Cost: about 85 more fins of switch
junction on the tail (di's dummies included), which slows the tail's rise: check ck-to-q
at ss_hot (61.7 ps already, against 40). Not simulated here.

# slicer: slow reset and slow decision in the first cuts

**Incomplete reset.** With 1-fin resets on di and dr, di/dr were still at 40..70 mV when
the next evaluation began (scratch run `s1`, tt): the resets also drain the tail through
the pair. Fix: 3-fin resets on di and dr.

**Decision time.** With a 6-fin tail, 4-fin cross-coupled PMOS, 3-fin cross NMOS and a
3-fin NAND latch, ck-to-q at tt was 48..50 ps at 2 mV and 42 ps at 50 mV (tb_slicer, tt,
slicer_v1); of this the NAND latch takes ~12 ps and the clock inverter 4 ps. Fix: tail 10
fins, cross PMOS 6, cross NMOS 4, NAND 4, trim switches halved (the tail junction shrank
from 50 to 28 fins): 44 ps at 2 mV and 29..36 ps at 50 mV (tb_slicer, tt, final cell);
61 ps at 2 mV at ss_hot (margin_rx).
The plan's "resolves 2 mV in 40 ps at ss" is not met as ck-to-q; see
doc/notes/temperature-speed.md for the ss numbers (the StrongARM outputs alone, without
the SR latch, are what fits 40 ps).

# slicer: trim bits not binary (switch resistance at a low tail voltage)

**What failed.** With R_k = R_0 / 2^k and 1-fin switches, the measured bit weights at tt
were 1.1, 2.9, 6.1, 10.1, 21.1, 43.0 mV; the 15 -> 16 step was 4.9 mV and 0 -> 1 0.7 mV
(benches/tb_slicer.sp at tt, runs of 20:29 and 20:41).

**Why.** A trim switch is a PMOS with its gate at 0 V and its source on the tail, which
starts each evaluation near 0.2..0.4 V: its Vsg, and so its resistance, changes through the
integration window. A 1-fin switch acts like ~30 kohm in series, which is 10 % of bit 0's
branch but 40 % of bit 3's.

**Fix.** Switch fins grow with the bit (1, 1, 1, 1, 2, 4; fixed branch 4) and each resistor
was set from the measured weights (one correction pass: branch resistance x measured weight
/ target weight). Result at tt: code 0 -42.7 mV, code 63 +49.4 mV, mean step 1.46 mV,
steps at the carries 0.44..0.98 mV, no reversal at the codes measured (tb_slicer, tt, final
`cells/slicer.sp`). Bit 0 is still the weakest; the steps between 0.4 and 1 mV at carries
are the remaining nonlinearity. The trim is not checked code by code (10 of 64 codes are
swept); a full sweep is 64 x 8 ns of transient.

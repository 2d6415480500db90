# tb_dline: codes 3 and 4 read the same delay

**What failed.** The first 64-code run of the reworked tb_dline at ss_hot gave equal delays
at codes 3 and 4 and at 7 and 8, and a double step into codes 3 and 6.

**Why.** The enables were written `{vdd*(3<code)}`; in a brace expression ngspice 45 reads
(3 < code) as true at code = 3 (a one-line deck with code = 3 and 7 showed en3 and en7 high).
The old deck's `{vdd*(code>k)}` form is open to the same reading.

**Fix.** Compare against half-integers: `{vdd*(code>3.5)}`, and `abs(swk-3)<0.5` for the
switched unit.

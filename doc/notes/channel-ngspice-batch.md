# channel: ac measures in ngspice batch mode

**What failed.** (1) `benches/chan_ac.sp` with `.meas ac ... vdb(x)` and a `.control`
block (for `wrdata`): under `ngspice -b` the control block's `run` measured correctly.
Then batch mode ran the circuit a second time and stopped with "can't parse 'vd'" and
"no data saved for A.C. Small signal analysis", so `run_deck.sh` rejected the run.
Without `run`, the control block ran before any analysis ("no such vector").
(2) `.meas ac ... vm(a,b)` (a differential node pair) is not found ("no such vector as
v(a,b)"). (3) A `.meas` can't take another measure's result as its `when` value
("Undefined parameter").

**Fix.** The decks that write with `wrdata` do `run`, `wrdata`, `rusage time`, `quit` in
their control block. `quit` stops the second batch run, and `rusage time` prints the
"Total analysis time" line that `run_deck.sh` looks for. Differences of node voltages are
formed with `let` in the control block and measured there (`meas ac z0_ohm find z0r
at=8g`). Thresholds are `.param` expressions (`chan_xtalk.sp`: half the settled high
level from the line's Rdc).

**Also.** The first Z0 figure, sqrt(Im Zsc / Im Yoc), read 47.7 ohm at tt. It treats the
line as low-loss, and it is not: R is 0.7 times wL at 8 GHz. `chan_ac.sp` now takes
series Z = gl Zc and shunt Y = gl/Zc from the open and short impedances (Zc =
sqrt(Zsc Zoc), tanh gl = sqrt(Zsc/Zoc)), and then Z0 = sqrt(Im Z / Im Y) = 50.3 ohm.

# rxclk benches: operating point and run_deck

**What failed.** Decks with ASAP7 OSDI devices that carry no current (the delay line's
unit capacitors, an idle inverter at ss_cold) made run_deck report a failure. ngspice's
first operating-point attempt printed "singular matrix" on an internal node
(`n.x...#t` or `#di`). ngspice recovered by gmin or source stepping, but run_deck greps
for that text.
**Fix.** The benches start the transient with `uic` and give `.ic` where the state
matters (ckamp's vref, rxclkdiv's flops). `.option noopiter` helped in some decks but not
all.

**What failed.** A deck that runs its transients from `.control` (tb_dline, tb_rxclk) was
reported as failed although every measure passed. run_deck looks for "Total analysis
time" in the log, and ngspice prints that line in .control mode only on request (and not
after `destroy all` with `rusage totaltime`).
**Fix.** `rusage time` as the last command of the .control block.

**Also.** In .control, `$&const.x` does not substitute. A value that has to survive
`destroy all` goes into a string variable (`set vhs = "$&vhv"`, then `$vhs`).

# blocks_offset: 32.5 CPU minutes a corner against 3

**What failed.** The budget is about 3 CPU minutes a corner for the twenty seeds at ss_hot;
`benches/blocks_offset.py --corner ss_hot --jobs 2` took 32.48 CPU minutes (calibration
28.32, residual 4.15; commit 1f00c08, schematic), about 16 minutes of wall time.

Other corners, same command and commit, twenty seeds: ss_cold 31.87 CPU minutes (2 decks
rerun at 1 ps), ff_hot 44.67 (26 of 40 decks rerun at 1 ps). tt on seeds 1 to 3 only:
6.43 CPU minutes (5 of 6 decks rerun at 1 ps), about 43 for twenty at that rate. ff_cold
did not fit the time left for twenty seeds: a run on seeds 1 to 8 with one process was
stopped during seed 6, about 2.5 CPU minutes a seed.

**Why.** The cost is BSIM-CMG device evaluations times time steps. One seed's calibration
deck holds three slicers with their clock buffers and loads (about 160 devices) and takes
about 770 steps a simulated ns at 2 ps: 6.7 CPU s a ns at ss_hot. offcal walks six times
(even, odd, four monitor bands) from code 32, two decisions a code, one slicer at a time as
the logic does, so a seed needs 6.1 to 20.6 ns (mean 14.3 ns) of calibration. Twenty seeds
side by side in one netlist would cost the same device-steps. The residual deck (five
slicer copies, 1.75 ns) is 12 s a seed. Measured pieces (ss_hot, seed 1): three slicers on a
PRBS pad without offcal 4.5 ms a step; with offcal, bridges and loads 5.9 ms; pulse sources
for offcal's edges about 15 % more than edges made inside the wrapper; a follower and
switch holding q, 12 % more (dropped).

**What would bring it down (not done).** Fewer decisions only where the logic allows it:
the walk already reads one decision a code (doc/notes/blocks-offset-reads.md). Calibrating
the even and odd slicers while the monitor walks its bands would change what the row asks
(one slicer at a time, the others slicing traffic). A relaxed step or tolerance (2 ps is
the project's step; 5 ps cut the steps by 39 % in a 3 ns run, 10 ps lost clock edges) needs its own
check against these figures. At tt the deck needs 1 ps (doc/notes/blocks-offset-cosim.md),
about 1.6 times the cost of ss_hot a seed.

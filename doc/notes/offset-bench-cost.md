# offset bench: four words a decision at 8.3 to 16.5 CPU minutes a corner

The offset bench (`benches/bench.py offset`, benches/blocks_offset.py) now runs offcal with
the logic's CalWords = 4 over the twenty seeds. With the single calibration deck of
commit ee960a1 that would have cost about 31 CPU minutes at ss_hot against the 15 a corner
of the plan: seeds 1, 2 and 11 took 4.65 CPU minutes (1.55 a seed; slicer of commit
849cb03, schematic). Most of it went into device evaluations that the row does not read.

**What the calibration deck simulated that its row does not read.** Measured on the first
5 ns of seed 11's calibration deck at ss_hot (`rusage all`, schematic, slicer of ee960a1):

| deck | timepoints | iterations | CPU s |
|---|---|---|---|
| as it was: pulse sources, three slicers as transistors | 5042 | 17004 | 17.7 |
| clocks and offcal's edge as B sources of time | 2802 | 11514 | 14.8 |
| and `xtrtol=7` | 2558 | 10448 | 11.5 |
| and only the slicer under calibration as transistors | 2558 | 9658 | 4.1 |

- Breakpoints: six pulse sources put 24 corners in each 125 ps period, and ngspice cuts its
  step after each one, so the step averaged 1 ps under the 2 ps limit.
- Two slicers of three idle on the pad: with cal on, the pad reaches the slicer under
  calibration only through its open isolation gate, yet the two others cost two thirds of
  the device evaluations. Each walk now has its own deck (cal_even, cal_odd, cal_monitor),
  in which the other two slicers are their input capacitance on the pad and on their
  reference. offcal enters each deck at its first slicer and walks as the logic does.
- trtol: ngspice sets trtol to 1 when XSPICE devices are present; `xtrtol=7` gives it back
  the default of the analog decks.

**Checks (ss_hot, seed 11, slicer of 849cb03).** Each change was held to the same codes:

| run | trims e, o, bands 0 to 3 |
|---|---|
| three decks, pulse sources, trtol as before | 27, 26, 40, 40, 38, 37 |
| three decks as committed (c8be72f) | 27, 26, 40, 40, 38, 37 |
| monitor deck with the even and odd slicers as transistors slicing the traffic | –, –, 40, 40, 38, 37 |
| monitor deck with the PRBS advanced 156 bits (the single deck's data at each read) | –, –, 40, 40, 38, 37 |

A longer step does not hold the codes: with 5 ps, the single deck at four words (slicer of
ee960a1) kept odd 25 against 26, band 1 41 against 40 and band 3 39 against 38, and with B
sources 4 ps and 3 ps stopped on "timestep too small" at 3.1 and 4.9 ns. The step stays 2 ps.

**Open.** The single deck of ee960a1 (that commit's benches/blocks_offset.py with
`--words 4`, slicer of 849cb03) and the three decks disagree
by one code in 5 of 18 walks on seeds 1, 2 and 11 (seed 1: even 34 against 35, band 2 37
against 36; seed 2: band 1 20 against 21; seed 11: bands 2 and 3 39 and 38 against 38 and
37). None of the runs above reproduces the single deck's codes, so the cause is not the
attached slicers, the data or the numerics; what is left is the walk's start time (the
monitor walks from about 11 ns in the single deck, from 1 ns in its own deck). A code near
the toggle is decided by four reads, so one code is the walk's own resolution there.

**Result.** `python3 benches/bench.py offset --corner C`, twenty seeds, two ngspice
processes, schematic. ss_hot and ff_hot at commit c8be72f (other slicers at 0.71 fF on the
pad), ss_cold and ff_cold at 0957480 (1.12 fF; the tree differed from it in comments and
documents only), tt at e0a2a93:

| corner | cpu_min_offset | calibration | residual | decks rerun at 1 ps | offset_trimmed_mv |
|---|---|---|---|---|---|
| ss_hot | 8.34 | 6.05 | 2.25 | 0 of 80 | 7.12 |
| ss_cold | 9.25 | 6.70 | 2.51 | 0 of 80 | 5.55 |
| ff_hot | 10.05 | 6.55 | 3.46 | 17 of 80 | 6.91 |
| ff_cold | 16.50 | 11.64 | 4.82 | 53 of 80 | 5.38 |
| tt | 10.84 | 7.62 | 3.18 | 20 of 80 | 6.86 |

**ff_cold fails the 15 minutes.** 53 of its 80 decks stopped at the 2 ps step on "timestep
too small" and ran again from the start at 1 ps, 16 of the 20 residual decks among them.
Seed 4's residual deck, run again at 2 ps, stopped at 1.4665 ns with "trouble with node in_o",
about 33 ps after the odd slicer's clock, as its q rises through mid-swing. Tried on that
deck: a tanh in place of the search's step in direction, `itl4=50`, `abstol=1e-9` and trap
all stopped at the same place or earlier; `rshunt=1e10` finished it. As a second run before
1 ps (commit 217facf, reverted in 2114572) rshunt finished only 6 of the 53 decks at ff_cold
and raised the corner to 18.63 CPU minutes. Not fixed. A rerun repeats a whole deck: one deck
a residual case and one a monitor band would repeat a fifth or a quarter of it, but each
band's walk would then start at 1 ns, which is what the open item above leaves unexplained.

**The walk check failed at tt (fixed).** The first tt run stopped at seed 14: "slicer 1
kept 33, its reads give 34". The wrapper printed the last word's bit as the read, not
offcal's decision over its four words (the check was written for one word): at code 32 the
last word read 0 while the decision was 1. *Fix (a5e7d99):* the read line prints the
decision as offcal makes it, at least half the bits of its words.

The residual deck (five slicer copies, 1.75 ns) keeps its pulse sources: with B sources its
search missed the 0.25 mV bracket at seed 11 (-0.02 to +0.63 mV), since the longer steps
across the search's 1 ps charge ramps put the wrong charge on x.

# dccsense: offset sigma 0.48 ps over seeds

**What failed.** Over seeds 1 to 20 at ss_hot the first sensor's flip point had a sigma of
0.48 ps and a largest magnitude of 0.875 ps (`benches/dcc_runs.py seeds`, commit 3b4ed37,
schematic), against about 0.3 ps wanted: at 0.48 ps the loop's code can sit one 1.5 ps step
off at ss_hot on a bad seed.

**Why.** Two causes. The bench read the second strobe, when the phase latch's own offset had
settled to 90 % only, so each seed's figure was part sensor and part settling. And the
devices that time q's and qb's edges were 2 and 4 fins (15 mV / sqrt(nfin): 7.5 to
10.6 mV a device): the pulse NAND's 4 + 4 stack sets when sb falls, the latch NAND's 4-fin
pull-up when q rises. Once the phase latch was sized up, the StrongARM's 8 + 8 latch set
most of what was left (20 seeds: sigma 0.344 ps, largest 0.83 ps, with a 128-fin pair and
that latch; commit 11041c7).

**Fix.** The flip point is read from the settled state: a first run gives the phase
latch's own mean difference, and the bisection's runs start the means there (tb_dcc.sp part
2), checked against a bisection after 20 ns of settling (part 4). The pulse NAND's stack is
12 + 12, the latch NANDs' pull-ups 12 and stacks 16 + 16, the StrongARM's pair 128 fins and
its latch 24 + 24. Each clock pin grows from 2 + 2 and 2 + 4 fins to 2 + 2 and 2 + 12
(0.45 fF at ss_hot, equal on dck and dckb); the pin dummies in rx.sp and the clock decks
follow. Over seeds 1 to 20 at ss_hot: sigma 0.300 ps, largest 0.637 ps, mean −0.098 ps
(`benches/dcc_runs.py seeds`, commit 20d06ec, schematic).

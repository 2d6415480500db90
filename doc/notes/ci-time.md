# CI time: over the 60 minutes on 8 cores

**What failed.** `bash .ci/run` on a clean clone took 81 minutes on eight cores in the
first CI run with the trained lane, against the 60 then allowed. The lanes set the time: each
recomputes the block decks at its seed (about 12 CPU minutes on three processes), then
simulates 629 bits of the whole lane on one process, 2.9 CPU s a bit alone and 3.7 to 4.5
s a bit with seven other benches on the machine; after them the planted faults rerun the
blocks bench at five corners.

**Why.** signoff runs up to eight bench runs at once and starts them in the order of the
rows, lanes first; the blocks bench's decks, three processes each, ran beside the lanes'
and slowed them, and the faults come only after every bench has ended. The lane's own cost
is device evaluation (87 % of ngspice's transient time, doc/notes/lane-simulation-speed.md).

**Attempts.**

| # | change | CI run | wall time |
|---|---|---|---|
| 1 | the blocks bench's decks on one process | the landed run of commit 149a81c | 73 min (4,375 s) |
| 2 | the lane's divider start read from its own run, so no separate 165 CPU s start run on the lane's path; `.save` of the bench's vectors; the blocks bench starts a deck only onto an idle core (fewer ngspice processes than cores) | clean clone of 8208bce, `bash .ci/run` | 61.1 min (3,663 s): build and tests 2.2, benches 48.1, faults 10.7 |
| 3 | the blocks bench fills every core idle at a pass (the faults' lone fifth run gets three); the tools, model and packages built side by side | clean clone of b8ba2e7, `bash .ci/run` | 62.4 min (3,742 s): build and tests 1.7, benches 50.5, faults 10.2 |

Tried on the lane deck and dropped (doc/notes/lane-simulation-speed.md): looser trtol,
chgtol and reltol (at most 2.6 % fewer iterations, the eye moved 0.7 to 2.4 mV), a 4 ps
maximum step (stopped: timestep too small), B sources without breakpoints (fewer points,
but 11 to 18 % more CPU).

The third attempt cut the build by half a minute and the faults by half a minute, but the
blocks runs that now took every idle core at once slowed the lanes beside them: the
benches took 2.3 minutes longer. Between attempts 2 and 3 the spread is within what one
run to the next can move.

**Since.** The run of commit 5c1d851 (clean clone, `bash .ci/run`) took 87.4 minutes (5,244 s:
build and tests about 2.3, benches 66.8, faults 18.4). It was not a clean timing: a lane
at ss_hot (`benches/bench.py lane --corner ss_hot`) and the last decks of the crossed-corner sweep shared the machine for
its first half hour, and the lanes' CPU a bit rose to 3.5 to 4.5 s. It also adds work the
earlier runs did not have: the sso bench (two runs beside the lanes; ngspice's analysis time
1,122 s at ss_hot and 1,175 s at ss_cold in this run, 425 and 476 s when run alone) and a third planted fault (refdac_tree_gate_swap), so the faults rerun the blocks
bench at five corners twice (the two blocks faults took 924 and 1,099 s side by side). It
is a measurement, not a fourth attempt at the cut.

**Benches split by what they measure.** The blocks bench had run the model's decks and
training, so each planted circuit fault reran them at five corners. Now `blocks` holds
the block rows alone (the ladders from the DAC deck, 0.5 CPU minutes a corner), `model`
the model's decks and training (the `model.*` rows) and `lane` the lane; the decks run a
fixed three ngspice processes. Two runs on clean clones with nothing else on the machine
except where said:

| commit | wall | build and tests | benches | faults | verdict |
|---|---|---|---|---|---|
| c955804 | 74.3 min (4,460 s) | 2.1 | 57.2 | 15.2 (a model bench at ss_hot, 3 processes, shared its first 8 minutes) | SIGNOFF FAIL: model_sampling_phase 4.26 ps at ss_hot (model-clock-deck-settling.md) |
| bbbdae0 | 81.4 min (4,888 s) | 2.2 | 63.2 | 16.0 | SIGNOFF OPEN, three faults caught |

The faults' stage did not fall below 8 minutes: signoff runs a fault's reruns two at a
time, so the model fault's five model runs take three waves, and a model run takes about
5.3 minutes of wall time on its three processes, set by the pulse deck followed by a
clock deck. The clock decks' longer hold (3.2 ns against 1.6 ns, for the model's accuracy)
added about 20 % to their CPU time and 2.5 CPU minutes to each model run (13.2 to 14.2
against 10.6 to 11.9), which the lanes carry too.

**What is left.** The faults' rerun of the model bench comes in three waves of two runs.
The lane's cost per bit follows its device count; the delay lines alone hold 444 devices. The redesign candidate explored since
(doc/notes/rxclk-dline-match.md) has 168 devices a line, about 7 % fewer devices in the
lane, and its review (D1 to D13, doc/design_review.rst) asks for more fins, not fewer
devices; so the line is no large cut. A fault on the blocks bench adds five short runs
(0.5 CPU minutes each today); one on the model bench adds three waves of model runs.

**Run of 30deda1.** 90.3 minutes of wall time, 506.9 CPU minutes (benches 69.4, faults
17.8; three ngspice processes of another run shared the machine for about five of the
first ten minutes). The lanes took 52 to 65 CPU minutes each (3.7 to 4.8 CPU s a bit), and
the logic bench 11.5 with its drift and scan-depth cases; its planted fault reruns it.

**Run of 34fc12c.** 100.5 minutes of wall time, 661.0 CPU minutes (benches 75.7, faults
22.2; nothing else on the machine). What it added: the blocks bench's offsets, lines and
scan decks at two seeds, 16.4 to 20.2 CPU minutes a corner beside the other benches (12.7
to 16.2 alone), at five corners and again for the blocks fault; their three modules start
six ngspice processes at once beside the lanes, whose CPU a bit stayed at 3.6 to 4.5 s.
The twenty seeds (about 90 CPU minutes a corner) run only in make blocks-seeds.

**Run of 751e266.** 40.6 minutes of wall time, 288.6 CPU minutes (signoff's spec stage
34.3, faults 5.1; nothing else on the machine). The one-chain delay line (127 transistors
a line against 222) and ckamp's one buffer pair a line took the lanes to 1.5 to 2.0 CPU s
a bit, 20.9 to 26.2 CPU minutes each; the block benches split by what they measure, so
the ladder fault reruns only the DAC deck (0.2 CPU minutes a corner) instead of the whole
blocks bench; the clock bench at ten seeds is 15.7 to 17.0 CPU minutes a corner. The run
of 7c53fb0 before it (38.8 minutes) failed on the lane's start window at ss_hot and the
sso deck's old node names (doc/notes/lane-start-window-ckamp.md). What is left over two
cores' 240 CPU minutes: the lanes (117) and the clock bench (82).

**Twenty seeds in CI.** The clean-clone run of a4a25dc (`bash .ci/run`, empty HOME; a run of
the flow script shared two cores for its middle 34 minutes) took 76.9 minutes and 484.6 CPU
minutes, within the plan's 80 and 560: lanes 143.3, clock 197.2 at twenty seeds (34.3 to
43.4 a corner, over its 20), offset 48.2 (within its 15 a corner), model 30.6, planted
faults 7.2 minutes of wall time. It stays over the 60 minutes and 240 CPU minutes of the
two-core aim.

# Blocks: model decks, cost and failures

The block decks of benches/model_decks.py give the model its parameters at one corner and
seed. Each entry says what failed, why, the fix, and the run that showed it (run folders
under build/run/blocks/).

**1. A corner cost well over its budget.** The first tt run spent 170 CPU s on each of two
pulse runs (1 ps step), 140 s on each toggle deck, and the clock deck ran at about 100 CPU
s per simulated ns (34 ns planned). *Why:* the step, not the device count, set the cost in
the pulse and slicer decks; the clock deck had a second cause (entry 2). *Fix:* one pulse
run at 2 ps (the lane's step), quiet until T_QUIET and with the lone 1s after it: the quiet
lane is that run's last word period before T_QUIET, repeated; the toggle search takes 3
decisions a code (entry 5); the clock path is two decks of 31 code steps at 168 ps (entry
7). Runs tt_s0 (the first version of the decks) and new_tt_s0.

**2. The clock deck's replay set a breakpoint every 2 ps.** *Why:* a PWL source makes each
corner a breakpoint, and after a breakpoint ngspice cuts the step to a tenth of the
distance to the next one. *Fix:* the replay, the dq pattern and the code enables are B
sources with `pwl(time, ...)`, which set no breakpoints: 1 ns of the clock deck took 35
CPU s against about 100 (build/run/blocks/speed2, runs A and B). The rest of the clock
deck's cost is its ~1,100 BSIM-CMG devices at about 540 steps a ns: 28 to 31 CPU s a ns
with the ladders as ideal sources or a 4 ps maximum step (runs C and D), so neither was
worth its change to the circuit or the lane's step.

**3. A 4 ps maximum step aborts the slicer decks.** "Timestep too small" at 3 ns on the
slicer's clock input (speed2, run E). *Fix:* 2 ps in every deck, as in the lane.

**4. ngspice extends a B source's pwl past its last point.** The toggle decks aborted at
16.8 ns: trim bit 5, whose list ended on its rising ramp, had run away to 30 V and the
slicer's clock stopped (new_tt_s0, build/run/blocks/dbg_tg). *Fix:* every pwl list ends
with a flat point 1 us after its last one.

**5. The first decision after a trim change is off by up to 2 mV.** With 3 decisions a code
and the trim changing 45 ps before the first, the monitor slicer's band 3 gave one-sided
brackets at codes 16 and 56 and differed from the first run by up to 2.7 mV (new_tt_s0).
*Why:* a trim branch settles through its resistor (349 kohm on bit 0, ~100 ps). *Fix:* each
code's first decision moves nothing and is left out; 3 decisions follow, 4 with a search
twice as wide at codes that carry into bit 2 or above (their steps were predicted worst:
band 3 at tt -1 mV against +0.9 mV at code 16, band 1 at ss_hot 4.1 against 2.9 mV at
code 4). A code whose decisions all agree gives a one-sided bound, counted in each run
(toggle_one_sided_*); the next code starts from it, so its error stays within a search step. The search
brackets the toggle between the highest input that gave 0 and the lowest that gave 1, read
at the input sources (the model's pad voltage and ladder value, without the slicer's own
kickback); this reads 0.35 mV lower than the first run's average of the disturbed input.

**6. The DAC deck's log check failed a deck that had solved.** "Warning: singular matrix"
at the first operating point (floating tree nodes) is followed by gmin stepping that
completes. *Fix:* for the DAC deck that warning is accepted when every gmin stepping that
starts completes, and dac.txt names each op's plot, so a failed op (which leaves the
previous plot current) shows as a repeated name and model_params refuses it. `.option
rshunt=1e12` did not remove the warning.

**7. The clock path's codes.** One edge a code is enough, so the codes step every 168 ps
instead of every 4 clock periods: consecutive units sit on consecutive nodes, so each chain
has a window of 168 - 25 - ~10 ps in which its edge passes the new unit's node after the
unit settled and the next unit's node before it switches, longer than the 125 ps between
its edges. model_params counts an edge for code c only when every unit was settled (on or
off) as the edge passed its node. clock_lo (codes 0..31) holds the whole rx level with the
ladders as ideal sources (they load no clock); clock_hi (32..63) also has the demuxes
replaced by their loads on the clock and data nets; each starts as the lane does, so the
two give the first divider edges at codes 0 and 32.

**8. The quiet lane's samples do not repeat on the clock's edges.** At 2 ps steps the
clock's samples on its edges differ by 1.1 mV (tt) to 3.6 mV (ff_hot) from one word period
to the next, so a 0.5 mV check on them failed (tt_s0 first, ff_hot_s0 at 2 mV), while dq
repeats within 0.4 mV. *Fix:* model_params interpolates the pulse run with cubics, checks
dq's samples (0.5 mV), and checks the clock by its mean (0.5 mV) and its crossings of
vddq/4 (0.5 ps; 0.06 to 0.23 ps in the runs so far).

**9. The dividers rise once before the pad clock arrives.** model_params stopped on "ck2g_rx
rise 0 at 0.119 ns does not follow a traced clock edge" (new_tt_s0). *Why:* from `uic` the
delay lines' nodes settle through a few edges on dck and dckb (0.02 to 0.2 ns) before the
pad clock's first edge (0.43 ns), and the dividers count one of them; the lane starts the
same way and prbs_check counts that rise too. *Fix:* rises before the first traced one
are start rises; rx_first_edge is the first traced rise's pad edge less 4 a start rise.
At tt, seeds 0 and 1, both clock decks (codes 0 and 32) show one start rise and first
edge -15 for both dividers.

**10. The word mapping found too few clean decisions.** "a_even: no offset makes the demux
words equal the dq decisions" (new_tt_s0). *Why:* during the code sweep the sampling
instant moves across the eye, so with a 15 ps guard around each dq edge about half of the
decisions were left out and 16 remained, against 20 required. *Fix:* a 10 ps guard, and an
offset is taken when it has no error on at least 12 decisions and every other offset with
12 or more is wrong on a fifth of them (27 to 29 compared at tt).

**11. The aperture loop started off its first plateau.** The first arrival time's toggle
read -5.0 mV against a plateau of -9.3 mV (the loop, starting at 0, had not converged), so
the 10 and 90 % points were misplaced (new_tt_s0). *Fix:* the loop starts at -10 mV, the
arrival times run from -28 to +44 ps, and model_params refuses a curve whose two end points
on either side differ by more than a tenth of its swing.

**12. At ss_hot the word mapping still failed.** 3 of 34 even decisions disagreed with the
dq bit that model_params assigned them (ss_hot_s1). *Why:* it placed the slicer's sampling
instant 5 ps after its clock crossed vdd/2, but the aperture deck measures 11 to 15 ps at
tt and more at ss_hot, so decisions 5 ps before a dq edge were given the bit before it; and
the start's stray dck edges entered the first word. *Fix:* the sampling instant is each
slicer's t_aperture from the same run, and edges before 1.1 ns are not compared.

**13. Code 32 had no clean dckb edge at ss_hot.** *Why:* with the first step at 1.4 ns and
edges counted from 1.1 ns, a falling pad edge had ~60 ps to reach node 11 of chain b
(~230 ps at ss_hot) before the step, and none of the 125 ps grid fell there; the enable
times were also written 20 ps late, so "off" allowed a passage 15 ps into the ramp. *Fix:*
the first step at 1.6 ns, and steps.txt holds the start of each ramp. (Later 3.2 ns, with
insertion read from 2.6 ns on: model-clock-deck-settling.md.)

**14. At ss_hot the toggle search lost its steps.** 13 to 16 of the monitor bands' 64 codes
had one-sided brackets (ss_hot_s1): the 0.4 and 0.2 mV steps came out near 0. *Why:* the
search's charge pulse ran from 65 to 120 ps after the clock source's rise, and at ss_hot q
settles only ~80 ps after it, so part of each pulse integrated the previous decision.
*Fix:* the pulse runs from 85 to 135 ps (the next sample is at ~150 ps).

**Cost after these fixes** (CPU s a deck, 3 processes; the machine was shared with other
work; ss_hot and ff_cold are their first full runs, whose toggle, cal and aperture decks
were then rerun with fixes 13 and 14 at about the same cost):

| run | pulse | toggles (3) | dac | cal | aperture | clock_lo | clock_hi | CPU s | wall s |
|---|---|---|---|---|---|---|---|---|---|
| tt, seed 0 (tt_s0_v3) | 89 | 76, 69, 70 | 18 | 24 | 42 | 160 | 122 | 669 | 252 |
| ss_hot, seed 1 | 94 | 73, 77, 80 | 29 | 32 | 47 | 169 | 121 | 721 | not printed (build failed, fix 12) |
| ff_cold, seed 1 | 127 | 84, 82, 82 | 32 | 30 | 53 | 201 | 143 | 833 | 332 |

What the cuts cost, measured at tt: the pulse run at 2 ps against two runs at 1 ps puts the
lone 1's peak 0.5 mV lower (164.6 against 165.1 mV) and 1.3 ps earlier, and t_ck0 0.5 ps
later; the toggle search brackets each code within 0.4 mV (0.8 mV at carry codes); moving
the clock decks' first step and the enables' times moved the insertion by at most 0.4 ps.

**15. At ss_cold a second word offset nearly fitted.** "a_odd: more than one offset fits"
(ss_cold_s0): a = -7 had no error on 21 decisions, a = 10 four errors on 28, against the
fifth required of every other offset. *Fix:* another offset must be wrong on at least 2
and a tenth of its decisions; a failure now lists every offset within a fifth.

**16. Latency cross-check (open).** From rx_first_edge, a_even, a_odd, t_ck0, the
insertion at the lane's ddly, t_aperture and the lone 1's peak, the latency at which
prbs_check compares is 1 - 2 rx_first_edge - 2 a_even - n_pulse_even - r for the even bits
and -2 rx_first_edge - 2 a_odd - n_pulse_even - r for the odd ones, r the bits from the
lone 1's peak to the sampling instant of pad edge 0, rounded. Against the earlier transistor
lanes (doubled clock wires, seed 0 or none): tt ddly 20 gives 19 (lane 19); ff_hot 38
gives 19 (lane 19); ss_hot 33 gives 13 (lane 11, params of seed 1); ss_cold 20 gives 16
(lane 14); ff_cold 13 gives 20 (lane 18, seed 1). The samples sit 0.04 to 0.22 UI before
the peak, so r is not in doubt. Three corners differ by 2 bits, one clock period; not
resolved: a lane on the current rx level at ss_hot would show whether the start (which
divider phase the stray start edges leave) or the old wires' extra insertion is the cause.

**17. The reference ladder falls at code 32 at ff_hot.** The DAC deck gave 115.61 mV at
code 31 and 115.10 mV at code 32, and 3.81 mV at code 0 against 2.1 mV at tt (ff_hot_s0);
the tree's off switches leak at 125 C. model_params first refused the table as a failed op
and now prints the largest fall (dac_fall_dref_mv = 0.515 at ff_hot) instead; each op's own
plot name shows that it solved. Left to the ladder's owner: the cell says monotonic by
construction.

**18. At ss_cold the two clock decks gave different first edges.** model_params refused the
folder: "the first divider edges differ between delay codes 0 and 32" (ss_cold, seed 1,
build/run/corners/ss_cold): clock_lo gave -14 for both dividers, clock_hi -13, each after
one start rise. *Why:* the stray rises from `uic` (entry 9) and the divider phase they leave
depend on the delay codes, and the lane starts at its trained codes, not at 0 or 32.
*Fix:* model_params keeps clock_lo's first edges and prints `first_edge_code_dependent`
(1 here); the first edges set only the word boundary's phase, which the logic's bit slip
absorbs in training. `model_decks.py --start DDLY MDLY --params-in DIR --params OUT` runs
clock_lo's circuit and start with both lines held at the lane's codes until a few divider
rises past the pad clock's arrival, and writes OUT with the first edges at those codes
(rx_phase and mon_phase follow them: the model refuses a folder where they disagree mod 4).
Runs (START_EDGES = 14 pad edges past the arrival, 12 in the first row), each with one start
rise a divider:

| corner, seed | codes ddly, mdly | rx_first_edge | mon_first_edge | clock_lo (0) | clock_hi (32) | CPU s |
|---|---|---|---|---|---|---|
| ss_cold, 1 | 0, 0 | -14 | -14 | -14, -14 | -13, -13 | 46 (12 edges) |
| ss_cold, 1 | 20, 36 (trained) | -13 | -14 | | | 55 |
| tt, 1 (params_tt_seed1) | 18, 34 | -15 | -15 | -15, -15 | not rerun | 51 |
| ss_hot, 1 (params_ss_hot_seed1) | 63, 47 | -12 | -13 | -13, -13 | not rerun | 55 |

The full decks at ss_cold, seed 1 then finished (645 CPU s, 245 s wall). The start deck at
codes 0, 0 gives clock_lo's values, as it must. Not run: the lane at ss_cold on the start
deck's folder. Later replaced: at ff_cold this start deck missed a stray edge of the lane's
own start, so the lane bench now reads the first edges from the lane's own run and
`--start` is gone (doc/notes/lane-divider-start-ff-cold.md).

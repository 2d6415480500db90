# Duty-cycle loop: yb trim in dline and the dccsense sensor

The data line's splitter feeds dck (y) and dckb (yb) each through two 16 + 16 trim stages
(cells/dline.sp). yb's stages (`dline_trim`) take the code `dcc0 .. dcc4` (dcc4 the MSB,
offset binary, 16 nominal, a larger code delays dckb more). Each of the two trim nodes, of
opposite sense, carries 31 equal units of 0.36 fF and bit k switches 2^k of them on both, so
a code is one unit on each node. A unit's 2-fin slvt switch sits between the node and its
capacitor, so an off unit loads the node by the switch's drain alone
(doc/notes/dcc-trim-linearity.md). y's stages (`dline_tref`) carry code 16's load on each
node as one on switch of 32 fins and one off switch of 30 fins with their capacitors.
`dccsense` (cells/dccsense.sp) sits on dck and dckb: a rising-edge phase latch (q high from dck
rise to dckb rise, qb the rest), two RC sections of 20 k and 50 fF a side, and a StrongARM
with 128-fin inputs whose decision, on the rising edge of `dcc_ck`, is held in a NOR latch
as `up`.

| Port list | |
|---|---|
| dline | `a ab en0 .. en62 dcc0 dcc1 dcc2 dcc3 dcc4 y yb vdd vss` |
| dccsense | `dck dckb dcc_ck up vdd vss` |
| rx | `... rxm0 .. rxm3 ck2g_rx ck2g_mon dcc0 dcc1 dcc2 dcc3 dcc4 dcc_ck up vdd vss` |
| lane | `... vdd_rx_ext vss_rx_ext gnd dcc0 dcc1 dcc2 dcc3 dcc4 dcc_ck up` |

rx's `dcc0 .. dcc4` drive the data line's trim; the monitor line's trim is tied at 16.
`up` = 1 when avg(q) < avg(qb), that is when dck rise to dckb rise is short of half a period:
the code must go up. The means settle with a slow pole of 2.6 ns (3.5 ns at ss). The logic
runs the loop once, after centring and before word alignment, waiting at least 20 ns between
strobes (160 periods of the 8 GHz clock), and then holds the code. lane.py and
model_decks.py tie the pins at code 16, dcc_ck low and up on 0.5 fF, until the logic gives a code.

## Trim

Run with `benches/dcc_runs.py trim CORNER [wscale=2] [ends]` (tb_dcc.sp part 1, schematic,
commit 3a33769): dck rise to dckb rise (rise) and dck fall to dckb fall (fall) at line code
0, every dcc from 0 to 31 (`ends`: 0, 16 and 31). A step is the move from one code to the
next; INL is against the line from code 0 to 31; "rise − fall" is the largest difference
between the two edges' moves from code 0. dck moves by 0.02 ps at most.

| corner | step 0..31, ps | rise step max / min, ps | fall step max / min, ps | INL rise / fall, ps | rise − fall, ps |
|---|---|---|---|---|---|
| ss_hot | 1.023 | 1.060 / 0.943 | 1.111 / 0.897 | −0.25 / 0.42 | −1.13 (code 28) |
| ss_cold | 0.896 | 0.922 / 0.820 | 0.977 / 0.770 | −0.23 / −0.40 | −1.49 (code 31) |
| ss_hot, wscale 2 | 1.083 | 1.129 / 1.002 | 1.172 / 0.970 | 0.34 / 0.55 | −0.99 (code 28) |
| ss_cold, wscale 2 | 0.960 | 0.992 / 0.876 | 1.028 / 0.837 | −0.24 / −0.35 | −1.00 (code 31) |
| ff_cold | 0.463 | 0.481 / 0.428 | 0.502 / 0.425 | −0.07 / −0.16 | −0.79 (code 31) |

| corner | below 16, ps | above 16, ps | dck, dckb: highest low .. lowest high, V (vdd) |
|---|---|---|---|
| ss_hot | 16.39 | 15.32 | −0.006 .. 0.669 (0.665) |
| ss_cold | 14.31 | 13.47 | −0.010 .. 0.671 (0.665) |
| tt | 10.61 | 10.09 | −0.010 .. 0.707 (0.70) |
| ff_hot | 8.46 | 8.00 | −0.010 .. 0.742 (0.735) |
| ff_cold | 7.40 | 6.95 | −0.014 .. 0.744 (0.735) |
| ss_hot, wscale 2 | 17.52 | 16.05 | 0.004 .. 0.657 (0.665) |
| ss_cold, wscale 2 | 15.37 | 14.39 | −0.006 .. 0.667 (0.665) |

The open-loop even/odd error over twenty seeds is at most 4.6 ps at ss_hot and 3.5 ps at
ff_cold (doc/blocks_seeds.md): the range covers it by 10.7 ps at ss_hot and 3.4 ps at
ff_cold. tt and ff_hot were run at codes 0, 16 and 31 only.

Pad to dck (`benches/run_deck.sh benches/tb_rxclk.sp CORNER`, commit a8e5029, schematic,
both trims at 16), against the line before the trim (the same command on commit 17dd076):

| corner | line code 0, ps | line code 63, ps | before the trim, ps | added, ps |
|---|---|---|---|---|
| tt | 122.9 | 255.1 | 108.2 / 240.4 | 14.7 / 14.7 |
| ss_hot | 168.9 | 385.3 | 152.9 / 369.4 | 16.0 / 15.9 |
| ss_cold | 150.8 | 350.6 | 134.2 / 334.0 | 16.6 / 16.6 |

The added delay is the two stages and code 16's load, the same on y and yb. It moves the
hot-to-cold drift at ss by −0.6 ps (18.1 ps at line code 0 against 18.7 before); the six-bit trim of eight
stages added 75.3 ps at ss_hot (commit 11041c7; doc/notes/dcc-trim-insertion.md).

## Sensor

The phase latch's edges are timed by the pulse NAND's 12 + 12 stack and the latch NANDs'
12-fin pull-ups (16 + 16 stacks for the falls, which count half); the StrongARM has a
128-fin input pair and a 24 + 24 latch. Each clock pin is dcc_pulse's first inverter (2 + 2)
and the NAND's gates (2 P, 12 N): 0.45 fF on dck and on dckb alike, the charge of one
rising edge over vdd at ss_hot. rx.sp holds the same pins as dummies on mck and mckb.

Run with `benches/dcc_runs.py sense CORNER` (tb_dcc.sp part 2, ideal clocks with 15 ps
edges, schematic, commit 20d06ec). One run at err 0 gives the phase latch's own mean
difference over eight periods; five more runs start the means at their settled values
(ideal plus that difference) and strobe once at 1 ns, bisecting err within ±1 ps to
0.0625 ps. The flip point is where the settled difference meets the comparator's threshold,
read as the means' difference at the strobe (the runs' start leaves the means about 0.6 mV
off their settled values, which this reading takes out).

| corner | flip point, ps | phase latch's own, ps | load on dck, fF | CPU s |
|---|---|---|---|---|
| ss_hot | −0.024 | 0.001 | 0.45 | 7.2 |
| ss_cold | −0.029 | 0.001 | 0.44 | 7.9 |
| tt | −0.021 | 0.003 | 0.49 | 7.2 |
| ff_hot | 0.004 | 0.004 | 0.55 | 6.8 |
| ff_cold | 0.002 | 0.004 | 0.56 | 6.9 |

The six runs of one seed cost 7 to 12 CPU seconds at ss_hot on this machine under load
(about 1.5 s of transient each; the rest is ngspice's start).

Against a bisection after settling (`benches/dcc_runs.py settle SEED`, tb_dcc.sp part 4:
means from the ideal values, strobes at 20 and 22 ns, 99.7 % settled, second decision,
0.0625 ps), settled against one-strobe: seed 3 (the worst) −0.656 against −0.637 ps
(commit 20d06ec), seed 7 −0.344 against −0.387 ps (commit 11041c7, the StrongARM latch at
8 + 8), so the one-strobe reading holds to 0.05 ps.

Over seeds 1 to 20 at ss_hot (`benches/dcc_runs.py seeds`, commit 20d06ec, schematic;
benches/mismatch.py's offsets for rx.xdcc, 51 devices each):

| figure | value |
|---|---|
| largest magnitude | 0.637 ps (seed 3) |
| mean | −0.098 ps |
| sigma | 0.300 ps |
| phase latch's share, sigma | 0.17 ps |
| CPU a seed | 7.2 to 11.9 s |

The StrongARM (input pair and latch) sets the rest: sigma 0.23 ps over the same seeds.

## Sensor on the rx clock path

Run with `benches/dcc_runs.py zero 16 17 18` (tb_dcc.sp part 3, commit 1fd15d4, schematic):
pad clock with its high time 5 ps over half a period, ckamp, data line at code 0, monitor
line at trim 16, the sensor on dck/dckb; each run is 23 ns. The zero is the dck-to-dckb
spacing, averaged over four periods from 19 ns, at which the means' difference at 20 ns
crosses zero, interpolated between the two codes nearest it (17 and 18).

| dcc | spacing, ps | means' difference, mV | dck / dckb edge 20-80 %, ps | set pulses' low, V |
|---|---|---|---|---|
| 16 | 61.06 | −15.63 | 16.0 / 15.5 | 0.006 / 0.004 |
| 17 | 62.13 | −3.71 | 16.0 / 15.7 | 0.005 / 0.004 |
| 18 | 63.18 | +8.14 | 16.0 / 15.8 | 0.005 / 0.005 |

| figure | value |
|---|---|
| zero, spacing less 62.5 ps | −0.044 ps (this deck); +0.126 ps on tb_dcc part 3 with the sensor's means held to 3 ns (d4c6b35, doc/crossed_corners.md, Loop), the same decisions at 16, 17 and 18 |
| slope on the path, 17 to 18 | 11.2 mV a ps (10.6 on ideal clocks) |
| CPU a run | about 230 s |

The same runs with commit 87d79d8's trim (its cells/dline.sp in commit a8e5029's tree, codes 15 and 16,
`benches/dcc_runs.py zero 15 16`, schematic) give −0.02 ps interpolated. Read from one code
with the ideal slope, its zero is +0.06 ps at code 16 and +0.30 ps at code 15, where dckb's
edge is 12.7 ps against dck's 16.4 ps: the set pulses' NMOS turn on below vdd/2, so unequal
edges at the two pins move the zero, about 0.08 ps a ps of edge difference. The +1.17 ps
seen on that trim at codes 15 and 16 was not reproduced with this bench; the five-bit trim
here keeps dckb's edge within 0.5 ps of dck's at codes 16 to 18.

The sensor's decision pointed the right way at both strobes (20 and 22 ns): up = 1 at 16
and 17, 0 at 18, so a loop from 16 ends on 17 and 18, 0.37 and 0.68 ps from half a period.
The comparator's own flip point (−0.024 ps at ss_hot, above) adds to the zero. The edges at
the sensor's pins are 16 ps and its set pulses reach vss, so the pulse width does not limit
the latch at ss_hot.

## Cost

Each line has 22 transistors in its trims: two 16 + 16 stages and ten switches on yb's side,
two stages and four switches on y's (52 before, with eight stages a side). The sensor has
51 transistors, 4 resistors and 4 capacitors; rx adds 8 for the sensor's dummy pins on mck
and mckb: 103 in rx for the loop.

## Model figures

`benches/model_decks.py` (`dcc_figures`) runs, at the corner and the model's seed, on that
seed's copies dline__xddly and dccsense__xdcc: tb_dcc.sp part 1 at line code 32 and dcc 0,
16 and 31 (the step is the 0-to-31 move over 31), and the sensor measurement above. It
prints `dcc_step_ps` and `dcc_offset_ps` and passes them to `model_params build` as
--dcc-step-ps and --dcc-offset-ps. This branch's tools/model_params.cpp has neither option
yet, so `model_params build` stops on them here until the model's side is merged; the model
decks were not run on this branch.

## Open

- The stepped loop (`benches/dcc_runs.py loop`) was not rerun on the five-bit trim.
- The twenty-seed clock bench (line-to-line mismatch with the new trims), the model decks and
  the lane were not rerun.

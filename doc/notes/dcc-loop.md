# Duty-cycle loop: yb trim in dline and the dccsense sensor

The data line's splitter feeds dck (y) and dckb (yb) each through an eight-inverter trim
(`dline_trim`, cells/dline.sp). yb's trim takes the code `dcc0 .. dcc5` (dcc5 the MSB,
offset binary, 32 nominal, a larger code delays dckb more); y's is the same cell held at 32.
Units are 0.415 fF capacitors switched to vss: weights 1 + 2 + 4 on the first node, 8 on the
second, bit 4 on two nodes and bit 5 on four, so no node carries more than 3.32 fF
(doc/notes/dcc-trim-swing.md). `dccsense` (cells/dcc.sp) sits on dck and dckb: a
rising-edge phase latch (q high from dck rise to dckb rise, qb the rest), two RC sections
of 20 k and 50 fF a side, and a StrongARM with 128-fin inputs whose decision, on the rising
edge of `dcc_ck`, is held in a NOR latch as `up`.

| Port list | |
|---|---|
| dline | `a ab en0 .. en62 dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 y yb vdd vss` |
| dccsense | `dck dckb dcc_ck up vdd vss` |
| rx (parameter) | `dcc=32`: the data line's code; the monitor line is tied at 32 |

`up` = 1 when avg(q) < avg(qb), that is when dck rise to dckb rise is short of half a period:
the code must go up. The means settle with a slow pole of 2.6 ns (3.5 ns at ss). The logic
waits at least 20 ns between strobes (160 periods of the 8 GHz clock; at most 50 MHz).
lane.sp, lane.py and model_decks.py give the data line code 32 until the logic gives one.

## Trim

Run with `benches/dcc_runs.py trim CORNER [wscale=2]` (tb_dcc.sp part 1, schematic,
commit 11041c7): dck rise to dckb rise at dcc 0, 16, 32, 48, 63, line codes 0 and 63 (the
two agree within 0.1 ps; the table gives line code 0). dck moves by 0.004 ps at most.

| corner | step 0..63, ps/code | step 16..48, ps/code | below 32, ps | above 32, ps | rise − fall shift, ps | dck, dckb swing, V (vdd) |
|---|---|---|---|---|---|---|
| ss_hot | 1.52 | 1.56 | 48.5 | 47.3 | 0.9 | −0.004 .. 0.670 (0.665) |
| ss_cold | 1.44 | 1.48 | 45.9 | 44.8 | 0.8 | −0.007 .. 0.673 (0.665) |
| tt | 0.93 | 0.96 | 29.6 | 28.9 | 0.5 | −0.008 .. 0.710 (0.70) |
| ff_hot | 0.61 | 0.62 | 19.3 | 18.9 | 0.2 | −0.009 .. 0.745 (0.735) |
| ff_cold | 0.56 | 0.58 | 17.9 | 17.5 | 0.2 | −0.012 .. 0.747 (0.735) |
| ss_hot, wscale 2 | 1.47 | 1.51 | 47.1 | 45.2 | 1.5 | −0.001 .. 0.652 (0.665) |
| ss_cold, wscale 2 | 1.40 | 1.44 | 44.9 | 43.3 | 0.7 | −0.005 .. 0.667 (0.665) |

"rise − fall shift" is the largest difference between the moves of dckb's rising and
falling edges over the codes: the trim is a delay, not a duty trim.

Pad to dck (`benches/run_deck.sh benches/tb_rxclk.sp CORNER DIR`, commit 11041c7,
schematic, monitor line at code 32, trim at 32), against the line before the trim (the same
command on commit 17dd076, its own tb_rxclk.sp without the trim and the sensor's pins):

| corner | line code 0, ps | line code 63, ps | before the trim, ps | added, ps |
|---|---|---|---|---|
| tt | 161.0 | 293.1 | 108.2 / 240.4 | 52.8 / 52.7 |
| ss_hot | 228.2 | 444.5 | 152.9 / 369.4 | 75.3 / 75.1 |

The trim's share is its eight intrinsic delays and the half-range load at code 32. A y copy
of fewer stages would not cut it: y must match yb at code 32 over the corners, so it keeps
the same delay. Fewer trim stages were tried once: six inverters with the 26 fF of units
spread 4.6, 5.0, 5.0, 5.0, 3.3 and 3.3 fF over the nodes (bit 5 split in eight 1.66 fF
pieces), both sides alike (`benches/dcc_runs.py trim CORNER` and the tb_rxclk.sp command on
a copy of commit 35d9813 with that trim, schematic, not committed):

| figure | eight stages | six stages |
|---|---|---|
| pad to dck at tt, line code 0 / 63, ps | 161.0 / 293.1 | 155.1 / 287.2 |
| below / above 32 at ss_hot, wscale 2, ps | 47.1 / 45.2 | 47.2 / 40.1 |
| rise − fall shift at ss_hot, wscale 2, ps | 1.5 | 4.0 |
| below / above 32 at ff_cold, ps | 17.9 / 17.5 | 17.7 / 17.9 |
| dck, dckb swing at ss_hot, wscale 2, V | −0.001 .. 0.652 | 0.002 .. 0.653 |

It saves 6 ps of the 53 at tt but the 5 fF nodes at ss_hot shorten the upper range by 5 ps
and move dckb's falling edge 4 ps against its rising edge over the codes, so it was not
kept. Cutting more needs the half-range load off both sides at the nominal code (y loaded
below 32, yb above), which moves dck with the code; it was not tried.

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

## Loop at ss_hot

Run with `benches/dcc_runs.py loop 32` (tb_dcc.sp part 3, commit 20d06ec, schematic): pad
clock with its high time 5 ps over half a period, ckamp, data line at code 0, monitor line
at 32, the sensor on dck/dckb; each run is 23 ns, decisions at 20 and 22 ns, and the driver
moves dcc one code a decision. Both decisions pointed the right way, and the loop ends
alternating between 32 and 33.

| dcc | dck rise to dckb rise, ps | even/odd skew, ps | up |
|---|---|---|---|
| 32 | 61.30 | 1.20 | 1 |
| 33 | 62.61 | 0.11 | 0 |

A code is 1.31 ps in this path at ss_hot here, so a loop that keeps stepping dithers by
that much at dckb; the logic holds the code once the decisions alternate.

## Cost

Each line gains 52 transistors (two trims of eight inverters and ten switched units);
the sensor has 51 transistors, 4 resistors and 4 capacitors; rx adds 8 more for the
sensor's dummy pins on mck and mckb: 163 in rx.

## Model figures

`benches/model_decks.py` (`dcc_figures`) runs, at the corner and the model's seed, on that
seed's copies dline__xddly and dccsense__xdcc: tb_dcc.sp part 1 at line code 32 and dcc 16,
32, 48 (the step is the 16-to-48 move over 32), and the sensor measurement above. It prints
`dcc_step_ps` and `dcc_offset_ps` and passes them to `model_params build` as --dcc-step-ps
and --dcc-offset-ps. At ss_hot, seed 1: 1.585 ps a code and −0.334 ps (the seeds run's
seed 1, as the instance paths agree), 29 CPU seconds (`dcc_figures` run alone on a Decks of
that corner and seed, commit 20d06ec, schematic). This branch's tools/model_params.cpp has
neither option yet, so `model_params build` stops on them here until the model's side is
merged; the model decks were not run on this branch.

## Open

- dcc_ck and up are not yet ports of rx: the sensor's strobe is held low inside rx.
- The twenty-seed clock bench, the model decks and the lane were not rerun, so even_odd_skew
  with the loop closed over seeds is not measured yet.

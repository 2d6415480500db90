# Duty-cycle loop: yb trim in dline and the dccsense sensor

The data line's splitter now feeds dck (y) and dckb (yb) each through an eight-inverter trim
(`dline_trim`, cells/dline.sp). yb's trim takes the code `dcc0 .. dcc4` (dcc4 the MSB,
offset binary, 16 nominal, a larger code delays dckb more); y's is the same cell held at 16.
Units are 0.83 fF capacitors switched to vss, weights 1 + 2 on the first node, 4 on the
second, bit 3 on two nodes and bit 4 on four, so no node carries more than four units
(doc/notes/dcc-trim-swing.md). `dccsense` (cells/dcc.sp) sits on dck and dckb: a
rising-edge phase latch (q high from dck rise to dckb rise, qb the rest), two RC sections
of 20 k and 50 fF a side, and a StrongARM with 64-fin inputs whose decision, on the rising
edge of `dcc_ck`, is held in a NOR latch as `up`.

| Port list | |
|---|---|
| dline | `a ab en0 .. en62 dcc0 dcc1 dcc2 dcc3 dcc4 y yb vdd vss` |
| dccsense | `dck dckb dcc_ck up vdd vss` |
| rx (parameter) | `dcc=16`: the data line's code; the monitor line is tied at 16 |

`up` = 1 when avg(q) < avg(qb), that is when dck rise to dckb rise is short of half a period:
the code must go up. The means settle with a slow pole of 2.6 ns (3.5 ns at ss); after one
code step (3 ps at ss_hot) they are within 0.05 ps in 16 ns (from the two poles; the
settling was not simulated as a step). The logic waits at least 20 ns
between strobes (160 periods of the 8 GHz clock; at most 50 MHz). Ripple at 8 GHz is about
0.2 mV a side (0.03 ps), against a comparator sigma of about 0.25 ps.

## Trim

Run with `benches/dcc_runs.py trim CORNER [wscale=2]` (tb_dcc.sp part 1, schematic,
commit 9119dc2): dck rise to dckb rise at dcc 0, 8, 16, 24, 31, line codes 0 and 63 (the two
agree within 0.1 ps). dck does not move with dcc (0.004 ps at most).

| corner | step, ps/code | below 16, ps | above 16, ps | rise − fall shift, ps | dck, dckb swing, V |
|---|---|---|---|---|---|
| ss_hot | 3.03 | 48.4 | 45.7 | 0.9 | −0.004 .. 0.671 |
| ss_cold | 2.88 | 45.8 | 43.4 | 0.8 | −0.007 .. 0.674 |
| tt | 1.86 | 29.5 | 28.0 | 0.5 | −0.008 .. 0.710 |
| ff_hot | 1.21 | 19.3 | 18.3 | 0.3 | −0.009 .. 0.746 |
| ff_cold | 1.12 | 17.8 | 17.0 | 0.2 | −0.012 .. 0.748 |
| ss_hot, wscale 2 | 2.93 | 47.1 | 43.8 | 1.8 | −0.001 .. 0.657 |
| ss_cold, wscale 2 | 2.80 | 44.8 | 41.9 | 0.7 | −0.005 .. 0.668 |

"rise − fall shift" is the largest difference between the moves of dckb's rising and
falling edges over the codes: the trim is a delay, not a duty trim.

## Sensor

Run with `benches/dcc_runs.py sense CORNER` (tb_dcc.sp part 2, ideal clocks with 15 ps
edges, schematic, commit 9119dc2): up against the spacing error in 0.25 ps steps from −1 to
+1 ps, one clean step at every corner.

| corner | up flips between, ps | mean difference, mV/ps |
|---|---|---|
| ss_hot | 0 and +0.25 | 11.7 |
| ss_cold | 0 and +0.25 | 11.7 |
| tt | −0.25 and 0 | 12.2 |
| ff_hot | −0.25 and 0 | 13.0 |
| ff_cold | −0.25 and 0 | 13.0 |

Over seeds 1 to 20 at ss_hot (`benches/dcc_runs.py seeds`, commit 3b4ed37, schematic; benches/mismatch.py's offsets for rx.xdcc, 51
devices each) the flip point lies between −0.875 and +0.625 ps: mean −0.14 ps, sigma
0.48 ps, largest 0.875 ps. The bisection stops at 0.25 ps and reads the second strobe, when
the phase latch's own offset has settled to 90 %. The sigma is above the comparator's
0.25 ps: the phase latch's 2-fin pulse and NAND devices add theirs.

## Loop at ss_hot

Run with `benches/dcc_runs.py loop [START]` (tb_dcc.sp part 3, schematic): pad clock with
its high time 5 ps over half a period, ckamp, data line at code 0, monitor line at 32, the
sensor on dck/dckb; each run is 23 ns, decisions at 20 and 22 ns, and the driver moves dcc
one code a decision (`benches/dcc_runs.py loop 13`, commit 3b4ed37, schematic). Every
decision pointed the right way, and the loop ends alternating between 16 and 17.

| dcc | dck rise to dckb rise, ps | even/odd skew, ps | up |
|---|---|---|---|
| 13 | 50.19 | 12.31 | 1 |
| 14 | 53.90 | 8.60 | 1 |
| 15 | 57.16 | 5.34 | 1 |
| 16 | 61.29 | 1.21 | 1 |
| 17 | 64.13 | 1.63 | 0 |

From 13 (12.31 ps) the skew falls to 1.21 ps at 16. Without mismatch the path's own
skew at the nominal code is 1.21 ps already, under one code (3.7 ps a code in this path at
ss_hot, 2.8 to 4.1 ps between neighbours), so a start at 16 stays between 16 and 17.

## Cost

Each line gains 50 transistors (two trims of eight inverters and nine switched units);
the sensor has 51 transistors, 4 resistors and 4 capacitors; rx adds 8 more for the
sensor's dummy pins on mck and mckb: 159 in rx.

## Open

- At ss the step is about 3 ps a code, since ff_cold's 1.1 ps sets the range. A loop that
  keeps stepping dithers over one code, up to 3 ps peak to peak at dckb; the logic should
  hold the code once the decisions alternate.
- dcc_ck and up are not yet ports of rx: the sensor's strobe is held low inside rx, and
  lane.py and model_decks.py give the data line code 16 (rx's and lane's parameter `dcc`).
- The trim adds six inverters and the code-16 load to both outputs of both lines, alike on
  dck, dckb, mck and mckb: pad to dck at tt grows from 102.7 / 234.8 ps (doc/datasheet.md)
  to 160.4 / 292.6 ps at codes 0 / 63 (`benches/run_deck.sh benches/tb_rxclk.sp tt DIR`,
  schematic, this branch). The twenty-seed clock bench, the model decks and the lane were
  not rerun, so even_odd_skew with the loop closed over seeds is not measured yet.

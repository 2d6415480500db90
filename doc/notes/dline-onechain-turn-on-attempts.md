# dline: slowing a unit's turn-on so an edge in flight moves by less than a step

**Candidate, not in the line yet.** Each unit's switch takes its enable through
Rg = 7 kohm x rscale onto Cg = 25 fF x cscale to vss (in dline_unit: `Rg en g`, `Cg g vss`,
the switch's gate on g), so its gate rises with R x C of about 230 ps at ss_hot (about
125 ps at ff_cold). The driver holds the node while the switch's conductance rises, and an
off unit's charge (Cu x 0.6 V, the cause in dline-onechain-midedge-turn-on.md) reaches the
node over several periods. It meets the target below, but cells/dline.sp keeps the direct
gate: the clock bench holds each code two clock periods and the model's clock decks step
one unit every 190 ps, while this unit needs 630 ps to settle at ss_hot, so both would
read unsettled codes until they hold each code about six periods (pending
`dline_turn_on`).

**Target.** ss_hot, wscale 2: units 0, 55 and 62 switched at 16 phases of the 8 GHz clock,
on and off, x preset low and high; no y edge lost or added, and each of the 20 y edges after
the switch inside the interval between the old and the new code's delays, give or take one
step.

**Runs.** `benches/run_deck.sh benches/tb_dline.sp ss_hot DIR wscale=2`, one run a case,
the deck's `.param` lines set from a loop outside the repository (code, swk,
tsw = 1.6 ns + i x 7.8125 ps for i = 0 .. 15, xpre = 0 or vdd); old and new codes from the
same deck with swk = -1. The unit variants were edited into a scratch copy of
cells/dline.sp (at 12aa491). Schematic. Static delays: the same
deck, codes 0, 32 and 63, ss_hot and ff_cold, wscale 1 and 2. Outside means the distance
of an edge from the interval [old, new].

## Attempt 1a: gate resistor alone, the gate's own capacitance

Unit 55 turned on with x preset high, 16 phases (the worst case of the failure):

| Rg | largest move (ps) | worst outside (ps, steps) | edges outside of 320 | code 0 at ss_hot, wscale 1, against before (ps) |
|---|---|---|---|---|
| none (before) | 7.73 | 6.53, 1.75 | 20 | 0 |
| 15k | | | | -1.96 |
| 30k | 4.57 | 2.50, 0.66 | 18 | -2.24 |
| 100k | 3.82 | 0.27, 0.07 | 2 | -4.27 |
| 300k | 3.82 | 0.00, 0.00 | 0 | |

The edge in flight is met from 30k up (x falling couples the gate down through the
switch's drain overlap and limits its own discharge), but the held codes move: code 0 by
-2 to -4 ps at ss_hot and -1.7 to -2.3 ps at ff_cold, code 63 by +0.13 to +0.15 ps. An off
switch's gate then follows x (±0.085 V with only 3 kohm), so x's capacitance loses the
drain overlap's ground and an off unit gets lighter; 1 kohm alone still moved code 0 by
-0.31 ps. Rejected: it changes the static figures.

## Attempt 1b: gate resistor onto a gate capacitor

Cg holds the gate against x's swing at the edge's frequencies (it needs under about
400 ohm there, 1 / (omega x Cg)); Rg then sets the time constant.

| Rg, Cg | code 0 at ss_hot, wscale 1 (ps) | unit 55 on, x high: worst outside (ps, steps) |
|---|---|---|
| 50k, 2 fF | -0.83 | |
| 10k, 10 fF | -0.19 | |
| 5k, 20 fF | -0.10 | |
| 2k, 20 fF | | 4.67, 1.25 |
| 4k, 20 fF | | 3.62, 0.97 |
| 8k, 20 fF | -0.100 | 2.71, 0.72 |
| 16k, 20 fF | | 1.89, 0.51 |
| 7k, 25 fF (chosen) | -0.080 | 2.62, 0.70 |

4k onto 20 fF (about 110 ps at ss_hot) is the smallest time constant that met the worst
case, at 0.97 of a step; 7k onto 25 fF keeps a margin there and holds every held code
within 0.1 ps. Once the gate is held, a slower gate still leaves about half a step: a
partly-on switch drains x while its node is high, so the node starts its next edge a little
low and that edge lands up to 2.7 ps early. Attempt 2 (a keeper or resistor on x) was not
needed.

## The chosen unit, full target (ss_hot, wscale 2, 192 runs, 3840 edges)

| unit | on, x low | on, x high | off, x low | off, x high | step (ps) |
|---|---|---|---|---|---|
| 0 | 0.32 ps, 0.10 | 1.06 ps, 0.35 | 0.09 ps, 0.03 | 0.08 ps, 0.03 | 3.07 |
| 55 | 0.62 ps, 0.17 | 2.62 ps, 0.70 | 0.14 ps, 0.04 | 0.13 ps, 0.03 | 3.73 |
| 62 | 0.75 ps, 0.21 | 2.72 ps, 0.75 | 0.23 ps, 0.06 | 0.23 ps, 0.06 | 3.63 |

Worst distance outside [old, new], in ps and in steps. No edge was lost or added; the
largest move from the old code is 3.87 ps (a unit turned off, 0.23 ps past the new code);
188 of 3840 edges lie outside [old, new] by more than 0.05 ps. Target met.

**Enable to settled.** From the start of en's 20 ps ramp to the first y edge after which
every y edge is within 0.1 ps of the new code's steady delay (units 0 and 55, on and off,
x preset high, 3.8 ns of edges after the switch; the deck's tw and tstop set for three
windows): 626 ps at ss_hot, wscale 2 (unit 55 turned off; the edge before, at 569 ps, was
0.12 ps off), and 333 ps at ff_cold, wscale 1. A bench that steps codes holds each code at
least 630 ps, six clock periods to be safe (750 ps).

**Held codes.** Delay against the line before (ps):

| corner, wscale | code 0 | code 32 | code 63 |
|---|---|---|---|
| ss_hot, 1 | 101.68 (-0.080) | 207.01 (-0.033) | 317.05 (+0.007) |
| ss_hot, 2 | 116.95 (-0.075) | 219.49 (-0.031) | 326.53 (+0.006) |
| ff_cold, 1 | 63.94 (-0.069) | 104.15 (-0.026) | 145.90 (+0.010) |
| ff_cold, 2 | 69.68 (-0.061) | 108.80 (-0.024) | 149.41 (+0.009) |

Over the 64 codes at ss_hot, wscale 1 (run with the same command, swk = -1): insertion
101.68 ps, span 215.37 ps, largest step 3.84 ps, no reversal, 10 to 90 % at code 63
27.92 ps, narrowest half period 58.01 ps, 70 / 244 fJ/bit at codes 0 / 63; before,
101.8, 215.3, 3.84, none, 27.9, 58.0 and 70 / 244 (doc/rxclk.md). Span at ff_cold from
codes 0 and 63: 81.96 ps against 81.88 ps.

**Cost.** 63 resistors and 63 capacitors of 25 fF a line, 4.6 times the unit's own
capacitor: the gate has to stay held at the edges' frequencies, which a small capacitor
does not do. The same hold makes the held delays independent of the enable's driver: with
the enable driven from 1 to 15 kohm and no capacitor, code 0 moved by 0.3 to 2 ps. The runs' copy of tb_dline started every switch gate at its
enable's level (.ic), as after a long-held code.

# cells: dline, refdac and demux4 written as hierarchies, equal to the scripted netlists

**What changed.** cells/dline.sp, cells/refdac.sp and cells/demux4.sp were written out by
scripts (tools/gen_dline.py, tools/gen/refdac.py, tools/gen/demux4.py, now removed). Each
is now a short hierarchy in one file: dline as dline_stage (one inverter and its node's
wire), dline_unit (unit k of both chains on en_k) and dline_output; refdac as
refdac_segment (eight taps with tree levels 0 and 1), one switch pair a level
(refdac_pair48 to refdac_pair288) and refdac_inverter; demux4 as demux4_flop, demux4_latch
and their 3-fin output variants. The blocks' own names and ports are unchanged. The pair
sizes are separate subcircuits, not one with a fin parameter, because benches/mismatch.py
reads nfin as a number.

**Netlists compared.** A throw-away flattener (outside the repository) expanded the old and
the new block to flat device lists, matched the internal nets of the two by structure
(colour refinement from the ports, which ended with every net distinct, so the match is a
bijection) and compared the devices as multisets of type, model, l, nfin, value expression
and mapped connections:

| cell | devices, old and new | N / R / C | nets (internal) | result |
|---|---|---|---|---|
| dline | 270 | 222 / 0 / 48 | 115 (46) | equal |
| refdac | 336 | 138 / 65 / 133 | 141 (132) | equal |
| demux4 | 126 | 78 / 0 / 48 | 60 (48) | equal |

Net names kept at the block's own level: dline's na1..na22 and nb1..nb22 (only nao and nbo
moved, into dline_output); demux4's dl, an, bn, apn, h2q and h3q; refdac's taps at the
segment ends, b0..b15, c0..c7, d0..d3 and e0, e1 (the inverted codes are now code0b..code5b).
Benches probe only dline's: benches/lane.py (rx_clock_vectors: na1..na22 and nb1..nb22 of
xddly and xmdly, for the lane's start vectors and the model's clock decks) and
benches/sso.sp (xline.na6, na12, na18). No bench or script probes inside refdac or demux4.

**Simulations compared** (ngspice 45, tt, each cell alone, the same deck for the old and the
new file):

| cell | deck | compared | largest difference |
|---|---|---|---|
| refdac | operating point at each of 64 codes, vdd 0.70 V | v(ref), ladder current | 0 (6 digits): code 0 2.037 mV, 28 99.979 mV, 63 222.490 mV |
| demux4 | tb_demux4's stimulus, 9.2 ns | q0..q3, dl, an, bn, apn, h2q, h3q every 0.5 ps | 0 |
| dline | a, ab at 8 GHz, code 40, 1.6 ns | y, yb, na6, na22, nb12 every 0.5 ps; a → y and ab → yb delay | 0.72 uV; 120.33 ps both, equal |

**Mismatch draws.** benches/mismatch.py seeds each device's threshold offset by its instance
path. The hierarchy gives the nested devices new paths (rx.xdref.ns0_26 is now
rx.xdref.xs3.xa1.neven), so at a seed other than 0 they draw new offsets: the circuits are
equal, the seed-1 draws of these three cells are not, and seed-1 figures that depend on the
ladders, delay lines and demuxes move by a new draw. Seed 0 is unchanged. mismatch.py on
the cells with the old and with the new three files (levels/, seed 1) offset 1,421 devices
in both; each nested instance gets its own copy (462 subcircuit copies against 45) and every
one of the 1,415 device lines in the copies carries its own delvtrand; 222 devices sit under
each of rx.xddly and rx.xmdly, 138 under each ladder and 78 under each demux, as before.

**Fault patches.** tests/faults/refdac_bottom_resistor.patch now edits Rbot at the block
level and tests/faults/refdac_tree_gate_swap.patch swaps the select pins of the level-2
pair Xc1; both apply with `patch -p1`, and their text gives the patched ladder's figures
from the same operating-point deck.

# dline: span ratio between ss and ff with switched capacitors

**What failed.** The first unit cells were an NMOS switch with a capacitor behind it: an
ideal capacitor, or the switch's own floating source, which under the house rule carries
its 0.15 fF wire load. In lumped chains (one device per node standing for its units), the
span from code 0 to full code at ss_hot came out 1.6 to 2.0 times the span at ff_cold, and
the ss_hot lines lost their swing at full code. Examples: a 16-node chain with 3-fin units
and the source wire load gave 116 ps at ff_cold and failed at ss_hot; a 12-node chain with
6-fin units spanned 112 ps at ff_cold and over 400 ps at ss_hot, where the nodes stopped
reaching the rails. Against the targets (span >= 105 ps at ff, step <= 3.5 ps at ss,
ratio <= 2) this left no margin at all.

**Why.** A chain of weak inverters is about 1.75 times slower at ss_hot (0.665 V, 105 C)
than at ff_cold. An ideal or wire capacitor also scales with cscale (1.15 against 0.85),
which brings 1.35 more. A switch in front of the capacitor does not make up for it.

**Fix.** The unit cell became a switched MOS capacitor with nothing behind it: an
nmos_slvt with drain and source on the node and its gate on en_k. Its channel exists only
while the node is below vdd - Vt. At ss that range is narrower, so a unit adds less charge
just where the driver is weaker, and the gate capacitance does not scale with cscale.
Lumped 16-node chains with 4 to 6 fins a unit gave an ss_hot/ff_cold ratio of 1.05 to
1.12. The cost is the overlap and fringe capacitance that stays when the unit is off. It
adds about as much delay at code 0 as the span itself, about 120 ps at ff_cold. The
measured line is in doc/rxclk.md.
Exploration decks: build/run/rxclk/scr (gen.py, rung.sh), not committed.

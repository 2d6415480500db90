# dline: a switched-capacitor node with 5 to 6 units lost an edge at ss_hot

Exploration for the line's redesign, not built: cells/dline.sp is still the two-chain
line of doc/rxclk.md; the candidate's generator and decks stay outside the repository
until the design review's findings are acted on.

**What failed.** The switched-capacitor line (one chain, drivers of 6 + 6 slvt fins, units
of a 4-fin nmos_slvt switch and a 17-fin pmos_slvt capacitor) with 12 loaded nodes met the
span at ff_cold (115 ps from code 0 to 63) but at ss_hot read 358 ps at code 63 against
69 ps at code 0: one period (125 ps) more than the 14-node line. At full code n3 rose only
to 0.635 V and another node fell only to 35 mV (vdd 0.665 V), and y missed an edge.
Exploration decks (not committed), schematic, codes 0 and 63.

**Why.** A node carrying 5 or 6 units (up to 102 inverted capacitor fins behind the
switches) on 6 P fins does not finish its rise within half a period at ss_hot; the next
stage then sees a short, low pulse.

**Fix.** 14 loaded nodes (4 or 5 units each): at ss_hot and full code the lowest node peak
is 0.649 V and the highest node trough 18 mV. 10 nodes with 12-fin capacitors also held
(0.646 V, 21 mV) but gave 85 ps of span at ff_cold.

# dline: line-to-line sigma stays above 1 ps at full code

Exploration for the line's redesign, not built: cells/dline.sp is still the two-chain
line of doc/rxclk.md; the candidate's generator and decks stay outside the repository
until the design review's findings are acted on.

**What failed.** The target of the first lane's review is about 1 ps of line-to-line sigma
at ss_hot. Eight seeds (1 to 8, DELVTRAND on every device, 15 mV / sqrt(nfin)), data line
against monitor line at equal code, schematic, an exploration deck (not committed):

| line | devices | insertion at code 0, ss_hot | span, ss_hot | sigma code 0 | sigma code 63 | worst |
|---|---|---|---|---|---|---|
| old: two chains, 22 nodes, 1 P + 2 N fins, 6-fin MOS-capacitor units | 222 | 242 ps | 120 ps | 1.96 ps | 4.86 ps | 8.3 ps |
| one chain, 14 nodes, 4 + 4 fins, 12-fin MOS-capacitor units | 97 | 146 ps | 77 ps | 1.16 ps | 1.86 ps | 3.7 ps |
| one chain, 10 nodes, 6 + 6 fins, 3-fin switch + 12-fin capacitor units | 160 | 61 ps | 125 ps | 0.56 ps | 2.02 ps | 3.0 ps |
| proposal: one chain, 14 nodes, 6 + 6 fins, 4-fin switch + 17-fin capacitor | 168 | 75 ps | 164 ps | 0.61 ps | 2.54 ps | 4.9 ps |

(sigma is the root mean square of the eight differences.)

**Why.** At code 0 the sigma follows the insertion: the switched-capacitor unit, whose off
load is only its switch, cut it from 242 to ~70 ps at ss_hot, and sigma at code 0 fell to
~0.5 ps. At code 63 the span dominates. Offsetting only the drivers of the 10-node line
gave ~2.1 ps at code 63 and 0.26 ps at code 0; only the units, ~0.6 ps. The span's
mismatch is about twice what the drivers' current alone explains (6 fins: 6.1 mV, ~2 % of
each node's ~12 ps): a unit's charge is inverted over a band (0 .. vdd - Vt) that ends
just above the next stage's trip point, so on a falling node the share of the charge that
lands before the crossing moves with that trip point, i.e. with the next stage's P and N
offsets.

**Fix, and what is left.** The sigma of the span part falls as 1 / sqrt(driver fins):
1 ps at code 63 needs about six times the 6 + 6 fins, with units six times larger, and
about six times the line's 7 to 25 fJ/bit at tt (code 0 to 63): far above the plan's
70 fJ/bit for two lines. A unit whose charge does not straddle the trip point (higher-Vt switch) acts on one edge
only, which doubles the largest step and the even/odd error at odd codes. The proposal
keeps 6 + 6 fins and states its sigma; the review decides between energy and match.

The one chain adds a second cost under mismatch: yb's rising edge is y's falling edge, so
the span's rise-against-fall mismatch becomes a code-dependent even/odd error (change of
the y-to-yb spacing from code 0 to 63: 2.9 ps sigma, worst 6.5 ps, same seeds). A
duty-cycle loop that runs continuously behind the data line corrects it at the live code
(the design review's D13 corrected a first reading that it could not); two matched chains
would turn it into the chain-to-chain span mismatch, of the same size, at twice the units,
which a duty sensor cannot see. The review's findings on this candidate (D1 to D13) are in
doc/design_review.rst.

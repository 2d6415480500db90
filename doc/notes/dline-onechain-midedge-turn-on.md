# dline: a unit turned on under an edge moves it by two steps

**What failed.** The one-chain line (cells/dline.sp at this commit) at ss_hot and wscale 2:
units 0, 55 and 62 switched at 16 phases of one clock period, on and off, with the unit's x
node started low and high (tb_dline's swk, tsw and xpre; 204 runs of
`benches/run_deck.sh benches/tb_dline.sp ss_hot build/run/... wscale=2`, schematic). No y
edge was lost or added in any run, and turning a unit off moved no edge beyond the step. Turning
one on moved the edge in flight by up to 7.7 ps against a 3.7 ps step (unit 55, x started
high), and 41 of the 1920 edges measured landed outside the interval between the old and
the new code, by up to 6.9 ps.

**Why.** While a unit is off, its x follows the node through Cu (about 0.6 V above vss
while the node is high). Turning the switch on pulls x to vss and dumps that charge into
the node, so an edge in flight sees a kick larger than the unit's own load. Turned on while
its node is low and quiet, the unit moves nothing.

**Fix, not yet built.** Retime each enable to its own node's quiet low phase (one flop a
unit clocked from its node, as the plan intended), so a unit only ever switches with its
node low. 63 flops would add about 600 devices a line; the other route is a logic-side
retiming that the link model can trace. Until then the line fails the mid-edge target.

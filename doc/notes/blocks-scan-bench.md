# Blocks: scan and slip decks, bench failures while writing them

benches/blocks_scan.py runs benches/blocks_scan.sp (scan disturbance, R10) and
benches/blocks_slips.sp (monitor slips, R6) at seed 1. Each entry says what failed, why,
the fix, and the run that showed it (`benches/blocks_scan.py --corner ss_hot` on the
working tree before d6ddb32, seed 1, transistor decks).

**1. The first scan updates came before the clock path ran.** "only 4 rising dck edges of
copy f after 0.8 ns". *Why:* from `uic` the rx level gives three stray dck edges in its
first 0.3 ns and its first steady edge at 0.96 ns. *Fix:* the first update at 1.1 ns; the
two copies start alike, so nothing before it needs to settle further.

**2. A frozen pin tied through a resistor and the same pin from a B source did not give
bit-equal copies.** dck of the two copies differed by 0.07 ps at 147 ps, before any update.
*Why:* the two ways of holding a pin are different equations, and the start from `uic`
amplifies the difference. *Fix:* every pin is held the same way in both copies (the moving
pins through the kit buffer in both); with both copies frozen (`--floor`) they now agree
to the last digit.

**3. The divider's phase check flagged 15 transitions.** c4m moved by up to 9.4 ps off its
median delay. *Why:* the check timed c4m from mck, but the monitor's divider toggles on
mckb (levels/rx.sp), whose rise against mck's moves with the line's duty cycle from code to
code; and c4m rises 9 ps later than it falls after its clock, so one median for both
polarities left the spread at half of that. *Fix:* c4m is timed from mckb, each polarity
against its own median: 0.40 ps deviation at most.

**4. A lost-pulse check flagged a code step.** "mckb delay jumps -12.2 ps at 7.818 ns".
*Why:* with updates 0.618 periods apart, two units can change between two edges of a
chain, and consecutive units load nodes of opposite sense, so one edge moved 12 ps.
*Fix:* a lost or added pulse moves the delay by a whole period, so the check flags a jump
of more than half a period; the divider's phase check stays at 5 ps.

Second review of the plan: cases that held
==========================================

Five cases came from a second reading of the plan and the specification (no simulation
behind them). Each one below held against the plan as it stood. For each we give the fault
in our own words, what the project does about it now, and the run or pending row that
guards it. Cases whose part is not built yet carry their rule into that part's
description and stand on the pending list (``signoff/pending``).

1. A binary delay code sampled half-changed
-------------------------------------------

The plan fed each delay line a 6-bit binary code from the 500 MHz logic and retimed the
decoded enables in the line's own clock. Retiming stops runts but not wrong codes: a step
from 31 to 32 changes all six bits, and with tens of picoseconds of skew a retiming flop
can catch code 0, which removes 31 unit cells at once. At the slow corner that pulls the
next clock edge about 100 ps earlier, a pulse is lost and the divider behind the line
slips, costing word alignment (or the monitor's alignment on every sweep).

*Now:* ``dline`` has no code decoder. It takes 63 thermometer enables, ``en0`` to
``en62``, one per unit cell (``doc/interfaces.md``), and the logic is to drive each enable
from its own flop and change exactly one per update, for every ddly and mdly move:
placement, centring, tracking, the scan and register overrides. A step that lands on a
passing edge then moves that edge by at most one unit cell.

*Guard:* the cell's interface is built (issue 2). The logic's one-bit-per-update rule and
the ``monitor_slips`` row (the monitor line stepped 0 to 63 and back at many clock phases,
with per-bit skew between the enables) are pending: ``rtl``, ``bench_blocks``,
``review2_case1_logic``.

2. Idle traffic reads as a wide-open eye
----------------------------------------

Live traffic may be all zeros for long stretches. The monitor then agrees with the even
slicer at every phase, the map reads open from code 0 to 63 and its centre lands near 31;
the drift bit rises and track mode walks ddly towards 31, which can be more than half an
eye away from the real centre. Every PRBS row passes, because the benches always send
PRBS.

*Rule for the logic:* a phase column counts only when enough of the even bits in its window
differed from the bit before and enough from the bit after; otherwise the column keeps
its old entry and drift and tracking are frozen. The logic bench gets an idle-traffic
case. Pending: ``review2_case2``.

3. Both eyes in the window touch a code end
-------------------------------------------

Centring rejects an open run that touches code 0 or 63 and moves ddly by one UI. The usable
eyes are one UI (62.5 ps) apart; with a line span near 105 ps and a wide eye at the fast
corner, both candidate runs can touch an end for some clock arrival phases, so a healthy
lane cycles and fails after four scans. A model trained at one clock arrival per corner
never shows it.

*Rule for the logic:* when the eyes at both UI positions touch an end, take the wider run
and use its centre (clipping costs a picosecond or two). The model trains over a full UI
of clock arrival phases. Pending: ``review2_case3``.

4. "One UI" of delay is not a known number of codes
---------------------------------------------------

A code is about 1.7 ps at ff and 3.3 ps at ss, so a UI is 37 codes at one corner and 19 at
the other; nothing measures it, and any fixed jump misses by about 20 ps, which is half an
eye.

*Rule for the logic:* step ddly inward four codes at a time (under a quarter UI at every
corner) until the even-bit checker fails and then reads clean again; first placement uses
the same stride. Pending: ``review2_case4``.

5. One divider cannot sit half a period after both slicers
----------------------------------------------------------

The even slicer decides on dck, the odd one half a clock period later on dckb, each every
125 ps. A single divider's c4 edges, 125 ps apart, can sit half a period after one of
them only: placed for the even slicer, they coincide with the odd decision and race the
odd SR latch, whose delay moves with overdrive, corner and mismatch.

*Now (built in issue 2):* the data ``rxclkdiv`` toggles on dckb, so c4's edges fall half a
period after each even decision, and ``demux4`` has an input latch: the odd demux's is
transparent while dck is high, so the odd decision, made on dckb, is held steady across
the divider's edges (the even and monitor demuxes hold theirs transparent). *Guard:* the
slicer + demux4 margin deck at ff_cold and ss_hot (``make margins``, results in
``doc/margins_rx.md``), which covers the even path only, and the lane's PRBS rows, which
count odd bits as well as even ones: 0 errors in 560 to 568 bits at each of the five
corners (lane, schematic, the CI run of issue 2). A margin deck for the odd path through
the latch is not built yet.

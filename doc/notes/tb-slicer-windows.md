# tb_slicer: a toggle point outside its window reads as another code's

**What failed.** At ss_hot and ff_hot (locked corners), ss_hot and ss_cold with the fast
passives, and ff_hot and ff_cold with the slow ones, tb_slicer printed equal toggle points for
neighbouring codes (ss_hot with fast passives: codes 0, 1 and 15 all -27.79 mV; codes 62 and
63 both +85.1 mV) and a mean trim step from them (1.79 mV there; 0.91 mV at ff_cold with the
slow passives). The run ended without a failed measure, so run_deck.sh passed it.

**Why.** Each code's window ramps in - ref only 8 mV either side of (code - 31.5) x 1.5 mV.
When the toggle point lies outside, q never rises in that window, and `find ... when v(q)
rise=1 td=...` returns the first rise of a later window (or of the capacitance ramp at the
end), with that later code's input.

**Fix (proposed, tools/gen/tb_slicer.py).** Wider windows (+-24 mV over 16 ns, 0.4 mV a
decision, as in the copy used for doc/crossed_corners.md), and bound each search: `find ...
from=` the window's start `to=` its end, so that a toggle point outside its window fails
the measure instead of borrowing another.

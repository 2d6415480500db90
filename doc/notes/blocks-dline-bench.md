# Blocks: the delay-line deck's own failures while it was built

Each entry: what failed, why, the fix, and the run (schematic, seed 1, ss_hot, on f2183ed
with benches/blocks_dline.py and .sp as they then stood).

**1. From `uic`, ckamp stayed still for 1.8 ns.** cka and ckab gave no edge until 1.79 ns
and the skew read 10.7 ps on the first pulse, 3.7 ps a nanosecond later. *Why:* every node
starts at 0 V, so bias and ckamp's coupled stages start far from their operating points.
*Fix:* the deck starts from an operating point (gmin stepping completes: the units' internal
nodes float) with ckamp's RC-mean reference held at the pad clock's mean; ckamp then toggles
from the first pad edge and the skew settles within 0.1 ps in about 1.2 ns. The codes'
measured edges start after 12 pad periods.

**2. ckab's rise came 64 ps after the pad's fall.** The deck stopped on "ckamp gave no ckab
rise after the pad edge". *Why:* the match allowed half a period; ckamp takes 55 ps on the
rise and 64 ps on the fall at ss_hot with this seed. *Fix:* ckamp's edge is the first one
within 0.9 of a period after the pad's.

**3. The pad clock's fall was read 2 times too slow.** The first trapezoid took the pulse
deck's 20-80 % times (15.8 ps rise, 28.2 ps fall at ss_hot) and ramps of 1/0.6 of them: a
47 ps fall. Seed 1 then read 14.5 ps of mean even/odd skew, 36.9 ps at code 56, dck's
narrowest half 21 ps and 8 lost pulses from code 58 on. *Why:* v(ckr) falls fast through
mid-swing (5.9 mV/ps) and then settles slowly toward its low level; the 20 % point sits on
that tail. The RC-mean reference sits at the mean, so a slow fall delays ckamp's falling
decision. *Fix:* the ramps are swing over the slope at mid-swing (22.2 ps rise and 23.5 ps
fall at ss_hot); the skew at code 0 became 5.35 ps and no pulse was lost.

**4. The first enable ramps sat 10 ps early in their gaps.** 10 to 16 ps before the ramp
and 22 to 28 ps after it, to the nearest crossing at the unit's node in any of the four
chains. *Why:* the estimate of each node's passage time (tb_dline's nominal delays spread
over 24 stages, tb_ckamp's delay) runs early. *Fix:* a 6 ps trim, scaled by the line's
delay at other corners; the deck checks every ramp against the crossings at its node and
fails below 4 ps.

**5. A 2 ps step in gear read the delays 1.5 ps long.** Against 1 ps; trap at 2 ps read
within 0.1 ps of gear at 1 ps at two-thirds of gear's cost at 2 ps. The deck uses trap at
2 ps (cost note: doc/notes/blocks-dline-cost.md).

**6. An operating point solved by source stepping read as a failure.** Seed 2 at ss_hot
stopped the first twenty-seed run: "Dynamic gmin stepping failed", "True gmin stepping
failed", then "Source stepping completed" and a normal transient. *Fix:* gmin stepping's
failure is no longer an error; the log must show the transient's start ("Initial Transient
Solution") and DECK-COMPLETE, and a failed source stepping is an error.

**7. The placement check failed a seed whose line stops.** Run A at ss_hot (doc/notes/
blocks-dline-corners.md) exited non-zero on "an enable ramp came within -9.9 ps of an edge
at its node": seed 14, units 43 and 57 to 61 on dck's chain, where dck's duty is so far off
(its short half 10 ps, then lost) that the four chains' edges leave no common quiet gap at
those nodes. *Why:* the check asked for a gap free of every crossing in all four chains,
more than a held code needs. *Fix:* the check (it fails the deck) is now the order: each
ramp after the previous code's measured edges and before this code's measured edges and
the edges before them, at its node; the distance to any crossing is printed as
dline_switch_quiet_ps. On run A's waveforms (scratch script with the module's functions)
the order margin is 21.0 ps over the twenty seeds and the quiet one -9.9 ps (seed 14);
every other seed has 10.4 ps or more of quiet margin.

**8. An output that stopped was counted short.** Run A printed dline_lost_pulses = 7 for
seed 14, whose dck gives no rising edge after 16.57 ns (11 more pad periods to the end of
the run). *Why:* the count took only the gaps between an output's rises. *Fix:* the periods
after an output's last rise count too: 18 on run A's waveforms. Runs B, C and D (no pulse
lost) used the earlier count; run E the new one.

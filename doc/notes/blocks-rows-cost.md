# Block rows over twenty seeds: what they cost against CI's budget

**What failed.** The plan asks for every block row over the blocks bench's twenty mismatch
seeds at five corners, with the blocks bench kept near 6 CPU minutes a corner, because each
circuit fault reruns it at every corner. The model's decks alone, at one seed, already take
10.4 CPU minutes a corner (tt, CI run of b8ba2e7: toggles 190 s, pulse 89 s, clock decks
260 s, DAC 24 s, calibration 24 s, aperture 36 s).

**Measured.** Forty ladders (twenty seeds, both references) in one deck at ff_hot, no
mismatch applied (timing only):

| method | CPU | for 64 codes |
|---|---|---|
| one operating point a code (`op`, KLU) | 72 s for 8 codes | about 10 min |
| the same with rshunt = 1e9 | 72 s for 8 codes | about 10 min |
| a DC sweep of a code source through B-source bits | 13 codes in 150 s | about 12 min |
| a transient, each code held 30 ns (1 ns step, 3 ns maximum) | 52 s for 8 codes | about 7 min |

Every operating point needs gmin stepping: the tree's internal nodes between two off
switches have no DC path but leakage. One ladder pair takes 24 s for 64 codes.

Estimates for the other rows, from the model decks' CPU at one seed (tt): the slicers'
offsets after trim about 65 s a seed for two slicers (toggle decks), so about 30 CPU
minutes for three slicers over twenty seeds; the delay lines and even/odd skew per code
about 130 to 160 s a seed for the whole clock path (clock decks), so 40 to 50 CPU minutes
over twenty seeds. A blocks bench with every row over twenty seeds would take 60 to 90 CPU
minutes a corner; with its seven runs (five corners, two at wscale 2) and two circuit
faults rerunning it at five corners, CI would need well over 1,000 CPU minutes, against the
60 minutes on eight cores (480 CPU minutes) that CI was then allowed.

**Where it stands.** The ladder rows are printed from the model's DAC deck at the model's
seed (signoff/pending: mdac_seeds). The rows over twenty seeds need decks that are far
cheaper per seed than the model's: fewer devices in the delay lines (the line's redesign),
seeds side by side in one netlist where a row needs only a few codes, and a slicer offset
measured by a trim search rather than a full toggle curve.

# dline: the 6 + 6 fin line missed the line-to-line match; every fin x 4 meets it

Exploration for the line's redesign, not built: cells/dline.sp is still the two-chain
line of doc/rxclk.md; the candidate's generator and decks stay outside the repository.

**What failed.** The switched-capacitor line with 6 + 6 fin drivers, 4-fin switches and
17-fin capacitors had a line-to-line sigma of 2.54 ps at ss_hot and code 63 (eight seeds).
dline_match needs the largest |data line - monitor line| over twenty seeds <= 3 ps, about
1.2 ps of sigma. Lines with every fin (drivers, switches, capacitors, splitter, weak pair,
output inverters) scaled by K, 14 nodes kept, schematic. Mismatch: data against monitor
line at equal code, seeds 1 to 8, DELVTRAND on every device, 15 mV / sqrt(nfin); the
source inverters scale with K (8K fins for the two lines; 4K in the single-line bench).

| K | sigma / worst, code 0 | code 32 | code 63 | span ss_hot | span ff_cold | step max ss_hot | energy tt, code 0 / 32 / 63 | input load | node swing, ss_hot code 63 |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.61 / 0.93 ps | not run | 2.54 / 4.87 ps | 163.8 ps | 113.8 ps | 3.59 ps | 7.4 / 16.5 / 25.2 fJ/bit | 0.74 fF | 0.649 V / 18 mV |
| 2 | 0.32 / 0.46 ps | 0.92 / 1.92 ps | 1.57 / 3.04 ps | 153.0 ps | 109.1 ps | 3.34 ps | 12.4 / 29.6 / 46.3 fJ/bit | 1.49 fF | 0.653 V / 12 mV |
| 3 | 0.23 / 0.35 ps | 0.72 / 1.51 ps | 1.23 / 2.39 ps | 149.2 ps | 107.4 ps | 3.27 ps | 17.3 / 42.6 / 67.3 fJ/bit | 2.23 fF | 0.655 V / 11 mV |
| 4 | 0.19 / 0.29 ps | 0.61 / 1.28 ps | 1.05 / 2.03 ps | 147.3 ps | 106.5 ps | 3.23 ps | 22.4 / 55.8 / 88.4 fJ/bit | 2.98 fF | 0.655 V / 10 mV |

(sigma is the root mean square of the eight differences; span and step from the 64-code
loop of tb_dline; energy is one line's supply; vdd 0.665 V at ss_hot.)

**Why.** The span's mismatch is the drivers' current and the next stage's trip point
(rxclk-dline-match.md), which fall with the fins. The match improves a little faster than
1 / sqrt(K) (2.4 times at K = 4), because the fixed wire loads and the fixed output load
weigh less; for the same reason the span shrinks with K (113.8 to 106.5 ps at ff_cold).

**Fix.** K = 4 (in the candidate generator: 24 + 24 fin drivers, 16-fin switches, 68-fin
capacitors, 16-fin splitter and outputs, 4-fin pair). K = 3 sits at the limit (1.23 ps)
and would, at that sigma, see a twenty-seed worst above 3 ps about one time in four.

**What is left.**
- Energy: 45 to 177 fJ/bit for the two lines at tt, against the plan's 70 fJ/bit.
- The ff_cold span keeps 1.5 ps of margin (106.5 ps against 105 ps).
- ckamp's 4 + 4 fin outputs now see ~8 fF (2 fF wire, two lines of 3.0 fF) against
  ~3.5 fF; its output stage must grow with the line (tb_dline's source is now 16 fins).
- y's high time, less a's, alternates with the code: a unit on an odd node lengthens it
  by 1.0 to 1.5 ps, one on an even node shortens it alike (K = 4, nominal: range 3.3 ps at
  ss_hot and 2.9 ps at tt over the 64 codes; largest change from one code to the next
  1.62 ps at ss_hot, 1.29 ps at tt). Under the eight seeds its change from code 0 to 63
  has 0.95 ps (ss_hot) and 0.57 ps (tt) of sigma on a mean of -0.36 and -0.79 ps, worst
  1.68 ps. A duty-cycle loop behind the line takes out whatever code holds, but leaves
  the one-code change until it settles, and a code dithering between two neighbours
  leaves half that change at the dither rate.

Exploration scripts not committed.

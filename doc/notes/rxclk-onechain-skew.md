# rxclk: dck/dckb skew above 3 ps with no mismatch on the one-chain path

**What failed.** tb_rxclk on 12aa491 (schematic, wscale 1, no mismatch), run with
`benches/run_deck.sh benches/tb_rxclk.sp CORNER DIR`: |t(dckb rise) − t(dck rise) − 62.5 ps|
is 3.57 / 3.15 ps at codes 0 / 63 (tt), 4.56 / 1.37 (ss_hot), 5.27 / 3.56 (ss_cold),
2.00 / 1.62 (ff_hot), 1.94 / 1.54 (ff_cold); the monitor's mck/mckb at code 32 is 1.55 to
4.72 ps. The even_odd_skew row allows 3 ps over the mismatch seeds. The path of 7face13 in
the same bench gave 0.85 / 1.14 ps at tt.

**Why.** With one chain a line, dckb's rise is dck's fall, so the skew is dck's high time
less half a period. ckd's nominal high time is already 1.42 (tt) to 2.97 ps (ss_cold) short
(doc/notes/ckamp-high-time-rf.md); the line's splitter and its loads add to it or take
from it. The bench prints magnitudes, and these runs do not separate the parts.

**Fix, not yet built.** The duty-cycle loop on the data line, which must also take ckamp's
2.88 ps at 3 sigma (doc/notes/ckamp-matching-skew.md).

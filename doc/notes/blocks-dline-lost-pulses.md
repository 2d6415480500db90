# Blocks: a delay-line output loses its short half at high codes (seed 14, ss_hot)

**What failed.** `benches/blocks_dline.py --corner ss_hot` over seeds 1 to 20 (run A of
doc/notes/blocks-dline-corners.md, schematic) prints dline_lost_pulses = 7, all at seed 14,
and that count was short: dck gives its last rising edge at 16.57 ns and none in the 11 pad
periods after it, which run A's count (gaps between rises only) missed; the module now
counts them, 18 on the same waveforms (scratch script with the module's functions; bench
note, entry 8). dck has no measured edge for codes 57 to 63, and its edges before that swing
by up to 20 ps from code to code (step 17.78 ps from 55 to 56, -19.90 ps from 54 to 55, 16
reversals, dck against mck 27.78 ps). Seed 8 keeps its pulses but mckb's low half is down to
12.6 ps at code 63 (high time 111 ps), its step from 62 to 63 is -12.79 ps and mckb against
dckb reads 32.45 ps, the worst dline_mismatch of the twenty seeds. The model seeds' decks
(doc/model_seeds.md, real loads, the replayed pad clock) lost dck at code 60 at seed 14,
mckb at 58 at seed 8 and dckb at 62 at seed 2; here seed 2's narrowest half is 43.6 ps
(dckb) and nothing is lost.

**Why.** Each output inherits ckamp's duty error and the line narrows the short half further
at high codes (doc/notes/blocks-dline-even-odd-skew.md): seed 14's ckamp skew is +6.75 ps
and dck's low half shrinks to 10 ps before it is lost; seed 8's is -6.13 ps. The bench's
ideal pad clock (exact 50 % duty) and gate loads give a little more room than the model
seeds' decks, which is why seeds 2 and 8 keep their pulses here.

**What the deck does with it.** Every output period after settling is checked for one rising
edge; each missing one counts in dline_lost_pulses (and dline_lost_pulses_s<N> for the
seed). A measured edge that does not reach its output leaves that code's delay unmeasured
(dline_edges_unmeasured = 7), so the seed's data-line span reads not_measured and the rows
are computed over the edges that arrived. No locked row carries dline_lost_pulses yet, so
the rows can pass a seed whose line stops; a row with max 0 would close that.

**Fix.** The design's: ckamp's duty-cycle correction (pending ckamp_dcc) and the line's
redesign (pending dline_match_redesign) with nodes that settle within a half period at
ss_hot.

# Blocks: the two delay lines differ by up to 14 ps at ss_cold and 32 ps at ss_hot

**What failed.** dline_match (max 3 ps, |data line - monitor line| at equal code):
`benches/blocks_dline.py` (runs A and C of doc/notes/blocks-dline-corners.md, schematic,
twenty seeds) prints dline_mismatch_ps = 32.45 at ss_hot and 14.14 at ss_cold; each seed's
worst has mean 8.50 ps and sigma 8.17 ps at ss_hot, 4.74 and 2.98 ps at ss_cold, and 14 of
the 20 seeds exceed 3 ps at ss_cold. ff_cold (five seeds) reads 3.61 ps.

**Why.** Each chain is 22 stages with a 1-fin slvt PMOS, whose threshold sigma is the full
15 mV, and the fixed part of the difference is there at code 0: seed 13 at ss_cold has dckb
9.35 ps later than mckb at code 0 and 14.13 ps at code 61 (dck against mck 2.5 to 3.5 ps).
The units add their own spread with code, and at ss_hot the settling of the short half
(doc/notes/blocks-dline-even-odd-skew.md) adds more where the two lines' duty differs (seed
8: 32.45 ps at code 63, mckb near losing its low half). The architecture's line-to-line
sigma of about 1 ps (L1) is far from this line; the redesign candidate reviewed for it
(pending dline_match_redesign: 0.61 ps at code 0 and 2.54 ps at code 63 over eight seeds)
is not built.

**Fix.** The design's: the line's redesign (pending dline_match_redesign). Nothing in the
bench.

# Clock bench over the twenty seeds at ss_hot and ss_cold (the one-chain line)

**Run.** `python3 benches/bench.py clock --all-seeds --corner ss_hot` and `--corner
ss_cold` (the command `make blocks-seeds` runs for the clock bench) at commit 03818d5,
the two corners side by side, schematic; the table is doc/blocks_seeds.md. Seeds 2, 8 and
14 (where the two-chain line lost pulses) are among them.

**Met at both corners.** Span 211.95 / 196.32 ps, largest step 3.88 / 3.77 ps, no
reversal, line against line at equal code 2.82 / 2.39 ps worst (sigma 0.80 / 0.69), no lost
pulse with codes held or with mdly stepping, no monitor-divider slip; narrowest half period
at any output 57.98 / 58.64 ps (the two-chain line lost its narrow half at 23.6 ps).

**Failing.** Even/odd skew 4.57 ps at ss_hot and 3.11 ps at ss_cold against 3 ps, with the
pad's 5 ps duty error alternating sign by seed: ckamp's own skew reaches 6.57 ps at ss_hot
over these seeds, and nothing corrects it until the duty-cycle loop is built (pending
`erdwin:spec:even_odd_skew`, `ckamp_dcc`).

**Cost.** 26.5 CPU minutes at ss_hot and 27.4 at ss_cold for the twenty seeds (line decks
16.4 / 16.7, slips decks 10.1 / 10.6), against the plan's 20; CI runs seeds 1 to 10.

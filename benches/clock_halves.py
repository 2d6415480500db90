#!/usr/bin/env python3
"""clock_halves: narrowest half period of dck, dckb, mck and mckb in the model's clock decks.

    build/venv/bin/python3 benches/clock_halves.py SEED [SEED ...]

Reads build/model_seeds/s<SEED>/decks/clock_lo and clock_hi/clock.dat (make model-seeds,
ss_hot) and prints, per output, the narrowest time between two crossings of vdd/2 after
3.2 ns, the clock decks' settling hold: the figure the clock bench prints as
dline_half_min_<output>_s<SEED>_ps, for comparing the two benches at one seed.
"""
import sys

import numpy as np

VDD = 0.665  # ss_hot
T_FROM = 3.2e-9
names = ["dck", "dckb", "mck", "mckb"]
for seed in sys.argv[1:]:
    res = {}
    for deck in ("clock_lo", "clock_hi"):
        d = np.loadtxt(f"build/model_seeds/s{seed}/decks/{deck}/clock.dat")
        t = d[:, 0]
        for i, n in enumerate(names):
            v = d[:, 2 * (3 + i) + 1]
            s = v > VDD / 2
            idx = np.nonzero(s[1:] != s[:-1])[0]
            tc = t[idx] + (VDD / 2 - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
            tc = tc[tc > T_FROM]
            w = np.diff(tc)
            res.setdefault(n, []).append(w.min() * 1e12)
    print(f"seed {seed}: " + ", ".join(f"{n} {min(res[n]):.2f}" for n in names))

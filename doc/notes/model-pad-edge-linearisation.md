# Model: pad clock edge linearised too far

**What failed.** The test `pad_edge_bounce` (synthetic params, PRBS-7, 100 edges) found the
model's pad-clock crossings up to 4.5 fs away from a bisection on v_ck itself, against the
1e-16 s the code claimed.
**Why.** The neighbours' crosstalk on the clock pad moves the crossing by up to 3 ps and
bends over that distance; it had been linearised about the quiet crossing together with
the victim's share.
**Fix.** The neighbours' share is read from its period table at each Newton step; only
the victim's (a fraction of a ps) stays linearised. The test now holds below 1e-16 s.

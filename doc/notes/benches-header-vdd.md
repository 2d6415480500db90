# benches/header.py: vdd= accepted and dropped

**What failed.** `benches/run_deck.sh DECK CORNER OUTDIR vdd=0.735` ran the deck at the
corner's own supply: header.py took `vdd=` on its command line without complaint but
printed `.param vdd` from the corner's row. A crossed-corner run at a supply other than the
corner's would have reported the locked corner's figures under the crossing's name.

**Why.** vdd is a field of the corner, not one of its `params`; the override loop stored it
in the params table and the printing line read the corner.

**Fix.** header.py puts vdd into the same table as vddq, rscale, cscale and wscale and prints
it from there (`python3 benches/header.py tt vdd=0.735` now prints `.param vdd=0.735`). No
locked-corner run changes: without an override the table holds the corner's vdd.

# txdrv: 5 ps between pad rise and pad fall (first cut)

- Failed: tb_txdrv at tt, first sizing (inv1 3 fins, inv2 16/16 driving the pull-up,
  TG 3 + 3, inv3 10/10 driving the pull-down): `in` to pad took 23.5 ps rising and
  18.5 ps falling (dcd_ps = 5.0), so every high bit at the pad would be 5 ps longer.
- Why: the pull-up NMOS is a source follower: the pad only crosses vddq/4 once pu is a
  threshold above the pad, while the pull-down acts as soon as pd passes its threshold.
  Both output gates also crossed late against each other (pd still on while pu rose).
- Fix: skewed pre-driver stages. inv2 rises hard and falls soft (28 p / 16 n fins),
  inv3 falls hard and rises soft (8 p / 16 n), inv1 up to 6 fins. tb_txdrv at tt:
  18.05 ps rising, 18.08 ps falling (dcd_ps = -0.03), edges 6.6 / 6.3 ps (20-80 %).

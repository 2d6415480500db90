# Model: a timing margin that ignored where the sampler sits

**What failed.** An early logic version centred the data clock at delay code 2, 24 ps off
the eye's centre (synthetic params), and the model printed a 1e-12 margin of 0.66 UI: the
width of the bathtub's opening, which does not move with the sampler.
**Why.** The opening is a property of the eye; the trained instant's margin is the
distance to the nearer wall.
**Fix.** `model_margin_1e12_ui` is now 2·min(right wall, −left wall) around the trained
instant, so an offset costs twice itself; the opening is printed beside it as
`model_bathtub_open_even_ui` and `_odd_ui`. That run's bathtub.csv puts the right wall
about 3 ps after the instant, so it would now read about 0.1 UI; it was not repeated, as
the logic had changed meanwhile. The known-answer test `bathtub_margin_off_centre`
(tests/cases/model_units) holds a 3 ps offset.

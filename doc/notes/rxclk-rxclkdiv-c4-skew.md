# rxclkdiv: c4 / c4b skew

**What failed.** With c4b = inv(q4) and c4 = inv(c4b), c4 fell 12 to 16 ps after c4b rose
(tt). The demux4 captures on c4 rising and on c4b rising, 125 ps apart, so that skew
eats into one side of its window.
**Why.** c4's inverter drives the 2 fF wire, the demux load and the second flop's clock,
all after c4b.
**Fix.** c4b from q4 in one 2 + 2-fin stage, c4 from q4 in two stages (2 + 2, then 4 + 4). The
two paths now take about the same time: skew 2.3 ps at tt, 0.7 to 5.2 ps over corners,
at the same 30 devices.

# txclkdiv: start state did not hold; dummy load made the matrix singular

- Failed (1): with `.ic` on the two flop outputs only (o1 = o2 = 0), c4 rose 29 ps into
  the run, before any edge of ib, and c2 followed: the divider's phase was not the one
  the .ic named.
- Why: at t = 0 ib is high, so flop 1 is evaluating; its node y1 had settled near 0 in
  the operating point, and y1 = 0 turns the output PMOS on and lifts o1.
- Fix: .ic the whole held state of each flop: o = 0, x = 0, y = vdd (cell comment and
  levels/tx.sp). c4 now rises first on ib's first rising edge, c2 on c4's first.
- Failed (2): the first dummy load on i (a PMOS and an NMOS with drain, source and bulk
  on one rail) gave "singular matrix: check node ...nmdn#t" and gmin stepping failed.
- Fix: the dummy is an inverter into a 0.15 fF stub: same gate load, no device with all
  terminals on one node.

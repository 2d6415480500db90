# ser4: q changed late in i's low half; mux2 setup 4.7 ps at ss_hot

- Failed: margin_tx, first cut: mux2's `de` setup (q settled before i rises) was 4.7 ps at
  ss_hot and 9.0 ps at ss_cold, while its hold was 22 ps at ff_cold. ser4's q changed
  29 to 40 ps after i falls at tt (contract: anywhere in the 62.5 ps low half).
- Why: the path ib -> flop 1 -> c4b -> c4 -> stage-2 clocked inverter -> output inverter
  took about 40 ps at tt; c4b and c4 (5 and 8 fins into 2 fF of wire each) had 8 to 12 ps
  edges, and stage 2 ran on 2-fin stacks.
- Fix: c4 buffers 8 and 12 fins, flop 1's clocked stages 3 fins, ser4 stage 2 and its
  output inverter 3 fins. margin_tx: `de` setup 11.7 ps at ss_hot, 15.6 at ss_cold; hold
  21.6 ps at ff_cold (doc/margins_tx.md). Not chased further.

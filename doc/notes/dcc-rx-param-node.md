# rx with dcc=20: the trim bits read 0.1 mV

**What failed.** A deck holding only the rx level, instance `Xrx ... vdd 0 rx dcc=20`,
measured the data line's trim bits dccd2 and dccd4 at 0.13 mV instead of vdd (dccd0, 1, 3
at 0 V as they should be). Run with `benches/run_deck.sh build/dcc/rxparse/rxparse.sp tt`
(schematic, a 100 ps start; the deck is a build-folder check, not committed).

**Why.** ngspice's `listing expand` showed every rx device's supply as the node `{vdd}`:
on an X line that carries a parameter, a node whose name equals a `.param` (here the
header's `vdd`) is read as that parameter. The whole rx sat on a floating node.

**Fix.** The check deck names its supply `vddt`: the bits then read 0, 0, 0.7, 0, 0.7 V
(dcc 20). The instances that pass `dcc` (levels/lane.sp's Xrx, benches/lane.py's Xlane,
benches/model_decks.py's Xrx) connect no node named vdd, vddq, rscale, cscale or wscale;
a deck that adds `dcc=` to an instance must keep it so.

rx no longer takes the code as a parameter: `dcc0 .. dcc4` are ports of rx and lane, and
the decks drive them as levels.

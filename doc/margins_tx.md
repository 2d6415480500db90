# Transmit side: setup and hold margins of ser4 + mux2 (R4)

Deck: `benches/margin_tx.sp` (schematic: cells/txclkdiv.sp, ser4.sp, mux2.sp, txdrv.sp,
pad.sp, term.sp as they stand in this tree). Made with, from /work/main:

```
benches/run_deck.sh benches/margin_tx.sp ff_cold $PWD/build/run/tx/margin_ff_cold
benches/run_deck.sh benches/margin_tx.sp ss_hot  $PWD/build/run/tx/margin_ss_hot
benches/run_deck.sh benches/margin_tx.sp tt      $PWD/build/run/tx/margin_tt
benches/run_deck.sh benches/margin_tx.sp ss_cold $PWD/build/run/tx/margin_ss_cold
benches/run_deck.sh benches/margin_tx.sp ff_hot  $PWD/build/run/tx/margin_ff_hot
```

The bench: i/ib at 8 GHz (8 ps edges, 100 ohm) → txclkdiv → even and odd ser4 → mux2
(ck = i) → txdrv → pad + 50 ohm; 7 random words per ser4 (seed 7), launched 22 ps after
c2's rising edges as they fall at tt; 56 bits checked at the pad. Each margin is the slack
seen in the run: for a flop or latch, from the last data change to its sampling or closing
edge (setup) and from that edge to the next change (hold); for a clocked-inverter mux
input, from the data's last change to the opening of its window and from the close of the
window to the next change. Data at vdd/2, windows timed on the later clock phase (c4 or
i). The flops' and latches' own setup and hold times are not subtracted (not swept).

Margins in ps. Required corners are ff_cold and ss_hot; the other three were run as well.

| sampling point | ff_cold setup / hold | ss_hot setup / hold | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ser4 input flops, c2 falling (`ff`) | 202.3 / 297.7 | 235.1 / 264.9 | 214.2 / 285.8 | 228.6 / 271.4 | 206.1 / 293.9 |
| ser4 stage 2, `a` in c4 low (`s2a`) | 76.7 / 34.6 | 30.9 / 62.8 | 60.2 / 45.0 | 39.9 / 57.7 | 71.4 / 37.8 |
| ser4 latch on `b`, closes c4 rising (`lb`) | 211.3 / 27.9 | 173.7 / 54.6 | 197.6 / 37.2 | 180.1 / 48.9 | 207.9 / 31.6 |
| ser4 stage 2, `bl` in c4 high (`s2b`) | 114.7 / **9.6** | 104.3 / 17.5 | 111.1 / 12.5 | 106.0 / 16.2 | 113.7 / 10.4 |
| mux2 `de` in i high (`mxe`) | 34.0 / 21.6 | **11.7** / 36.0 | 25.8 / 26.8 | 15.6 / 33.4 | 31.6 / 23.3 |
| mux2 latch on `do`, closes i falling (`mxl`) | 97.4 / 21.1 | 75.5 / 35.4 | 89.2 / 26.3 | 79.2 / 32.9 | 95.1 / 22.8 |
| mux2 `dl` in i low (`mxo`) | 49.0 / 12.4 | 36.2 / 22.3 | 44.4 / 16.1 | 38.7 / 20.7 | 47.8 / 13.4 |
| bits wrong at the pad (of 56) | 0 | 0 | 0 | 0 | 0 |
| c2 first rise (ps) | 212.1 | 255.3 | 228.1 | 248.0 | 216.5 |

No margin is negative at any corner. The smallest:

- `s2b` hold, 9.6 ps at ff_cold: bl comes from a latch that opens on the same c4 edge
  that ends bl's window; the slack is the latch's delay. A late bl change here lands while
  y is switching to `a` anyway, inside i's low half, where mux2 does not read ser4's q.
- `mxe` setup, 11.7 ps at ss_hot: ser4's q changes 36 to 51 ps after i falls at ss_hot
  (window 62.5 ps). A first cut left 4.7 ps here (doc/notes/tx-ser4-late-q.md); faster c4
  buffers and stage 2 moved it to 11.7 ps while ff_cold hold went from 22.4 to 21.6 ps.
- `mxo` hold, 12.4 ps at ff_cold: the same latch-opens-as-window-closes race as `s2b`,
  in mux2 (R4's latch on `do`).

The `ff` row depends on the bench's launch time (22 ps after c2 rises at tt); c2 moves
from 212 to 255 ps over corners against these fixed launches, so the row is the RTL's
budget more than the flops'.

# Slicer to demux4: setup and hold of the first stage (R4)

What is measured: the even slicer (`cells/slicer.sp`, ck = dck, trim code 31) drives a
demux4 (`cells/demux4.sp`, le = vdd) clocked by the data divider (`cells/rxclkdiv.sp`,
ck = dckb, ckb = dck), wired as in levels/rx.sp. The pad alternates every cycle by the
overdrive about the slicer's own toggle point at that corner (found first in the same run),
so q flips at every decision. For two successive decisions, setup is the time from the
slicer's q crossing vdd/2 to the first-stage clock edge that samples it (the first of c4 /
c4b to rise after the decision), and hold is the time from that edge to the next q
crossing. These are margins against the slicer's output crossing; the TSPC flop's own
setup and hold need (a few ps) is not subtracted. Schematic figures (estimated wire loads,
wscale = 1), no mismatch.

Commands (from /work/main):

    benches/run_deck.sh benches/margin_rx.sp ff_cold /work/main/build/run/slicer/margin_rx_ff_cold
    benches/run_deck.sh benches/margin_rx.sp ss_hot  /work/main/build/run/slicer/margin_rx_ss_hot

| corner | slicer toggle point (code 31) | overdrive | ck-to-q | setup | hold |
|---|---|---|---|---|---|
| ff_cold | +0.09 mV | 2 mV | 35.0 ps | 51.1 ps | 67.2 ps |
| ff_cold | | 10 mV | 31.4 ps | 54.7 ps | 64.6 ps |
| ff_cold | | 100 mV | 27.3 ps | 58.8 ps | 60.8 ps |
| ss_hot | -0.36 mV | 2 mV | 60.7 ps | 50.6 ps | 65.3 ps |
| ss_hot | | 10 mV | 55.0 ps | 56.5 ps | 60.1 ps |
| ss_hot | | 100 mV | 47.4 ps | 64.2 ps | 53.0 ps |

Worst: setup 50.6 ps (ss_hot, 2 mV), hold 53.0 ps (ss_hot, 100 mV). No failure at either
corner. The window is 125 ps wide and the first stage samples it about in the middle: the
sampling edge comes half a clock period plus the divider's delay after the decision (R4),
and the slicer's ck-to-q moves with overdrive by 8 ps (ff_cold) to 13 ps (ss_hot), which
shifts setup against hold by the same amount.

Not covered here: mismatch (offsets and the slicer's ck-to-q over seeds), the odd slicer's
path through the demux input latch (le = dck), ss_cold and ff_hot, wire loads doubled.
The demux4 logic itself (word order, update after c2b, steady across c2 rising) is checked
by `benches/tb_demux4.sp` at tt with a stand-in divider: 56 of 56 bits right, outputs
updated 4..13 ps after c2b rises, 245 ps before c2 rises, held dips under 5 mV.

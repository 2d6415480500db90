# erdwin-scan datasheet (pre-layout, schematic)

One 16 Gb/s single-ended data bit (UI = 62.5 ps) with a forwarded clock lane, on ASAP7 at
0.70 V ± 5 %, 0 to 105 °C, driver rail 0.40 V ± 5 %. Half-rate: 8 GHz clocks, one bit on
each edge. Every figure on this page is from a transistor run of the schematic (ASAP7
BSIM-CMG, ngspice 45, estimated wire loads of 0.15 fF a local net and 2 fF a clock net, no
mismatch), and names its deck and corner; the lane's figures are in the README. Ports and
timing: doc/interfaces.md.

## Supplies and package (bench-side models, channel/)

| item | value | source |
|---|---|---|
| TX driver rail | VDDQ/VSSQ bumps, each 30 pH + 20 mOhm, shared by eight data drivers and the clock driver; on-die decap 500 pF with 0.2 ohm in series | channel/bumps.sp, doc/channel.md |
| RX supply | vdd/vss bumps, each 30 pH + 20 mOhm, shared by every RX block; on-die decap 300 pF with 0.25 ohm in series | channel/bumps.sp |
| interposer line | 2 mm Cu, 2.0 × 1.05 um over a ground plane in SiO2, 4 um pitch, a shield after every second line | doc/channel.md |
| insertion loss at 8 GHz, matched | 2.02 dB (tt), 2.28 dB (ss_hot) | benches/chan_ac.sp |
| Z0 | 50.3 ohm (tt), 47.7 ohm (ss_hot) | benches/chan_ac.sp |
| pulse against FFT of S21 | 0.13 % of the peak (tt), 0.07 % (ss_hot) | benches/chan_pulse.sp, tools/pulse_check.cpp |
| data edge moved by two in-phase neighbours (R9, limit 1.5 ps) | 0.24 ps (tt), 0.05 ps (ss_hot) | benches/chan_xtalk.sp |

![channel loss](channel_loss.png)

## Transmit side (cells/ txclkbuf, txclkdiv, ser4, mux2, txdrv, pad, term; levels/tx.sp)

| figure | value | deck, corner |
|---|---|---|
| txclkbuf duty-cycle error, I-to-Q skew (targets ≤ 1 ps) | 0.19 ps, −0.002 ps | tb_txclkbuf, tt |
| txdrv output resistance (target 50 ohm ± 10 %) | 51.4 ohm high, 50.9 ohm low | tb_txdrv, tt |
| pad swing into 50 ohm | 199.6 mV | tb_tx, tt |
| clock pad to data edge | 29.4 to 31.3 ps (half a UI is 31.25) | tb_tx, tt |
| latency, RTL launch on ck2g_tx to txd0 on the pad | 6.50 UI | tb_tx, tt |
| R4: ser4 + mux2 setup and hold, worst | 11.7 ps (mux2 setup, ss_hot), 9.6 ps (ser4 hold, ff_cold); none negative at any corner | margin_tx, all five corners (doc/margins_tx.md) |
| energy at 16 Gb/s | vdd 18.0 fJ/bit, vddq 108.3 fJ/bit (both drivers) | tb_tx, tt |
| devices | 244 | levels/tx.sp |

## Receive side (cells/ bias, ckamp, dline, slicer, refdac, rxclkdiv, demux4; levels/rx.sp)

| figure | value | deck, corner |
|---|---|---|
| slicer ck-to-q | 44 ps at 2 mV, 29 to 36 ps at 50 mV (tt); 61 ps at 2 mV (ss_hot): the 40 ps target at ss is not met | tb_slicer tt, margin_rx ss_hot |
| slicer trim | −42.7 mV (code 0) to +49.4 mV (code 63), mean step 1.46 mV; zero offset at code 30 with no mismatch | tb_slicer, tt |
| slicer capacitance on the pad | 0.71 fF each | tb_slicer, tt |
| R3: calibration with PRBS on the pad, three slicers attached | walk finds code 30, leaves +0.99 mV | cal_slicer, tt |
| refdac range | 2.13 mV (code 0) to 222.47 mV (code 63), steps 3.16 to 3.55 mV, no reversal; 102 uA | tb_refdac, tt |
| refdac settling, 0 → 63 | 1.35 mV from final after 20 ns | tb_refdac, tt |
| R4: slicer + demux4 first stage, worst | setup 50.6 ps, hold 53.0 ps (ss_hot); 51.1 / 60.8 ps (ff_cold) | margin_rx (doc/margins_rx.md) |
| demux4 outputs | updated 4 to 13 ps after c2b rises, steady 245 ps before c2 rises | tb_demux4, tt |

| figure | value | deck, corner |
|---|---|---|
| dline span, code 0 to 63 (row: ≥ 75 ps at ff; design target ≥ 105 ps) | 107.5 ps (ff_cold), 113.5 (ff_hot), 109.3 (tt), 111.6 (ss_cold), 119.3 (ss_hot) | tb_dline, five corners (doc/rxclk.md) |
| dline largest step (row: ≤ 4 ps; target ≤ 3.5 ps at ss) | 3.01 ps (ss_hot), 2.77 (ss_cold), 2.67 (tt); no reversal at any corner | tb_dline |
| dline chains, a→y against ab→yb at equal code | ≤ 0.0023 ps | tb_dline |
| a unit switched while an edge passes | the edge moves by at most 3.08 ps (ss_hot, against a 2.81 ps step), no edge added or lost at 8 phases, any corner | tb_dline |
| dline delay at code 0 / 63 | 175.7 / 285.0 ps (tt); 135.3 ps (ff_cold, code 0) to 361.6 ps (ss_hot, code 63) | tb_dline |
| ckamp duty-cycle error on ck (target ≤ 1 ps; the R5 loop is not built yet) | 0.44 ps (tt), 1.11 ps (ss_hot) | tb_ckamp, five corners |
| ckamp pad-to-ck delay, current | 29.3 ps, 360 uA (tt) | tb_ckamp |
| pad clock to dck, code 0 / 63 | 197.8 / 307.4 ps (tt) | tb_rxclk, tt |
| dck/dckb skew | 0.85 ps (code 0), 1.14 ps (code 63) (tt) | tb_rxclk, tt |
| rxclkdiv ck to c4 | 29.4 ps (tt), 42.5 ps (ss_hot) | tb_rxclkdiv |
| devices | ckamp 22, bias 3, dline 222 a line, rxclkdiv 30 | cells/ |

## Temperature

Hot is slower than cold at both process corners, by about 10 %: inverter stage 4.60 ps
(ss_cold) against 5.02 ps (ss_hot), 2.77 against 3.03 ps (ff); StrongARM decision 23.4
against 25.7 ps (ss), 13.9 against 15.5 ps (ff) (benches/temp_speed.sp;
doc/notes/temperature-speed.md).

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
| data-to-clock shift at the RX pads, seven neighbours in phase against quiet (row dq_ck_bounce, at most 4 ps) | 2.25 ps (ss_hot), 2.31 ps (ss_cold); the slicers see 4.14 ps at ss_hot (pending `sso_slicer_shift`) | benches/sso.sp, schematic, one PRBS-7 period (64 data edges), CI run of 5c1d851 |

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
| refdac range (monitor ladder; rows mdac_low ≤ 10, mdac_high ≥ 200, mdac_step ≤ 4 mV, no reversal) | code 0 / 63 / largest step: 2.04 / 222.49 / 3.51 mV (tt), 2.25 / 211.25 / 3.38 (ss_hot), 1.91 / 211.37 / 3.33 (ss_cold), 2.67 / 233.43 / 3.78 (ff_hot), 2.12 / 233.62 / 3.68 (ff_cold); no reversal; \|dref − mref\| ≤ 0.038 mV | blocks bench's DAC deck, seed 1, CI run of 5c1d851 |
| refdac tree | slvt switches in levels 0 to 3, lvt in levels 4 and 5 (their leakage at ff_hot had made code 32 read below code 31: doc/notes/refdac-leakage-ff-hot.md) | cells/refdac.sp |
| refdac settling, 0 → 63 | 1.35 mV from final after 20 ns (tt); 4.72 mV (ss_hot), 4.27 mV (ss_cold) with the slvt tree, 4.76 mV at ss_hot with the lvt tree; against 1.75 mV (pending refdac_settling_ss) | tb_refdac (doc/crossed_corners.md), a settling deck (doc/notes/refdac-leakage-ff-hot.md) |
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

## Logic (rtl/, top `erdwin_logic`)

Ports and registers: doc/interfaces.md (Logic) and doc/registers.md (generated from
rtl/erdwin.rdl by PeakRDL; the register block rtl/regs.sv is written by hand from the same
description, since PeakRDL's SystemVerilog did not pass Verilator's lint: doc/notes/rtl-regs.md).
Clock domains clk500, ck2g_tx, ck2g_rx and ck2g_mon; words cross in Gray-pointer FIFOs,
every count is made at 500 MHz after them. Every code output comes from its own clk500
flop; each delay line's 63 enables change one bit per update (asserted in the RTL, checked
on every clk500 edge of every logic-bench case).

| step | what it does | time at the reset settings (loopback smoke test) |
|---|---|---|
| cal | each slicer's trim walked from 32 until its decision toggles, input shorted to its reference; data slicers at dref code 28, the monitor in four mref bands (codes 8, 24, 40, 56); no toggle in range or in 2,048 cycles: that slicer's fail bit, trim 32 | 610 cycles |
| place | dref 28, ddly from 0 in four-code strides until the even-bit PRBS checker reads clean over 16 words twice in a row (R1, case 4) | 20 to 58 |
| monitor align | rotation search of the monitor's bits against the even bits at equal codes | 254 to 336 |
| scan | for each mdly 0..63 (one code per update, never jumping), the lowest and highest open mref (count ≤ open_max over scan_words words), 20 ns blank after each mref change; a column counts only with enough transitions (case 2) | 2,972 to 4,884 |
| centre | the open run nearest mid-code; dref at the middle of its open range; a run at a code end moves ddly one UI inward by four-code strides and rescans, at most four scans; both ends touched: the wider run (case 3) | 66 |
| word align | 16 training words (0x4E5A1F36, equal to none of its rotations) in a row at one slip, time-out and fail bit (R7) | 48 to 86 |
| live | scans forever under traffic; track mode (on after reset) steps ddly one unit a scan toward the mapped centre, `drift` when it is two or more codes away, `code_end` at an end | |

Synthesis (Yosys read_slang, generic cells, `make rtl-lint`): 14,712 cells, no latch;
Verilator lint `-Wall` clean. Icarus reset test: 0 unknown output bits after reset.

Drift that the tracking rule survives: 53.6 ps of clock-path shift in one direction at
0.1 ps/us with no error (logic bench, case drift_limit, tt corner table, model with
σ_v 1 mV, σ_t 0.5 ps), against 30 to 38 ps over 0 to 105 °C at ss (design review L2) and
about 10.5 ps for a 35 mV RX supply step (L6; case supply_step passes). Beyond it ddly
reaches code 1 and `code_end` rises.

## Link model (model/)

Equations, commands and assumptions: doc/notes/model-link.md. Parameters per corner and
seed come from the block decks of the same bench run (benches/model_decks.py: one pulse
run of the TX level, bumps, lines and neighbours; two clock decks of the whole rx level
with the lane's loads and start, the pad clock replayed from the pulse run, the delay
lines stepped one unit every 168 ps; both ladders per code; each slicer's toggle point per
trim code and its calibration shift; the aperture), 630 to 830 CPU s a corner; for the
lane, the dividers' start state comes from the transistor lane's own first nanoseconds
(doc/notes/lane-divider-start-ff-cold.md). Stated noise
σ_v = 1 mV and random jitter σ_t = 0.5 ps; rates are estimates. Speed 0.6 to 0.9 million
bits a CPU second (aim 1 million: not met, doc/notes/model-speed.md).

Model against transistors (lane bench of the CI run of commit b8ba2e7, seed 1, trained codes;
transistors: benches/lane.py, 560 or 568 bits compared; model: the same stimulus, no noise):

| corner | eye height, mV (model / transistors) | eye width, UI | dck against the pad clock, ps | latency, bits (model) | errors / bits compared |
|---|---|---|---|---|---|
| tt | 159.0 / 158.0 | 0.908 / 0.916 | −8.96 / −9.97 | 19 | 0 / 568 |
| ss_hot | 132.9 / 130.1 | 0.908 / 0.892 | −16.65 / −18.47 | 13 | 0 / 568 |
| ss_cold | 137.6 / 136.0 | 0.880 / 0.904 | −8.71 / −9.93 | 14 | 0 / 560 |
| ff_hot | 169.1 / 168.2 | 0.932 / 0.916 | −7.46 / −8.49 | 19 | 0 / 568 |
| ff_cold | 173.7 / 173.0 | 0.924 / 0.912 | −10.91 / −11.49 | 21 | 0 / 560 |

The dividers' start state comes from the lane's own first nanoseconds; before that, at
ff_cold, a separate start deck missed one stray start-up edge of the lane and the words
were compared one clock period off (doc/notes/lane-divider-start-ff-cold.md).

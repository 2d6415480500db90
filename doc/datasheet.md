# erdwin-scan datasheet (pre-layout, schematic)

One 16 Gb/s single-ended data bit (UI = 62.5 ps) with a forwarded clock lane, on ASAP7 at
0.70 V ± 5 %, 0 to 105 °C, driver rail 0.40 V ± 5 %. Half-rate: 8 GHz clocks, one bit on
each edge. Each figure on this page names its run and says what it comes from: a block's
own deck (schematic: ASAP7 BSIM-CMG in ngspice 45, estimated wire loads of 0.15 fF a local
net and 2 fF a clock net, no mismatch) at the corner named; a bench of the sign-off on the
schematic with the mismatch of seed 1 where it says so; or the link model (an estimate,
with its stated noise σ_v = 1 mV and random jitter σ_t = 0.5 ps). The lane's figures,
transistor and model, stand once, in the README's results table. Ports and timing:
doc/interfaces.md.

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
| data-to-clock shift at the RX pads, seven neighbours in phase against quiet (row dq_ck_bounce, at most 4 ps), and the shift the slicers see | the README's results table (sso bench, both slow corners) | benches/sso.sp, schematic, one PRBS-7 period (64 data edges) |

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
| refdac range, both ladders (rows mdac_low ≤ 10, mdac_high ≥ 200, mdac_step ≤ 4 mV, no reversal; \|dref − mref\| printed) | the README's results table (ladder bench, five corners) | the ladder bench's DAC deck, seed 1 |
| refdac tree | slvt switches in levels 0 to 3, lvt in levels 4 and 5 (their leakage at ff_hot had made code 32 read below code 31: doc/notes/refdac-leakage-ff-hot.md) | cells/refdac.sp |
| refdac settling, 0 → 63 | 1.35 mV from final after 20 ns (tt); 4.72 mV (ss_hot), 4.27 mV (ss_cold) with the slvt tree, 4.76 mV at ss_hot with the lvt tree; against 1.75 mV (pending refdac_settling_ss) | tb_refdac (doc/crossed_corners.md), a settling deck (doc/notes/refdac-leakage-ff-hot.md) |
| R4: slicer + demux4 first stage, worst | setup 50.6 ps, hold 53.0 ps (ss_hot); 51.1 / 60.8 ps (ff_cold) | margin_rx (doc/margins_rx.md) |
| demux4 outputs | updated 4 to 13 ps after c2b rises, steady 245 ps before c2 rises | tb_demux4, tt |

| figure | value | deck, corner |
|---|---|---|
| dline largest step (row: ≤ 4 ps; target ≤ 3.5 ps at ss) | 3.84 ps (ss_hot), 3.69 (ss_cold), 2.45 (tt); no reversal at any corner | tb_dline, one line (doc/rxclk.md) |
| a unit switched while an edge passes | turned on, it moves the edge by up to 7.7 ps against a 3.7 ps step (ss_hot, wscale 2); turned off, by no more than the step; no edge added or lost at 16 phases | tb_dline (doc/notes/dline-onechain-midedge-turn-on.md) |
| ckamp high time of ckd − 62.5 ps (target within 1 ps; the duty-cycle loop takes the rest) | −1.42 ps (tt), −2.56 (ss_hot), −2.97 (ss_cold), −0.53 (ff_hot), −0.66 (ff_cold) | tb_ckamp at 9b116a4 (doc/notes/ckamp-high-time-rf.md) |
| rxclkdiv ck to c4 | 29.4 ps (tt), 42.5 ps (ss_hot) | tb_rxclkdiv |

**RX clock path, old and new side by side** (tb_rxclk: CK pad → ckamp → data line at code 0
or 63 and monitor line at code 32 → slicer, demux le and divider loads; schematic, wscale 1,
no mismatch). Old: the cells and bench of 7face13 (two chains of 22 stages a line, one
shared ckamp buffer pair), run in a worktree of 7face13; new: 12aa491. Each figure comes
from `benches/run_deck.sh benches/tb_rxclk.sp CORNER DIR` in that tree (vdd=0.68 and
vdd=0.72 added for the supply row). The bench takes no temperature override, so the tt row
at 0 and 105 °C is that run's run.sp at tt with the header's `.temp` set to 0 and 105 and
ngspice run on it. Energy is the bench's vdd current (ckamp, bias with its 25 uA, both
lines) × vdd at 16 Gb/s.

| figure | old (7face13) | new (12aa491) |
|---|---|---|
| pad to dck, code 0 / 63, tt | 197.8 / 307.4 ps | 102.7 / 234.8 ps |
| the same, ss_hot | 282.1 / 404.1 ps | 139.7 / 356.0 ps |
| the same, ss_cold | 253.8 / 366.3 ps | 125.0 / 324.7 ps |
| the same, ff_hot | 166.5 / 280.3 ps | 92.3 / 181.7 ps |
| the same, ff_cold | 149.2 / 256.8 ps | 82.6 / 164.5 ps |
| span, code 0 to 63, ff_cold / ss_hot (row: ≥ 75 ps at ff) | 107.5 / 122.0 ps | 81.9 / 216.3 ps |
| drift 0 to 105 °C at ss (ss_hot − ss_cold), code 0 / 63 | +28.4 / +37.8 ps (0.27 / 0.36 ps/°C) | +14.7 / +31.3 ps (0.14 / 0.30 ps/°C) |
| drift 0 to 105 °C, tt models at 0.70 V, code 0 / 63 | +21.8 / +29.5 ps (0.21 / 0.28 ps/°C) | +11.7 / +22.9 ps (0.11 / 0.22 ps/°C) |
| supply, tt, 0.68 to 0.72 V, code 0 / 63 | −0.27 / −0.32 ps/mV | −0.11 / −0.30 ps/mV |
| dck/dckb skew, code 0 / 63, tt | 0.85 / 1.14 ps | 3.57 / 3.15 ps |
| dck/dckb skew, worst corner, code 0 / 63 | 2.80 (ss_hot) / 15.60 ps (ss_hot) | 5.27 (ss_cold) / 3.56 ps (ss_cold) |
| ckamp, bias and both lines, tt, code 0 / 63 | 931 / 1055 uA, 40.7 / 46.2 fJ/bit | 3320 / 5206 uA, 145 / 228 fJ/bit |
| devices | ckamp 22, bias 3, dline 222 a line, rxclkdiv 30 | ckamp 26, bias 3, dline 127 and 63 capacitors a line, rxclkdiv 30 |

The new path's nominal skew is above the 3 ps of even_odd_skew before any mismatch
(doc/notes/rxclk-onechain-skew.md). Every corner's skews and currents: doc/rxclk.md.

**Block rows over the mismatch seeds** (schematic). Four benches print the block rows at
the five corners: `ladder` (the DAC deck at seed 1), `offset` (seeds 1 and 2 in CI),
`clock` (seeds 1 to 10 in CI) and `scan` (seed 1); doc/blocks_rows.md gives each row per
corner as worst, mean and sigma from the CI run it names (`make blocks-table`). The clock
rows over the twenty seeds at ss_hot and ss_cold are in doc/blocks_seeds.md (run of
03818d5, `python3 benches/bench.py clock --all-seeds`): span 211.95 / 196.32 ps, largest
step 3.88 / 3.77 ps, no reversal, line against line 2.82 / 2.39 ps, no lost pulse, no
monitor slip, narrowest half period 57.98 / 58.64 ps; even/odd skew 4.57 / 3.11 ps fails
until the duty-cycle loop is built. The CK pad carries the TX clock lane's budgeted 5 ps of
duty error, its sign alternating by seed. With the two-chain line the same rows read 32.45
ps of mismatch, 41.59 ps of skew, 66 reversals and 18 lost pulses at ss_hot (doc/notes/
blocks-dline-corners.md). Offsets over twenty seeds (bench.py offset, offcal with four words a
decision, each slicer behind its 1 kohm front): 6.88 to 8.62 mV worst at tt, ss_hot,
ss_cold and ff_hot, 10.98 mV at ff_cold (the monitor at 10 mV; `bash .ci/run` on 2b8b84e;
doc/notes/slicer-front-offset.md). The scan's disturbance of vref_d at seed 1:
0.033 to 0.052 ps and 0.64 to 2.90 mV (blocks_scan.py at d6ddb32, doc/notes/blocks-scan-
ref-bounce.md).

**Clock amplifier (cells/ckamp.sp).** The pad's clock is compared with its own RC mean by
two PMOS pairs, then AC coupled (40 fF) into self-biased inverters with a 50 k feedback
resistor, restored by a second inverter with a 4 + 4-fin cross-coupled pair; the stages
after the input pairs have 8 + 8 fins for matching. 50 k rather than 12.5 k keeps stage
2's gain (448 mV p-p at ss_hot), which halved the skew's sigma. Each line has its own 8 + 8
buffer pair, ckd/ckdb and ckm/ckmb. Own even/odd skew 2.88 ps at 3 sigma over seeds 1 to
20 at ss_hot (`benches/ckamp_seeds.py ss_hot` at 9b116a4, doc/notes/ckamp-matching-skew.md);
the nominal high time of ckd is 0.5 to 3.0 ps short (table above).

**Delay line (cells/dline.sp).** One chain a line: an input stage, then 23 nodes n1 to n23
driven by slvt inverters of 36 P + 22 N fins; 63 units, each a 5.4 fF capacitor over a
24-fin nmos_slvt switch to ground, with unit k on n((k mod 22) + 1), so 22 nodes carry
about three units each and n23 none. Code c switches on units 0 to c − 1, so the line is
monotonic by construction. 22 loaded nodes keep each node's swing inside half a period
(27.9 ps from 10 to 90 % at ss_hot, code 63, tb_dline nominal, schematic); the 24-fin switch charges its unit well
inside the edge, so the steps stay even over the codes; the drivers were doubled from
18 + 11 fins for the line-to-line match. A splitter after n23 gives y through two
inverters and yb through an always-on transmission gate and one inverter, tied by a
2 + 2 cross-coupled pair; 23 driven nodes make y rise with a. dck and dckb therefore come
from one edge stream, so ckd's high time becomes the even/odd spacing, which the
duty-cycle loop corrects on yb. Figures per code: doc/rxclk.md.

**Duty-cycle loop (cells/dline.sp dline_trim and dline_tref, cells/dccsense.sp, rtl/dcc.sv).**
After the splitter, yb passes two 16 + 16 inverters; bit k of the code dcc0..dcc4 switches
2^k × 0.36 fF onto each of their two nodes through a 2^(k+1)-fin slvt switch on the node
side, so an off bit loads the node by its switch's drain alone and every bit sees the same
drive on both edge senses. Code 16 is nominal and a larger code delays dckb. y passes the same two stages with
code 16's load, so y and yb match at 16. The sensor dccsense on dck and dckb is a
rising-edge phase latch (q from dck rise to dckb rise, qb the rest), two RC sections a side
and a StrongARM with 128-fin inputs, strobed by dcc_ck; up = 1 when the spacing is short of
half a period. In bring-up, after the codes are set to the trained centre and before word
alignment, the logic walks the code from 16, four decisions a step 64 cycles apart, to the
first code past the sensor's crossing, and holds it; a walk past either end or 20 steps
sets STATUS.dcc_fail and restores 16.

| figure | value | run |
|---|---|---|
| trim step, every code 0 to 31 (target ≤ 1.2 ps at ss) | mean 1.02 ps, 0.90 to 1.11 (ss_hot); 0.90 (ss_cold); 1.08 and 0.96 at wscale 2; 0.46 (ff_cold); INL ≤ 0.55 ps | `benches/dcc_runs.py trim CORNER [wscale=2]` at 3a33769 |
| range below / above 16 | 16.4 / 15.3 ps (ss_hot), 14.3 / 13.5 (ss_cold), 10.6 / 10.1 (tt), 8.5 / 8.0 (ff_hot), 7.4 / 7.0 (ff_cold) | the same runs |
| clock path insertion added | 16.0 ps (ss_hot), 14.7 (tt), 16.6 (ss_cold); hot-to-cold drift −0.6 ps | tb_rxclk at a8e5029 against 17dd076 |
| sensor offset over twenty seeds | sigma 0.300 ps, worst 0.637 ps (ss_hot); zero on the rx clock path +0.126 ps (+0.09 to +0.18 at the eight crossings) | `dcc_runs.py seeds` at 20d06ec, `dcc_runs.py zero` at d4c6b35 (tb_dcc part 3 with the sensor's means held to 3 ns; −0.044 ps at 1fd15d4 on the deck before) |
| sensor settling | slow pole 2.6 ns (3.5 ns at ss), within 0.05 ps in about 16 ns after a step, computed from its RC; the logic waits 128 ns | cells/dccsense.sp |
| walk time | at most 20 steps, 1,560 cycles of the 500 MHz clock (3.1 us) with a comparator stuck at 0 | logic bench, dcc_stuck |
| devices | 14 transistors in the yb trim (each bit one switch and capacitor a node, 2^k units wide), 8 in y's stages; sensor 51 | cells/ |

All figures schematic, nominal unless a seed count is given. The open-loop even/odd error
the loop corrects reaches 4.6 ps at ss_hot and 3.5 ps at ff_cold over the twenty seeds,
inside the range at every corner.

**Reference ladders (cells/refdac.sp).** Two identical unbuffered ladders, dref and mref,
share nothing (R2); with no buffer a ladder has no offset of its own, so two ladders at
equal code give equal voltage. Each is vdd − Rtop 4775 ohm − taps 63 to 0, 35 ohm apart −
Rbot 20 ohm − vss: 7.0 kohm and 100 uA at 0.70 V (70 uW; both ladders 8.75 fJ/bit at
16 Gb/s, budget 10). Tap k is vdd × (20 + 35 k)/7000 = 2 mV + 3.5 mV × k, monotonic by
construction and scaling with vdd (a step of 3.33 mV at 0.665 V, 3.68 mV at 0.735 V); code
28, where the data slicers calibrate, gives 99.96 mV at tt (tb_refdac). A binary tree of NMOS
switches, one level per code bit, connects tap `code` to ref, which carries 2 pF × cscale
against the slicers' kickback (1.7 pF at the ff corners, where the ladder is also 15 %
faster). The switches are slvt, which pass 0 to 222 mV with Vgs ≥ 0.48 V (about
6.2 kohm·fin at 0.22 V), except levels 4 and 5 next to ref: an off 288-fin slvt switch with
its far side near 0 V leaked about 4 uA at ff_hot there and made code 32 read below code 31
(doc/notes/refdac-leakage-ff-hot.md). Fins grow toward ref as 1/sqrt(switches in the
level), the least series resistance for the total area: 48, 72, 96, 144, 192 and 288 fins
from level 0 to level 5, about 0.38 kohm in series (32 to 192 fins left a full-scale step
1.9 mV off after 20 ns: doc/notes/refdac-settling.md). With the tap's Thevenin resistance
(1.5 kohm at code 63) the tree charges the decap with a time constant of about 3.8 ns;
downward and one-code steps settle far sooner than the 0 → 63 step in the table. Code bit k
drives half of level k's switch gates (bit 0: 32 × 48 fins, about 80 fF) and a 4 + 4-fin
inverter, a static load. Devices: 126 switches and 6 inverters, 138 transistors (budget
140), and 65 resistors. The cell is eight ladder segments of eight taps, each with tree
levels 0 and 1, and one switch-pair subcircuit per level.

**Demultiplexers (cells/demux4.sp).** A TSPC 1:4 demultiplexer behind each slicer (R4)
turns one decision every T = 125 ps into four bits at 2 GHz. c4 rises on even ck edges and
c4b on odd ones; c2 toggles on c4's rising edges, so c2's edges fall in the middle of
c4b's windows. Flops are 9-transistor TSPC (Yuan-Svensson) and invert: qb = not d at the
rising clock. Latches are 6-transistor TSPC n-latches, non-inverting, transparent while
their clock is high. Every output passes two inverting flops, so q is the slicer's q.

| stage | kind, clock | output, held (in T) |
|---|---|---|
| li | latch, open while le is high | dl = d; le = vdd on the even and monitor demuxes, le = dck on the odd one, holding the odd decision (made on dckb) across the divider's edges |
| fa | flop, c4 rising | A = d(2k), held [0.5, 2.5] + 2k: half a clock period after the even decision |
| fb | flop, c4b rising | B = d(2k+1), held [1.5, 3.5] + 2k |
| la | latch, open while c4b is high | A' = d(2k), held [1.5, 3.5] + 2k: A' and B change together on c4b rising and are steady across every c4 and c2 edge |
| h2, h3 | flops, c2 rising | d(4m+2), d(4m+3) from A' and B, held 4 |
| o2, o3 | flops, c2b rising | q2 = d(4m+4), q3 = d(4m+5) from A' and B |
| o0, o1 | latches, open while c2b is high | q0 = d(4m+2), q1 = d(4m+3) from h2 and h3 |

So q0 to q3 are four consecutive decisions in time order (q0 earliest), all updated just
after c2b rises and steady across c2's rising edge, the RTL's capture edge; each is held
one c2 period (500 ps) less the skew of its update (at least 400 ps). Data and clocked
stages have 2 fins (their loads are 2 to 4 fins of gate); o0 to o3 drive the RTL's input
flops (about 1 fF) with 3-fin output stages. Devices: 6 (li) + 9 × 6 flops + 6 × 3 latches
= 78 transistors (budget 80). Clock loads in fins of gate: c4 6 (fa); c4b 10 (fb 6, la 4);
c2 12 (h2, h3); c2b 20 (o2 and o3 12, o0 and o1 8); le 4; d 4. The cell is a flop and a
latch subcircuit, each with a variant whose output stage has 3 fins.

## Temperature

Hot is slower than cold at both process corners, by about 10 %: inverter stage 4.60 ps
(ss_cold) against 5.02 ps (ss_hot), 2.77 against 3.03 ps (ff); StrongARM decision 23.4
against 25.7 ps (ss), 13.9 against 15.5 ps (ff) (benches/temp_speed.sp;
doc/notes/temperature-speed.md).

## Logic (rtl/, top `erdwin_logic`)

Ports and registers: doc/interfaces.md (Logic) and doc/registers.md (generated from
rtl/erdwin.rdl by PeakRDL; the register block rtl/regs.sv is written directly from the same
description, not generated, since PeakRDL's SystemVerilog did not pass Verilator's lint: doc/notes/rtl-regs.md).
Clock domains clk500, ck2g_tx, ck2g_rx and ck2g_mon; words cross in Gray-pointer FIFOs,
every count is made at 500 MHz after them. Every code output comes from its own clk500
flop; each delay line's 63 enables change one bit per update (asserted in the RTL, checked
on every clk500 edge of every logic-bench case).

| step | what it does | time at the reset settings (loopback smoke test) |
|---|---|---|
| cal | each slicer's trim walked from 32 until its decision toggles, input shorted to its reference; data slicers at dref code 28, the monitor in four mref bands (codes 8, 24, 40, 56); no toggle in range or in 2,048 cycles: that slicer's fail bit, trim 32 | 610 cycles |
| place | dref 28, ddly from 0 in four-code strides, the even-bit PRBS checker over 16 words at each; stops in the middle of the first three or more clean strides (R1, case 4; a shorter run is an eye's tail) | 164 to 322 |
| monitor align | rotation search of the monitor's bits against the even bits at equal codes | 272 to 342 |
| scan | for each mdly 0..63 (one code per update, never jumping), the lowest and highest open mref, 20 ns blank after each mref change; a point is open when one of five counts (the monitor against the data bits −2..+2 UI from its aligned bit) is ≤ open_max over scan_words words, so every eye in the range is mapped; a column counts only with enough transitions (case 2); a point with no counted word for 4,096 cycles ends the scan (T2) | 10,374 to 11,582 |
| centre | uncut runs of 8 codes or more, then cut runs, then narrow ones, each by the most room to both code ends; a run cut at a code end is centred from its far wall less half the widest run; dref at the middle of the open range there (T1) | 130 |
| word align | 16 training words (0x4E5A1F36, equal to none of its rotations) in a row at one slip, time-out and fail bit (R7) | 48 to 86 |
| live | scans forever under traffic; track mode (on after reset) steps ddly one unit a scan toward the centre of the run that holds it (a cut run from its far wall less half the trained width), `drift` when it is two or more codes away, `code_end` at an end; `retrain` (sticky) when the centre comes within retrain_room codes (8) of an end or 6 codes from ddly, the eye leaves the map, or 16 scans in a row are starved or time out; a live time-out keeps the map and tracking goes on | |

Synthesis (Yosys read_slang, generic cells, `make rtl-lint`): 17,886 cells, no latch (30deda1);
Verilator lint `-Wall` clean. Icarus reset test: 0 unknown output bits after reset.

Drift and scan depth, from the logic bench of the CI run of 30deda1 (Verilated logic around
the model on the corner tables of eea1a9e, σ_v 1 mV, σ_t 0.5 ps: model estimates):

| case | what it does | result |
|---|---|---|
| drift_limit (tt) | trained at ddly 20, the clock path later by 0.1 ps/us until the first error | `retrain` after 21.4 ps, first error after 58.2 ps; one UI further ddly holds at code 0 |
| heat_after_cold, cool_after_hot | trained at one ss corner at eight phases of the insertion, ramped to the other (33 to 37 ps, 19 to 20 codes) in 0.6 ms, then a 35 mV RX droop (+10.5 ps), PRBS-31 throughout | no error at any of the 16 runs (11.3 million bits each); `retrain` at 9 of them (at a code end, or tracking behind the droop), before any error |
| fast_drift (tt) | 0.4 ps/us, about five codes a scan | `retrain` after 18.9 ps (tracking 6 codes behind), first error after 27.4 ps |

The trained centre's room (`centre_room_ps`, how far the clock can drift either way before
ddly reaches a code end) is printed by the model bench at each corner: 24.7 to 46.2 ps in
the CI run of 30deda1 (README results); past it the lane has the eye's half-width left,
and `retrain` rises 8 codes (about 14 ps) before the end.
Since the map holds every eye in the line's range (about 1.8 UI) and eyes repeat every UI,
one of them has its centre within about half a UI of mid-code, which leaves about 22 ps or
more each way; a longer drift in one direction ends at a code end, with `retrain` raised
first.

| scan_words | a point resolves error rates down to (one disagreement in 16 × scan_words bits) | scan at tt (logic bench) |
|---|---|---|
| 8 (reset) | 7.8e-3 | training 26.8 us in all; a live scan about 21 us |
| 1,024 | 6.1e-5 | training 840 us in all; a live scan about 0.86 ms |
| 65,535 | 9.5e-7 | training 51.4 ms in all; a live scan 50.1 ms, 0 errors in 1.63e9 PRBS-31 bits (`make deep-scan` at 4615068, outside CI: doc/deep_scan.md) |

## Link model (model/)

Equations, commands and assumptions: doc/notes/model-link.md. Parameters per corner and
seed come from the block decks of the same bench run (benches/model_decks.py: one pulse
run of the TX level, bumps, lines and neighbours; two clock decks of the whole rx level
with the lane's loads and start, the pad clock replayed from the pulse run, the delay
lines held at their first code to 3.2 ns and then stepped one unit every 168 ps; both
ladders per code; each slicer's toggle point per trim code and its calibration shift; the
aperture), 13.2 to 14.2 CPU minutes a corner in the model bench of the CI run of bbbdae0; for the
lane, the dividers' start state comes from the transistor lane's own first nanoseconds
(doc/notes/lane-divider-start-ff-cold.md). Stated noise
σ_v = 1 mV and random jitter σ_t = 0.5 ps; rates are estimates. Speed 0.6 to 0.9 million
bits a CPU second (aim 1 million: not met, doc/notes/model-speed.md).

Model against transistors: the README's results table (lane bench, seed 1, trained codes:
eye height and width at the pad, the even slicer's clock against the pad clock, latency,
errors and bits compared at each corner, with the run that made them).

The dividers' start state comes from the lane's own first nanoseconds; before that, at
ff_cold, a separate start deck missed one stray start-up edge of the lane and the words
were compared one clock period off (doc/notes/lane-divider-start-ff-cold.md).

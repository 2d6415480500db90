# erdwin-scan: cell ports and timing contract

This page fixes the port order of every leaf cell and the timing that each cell promises
its neighbours. Sizes are the cell files' own business; their reasons sit beside the
devices. UI = 62.5 ps; the 8 GHz clocks have a 125 ps period; "ck high" is half of it.

## Conventions (every cell)

- One `.subckt` a file, `cells/NAME.sp`, ports in the order below, power last.
- Devices are ASAP7 BSIM-CMG instances, names starting with N (`Nmn1 d g s b nmos_lvt l=20n
  nfin=2`), models `nmos_lvt|rvt|slvt`, `pmos_lvt|rvt|slvt`, L = 20 nm. Bulk of an nmos on
  the cell's vss, of a pmos on its vdd.
- Every local net carries `C... net vss {0.15f*wscale*cscale}`; every clock-distribution
  net (a net that carries an 8, 4 or 2 GHz clock between stages) carries
  `{2f*wscale*cscale}`. Every resistor is `{R*rscale}`, every capacitor `{C*cscale}`.
  `vdd`, `vddq`, `rscale`, `cscale`, `wscale` are .params of the corner header.
- No B source, XSPICE model, ideal switch, controlled source or ideal delay in a cell.
- Codes are static CMOS levels (0 or vdd of the cell's own rail). Trims and DAC codes are
  binary, bit 0 the least significant. Delay-line codes are thermometer (`en0..en62`).

## Transmit side (TX die: core rail vdd/vss, driver rail vddq/vssq)

| cell | ports | contract |
|---|---|---|
| txclkbuf | `cki ckib ckq ckqb i ib q qb vdd vss` | buffers the bench's 8 GHz I, IB, Q, QB into CMOS phases; q lags i by 31.25 ps (quadrature); DCD ≤ 1 ps, I-to-Q skew ≤ 1 ps |
| txclkdiv | `i ib c4 c4b c2 c2b vdd vss` | TSPC ÷2 and ÷4: c4 at 4 GHz, c2 at 2 GHz (= ck2g_tx, the RTL's launch clock, launching on c2 rising); self-starting; the cell's comments name the nodes and `.ic` values that start it in a known state |
| ser4 | `d0 d1 d2 d3 c2 c2b c4 c4b q vdd vss` | TSPC 4:1; samples d0..d3 half a 2 GHz cycle after the RTL launches them (on c2 falling); sends d0 first; q changes only while i is low, so mux2's `de` is steady while i is high |
| mux2 | `de do ck ckb q vdd vss` | q = de while ck high, do while ckb high; `do` passes a latch transparent while ck is high, so it is steady while selected (R4). The clock lane uses one with de = vdd, do = vss, ck = q, ckb = qb |
| txdrv | `in pad vdd vss vddq vssq` | pre-driver on vdd/vss, N-over-N SST stage on vddq/vssq; R_out 50 ohm ±10 % at tt; 0 to vddq/2 into 50 ohm to ground; in = 1 drives the pad high |
| pad | `pad vss` | pad and ESD capacitance, 120 fF × cscale (slicer gates add to it) |
| term | `pad vss` | 50 ohm × rscale to ground |

Word order on the wire: txd[0] first, txd[7] last. The even ser4 takes txd[0], txd[2],
txd[4], txd[6] as d0..d3 and the odd ser4 txd[1], txd[3], txd[5], txd[7]; mux2 sends the
even bit while i is high and the odd bit while i is low.

## Receive side (RX die: one vdd/vss pair behind the RX bumps)

| cell | ports | contract |
|---|---|---|
| bias | `ibias nbias pbias vdd vss` | mirrors the bench's 25 uA (into ibias) into gate voltages for ckamp |
| ckamp | `in nbias pbias ckd ckdb ckm ckmb vdd vss` | CT PMOS-input amplifier; its fixed reference is the RC mean of `in` (τ ≥ 5 ns, node `vref`, which a bench may start with `.ic` at the pad's mean); CML to CMOS; one rail-to-rail buffer pair a line: ckd/ckdb to the data line's a/ab, ckm/ckmb to the monitor line's a/ab; ckd and ckm rise when the pad clock rises |
| dline | `a ab en0 .. en62 dcc0 dcc1 dcc2 dcc3 dcc4 y yb vdd vss` | a → one chain of 23 nodes → splitter → y and yb (ab drives a dummy input stage); 63 equal switched-load unit cells, cell k loaded while en_k = 1; the logic drives each en_k from its own flop and changes one bit per update (thermometer, review case 1). yb passes the duty-cycle trim, dcc0..dcc4 offset binary (dcc4 the MSB, 16 nominal, a larger code delays yb, about 1 ps a code at ss), y the same stages at code 16's load |
| dccsense | `dck dckb dcc_ck up vdd vss` | duty-cycle sensor on the data slicers' clock pins: a rising-edge phase latch, RC means, a StrongARM strobed on dcc_ck's rising edge; up = 1 (held until the next strobe) when dck rise to dckb rise is short of half a period; about 0.45 fF on dck and on dckb alike |
| slicer | `in ref ck trim0 trim1 trim2 trim3 trim4 trim5 cal q qb vdd vss` | PMOS StrongARM deciding in − ref on ck rising; series gate from the pad, shunt to ref behind it while cal = 1 (R3); 6-bit tail trim, offset-binary (code 0 ≈ −47 mV, 63 ≈ +47 mV, step ≈ 1.5 mV); SR latch: q = 1 when in > ref, held until the next decision |
| refdac | `code0 code1 code2 code3 code4 code5 ref vdd vss` | unbuffered 6-bit ladder from vdd, ≥ 2 pF at ref; 2 mV at code 0 to 222 mV at code 63 (3.5 mV steps); two identical instances (dref, mref) |
| rxclkdiv | `ck ckb c4 c4b c2 c2b vdd vss` | TSPC ÷2, ÷4; c4 toggles on each rising edge of `ck`; c2 (= ck2g_rx or ck2g_mon) is c4 ÷ 2; comments give the `.ic` that starts it in a known state |
| demux4 | `d le c4 c4b c2 c2b q0 q1 q2 q3 vdd vss` | input latch transparent while `le` is high; first stage captures on c4 rising and c4b rising; q0..q3 in time order (q0 earliest), updated after c2b rises and steady across c2's rising edge, where the RTL captures them; each output held ≥ 400 ps |

## How the receive side is wired (levels/rx.sp)

- CK pad → ckamp → ckd, ckdb → dline(ddly) → dck, dckb; ckamp → ckm, ckmb → dline(mdly) → mck, mckb.
- Even slicer: ck = dck, ref = dref. Odd slicer: ck = dckb, ref = dref. Monitor slicer:
  ck = mck, ref = mref. All three `in` on the DQ pad, each slicer behind 1 kohm on its in
  and on its ref (the scan's kickback spread on the shared pad; the three see one view).
- Duty-cycle loop: the data line's dcc0..dcc4 and the sensor's dcc_ck and up are rx's ports
  (from and to the logic's `dcc_o`, `dcc_ck_o` and `dcc_up_i`); the monitor line's trim is tied at 16,
  and mck, mckb carry the sensor's pin load as dummies.
- Data rxclkdiv: ck = dckb, ckb = dck, so c4's edges come half a clock period after each
  even decision (review case 5). Even demux4: le = vdd (always transparent). Odd demux4:
  le = dck, so the odd decision, made on dckb, is held across the divider's edges (review
  case 5). rxd[0..7] are in time order, {odd q0, even q0, odd q1, even q1, ...}: the odd
  decision held by the latch reaches the same first-stage edge as the even decision made
  half a clock period after it (found in the first lane run at tt; benches/lane.py).
- Monitor rxclkdiv: ck = mckb, ckb = mck; monitor demux4 le = vdd.
- Loads: dck and dckb, and mck and mckb, carry equal loads (a dummy where the real loads
  differ), so the even/odd skew stays in budget.

## Logic (rtl/, top `erdwin_logic`)

SystemVerilog, one module a file. All code outputs come from flops clocked by `clk500_i`.

| port | dir | domain | meaning |
|---|---|---|---|
| `clk500_i` | in | | bench word clock, 500 MHz: registers, sequencer, codes, scan control |
| `rst_ni` | in | async | reset, active low; released through a two-flop synchroniser in each domain |
| `ck2g_tx_i` | in | | txclkdiv c2 (2 GHz); `txd_o` launches on its rising edge |
| `ck2g_rx_i` | in | | data rxclkdiv c2; `rxd_i` is captured on its rising edge |
| `ck2g_mon_i` | in | | monitor rxclkdiv c2; `rxm_i` is captured on its rising edge |
| `tx_word_i[31:0]` | in | clk500 | the bench's word; bit 0 first on the wire |
| `rx_word_o[31:0]` | out | clk500 | the received word after bit slip; bit 0 earliest |
| `txd_o[7:0]` | out | ck2g_tx | to the two ser4: txd[0] first on the wire |
| `rxd_i[7:0]` | in | ck2g_rx | from the two data demux4, time order, rxd[0] earliest: rxd[0], rxd[2], rxd[4], rxd[6] are odd-slicer decisions (dckb), rxd[1], rxd[3], rxd[5], rxd[7] even-slicer decisions (dck); each odd bit comes before its even partner |
| `rxm_i[3:0]` | in | ck2g_mon | monitor decisions (mck, even phase), time order, rxm[0] earliest |
| `ddly_en_o[62:0]` | out | clk500 | data delay line, thermometer: code c = en[0..c-1] high; each bit from its own flop; one bit changes per update |
| `mdly_en_o[62:0]` | out | clk500 | monitor delay line, the same rules |
| `dref_o[5:0]`, `mref_o[5:0]` | out | clk500 | reference ladder codes (2 mV + 3.5 mV per code; 28 = 100 mV, mid-swing) |
| `trim_e_o[5:0]`, `trim_o_o[5:0]`, `trim_m_o[5:0]` | out | clk500 | slicer trims, offset-binary, mid-scale 32; `trim_m_o` is the trim of the band that `mref_o` lies in |
| `cal_e_o`, `cal_o_o`, `cal_m_o` | out | clk500 | calibration: slicer input shorted to its reference while high |
| `dcc_o[4:0]` | out | clk500 | duty-cycle trim on the data line's dckb path (`dcc0..dcc4`, dcc4 the MSB), offset-binary: 16 nominal, a larger code makes dckb later (about 1.0 ps a code at ss_hot, 0.37 ps at ff_cold); changes only in bring-up, one step per update, except the loads of 16 at start and on dcc_fail |
| `dcc_ck_o` | out | clk500 | the duty-cycle comparator's strobe, from its own flop: high 4 cycles (8 ns), then low at least 4 cycles; the comparator decides on its rising edge |
| `dcc_up_i` | in | async | the comparator's decision, 1 when the dck-rise to dckb-rise spacing is short of half a period; valid within 4 ns of `dcc_ck_o` rising and held while it is high; read through two flops at the strobe's last cycle |
| `reg_addr_i[7:0]`, `reg_wdata_i[31:0]`, `reg_we_i`, `reg_re_i` | in | clk500 | register bus, byte addresses, one access a cycle |
| `reg_rdata_o[31:0]`, `reg_rvalid_o` | out | clk500 | read data, valid the cycle after `reg_re_i` |

Monitor bands (R8): mref codes 0..15, 16..31, 32..47, 48..63; each band is calibrated at
its middle code (8, 24, 40, 56) and the scan applies that band's trim.

Registers (SystemRDL in rtl/erdwin.rdl; the generated table is doc/registers.md):

| offset | name | fields (bits, access, reset) |
|---|---|---|
| 0x00 | CTRL | start [0] w1 pulse; track_en [1] rw 1; live_en [2] rw 1; tx_mode [5:4] rw 2 (live TX source: 0 bench word, 1 PRBS-7, 2 PRBS-31, 3 training word); chk_mode [6] rw 1 (checkers: 0 PRBS-7, 1 PRBS-31); override [7] rw 0 (codes from CODES/TRIMS/TRIMS_M/DCC while the sequencer is idle); clear_counts [8] w1 pulse; dcc_en [9] rw 1 (duty-cycle loop in bring-up; with it 0 the code stays at 16) |
| 0x04 | STATUS | state [3:0] (13: duty-cycle loop); done [4]; cal_fail_e [5]; cal_fail_o [6]; cal_fail_m [10:7] (one a band); place_fail [11]; scan_fail [12]; centre_fail [13]; align_fail [14]; drift [15]; code_end [16] (sticky); mon_realign [17] (sticky); mon_align_fail [18]; retrain [19] (sticky); dcc_fail [20] (sticky); dcc_done [21]; all ro |
| 0x08 | CODES | ddly [5:0]; dref [13:8]; mdly [21:16]; mref [29:24] (rw; writes act only with override set and the sequencer idle; reads give the codes driven) |
| 0x0C | TRIMS | trim_e [5:0]; trim_o [13:8] (rw as CODES) |
| 0x10 | TRIMS_M | band0 [5:0]; band1 [13:8]; band2 [21:16]; band3 [29:24] (rw as CODES) |
| 0x14 | SLIP | slip [4:0] ro |
| 0x18 | ERR_EVEN | 32-bit ro, saturating: checker errors on even-slicer bits, plus 4,096 for each window of 4,096 of its bits whose ones fall outside a quarter to three quarters |
| 0x1C | ERR_ODD | 32-bit ro, saturating: the same on odd-slicer bits |
| 0x20 | BITS | 32-bit ro, saturating: bits checked (even and odd) |
| 0x24 | SCAN_CFG | scan_words [15:0] rw 8; open_max [23:16] rw 0; retrain_room [29:24] rw 8 |
| 0x28 | MAP_SEL | phase [5:0] rw |
| 0x2C | MAP_DATA | lo [5:0]; hi [13:8]; open [16]; valid [17]; all ro, for the phase in MAP_SEL |
| 0x30 | SCANS | completed scans [15:0] ro |
| 0x34 | CENTRE | phase [5:0]; threshold [13:8]; ro: the last mapped centre |
| 0x38 | DCC | code [4:0] rw 16 (rw as CODES) |

Duty-cycle loop (rtl/dcc.sv), with CTRL.dcc_en, runs once in bring-up (state 13): after set
codes has put ddly and dref at the trained centre, and before the last monitor alignment and
word alignment, so its code is the one for the trained ddly and its code changes cannot cost
a word. CTRL.start loads code 16, so calibration, scan and centring run at the nominal trim.
The walk starts from 16. A step waits the sensor's settle time, 64 clk500 cycles (128 ns),
then takes four decisions (8 cycles each) and moves the code one way by their majority. The
walk ends at the first reversal: of the two codes around it the loop keeps the one whose
majority was weaker, since that one lies nearer the crossing, and the later one on equal
majorities; a 2-to-2 tie keeps the present code. A walk that pushes past code 0 or 31, or
takes 20 steps, sets dcc_fail and restores code 16; bring-up goes on. After the walk the code
holds and `dcc_ck_o` stays low: there is no stepping in live mode, and a retrain reruns the
walk with the rest of bring-up. A step takes 92 cycles; from 16 the walk meets an end within
16 steps, so the 20-step limit is a backstop. The longest walk, a comparator stuck at 0, is
17 steps' decisions (1,564 cycles, 3.1 us).

## Model parameters (the blocks decks write them, model/ reads them)

One folder a corner and seed, written by the block decks of one bench run and read by the
model in the same run (benches share nothing). `params.txt` holds `name = value` lines
(a table is 64 values on one line, code 0 first; `#` starts a comment); each `.dat` file is
two columns, time in seconds on the lane's time axis and volts. Times are on the lane's
axis (benches/lane.py): the bench's I clock first rises at T_I0 = 200 ps.

| name | unit | meaning |
|---|---|---|
| corner, seed | | the corner's name; the mismatch seed (0: none) |
| vdd, vddq, ui | V, V, s | supplies; 62.5e-12 |
| t_word0 | s | launch of txd word 0 at the ser4 inputs (the lane's t_c2 + T_LAUNCH); word w launches at t_word0 + 8·ui·w |
| dq_base | V | v(dqr) with every bit 0 and the neighbours quiet |
| n_pulse_even, n_pulse_odd | | wire index (8·word + j) of the lone 1 behind pulse_even.dat and pulse_odd.dat |
| pulse_even.dat, pulse_odd.dat | s, V | v(dqr) − dq_base for that lone 1; a bit n of the same parity adds the same response (n − n0)·ui later |
| pulse_even_ck.dat, pulse_odd_ck.dat | s, V | the same lone 1's effect on v(ckr) (bounce), against the quiet clock |
| t_nb0, m_aggr | s, | the neighbours' source edge of bit m is at t_nb0 + m·ui; the index of their lone 1 |
| aggr_dq.dat, aggr_ck.dat | s, V | change of v(dqr) and v(ckr) for a lone 1 on all seven neighbours together, victim at 0 |
| t_ck0, ck_level | s, V | a rising crossing of v(ckr) through ck_level (vddq/4) in steady state; the pad clock's rising edge e is at t_ck0 + e·2·ui |
| ck_period.dat | s, V | one quiet period of v(ckr) from t_ck0 |
| ins_dck, ins_dckb, ins_mck, ins_mckb | s (64 each) | pad clock rising crossing → dck, dckb, mck, mckb rising through vdd/2, at each code of its line, the whole rx clock path with the lane's loads |
| ck_start.dat | s, V | v(ckr) from t = 0 to the end of the pulse deck, for decks that replay the lane's start |
| rx_first_edge, mon_first_edge | integer | the pad edge e whose ck2g_rx (ck2g_mon) rise is the first rising crossing of a run that starts as the lane does (the lane's .ic, clocks from t = 0), stray start-up rises counted; the clock decks give it from code 0, and the lane bench takes it from the lane's own deck on its codes, run up to a few divider rises past the pad clock's arrival (the stray rises depend on the codes and on the whole lane's start); prbs_check's word k is the one captured at the rise from pad edge rx_first_edge + 4k |
| t_c2_rx, t_c2_mon | s | dckb (mckb) rising edge → ck2g_rx (ck2g_mon) rising through vdd/2 |
| rx_phase, mon_phase | 0..3 | ck2g_rx rises after the dckb edge that descends from pad edge e with e ≡ rx_phase (mod 4); ck2g_mon likewise on mckb (start states of the lane's .ic) |
| a_even, a_odd, a_mon | integer | the word captured at the ck2g_rx rise from pad edge e holds rxd[2k+1] = E(e + a_even + k), rxd[2k] = O(e + a_odd + k); the monitor word rxm[k] = M(e + a_mon + k); E(e), O(e), M(e) are the decisions on the dck, dckb, mck edges that descend from pad edge e |
| dref_v, mref_v | V (64 each) | the two ladders' outputs per code |
| toggle_e, toggle_o | V (64 each) | even and odd slicer: in − ref at which q flips, per trim code, ref at dref code 28 |
| toggle_m0 .. toggle_m3 | V (64 each) | the monitor slicer per trim code, ref at its band's middle code |
| cal_shift_e, cal_shift_o, cal_shift_m0 .. cal_shift_m3 | V | with cal high the slicer decides as if its toggle point were toggle + cal_shift |
| t_aperture_e, t_aperture_o, t_aperture_m | s | sampling instant after the slicer's clock rises through vdd/2 |
| w_aperture | s | aperture width (10 to 90 % of the decision against the input edge's arrival) |
| dcc_step_ps | ps | the duty-cycle trim's delay a code on dckb (positive: a larger code is later); `model_params build --dcc-step-ps`, no default, until a deck measures it |
| dcc_offset_ps | ps | the duty-cycle sensor's offset: it reads the dck-rise to dckb-rise spacing this much longer than it is; `model_params build --dcc-offset-ps`, no default, until a deck measures it |

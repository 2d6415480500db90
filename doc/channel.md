# Channel and bumps (bench side, not IP)

The interposer line, the bump models and the checks behind them. Files: `channel/chan3.sp`
(three coupled lines), `channel/chan1.sp` (one line alone), `channel/bumps.sp` (TX driver
rail and RX supply bumps with on-die decap), `benches/chan_ac.sp`, `benches/chan_pulse.sp`,
`benches/chan_xtalk.sp`, `tools/pulse_check.cpp`, `tools/plot_channel.py`.
Every figure below is from the schematic models in these files, run with
`benches/run_deck.sh` at the corner named.

## Cross-section

Silicon interposer, Cu damascene redistribution layer, embedded in SiO2:

| item | value |
|---|---|
| signal metal | Cu, w = 2.0 um, t = 1.05 um, rho = 1.72e-8 ohm m |
| return | solid Cu ground plane one level below |
| dielectric | SiO2, h = 2.1 um (strip bottom to plane), er = 3.9, tan(delta) = 0.004; >= 3 um of oxide above the strips, so the medium is homogeneous |
| signal pitch | 4.0 um (s = 2.0 um) |
| shields | a grounded line of the same width, via-stitched to the plane every <= 50 um, after every second signal: `G \| N1 DQ \| G \| N2 x \| G \| N3 CK \| G \| N4 x \| G` |
| length | 2 mm |

Each signal has one signal neighbour and one shield. In `chan3` conductor 1 is the
unshielded neighbour (N1 for DQ, N3 for CK) and conductor 3 the one behind the shield
(N2, N4). Because the dielectric is homogeneous, all modes travel at c/sqrt(er) and the
reactive far-end crosstalk cancels; what remains is the loss and impedance difference of the
even mode. The thickness (1.05 um) and height (2.1 um) are the two numbers chosen to give
2 dB at 8 GHz and 50 ohm; no fit factor sits on top of the cross-section.

## Per-unit-length numbers

`python3 tools/plot_channel.py --fit` computes them; `chan3.sp` carries the same
numbers and formulas in its comments.

- Strip alone (Hammerstad, covered, er_eff = er): dw = (t/pi)(1 + ln(2h/t)) = 0.80 um,
  u = (w + dw)/h = 1.33, Z0 = 120 pi / sqrt(er) / (u + 1.393 + 0.667 ln(u + 1.444)) =
  56.0 ohm, L_self = Z0 sqrt(er)/c = 369.2 nH/m.
- Mutuals over the plane by images, filaments at H = h + t/2 = 2.63 um:
  M(D) = (mu0/4 pi) ln(1 + (2H/D)^2).
- The two shields (zero voltage, free current) are taken out of the 5 x 5 matrix
  (G N1 DQ G N2) by its Schur complement; C = (er/c^2) L^-1 (homogeneous medium).

| term | value (per m) |
|---|---|
| L22 (self) | 339.4 nH |
| M12, M23, M13 | 82.1 nH (k = 0.242), 8.2 nH (k = 0.024), 6.3 nH (k = 0.019) |
| C22 (Maxwell self) | 135.9 pF |
| Cm12, Cm23, Cm13 | 32.8 pF, 2.6 pF, 1.7 pF |
| sqrt(L22/C22), delay of 2 mm | 50.0 ohm, 13.6 ps |
| R(f) | sqrt(Rdc^2 + Ks^2 f), Rdc = rho/(w t) = 8190 ohm/m, Ks = sqrt(pi mu0 rho) (1/(w+t) + 1/(2 pi H)); 12.2 ohm/mm at 8 GHz |
| G(f) | 2 pi f C22 tan(delta): 27 mS/m at 8 GHz (dielectric loss ~0.02 dB) |

The shield matters for the far neighbour: bare, 8 um away, it would couple with k = 0.097;
behind the shield k = 0.024. The victim's self terms serve all three lines (a periodic
bus).

## The model and the fit

Per conductor and section: Rdc, the external L (K-coupled to the other two conductors),
three skin branches (Rk || Lk in series), then to ground the Maxwell self C less the
mutual Cs, mutual Cs between conductors (pi form, half at each end), and three dielectric
branches (series 1/Gk + Ck). Ten sections, then an ideal T line per conductor
(`rel=10`).

- Skin: R = Rdc + sum Rk x^2/(1 + x^2), x = f/fk, Lk = Rk/(2 pi fk), corners 3, 10,
  30 GHz, Rk by least squares on R(f)/R over 0.3 to 30 GHz: <= 3.1 % error.
- Dielectric: G = sum Gk x^2/(1 + x^2), Ck = Gk/(2 pi fg), corners 2, 8, 32 GHz:
  <= 5 % error above 3 GHz.
- The skin branches add 102 nH/m of internal inductance at 8 GHz; it is taken out of
  the external L, so the line's inductance at 8 GHz is L22.
- Delay: the ladder carries chan_frac = 0.9 of L and C (1.2 ps a section) and all of R,
  G and the coupling. The T line carries the other 10 % of the delay at Z0 =
  sqrt(L22/C22). The coupling lives only in the ladder, so the ladder's share of the delay
  is also its share of the coupled length. With half the delay in the T line, the in-phase
  shift came out at a quarter of its value
  (`doc/notes/channel-coupled-length.md`).
- Corners: every R is `{R*rscale}` and every C `{C*cscale}`, and L is not scaled. The T
  line follows the ladder: Z0/sqrt(cscale), delay x sqrt(cscale).
- Check of the fit: `chan1` (the same ladder, one line) against the exact single-line RLGC
  target computed from the same R(f), G(f), L22, C22 (`plot_channel.py`): 1.943 dB
  against 1.942 dB at 8 GHz, within 0.05 dB up to 16 GHz, and 0.36 dB at 30 GHz, where
  the fixed internal-inductance correction runs out.
- Cost: 10 sections x 3 conductors, about 600 linear elements per `chan3`. The whole
  `chan_xtalk` deck (two `chan3`, 600 ps at a 0.1 ps step) takes 1.4 s.

## Figures

| figure | tt | ss_hot | run |
|---|---|---|---|
| il_8g_db (chan3 victim, neighbours terminated, 50 ohm ends) | 2.02 | 2.28 | benches/chan_ac.sp |
| chan1 S21 at 8 GHz (dB) | -1.94 | -2.19 | benches/chan_ac.sp |
| z0_ohm (sqrt(L/C) from open and short ends, 8 GHz) | 50.3 | 47.7 | benches/chan_ac.sp |
| NEXT / FEXT at 8 GHz, N1 to DQ (dB) | -18.9 / -32.5 | -18.5 / -29.2 | benches/chan_ac.sp |
| pulse_peak_mv (one UI, 0 to vddq behind 50 ohm, 15 ps edges) | 168.1 | 156.5 | benches/chan_pulse.sp + tools/pulse_check |
| pulse_fft_diff_pct (transient vs IFFT of S21 x input spectrum) | 0.13 | 0.07 | benches/chan_pulse.sp, benches/chan_ac.sp, tools/pulse_check |
| dq_shift_ps (two neighbours in phase vs quiet, RX pad, pads 120 fF, 50 ohm SST-like sources) | 0.24 | 0.05 | benches/chan_xtalk.sp |
| DQ crossing after the source edge, quiet (ps) | 26.8 | 29.1 | benches/chan_xtalk.sp |

At tt the edge comes later with the neighbours in phase; the crossing threshold is
half the settled high level (86 mV at tt). Review R9 allows 1.5 ps.

`doc/channel_loss.png`: S21 of `chan3` (victim) and `chan1` with the single-line
RLGC target, and NEXT and FEXT from N1 to DQ, to 30 GHz. It comes from
`benches/chan_ac.sp` at tt, drawn by `python3 tools/plot_channel.py
build/run/chan/ac_tt/chan_ac_s.txt`.

Command lines (from the repository root; OUTDIR must be an absolute path):

```
benches/run_deck.sh benches/chan_ac.sp tt $PWD/build/run/chan/ac_tt
benches/run_deck.sh benches/chan_pulse.sp tt $PWD/build/run/chan/pulse_tt
g++ -O2 -std=c++17 -o build/pulse_check tools/pulse_check.cpp
build/pulse_check build/run/chan/ac_tt/chan_ac_s.txt build/run/chan/pulse_tt/chan_pulse_t.txt
benches/run_deck.sh benches/chan_xtalk.sp tt $PWD/build/run/chan/xt_tt
python3 tools/plot_channel.py build/run/chan/ac_tt/chan_ac_s.txt      # doc/channel_loss.png
python3 tools/plot_channel.py --fit                                    # the .param numbers
```

## Bumps and decap

Each bump is 30 pH + 20 mOhm (`{20m*rscale}`).

**TX (`txbumps vddq_ext vssq_ext vddq vssq`): 500 pF, 0.2 ohm series.** Eight data drivers
and the clock driver share one VDDQ/VSSQ pair. A driver in the high state draws about
4 mA, so the victim and seven neighbours going high together step the rail current by
about 30 mA within a 15 ps edge.

- Common mode: the die's two rails move together against the interposer ground through
  the two bumps in parallel, 15 pH x 30 mA / 15 ps, about 30 to 60 mV during the edge.
  The decap sits between two die nodes and cannot help. This is most of the bounce.
- Differential: 500 pF in the 60 pH loop gives f0 = 920 MHz and sqrt(L/C) = 0.35 ohm, so
  a 30 mA step sags vddq - vssq by at most about 10 mV. The 0.2 ohm series resistance
  (0.24 ohm in the loop) damps the resonance to Q ~ 1.4. The rail impedance peaks at
  0.58 ohm (0.21 ohm at 8 GHz; scratch ac run at tt).
- Scratch sizing run at tt, not committed (build/run/chan/bounce). Nine `cells/txdrv`,
  these bumps, two `chan3`, three `chan1`, pads and terminations. The victim DQ toggles
  while the seven neighbours stay quiet, step high together, or toggle with it:

  | decap (series R) | DQ RX edge shift vs quiet, first edge / toggling | later edges (2.6 ns run) |
  |---|---|---|
  | ideal bumps (crosstalk alone) | 0.25 / 0.25 to 0.30 ps | - |
  | 250 pF (0.2 ohm) | 1.19 / 1.19 to 1.51 ps | <= 0.03 ps |
  | 500 pF (0.2 ohm) | 1.19 / 1.19 to 1.51 ps | - |
  | 1 nF (0.2 ohm) | 1.19 / 1.19 to 1.51 ps | <= 0.03 ps |
  | 500 pF, ss_hot | 0.13 / 0.13 to 1.23 ps (ideal bumps: -0.34 to 0.14 ps) | - |

  The shift barely depends on the decap. Bounce adds about 1 to 1.25 ps (tt) and up to
  1.1 ps (ss_hot) on top of crosstalk, inside R9's 2 ps. 500 pF keeps the differential
  droop small with margin and costs about 0.03 mm2 of MOS decap on ASAP7 (15 to 20 fF/um2).
  The series resistance comes from the decap cells' channel length. The sso bench below
  is the check.

**RX (`rxbumps vdd_ext vss_ext vdd vss`): 300 pF, 0.25 ohm series.** Every RX block shares
this one pair (review R10).

- The RX side draws about 1.5 mA on average in packets at the 8 GHz edges, about 94 fC an
  edge. Each packet moves the rail by 0.3 mV on 300 pF, the same every cycle. The energy
  budget's RX share (~180 fJ/bit, ~4 mA) would give 0.9 mV.
- 60 pH with 300 pF: f0 = 1.2 GHz, sqrt(L/C) = 0.45 ohm. The 0.25 ohm series resistance
  makes Q ~ 1.5. The rail impedance peaks at 0.80 ohm, against 1.47 ohm with 0.1 ohm
  (scratch ac run at tt), so a 0.5 mA change of average current (a monitor code step)
  rings the rail by about 0.4 mV. The price is about 0.26 ohm at 8 GHz, about 1 mV of
  ripple at the clock edges, the same every cycle.

## Simultaneous switching: benches/sso.sp

The sso deck holds the row `dq_ck_bounce`: the largest change of data-to-clock timing at
the RX pads between quiet neighbours and all seven switching in phase, at most 4 ps at
ss_hot and ss_cold. It is a plain deck (`signoff sim signoff/erdwin.toml sso --corner C`,
or `benches/run_deck.sh benches/sso.sp C OUTDIR`). All copies run in one netlist, on one
time base:

| copy | TX rails | lines | neighbours | behind the CK pad |
|---|---|---|---|---|
| q | `txbumps` (500 pF decap) | N1\|DQ\|N2 and N3\|CK\|N4 on `chan3`, N5..N7 on `chan1` | held low | rx clock path |
| s | `txbumps` | the same | in phase | rx clock path |
| qi, si | tied ideally | the same | low, in phase | pad and termination |
| qu, su | `txbumps` | all nine on `chan1` (uncoupled) | low, in phase | pad and termination |

- Each copy has nine `cells/txdrv` (DQ, CK, N1..N7), each fed through a bench buffer
  sized like mux2's output stage. Their pre-drivers are on the ideal TX core rail and
  their SST stages on the shared VDDQ/VSSQ. Each line has a TX pad on VSSQ and, at the
  RX end, a pad and a 50 ohm termination.
- DQ carries PRBS-7 at 16 Gb/s and CK an 8 GHz clock. Both come from sources with 15 ps
  edges on one time base, and the clock's edges are half a UI after the data's, as mux2
  launches them from I and Q. In phase, the seven neighbours carry the victim's own
  pattern, so each one switches with every victim edge and in its direction.
- The rx clock path is bias, ckamp and the data delay line at code 32. Its loads are
  wired as in levels/rx.sp: the monitor line's input stages, both slicers' clock
  inverters, the odd demux4's latch enable and its dummy, and the data rxclkdiv. It runs
  on an ideal RX supply. Its insertion (CK pad rise to dck rise) is measured hop by hop
  through cka and line nodes 6, 12 and 18, each hop shorter than a clock period.
- Over one PRBS-7 period (64 DQ crossings, 1.6 to 9.5 ns), each DQ pad crossing is timed
  against the CK pad crossings on either side of it. Pad crossings are taken at the quiet
  CK pad's mean, which is ckamp's own reference. The figure is the largest |in phase −
  quiet| change. The slicer figure does the same with the dck and dckb rises on either
  side of the DQ pad crossing. The record figure uses the CK pad crossing one insertion
  earlier in place of those rises, which is the first form of review L4.

Figures (schematic, 2 ps step, one `signoff sim` run a corner):

| figure | ss_hot | ss_cold | tt |
|---|---|---|---|
| dq_ck_shift_ps (row dq_ck_bounce, at most 4 ps at ss_hot and ss_cold) | 2.25 | 2.31 | 2.18 |
| dq_ck_shift_ideal_bumps_ps (crosstalk alone) | 1.18 | 1.13 | 0.67 |
| dq_ck_shift_uncoupled_ps (bounce alone; R9's line for bounce is 2 ps) | 1.43 | 1.50 | 1.66 |
| dq_ck_shift_slicer_ps (DQ pad against dck/dckb) | 4.14 | 2.83 | 2.23 |
| dq_ck_shift_slicer_record_ps (CK pad record delayed by the insertion) | 2.26 | 2.30 | 2.14 |
| dq_edge_shift_ps, ck_edge_shift_ps, dck_edge_shift_ps (largest move of each edge alone) | 1.05, 1.47, 3.59 | 1.17, 1.44, 2.38 | 1.54, 0.75, 0.88 |
| clock_insertion_ps (code 32) | 362 | 324 | 264 |
| VSSQ bounce p-p, in phase / quiet (mV) | 66.5 / 7.9 | 77.9 / 9.2 | 106.9 / 12.7 |
| VDDQ − VSSQ ripple p-p, in phase / quiet (mV) | 8.9 / 1.5 | 10.0 / 1.7 | 12.0 / 2.0 |
| CPU seconds of the run | 425 | 476 | 515 |

- The row is met at both slow corners. Crosstalk alone and bounce alone at the pads fall
  within R9's 1.5 ps and 2 ps lines.
- The slicers see more than the pads at ss_hot: 4.14 ps. This does not come from the
  insertion delay, because the delayed CK pad record gives 2.26 ps. It comes from ckamp:
  dck moves up to 3.59 ps where the CK pad crossing moves 1.47 ps. A scratch variant of
  the deck with the clock path on all six copies (not committed; 743 CPU s at ss_hot)
  splits the slicer figure by cause. It gives 1.92 ps (ss_hot) and 1.49 ps (ss_cold)
  with ideal bumps, and 2.58 ps and 1.62 ps with uncoupled lines. Cause and options:
  doc/notes/sso-slicer-clock-path.md; pending `sso_slicer_shift`.
- Time step: at ss_hot a 1 ps step gives 2.27 ps at the pads (2.25 at 2 ps), 4.04 ps at
  the slicers (4.14) and 1.15 / 1.45 ps for the splits (1.18 / 1.43), for 649 CPU s.
- The TX core rail (pre-drivers, bench buffers) and the RX rail are ideal. The
  neighbours' in-phase pattern is the victim's own, not the PRBS-7 of another seed that
  the lane's neighbours carry.

# Receive clock path: ckamp, bias, dline, rxclkdiv

First cut on ASAP7 transistors (schematic, estimated wire loads, wscale = 1). Every figure
below comes from the deck named beside it, run from /work/main with

    benches/run_deck.sh benches/<deck>.sp <corner> build/run/rxclk/<deck>/<corner>

on the cells as they stand in cells/ (ckamp 22 devices, bias 3, dline 222, rxclkdiv 30).
No mismatch is applied: ASAP7 has no mismatch models, and the seeded DELVTRAND runs
belong to the blocks bench. Simulations only, schematic level. Where a cell file's comments
were edited after its runs, the devices are unchanged.

## Structure

- **bias**: nmos diode on the bench's 25 uA into `ibias`, filtered copy `nbias`, 1:1 mirror into
  a PMOS diode `pbias` (2 fins: 25 uA). nbias has no load yet; it is reserved for the
  duty-cycle correction loop (R5).
- **ckamp**: `vref` = RC mean of the pad (100k, 100f, tau 10 ns, 7.2 ns at ff). Stage 1 is a
  PMOS slvt pair of 16 fins with 1.5k loads. Stage 1b is a second PMOS pair on op/om,
  which rejects the common mode of the single-ended pad. AC coupling (10f) feeds
  self-biased inverters (50k), then restoring inverters with a weak cross-coupled pair
  and 4 + 4-fin outputs. ck rises with the pad.
- **dline**: two identical chains (a -> y, ab -> yb). Each is 22 loaded nodes, each driven by
  an slvt inverter of 1 P and 2 N fins, then two output inverters. Unit k is an
  nmos_slvt MOS capacitor of 6 fins (drain = source = node n((k mod 22) + 1), gate =
  en_k). Cell k of both chains hangs on the same en_k.
- **rxclkdiv**: two TSPC toggle flops (ck -> q4 -> c4/c4b, c4 -> q2 -> c2/c2b). c4b and c4
  come from balanced one- and two-stage buffers. A dummy on ckb equals the ck input load.

## dline: tb_dline (both chains, codes 0..63, slicer-like load ~1 fF + 2 fF wire)

| corner | span_ps | step_max_ps | step_min_ps | reversals | chain_mismatch_ps | dly0_ps | dly63_ps | midedge_step_ps | midedge_move_max_ps | midedge_edge_errors |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 109.3 | 2.67 | 0.89 | 0 | 0.0007 | 175.7 | 285.0 | 2.49 | 2.50 | 0 |
| ss_hot | 119.3 | 3.01 | 0.69 | 0 | 0.0004 | 242.3 | 361.6 | 2.81 | 3.08 | 0 |
| ss_cold | 111.6 | 2.77 | 0.83 | 0 | 0.0007 | 221.5 | 333.1 | 2.62 | 2.62 | 0 |
| ff_hot | 113.5 | 2.71 | 0.97 | 0 | 0.0009 | 147.9 | 261.5 | 2.49 | 2.49 | 0 |
| ff_cold | 107.5 | 2.61 | 0.89 | 0 | 0.0023 | 135.3 | 242.7 | 2.44 | 2.44 | 0 |

Against the targets: span >= 105 ps at ff (ff_cold 107.5 ps, the smaller); step <= 3.5 ps
at ss (3.01 ps); ss/ff span ratio 119.3 / 107.5 = 1.11 (<= 2); monotonic, no reversals at
any corner. chain_mismatch is the a -> y against ab -> yb delay of identical chains with
identical loads, so it is zero by construction; real mismatch needs the seeded blocks
bench. The steps alternate between a unit on a node that rises with y (2.5 to 3.0 ps)
and one on a node that falls (0.7 to 1.0 ps); see cells/dline.sp.
Mid-edge step: en31 (node 10) is switched 31 -> 32 and 32 -> 31 by a 20 ps ramp through
200 ohm at 8 phases of one period. No y edge is added or lost. The moved edge stays within
one step at tt, ss_cold, ff_hot and ff_cold, and within 3.08 ps against a 2.81-ps step at ss_hot
(en's ramp couples ~0.3 ps beyond the step).
Delay line energy (from tb_rxclk at tt, less tb_ckamp): both lines together draw
571 uA at codes 0 and 32, and 695 uA at codes 63 and 32. That is 0.40 to 0.49 mW, or 25 to
30 fJ/bit, against ~70 fJ/bit.

## ckamp + bias: tb_ckamp (pad 0..vddq/2 through 25 ohm, 25 ps ramps, 120 fF; load: both delay lines at code 32)

| corner | dcd_ps (ck) | dcdb_ps (ckb) | skew_ps | tpd_ps | iamp_ua | eamp_fj_bit | vref_mv |
|---|---|---|---|---|---|---|---|
| tt | 0.44 | 0.05 | 0.26 | 29.3 | 360 | 15.7 | 100.5 |
| ss_hot | 1.11 | 0.77 | 0.31 | 49.7 | 315 | 13.1 | 95.5 |
| ss_cold | 0.99 | 0.72 | 0.22 | 40.4 | 308 | 12.8 | 95.5 |
| ff_hot | 0.45 | 0.64 | 0.55 | 25.1 | 421 | 19.3 | 105.6 |
| ff_cold | 0.21 | 0.13 | 0.17 | 20.7 | 396 | 18.2 | 105.5 |

dcd_ps is |high time - 62.5 ps| of each output. skew_ps is |t(ckb rise) - t(ck rise) -
62.5 ps|, the even/odd spacing the slicers see. tpd_ps is from the pad's vddq/4 rising
crossing to ck rising at vdd/2. Current includes the bench's 25 uA; energy is at
16 Gb/s. Budget: 50 fJ/bit (with the DCC still to come) and <= 40 devices (25 used).
Nominal duty error is within 1 ps except ck at ss_hot (1.11 ps). With mismatch, the two
input pairs give ~5 ps at 3 sigma (estimate in cells/ckamp.sp), so the R5 correction
loop is still needed.

## rxclkdiv: tb_rxclkdiv (ck/ckb from 4 + 4-fin inverters with 2 fF; loads: demux-like 0.4 fF on c4/c4b, 0.6 fF on c2/c2b)

| corner | c4_period_ps | c2_period_ps | tck_c4_ps | tck_c4b_ps | c4_skew_ps | c2_skew_ps | tc4_c2_ps | idiv_ua | ediv_fj_bit |
|---|---|---|---|---|---|---|---|---|---|
| tt | 250.1 | 500.0 | 29.4 | 26.7 | 2.3 | 17.2 | 54.9 | 33.4 | 1.46 |
| ss_hot | 250.1 | 500.0 | 42.5 | 39.5 | 5.2 | 26.6 | 81.7 | 33.6 | 1.39 |
| ss_cold | 250.1 | 500.0 | 38.8 | 36.2 | 4.2 | 25.0 | 75.4 | 32.9 | 1.37 |
| ff_hot | 250.1 | 500.0 | 24.0 | 21.1 | 0.9 | 12.7 | 42.8 | 34.9 | 1.60 |
| ff_cold | 250.1 | 500.0 | 21.9 | 19.3 | 0.7 | 11.7 | 39.2 | 34.0 | 1.56 |

It divides at every corner from the .ic start given in cells/rxclkdiv.sp. Two dividers
take ~3 fJ/bit of the 30 fJ/bit shared with the demuxes.

## Whole path: tb_rxclk at tt (pad -> ckamp -> data line at code 0 / 63 and monitor line at code 32 -> slicer, demux-le and divider loads)

| data code | ins_ps (pad vddq/4 rise -> dck vdd/2 rise) | skew_ps (dck/dckb) | mskew_ps (mck/mckb) | irx_ua (ckamp, bias, both lines) |
|---|---|---|---|---|
| 0 | 197.8 | 0.85 | 0.64 | 931 |
| 63 | 307.4 | 1.14 | 0.65 | 1055 |

The insertion is measured whole, not modulo a period: one pad pulse is left out as a
marker. About 0.5 ps of the dck/dckb skew is the odd demux4's latch enable, which
loads dck only. With a 2 + 2-fin dummy on dckb, the skew at code 0 fell from -0.85 ps to
-0.35 ps (signed; exploration run build/run/rxclk/scr/rx_signed_dummy.sp at tt, on the
earlier 16-node line).

## Not met, or open

- dline devices: 222 a line against the plan's ~160. Fewer nodes lose the swing or the
  monotonicity at ss_hot (doc/notes/rxclk-dline-node-count.md).
- Mid-edge step at ss_hot: the edge in flight moves 3.08 ps against a 2.81-ps step. That
  is 1.1 units, not "at most one unit". No runt, no lost edge.
- ckamp: duty error 1.11 ps on ck at ss_hot (nominal), and ~5 ps at 3 sigma from
  mismatch until the R5 correction loop is in. tb_rxclk's dck/dckb skew of 1.14 ps at
  code 63 (tt) includes the demux le load imbalance.
- Not run: wscale = 2, mismatch seeds, tb_rxclk at corners other than tt, supply noise.

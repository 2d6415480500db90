# Link model (model/, build/bin/erdwin_model)

The model runs the lane bit by bit around the Verilated `erdwin_logic`: pulse responses
at the RX pad, superposition, the pad clock and the rx clock path, the three slicers, the
dividers and demultiplexers, the logic. It reads one params folder (cell ports and timing
contract, Model parameters) and nothing else of the corner. Its rates are estimates under the noise
and jitter it states.

## Equations (model/lane.hpp, model/link.hpp)

| step | equation |
|---|---|
| data pad | v_dq(t) = dq_base + Σ_n b_n P_par(n)(t − (n − n0)·ui) + Σ_m a_m A_dq(t − (m − m_aggr)·ui) |
| clock pad | v_ck(t) = C((t − t_ck0) mod 2ui) + Σ_n b_n Pck_par(n)(t − (n − n0)·ui) + Σ_m a_m A_ck(t − (m − m_aggr)·ui) |
| pad edge e | v_ck(t) = ck_level rising, Newton from t_ck0 + 2ui·e |
| clock path | dck = pad(e) + ins_dck[ddly] + shift + σ_t·N; dckb, mck, mckb alike, one draw each |
| slicer | q = ⟨v_dq⟩_w(t_clk + t_aperture) − ref(t) − toggle[trim] − offset + σ_v·N > 0 |
| calibration | q = −(toggle[trim] + cal_shift + offset) + σ_v·N > 0 |
| reference | first-order lag of 4 ns from the ladder voltage at the old code to the new |
| ck2g_rx | rises at dckb(e) + t_c2_rx, e = rx_first_edge + 4k; rxd[2j+1] = E(e + a_even + j), rxd[2j] = O(e + a_odd + j) |
| ck2g_mon | rises at mckb(e) + t_c2_mon, e = mon_first_edge + 4k; rxm[j] = M(e + a_mon + j) |
| ck2g_tx | rises at t_word0 − 30 ps + 8ui·w; txd_o after it is word w, bit 8w + j = txd[j] |
| clk500 | 2 ns from 0.3137 ns; codes act from the edge that sets them |

b_n are the victim's bits, a_m the neighbours' (PRBS-7 of seed 0x2A on all seven, in phase),
⟨·⟩_w the mean over w_aperture. The monitor uses toggle_m and cal_shift_m of the band of
its mref code. Every event (pad edge, each sample, each clock edge) is handled in time
order; the ck2g clocks fall 250 ps after they rise. Noise and jitter come from one
mt19937_64 with the polar Box-Muller draw written out (model/rng.hpp); the seed is
printed.

## Commands

| command | does |
|---|---|
| `make model` | Verilator 5.046 `--cc --exe --build -O2` of rtl/*.sv with model/*.cpp into build/model/obj, g++ -O2, no -march |
| `make model-test` | tests/cases/model_units/run.sh: known answers, garbled params, the lane replay |
| `erdwin_model train --params DIR [--bits 1e6] [--seed 1] [--noise-mv 1] [--jitter-ps 0.5] [--out DIR] [--timeout-cycles 150000] [--params-b DIR --blend F] [--shift-ps S]` | reset, CTRL.start, STATUS polled every 64 clk500 cycles until done or a fail bit, then CTRL tx_mode 2, chk_mode 1, track and live on, clear_counts, N bits; writes training.csv, scan.csv, bathtub.csv |
| `erdwin_model lane --params DIR --ddly D --dref R --mdly M --mref F --trim-e A --trim-o B --trim-m C [--words 76] [--out DIR]` | benches/lane.py's stimulus, no logic, no noise; writes model_eye.dat (wrdata of v(dqr) v(ckr), 0.5 ps) |
| `model/plot_model.py RUN_DIR PREFIX` | PREFIX_bathtub.png and PREFIX_training.png from a train folder |

train prints `model_train_ok` (done and no fail bit), the codes, trims, slip and status
read through the registers, `model_train_us`, the logic's PRBS-31 counts
(`model_prbs31_errors_logic`, `_even`, `_odd`, `model_prbs31_bits`; `model_prbs31_errors`, the row's figure, is the worse of the logic's count and the model's own comparison, since a logic that failed to train can leave its checkers idle), the model's own comparison
of each data decision with the bit sent nearest its instant (`model_direct_errors`,
`model_direct_bits`), `model_scan_width_ui`, the bathtubs (`model_bathtub_open_*_ui`,
`model_margin_1e12_even_ui`, `_odd_ui`, and `model_margin_1e12_ui`, the worse),
`model_noise_mv`, `model_jitter_ps`, `model_bits_per_s`. It exits 1 when the logic
counted no bits or bring-up reached neither done nor a fail bit within the time-out (after
printing `model_train_ok = 0`); a fail bit is a figure, not an exit code.
lane prints `model_latency_bits`, `model_lane_errors`, `model_lane_bits_compared`,
`model_dck_vs_pad_clock_ps` and the pad eye (`model_eye_height_mv`, `_width_ui`,
`_centre_ps`, with tools/eye.hpp as the lane bench measures it); it exits 1 when no single
latency in 0..126 explains the decisions (a tie, or errors above a quarter of the bits).

## Measurements (model/measure.hpp)

- Bathtub: every 128th data decision after the counts are cleared, its noiseless margin
  toward its bit's side at phases ±40 ps in 1 ps steps from its instant, slope s there;
  BER(φ) = mean of Q(m / √(σ_v² + s²σ_t²)), Gaussian tails.
- Margin at 1e-12: 2·min(right wall, −left wall) of the run around φ = 0 below 1e-12
  (walls by interpolation of log10 BER), so a sampler off the eye's centre loses twice its
  offset; 0 when φ = 0 is above 1e-12. The worse of even and odd is the figure.
- Scan width: the run of open phase codes (MAP_DATA.open) through CENTRE.phase, as
  ins_mck[right] − ins_mck[left] + one mean code step.
- Lane latency: word k from pad edge rx_first_edge + 4k, bit 8k + j against sent bit
  8k + j − L, words from 4 ns on, as tools/prbs_check compares them.

## Hooks for the logic bench (model/link.hpp, model/lane.hpp)

`Link::run_until(t)`, `run_cycles(n)`, `reset`, `write_reg`, `read_reg`; `set_params`
with `blend(a, b, f)` for a ramp; `lane.set_slicer_offset(slicer, V)`,
`lane.set_clock_shift(s)` (supply or temperature), `lane.set_force_idle(true)` (bits sent
from then on are 0), `lane.set_codes`, `on_codes` (each change of the logic's codes),
`count_direct`, `collect_bathtub`.

## Assumptions

1. Superposition holds: the driver, line and pads are linear enough that a lone 1 per
   parity describes every pattern; bounce enters only through the pulse and crosstalk
   responses measured with one victim bit and all seven neighbours together.
2. Responses are cut where they stay below 0.02 % of the even pulse's peak at both ends;
   a response that begins before its bit is known stops the run with a message.
3. The neighbours carry one PRBS-7 of seed 0x2A in phase, held at bit 0 before m = 0; the
   victim's bits before word 0 repeat word 0 in the lane replay and are 0 in train.
4. The pad clock's quiet period repeats forever from t_ck0; the lane's start (ck_start.dat)
   is not replayed, so the first nanoseconds differ from the transistor lane.
5. The victim's share on v(ckr) is linearised about the quiet crossing (its curvature over
   a fraction of a ps is negligible); the neighbours' is read at each Newton step.
6. Delay codes act by the count of enabled cells (equal unit cells); a delay code takes
   effect at the next pad edge after the clk500 edge that sets it; no runt or divider slip
   is modelled.
7. Trim, toggle and cal_shift do not depend on the reference level within a band or on
   dref's code (toggle_e, toggle_o measured at dref 28).
8. One random jitter draw a clock edge, independent between dck, dckb, mck and mckb; no
   deterministic clock-path jitter beyond the pad clock's bounce and crosstalk.
9. Divider start states and demux alignment come from rx_first_edge, mon_first_edge,
   a_even, a_odd, a_mon; a blend keeps the first folder's integers.
10. Each data decision is matched to the wire bit whose eye centre (midway between the
    even pulse's half-peak crossings) is nearest its instant (direct comparison and
    bathtub); a sampler on an eye's wall can be matched to the neighbouring bit.
11. clk500's phase is fixed at 0.3137 ns; the register bus reads data on the cycle after
    reg_re_i (up to four cycles are waited).

## Results

Runs of `erdwin_model` on the first tt folder of the block decks (build/params_tt_seed0,
schematic, no mismatch) and on the synthetic folder (tests/cases/model_synthetic,
generated by its make_params.py; not a design result). Train: seed 1, σ_v 1 mV,
σ_t 0.5 ps; the logic as it stood in rtl/ at the time of the run.

| figure | tt, seed 0 | synthetic |
|---|---|---|
| trained (done, no fail bit); bring-up time | 1; 15.6 us | 1; 25.1 us |
| ddly, dref, slip | 16, 23, 3 | 26, 30, 29 |
| trims even, odd, monitor bands | 32, 32; 32 32 32 33 | 30, 34; 31 33 31 31 |
| PRBS-31 errors / bits (logic); direct errors / bits | 0 / 1,000,032; 0 / 1,000,089 | 0 / 1,000,000; 0 / 1,000,061 |
| the same over 1e7 bits | 0 / 10,000,032; 0 / 10,000,089 | |
| scanned eye width, UI | 0.866 (0.918 after 1e7 bits) | 0.848 |
| 1e-12 margin, worse phase, UI (estimate) | 0.747 (0.741 after 1e7 bits) | 0.696 |
| bits a CPU second (shared machine) | 0.63e6 | 0.6e6 to 1.0e6 |

STATUS after the PRBS-31 run read 0x10019 at tt: code_end set during live scanning.
At tt seed 1 (build/params_tt_seed1, mismatch) bring-up failed: STATUS 0x4000c
(mon_align_fail) after 3.2 us, codes at reset (ddly 0, dref 28), 10,418 PRBS-31 errors in
1,000,032 bits and 3,493 direct errors. The placement stopped at ddly 0, which samples
about 3 ps inside the eye's left wall (the tt eye spans about codes −2 to 31), and at seed 1
mck runs 1.1 ps ahead of dck, so the monitor disagreed at equal codes. The lane replay at
seed 1 and tt's codes gives latency 19, 0 errors in 568 bits, 159.0 mV, 0.908 UI.

The lane replay at benches/lane.py's tt codes (ddly 20, dref 28, trims 30, monitor 36
and 40) against the transistor lane's figures printed in the project README (an earlier
lane run, before the receive level's wire loads were changed):

| figure | model, tt seed 0 | transistor lane, tt |
|---|---|---|
| latency, bits; errors / bits compared | 19; 0 / 568 | 19; 0 / 568 |
| eye height at the RX pad, mV | 159.2 | 157.8 |
| eye width at the RX pad, UI; centre, ps | 0.924; −0.50 | 0.928; 0.4 |
| dck against the pad clock's crossing, ps | −6.83 | 3.0 |

The latency and the eye agree; the sampling phase differs by 9.8 ps, against the 3 ps
the project row allows (L3). Either the receive level has moved since that lane run or
the decks' insertion differs from the lane's; a transistor lane run on the present
levels decides which.

## What the block decks' parameters must confirm

The pulse peak and ISI, the far-end crosstalk and bounce on both pads, the clock's quiet
period and ck_level crossing, insertion per code and its step, the even/odd skew
(ins_dckb − ins_dck − UI), trims and cal_shift per slicer and band, both ladders, aperture
time and width, and the divider start states and alignments (rx_first_edge, a_even,
a_odd), which the lane replay's latency checks against benches/lane.py at equal codes.

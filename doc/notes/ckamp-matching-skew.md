# ckamp: own even/odd skew above 2 ps at 3 sigma after the matching resize

**What failed.** Target: t(ckdb rise) - t(ckd rise) - 62.5 ps at most 2 ps at 3 sigma over
seeds 1 to 20 at ss_hot, before any correction. Run with `benches/ckamp_seeds.py ss_hot`
(schematic, tb_ckamp: exact 50 % pad clock through 25 ohm, each output loaded by a line
input stage of 8 P + 6 N slvt fins). Cells of 9b116a4 except where a row says otherwise.

| sizing | skew_d sigma | 3 sigma | worst | high_d mean, sigma | ckd-ckm sigma |
|---|---|---|---|---|---|
| before (2 + 2 fins, 1 + 1 pair, one shared 4 + 4 buffer; cell of 7face13) | 2.78 | 8.34 | 5.08 | -3.56, 2.84 | 0 (one net) |
| as planned: 8 + 8, 4 + 4, 40 fF with Rf 12.5k | 1.99 | 5.98 | 4.36 | -1.53, 2.01 | 0.22 |
| stage 1b tail 16 fins, loads 1k (Rf 12.5k) | 2.43 (estimate) | | | | |
| stage 1b tail 16 fins, loads 2k (Rf 12.5k) | 1.23 | 3.68 | 2.83 | | 0.20 |
| **as planned with Rf 50k (9b116a4)** | **0.96** | **2.88** | **2.34** | -2.58, 1.06 | 0.18 |

The estimate row is the root sum of squares of one-device runs (each device moved by its
own sigma alone, the rest nominal), which gave 2.15 for the planned sizing against 1.99
over the seeds. Stage 1b at 16 fins with 2k and Rf 50k together gave 1.22 (estimate) and
a nominal high-time error of 6.0 ps, so it was dropped.

**Why.** The planned 12.5k feedback resistor, divided by stage 2's gain, sat across stage
1b's 2k load: qp swung 51 mV p-p at ss_hot against 72 mV before, so stage 2's output (218
mV p-p) was no steeper than the old one. The skew is set where stage 3 slices stage 2's
output: the difference between stage 2's self-bias point and stage 3's trip point, over
the slope there. The header's estimate of the input pairs (0.25 ps/mV) does not hold:
stage 2's AC coupling drops most of their offset. Sigma by stage at ss_hot with Rf 50k
(ps, one-device runs): stage 2 (Nsp/Nsn) 0.76, stage 3 (Nbp/Nbn) 0.53, stage 1 pair
(Nmp1/2) 0.43, stage 1b pair (Nmq1/2) 0.38, cross-coupled pair 0.26, buffers 0.19 (the
buffers alone set ckd to ckm).

**Fix.** Rf back to 50k with the 40 fF (high-pass ~0.5 GHz): qp 69 mV p-p, stage 2's output
448 mV p-p, sigma halved. Still 2.88 ps at 3 sigma; the rest needs the duty-cycle loop or
a second self-biased stage, not more fins (sigma falls only as the root of the fins and
stage 2 is class A).

# Logic bench: three cases fail on corner tables of the one-chain line

**What failed.** `make model-corners` at 491ce9e (the one-chain line, the resized ckamp)
wrote new corner tables, and `make logic-bench` on them failed 3 of 24 cases:
`insertion_step_ss` at step 2 of 8 (the model's insertion shifted by 15.6 ps at ss_hot:
bring-up status 0x60004, `mon_align_fail`, mdly 9, no map), `cool_after_hot` at phase 2
of 8 (the same shift, status 0x4000c, `mon_align_fail`) and `deep_scan` (65,535 words,
training: no column written). The other 21 cases passed, and every other step and phase of
the two cases trained with 0 errors. The tables were not committed: the logic bench in CI
still runs on the tables of eea1a9e (the two-chain line), and signoff/pending says so
(model_corners_stale).

**Why (not yet found).** The failures share one insertion shift, 15.6 ps at ss_hot, where
the monitor's rotation search at equal codes finds no alignment; the one-chain line spans
212 ps at ss_hot against 119 ps for the two-chain line, so the monitor's code for a given
phase moves. The model and lane benches, which read the present circuits at the five
corners, train with 0 errors, and so do the twenty seeds at ss_hot (doc/model_seeds.md).

**Next.** Trace the monitor's alignment at that shift (its codes and counts per rotation),
mend the logic or the case, then commit the remade tables.

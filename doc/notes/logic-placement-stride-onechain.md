# Logic: placement stepped over the gap between two eyes on the one-chain line

**What failed.** On corner tables of the one-chain line the logic bench fails
`insertion_step_ss` at step 2 of 8 and `cool_after_hot` at phase 2 of 8 (both a 15.6 ps
clock shift at ss_hot, `mon_align_fail`), and `deep_scan` writes no column at 65,535 words
(doc/notes/logic-bench-onechain-tables.md). Rerun here on tables from the decks of ee960a1
(`benches/model_decks.py --corner C --seed 1 --jobs 1` for ss_hot, ss_cold and tt, kept in
build/, not committed), with the logic of ee960a1 and of 8693cb2: the same three failures.
Model figures.

**Why (insertion_step_ss, cool_after_hot).** Placement walked ddly in four-code strides and
placed the slicer in the middle of the first run of three or more clean strides. At
ss_hot the one-chain line moves 3.4 ps a code (1.9 ps on the two-chain line), and the
closed gap between two eyes at dref's middle code is 2 to 3 codes wide. With the 15.6 ps
shift the even slicer's worst margin over 1,470 edges reads +2.8 mV at code 12, −11.8,
−20.7 and −4.8 mV at codes 13 to 15, +12.6 mV at code 16: the strides 0, 4, ... 28 were
all clean (every second bit of the PRBS is the same sequence in both eyes), 32 was not, so
the run 0 to 28 spanned two eyes and its middle, code 14, was the bit boundary. The
monitor aligned there after 47 offsets on a noisy comparison, every scan column then read
closed, and the re-alignment at the data code failed.

**Why (deep_scan).** The case gives the training scan 6 × 65,536 + 20,000 cycles and asks
for one column written. On the old tables codes 0 to 3 were closed, one point each, and 5
columns were written. On the new tt table code 0 lies in an eye (map 0..17 at 8 words), and
its threshold walk takes 49 points (28 up to 54, 27 down to 6), about 3.2 million cycles at
65,535 words a point. The logic scans as it should (state 4, no fail bit); the case's window
holds no open column. Not changed here.

**Fix.** Placement strides of two codes and a run of at least five (8 codes, as before):
a gap of two codes always holds a stride. With it `insertion_step_ss` passes all eight
steps (ddly 24 at step 2) and `cool_after_hot` all eight phases on the ee960a1 tables, and
the bench on the committed tables of eea1a9e passes 27 of 27. Placement takes 230 to 528
cycles in the loopback smoke test (164 to 322 before). The tables are not committed;
`deep_scan` needs a window that covers one open column (about 3.3 million cycles) or a
check on points counted, before they are.

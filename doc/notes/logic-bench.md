# Logic bench (tests/logic_bench/)

The logic bench closes erdwin_logic's loops around the link model: each case builds a
`model::Link` on one corner's parameters, drives the registers as `erdwin_model train`
does (reset, CTRL.start with track, live, PRBS-31 on both ends; STATUS polled), and checks
the outcome itself. The Verilated logic is compiled with `--assert`, so the RTL's own
assertions run in every case and are counted. `make -s logic-bench` builds the bench into
build/logic_bench/obj, runs it, then the Icarus reset test (`logic-reset`), and prints
`failures`, `cases`, `reset_unknown_bits` and `cpu_min_logic`. A failed case is counted; the
target exits non-zero only when the bench or the reset test could not run.

## Parameters

`LOGIC_PARAMS` is one folder a corner (tt, ss_hot, ss_cold, ff_hot, ff_cold), as the block
decks write them; a missing corner fails the cases that need it. Until the decks' sets are
committed it is the synthetic set tests/cases/model_synthetic, from which the bench makes
five corners in memory. These are not measured: the clock path's insertion per code is
moved and its slope scaled, and the victim's pulse scaled.

| corner | insertion at code 0 | step a code | pulse |
|---|---|---|---|
| tt | as the set (200 ps) | as the set (1.70 ps) | × 1.00 |
| ss_hot | + 75 ps | × 1.75 (2.97 ps) | × 0.85 |
| ss_cold | + 45 ps | × 1.60 | × 0.85 |
| ff_hot | − 10 ps | × 1.00 | × 1.08 |
| ff_cold | − 30 ps | × 0.98 (105 ps span) | × 1.08 |

## Cases

| case | corner | what is checked |
|---|---|---|
| bringup_\<corner\> | each | done and no fail bit within 150,000 cycles; 200,000 PRBS-31 bits with ERR_EVEN, ERR_ODD and the model's own comparison at 0; 200 random bench words (tx_mode 0) equal to rx_word_o at exactly one latency |
| offset_beyond_trim | tt | +80 mV on the even, then the odd, then the monitor slicer: that slicer's fail bit (all four bands for the monitor) and no other cal fail bit, its trim left at 32, the sequencer ends in done or a fail bit, codes read back in range |
| no_training_word | tt | the far end idle (force-idle hook) from the first STATUS read in word alignment: align_fail, no done, at least the 4,096-cycle time-out after alignment began, codes in range |
| latency_sweep | tt | lane latency 0..31 UI (TX launch and the victim's responses moved by k UI), data divider from rx_first_edge and rx_first_edge + 1: bring-up, then 200 bench words equal at one latency |
| insertion_step_ss, _ff | ss_hot, ff_cold | clock shift 0, 1/8 .. 7/8 UI: bring-up and 100,000 clean PRBS-31 bits at each step |
| eye_at_code_63 | ff_cold | a reference bring-up finds the eye's code; a shift puts that eye's centre at code 63; bring-up ends one UI (± 0.25) inward, 100,000 clean bits, code_end low after two live scans |
| idle_traffic | tt | bench word 0 during live scanning: ddly and dref never move, all 64 map entries and drift unchanged over three scans; then 200,000 clean PRBS-31 bits |
| monitor_slip | tt | a_mon + 1 during live PRBS-31: mon_realign, no mon_align_fail, open columns and centre within 2 codes of before after two more scans, no data error |
| ramp_ss | ss_cold → ss_hot → ss_cold | trained cold; parameters blended in 100 steps of 10 µs each way (1 ms each way) during PRBS-31: no error; prints how far ddly tracked |
| supply_step | tt | +10.5 ps on the clock path (−35 mV at 0.3 ps/mV) ramped over 40 µs, held 60 µs, during PRBS-31: no error |
| drift_limit | tt | clock path later by 0.1 ps a microsecond until the first error or 2 UI; prints `drift_survived_ps`; passes at 48.5 ps or more (the 38 ps temperature drift of the first lane's review, L2, plus the 10.5 ps supply step, L6) |
| therm_and_range | all | after every clk500 edge that changes a code: both enable words thermometer codes, at most one bit changed since the previous, every code in 0..63 (the Link flags a non-thermometer word at any edge) |
| rtl_assertions | all | Verilator's count of RTL assertion errors is 0 |

Seeds are fixed (101 to 1101, printed with each case); every limit is a count of cycles or
bits. Only the word comparison sees a wrong alignment: in a scratch run with a_even and
a_odd moved by one after bring-up (the words two bits late), the logic's PRBS-31 counters
and the model's comparison both read 0 errors in 100,000 bits, while the word check
failed ("2 bits later in the stream").

## Results (synthetic set, this bench's first full run)

17 of 18 cases pass; `insertion_step_ss` fails at its last step (ss_hot, shift 7/8 UI):
centre_fail after four scans (the note on placement at code 0 of the logic bench). Bench
CPU 2.2 to 2.6 minutes over three full runs on the shared machine, of which latency_sweep
36 to 42 s, ramp_ss 58 to 69 s and drift_limit 15 to 17 s; with the reset test,
cpu_min_logic = 2.63 in the last run.

| figure | value |
|---|---|
| drift_survived_ps (0.1 ps/µs) | 68.7, ddly 25 → 1, code_end set |
| ramp_ss | clock path +35.7 ps (13.1 codes) at the trained code 22; ddly 22 → 10 → 22; 32,000,064 bits, 0 errors |
| supply_step | ddly 25 → 19 (6.2 codes of shift); 1,760,032 bits, 0 errors |
| latency_sweep | 64 of 64 runs aligned; slip takes every value 27..31, 0..4 over the sweep |
| code changes checked | 123,520 over 2.76 million clk500 cycles, no violation |

# Review table: findings R1 to R15 and what guards them here

One row for each finding of the plan's design review (the design review of the plan, its
table of findings). "Built" means the guarding run exists in this repository and was run
as stated; "pending" names the key of signoff/pending under which it waits.

| # | finding, in short | what guards it in this project | state |
|---|---|---|---|
| R1 | the first scan is judged against an unplaced data slicer | logic-bench cases stepping the model's insertion delay over one UI at ff and ss, a closed-eye case, `model_trained` at every corner | pending: `rtl`, `model`, `bench_logic`, `erdwin:spec:model_trained` |
| R2 | reference buffers eat the DAC range | `refdac` is an unbuffered ladder with ≥ 2 pF at its output, two identical instances sharing nothing (cells/refdac.sp, levels/rx.sp); benches/tb_refdac.sp at tt; the `mdac_*` rows over corners and seeds | cell built, tt deck run (doc/datasheet.md); rows pending: `bench_blocks` |
| R3 | calibration shorts a live, terminated pad to the reference | `slicer` has a series gate from the pad and the shunt to ref behind it; benches/cal_slicer.sp calibrates one slicer while the pad carries PRBS through 25 ohm with all three slicers attached | built and run at tt (doc/datasheet.md: the walk finds code 30, +0.99 mV left); the `slicer_offset` row over seeds pending: `bench_blocks` |
| R4 | neither half-rate boundary staggers even and odd | TX: `mux2` retimes `do` in a latch; benches/margin_tx.sp. RX: each demux4 samples half a period after its slicer (data divider on dckb, odd input latch on dck: second review, case 5); benches/margin_rx.sp. Both at ff_cold and ss_hot by `make margins`, results in doc/margins_tx.md and doc/margins_rx.md, failures included | built and run |
| R5 | even/odd skew unbudgeted and unscanned | ckamp's reference is the RC mean of its own input (built); the duty-cycle correction loop and the `even_odd_skew` row over 20 seeds | ckamp built; pending: `ckamp_dcc`, `erdwin:spec:even_odd_skew` |
| R6 | code changes on running clocks make runts | `dline` takes 63 thermometer enables, one unit cell each, and the logic changes one per update (second review, case 1); `monitor_slips` row | cell built; pending: `review2_case1_logic`, `erdwin:spec:monitor_slips` |
| R7 | bit slip searched with a checker that locks at every slip | a training word unequal to its rotations, 16 matching words; logic-bench latency sweep. The lane compares bits at a fixed latency per corner (benches/lane.py, tools/prbs_check.cpp); each was read once from a run of its corner and is not searched at run time | lane comparison built; logic pending: `rtl`, `bench_logic` |
| R8 | trim set at one common mode, used at another | data slicers calibrated at dref's mid-swing code, the monitor in four mref bands; `slicer_offset` row | pending: `rtl`, `bench_blocks` |
| R9 | in-phase crosstalk moves the data edge and not the clock edge | chan3's stated cross-section with a ground shield after every second line (channel/chan3.sp, doc/channel.md); benches/chan_xtalk.sp prints the data edge shift from two in-phase neighbours; TX decap sized for bounce; the `sso` bench with split runs | cross-section built and run (0.24 ps at tt, 0.05 ps at ss_hot, limit 1.5 ps); sso pending: `bench_sso` |
| R10 | nothing shows the scan leaves the data slicers alone | RX bumps with decap shared by every RX block (channel/bumps.sp, levels/lane.sp); no bias or ladder shared between monitor and data paths (levels/rx.sp); `scan_disturb_*` rows | structure built; rows pending: `bench_blocks` |
| R11 | energy metered on shared rails counts the neighbours | the lane meters the lane's own VDDQ branch behind the bump, its TX core rail and its RX rail, neighbours on their own rails, and prints energy by rail (benches/lane.py) | built and passing: 0.179 pJ/bit at tt (lane, schematic, CI run) |
| R12 | trained codes never follow drift | drift bit and track mode; model run trained at ss_cold ramped to ss_hot | pending: `rtl`, `model` |
| R13 | delay span, step and scan window cannot all hold | `dline_span` and `dline_step` rows; benches/tb_dline.sp at every corner; a logic case with the eye across code 63 | deck built and run (doc/rxclk.md); rows pending: `bench_blocks` |
| R14 | the CI budget did not add up | the lane prints `cpu_s_per_bit` (2.6 to 3.3 s a bit over the corners); the time of `.ci/run` is in the README (34.5 minutes) | built |
| R15 | 2 GHz ports between RTL and TSPC trees timed by nothing | flow input and output delays from the ser4 and demux4 benches | pending: `bench_flow` |

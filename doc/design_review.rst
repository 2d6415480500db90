Design review table
===================

The project's one review table. It holds the findings of the plan's design review (R1 to
R15), the second review of the plan (cases 1 to 5), the review of the first lane (L1 to
L6) with the repairs that followed, the review of the delay line's redesign and the
duty-cycle loop (D1 to D13), the review of the trained lane (T1 to T8, S1) and the review
of the logic's repair that followed (E1 to E11), the block rows' findings over the
mismatch seeds (B1 to B6), the review of the block benches (V1 to V6) and the review of
the RX clock path's rebuild (F1 to F10), each with the run that guards it here. "Built" means the
guarding run exists in this repository and was run as stated; "pending" names the key of
``signoff/pending`` under which it waits. Findings are summarised in our own words; the
reviews themselves are in the design review of the plan (its tables of findings).

Plan review (R1 to R15)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 44 30

   * - #
     - finding, in short
     - what guards it in this project
     - state
   * - R1
     - the first scan is judged against an unplaced data slicer
     - ``centre`` places the data slicer before the first scan (dref at code 28, ddly in
       four-code strides until the even-bit checker is clean); logic-bench case
       ``insertion_step`` (the model's clock insertion stepped over one UI in eight steps at
       ss_hot and ff_cold); ``model_trained`` at every corner (model bench)
     - built: logic bench ``insertion_step_ss`` and ``insertion_step_ff`` pass (corner tables of the block decks, synthetic pad waveforms); ``model_trained`` in the model bench at every corner
   * - R2
     - reference buffers eat the DAC range
     - ``refdac`` is an unbuffered ladder with at least 2 pF at its output, two identical
       instances sharing nothing (cells/refdac.sp, levels/rx.sp); benches/tb_refdac.sp at
       tt; the model reads both ladders per code from the model bench's DAC deck; the
       ``mdac_*`` rows over corners and seeds
     - built: the blocks bench prints the ladder rows from its DAC deck, met at the five
       corners at the model's seed in the CI run of 5c1d851 (largest step 3.78 mV at
       ff_hot, no reversal, \|dref − mref\| ≤ 0.038 mV) after the tree's top two levels
       became lvt (doc/notes/refdac-leakage-ff-hot.md); planted fault
       ``refdac_tree_gate_swap`` aims at ``mdac_monotonic``; twenty seeds pending:
       ``mdac_seeds``
   * - R3
     - calibration shorts a live, terminated pad to the reference
     - ``slicer`` has a series gate from the pad and the shunt to ref behind it;
       benches/cal_slicer.sp calibrates one slicer while the pad carries PRBS through
       25 ohm with all three slicers attached; ``offcal`` calibrates one reference group at
       a time
     - built and run at tt (doc/datasheet.md: the walk finds code 30, +0.99 mV left); the
       ``slicer_offset`` row: met at seeds 1 and 2 in CI, 13.09 mV at ss_hot over twenty
       seeds (B1, pending ``blocks_twenty_seeds``)
   * - R4
     - neither half-rate boundary staggers even and odd
     - TX: ``mux2`` retimes ``do`` in a latch (benches/margin_tx.sp). RX: each demux4
       samples half a period after its slicer (data divider on dckb, odd input latch on
       dck: case 5); benches/margin_rx.sp. Both at ff_cold and ss_hot by ``make margins``
       (doc/margins_tx.md, doc/margins_rx.md, failures included)
     - built and run
   * - R5
     - even/odd skew unbudgeted and unscanned
     - ckamp's reference is the RC mean of its own input; separate even and odd error
       counts in ``rx_path`` and even and odd bathtubs in the model; the duty-cycle
       correction loop and the ``even_odd_skew`` row over 20 seeds
     - built: counts, bathtubs and the duty-cycle loop (G1 to G10); even_odd_skew in the
       clock bench with the loop settled
   * - R6
     - code changes on running clocks make runts
     - ``dline`` takes 63 thermometer enables; the logic drives each from its own flop and
       changes one per update (case 1), asserted in the RTL and checked by the logic bench
       on every clk500 cycle of every case; logic-bench case ``monitor_slip`` (a forced
       slip of the monitor's word); the ``monitor_slips`` row
     - logic built and checked (``therm_and_range``: 0 violations; ``monitor_slip`` passes); the ``monitor_slips`` row is met: 0 slips at every corner, 126 updates at every sixteenth of the clock period (benches/blocks_scan.py)
   * - R7
     - bit slip searched with a checker that locks at every slip
     - a 32-bit training word unequal to its rotations, 16 matching words; logic-bench case
       ``latency_sweep`` (lane latency 0 to 31 UI, both start states of the dividers); the
       lane compares at the latency that the model's dividers give for the trained codes,
       with no search
     - built: ``latency_sweep`` passes (64 of 64 bring-ups aligned); the lane compares at the model's latency with no search: clean at four corners, one clock period off at ff_cold (pending: ``erdwin:spec:prbs7_corners``)
   * - R8
     - trim set at one common mode, used at another
     - data slicers calibrated at dref's code 28, the monitor in four mref bands, a trim
       each, applied by band (``offcal``, ``eyescan``); the model reads each band's toggle
       curve; the ``slicer_offset`` row
     - logic and model built; the row is measured by benches/blocks_offset.py with
       offcal.sv in the loop (B1)
   * - R9
     - in-phase crosstalk moves the data edge and not the clock edge
     - chan3's stated cross-section with a ground shield after every second line
       (doc/channel.md); benches/chan_xtalk.sp; TX decap sized for bounce; the model finds
       each pad clock crossing on the superposed waveform, with the neighbours' response;
       the ``sso`` bench with split runs
     - built: cross-section run (0.24 ps at tt, 0.05 ps at ss_hot, limit 1.5 ps); the sso
       bench meets ``dq_ck_bounce`` at the pads, 2.25 ps at ss_hot and 2.31 ps at ss_cold,
       with 1.18 / 1.13 ps from crosstalk alone and 1.43 / 1.50 ps from bounce alone
   * - R10
     - nothing shows the scan leaves the data slicers alone
     - RX bumps with decap shared by every RX block; no bias or ladder shared between
       monitor and data paths (levels/rx.sp); ``scan_disturb_*`` rows
     - structure built; ``scan_disturb_time`` met (0.05 ps at most), ``scan_disturb_ref``
       fails (0.64 to 2.90 mV: B5)
   * - R11
     - energy metered on shared rails counts the neighbours
     - the lane meters the lane's own VDDQ branch behind the bump, its TX core rail and
       its RX rail, and prints energy by rail (benches/lane.py)
     - built; ``energy`` row (lane, tt)
   * - R12
     - trained codes never follow drift
     - track mode on after reset, drift bit; logic-bench cases ``ramp_ss`` (trained at
       ss_cold, parameters ramped to ss_hot and back during PRBS-31) and ``supply_step``
     - built: ``ramp_ss`` (0 errors in 32 M bits) and ``supply_step`` pass
   * - R13
     - delay span, step and scan window cannot all hold
     - ``dline_span`` and ``dline_step`` rows; benches/tb_dline.sp at every corner;
       logic-bench case ``eye_at_code_63``
     - logic case built and passing; ``dline_span`` and ``dline_step`` met at seeds 1 and 2
       (105.9 ps, 3.96 ps); over twenty seeds at ss_hot the step fails (B2, B3)
   * - R14
     - the CI budget did not add up
     - every bench prints its CPU minutes and the lane its ``cpu_s_per_bit``; the time of
       ``.ci/run`` is in the README
     - built
   * - R15
     - 2 GHz ports between RTL and TSPC trees timed by nothing
     - flow input and output delays from the ser4 and demux4 benches
     - pending: ``bench_flow``

Second review of the plan (cases 1 to 5)
----------------------------------------

1. *A binary delay code sampled half-changed.* A step from 31 to 32 changes all six bits
   of a binary code; a retiming flop can catch code 0 and the divider behind the line
   slips. **Now:** ``dline`` takes 63 thermometer enables, one per unit cell, and the logic
   drives each from its own flop and changes exactly one per update, for every ddly and
   mdly move (placement, centring, tracking, the scan, register overrides): ``dly_therm``
   in rtl/. **Guard:** the RTL's assertion, and the logic bench, which checks the enables
   after every clk500 edge of every case (``therm_checks``); the ``monitor_slips`` row (0
   at every corner, benches/blocks_scan.py). Built and passing.
2. *Idle traffic reads as a wide-open eye.* All-zero traffic makes every phase agree, the
   map reads open everywhere and tracking walks ddly towards the middle. **Now:** a phase
   column counts only when enough even bits in its window differed from the bit before
   and from the bit after; otherwise the column keeps its old entry and drift and tracking
   are frozen (``eyescan``, ``seq``). **Guard:** logic-bench case ``idle_traffic``.
   Built and passing.
3. *Both eyes in the window touch a code end.* A healthy lane can cycle through four scans
   and fail. **Now:** when the runs at both UI positions touch an end, ``centre`` takes the
   wider one. **Guard:** logic-bench cases ``insertion_step`` (a full UI of clock arrival
   phases at ss_hot and ff_cold) and ``eye_at_code_63``. Built and passing.
4. *One UI of delay is not a known number of codes.* **Now:** ``centre`` steps ddly inward
   four codes at a time until the even-bit checker fails and reads clean again; first
   placement uses the same stride. **Guard:** logic-bench cases ``insertion_step`` and
   ``eye_at_code_63``. Built and passing. The first version placed the slicer at the first clean stride, a few picoseconds inside the eye's wall, and monitor alignment then failed at tt with seed 1; placement and moves now take the second clean stride in a row (doc/notes/logic-bench-placement-at-code-0.md).
5. *One divider cannot sit half a period after both slicers.* **Now (built):** the data
   ``rxclkdiv`` toggles on dckb, and the odd demux's input latch is transparent while dck
   is high, so the odd decision is held across the divider's edges. **Guard:** the slicer
   + demux4 margin deck at ff_cold and ss_hot (``make margins``, doc/margins_rx.md), which
   covers the even path only, and the lane's PRBS rows, which count odd bits as well. A
   margin deck for the odd path through the latch is not built.

Review of the first lane (L1 to L6) and its repairs
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - finding, in short
     - repair and guard
     - state
   * - L1
     - the delay lines' minimum devices cannot match (3.9 ps sigma line to line)
     - redesign for about 1 ps sigma at ss_hot with a shorter fixed insertion;
       ``dline_match`` and ``even_odd_skew`` over 20 seeds
     - built: the one-chain line (V1, F1 to F10 below), ``dline_match`` met at ss_cold
       over CI's seeds (2.37 ps); the earlier candidate (D1 to D4, D10, D12 below) was not
       taken (doc/notes/dline-onechain-candidate.md); even/odd skew pending with the loop
   * - L2
     - the clock path drifts 30 to 38 ps over temperature
     - track mode on by default in live scanning, the trained centre is the candidate
       nearest mid-code, a centre at a code end raises ``code_end``; logic-bench case
       ``ramp_ss``
     - built: ``ramp_ss`` passes; the rule survives 54.0 ps of one-way drift at 0.1 ps/us (``drift_limit``, CI run of bbbdae0)
   * - L3
     - model codes would miss the lane's sample
     - levels/rx.sp: the doubled 2 fF wires on cka, ckab, dck, dckb, mck, mckb removed,
       dummies added on dckb (the odd demux's latch enable) and mckb (a slicer clock
       input); the model's clock insertion per code comes from the whole rx level with the
       lane's loads and the lane's start, replayed from the pulse deck's pad clock; the
       model takes the dividers' start states from the lane's own start; the project's row
       ``model_sampling_phase`` (≤ 3 ps) and the lane's comparison at the model's latency
     - built: in the CI run of commit bbbdae0 the model put dck 0.93 to 1.90 ps from the transistors at the five corners (seed 1, trained codes), the eye within 3.1 %, and its latency was the lane's at every corner (0 errors); the clock decks hold their first code to 3.2 ns, since a shorter hold read the first codes of each deck before the rx level had settled (4.26 ps at ss_hot in the run of c955804: doc/notes/model-clock-deck-settling.md); the dividers' start state is read from the lane's own first nanoseconds (a separate start deck had missed a stray edge at ff_cold)
   * - L4
     - dq_ck_bounce at the pads flatters
     - the sso bench prints the slicer-referred shift as well, against dck and dckb from
       the real clock path and against the CK pad record delayed by its insertion
     - built: the delayed record gives the pad figure (2.26 ps at ss_hot), but ckamp
       moves dck more than the pad moves, and the slicers see 4.14 ps at ss_hot (2.83 ps
       at ss_cold); pending: ``sso_slicer_shift``
   * - L5
     - the planned duty-cycle loop has no headroom where it was to act
     - sense behind the data line, act through a differential current into ckamp's vref
     - built as reviewed (D5 to D9, D11 below; G1 to G10): the loop senses the
       rising-to-rising spacing and acts on the yb path after the split
   * - L6
     - the clock path follows the RX supply (0.32 ps/mV)
     - track mode follows slow supply drift; logic-bench case ``supply_step`` (−35 mV,
       0.3 ps/mV, during PRBS-31); crossed rails in the crossed-corner runs (`make crossed`)
     - logic-bench case built and passing; crossed rails run with every block's own deck
       (doc/crossed_corners.md): every block works; the driver's R_out is 59.2 ohm at tt
       with vdd low and vddq high (pending ``txdrv_rout_crossed_rails``)
   * - U1
     - ``make lane`` needed matplotlib, which nothing installed
     - Python packages pinned in tools/requirements.txt and installed into build/venv by
       the Makefile (``make setup``, a prerequisite of ``make lane`` and ``make check``)
     - built

Review of the delay line's redesign and the duty-cycle loop (D1 to D13)
-----------------------------------------------------------------------

Held before either is built, by one fresh reviewer who read only the specification, the
plan and the change: a one-chain line of 14 loaded nodes (6 + 6 fin slvt drivers), each of
its 63 units a 4-fin switch with a 17-fin gate capacitor behind it, yb made from the
chain's end (168 devices; exploration figures in doc/notes/rxclk-dline-match.md and
rxclk-dline-switched-cap.md), and a sketch of the duty-cycle loop (RC averages of dck and
dckb, a PMOS pair and NMOS mirror into ckamp's vref, proportional gain about 20). The
reviewer ran small nominal scratch decks (ss_hot, wscale 1 and 2) and estimated the rest.
Nothing below is built; cells/dline.sp and cells/ckamp.sp are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - finding, in short
     - failing case and the fix to take
     - state
   * - D1
     - line-to-line match still fails dline_match
     - 2.54 ps sigma at code 63, ss_hot, eight seeds (worst 4.87; about 5.6 ps expected
       over twenty); the span's mismatch is the drivers', so about six times the fins
       (with a buffer before each line for ckamp) reaches about 1 ps; guard: the blocks
       bench's line-match figure over twenty seeds at codes 0, 32, 63, also at wscale 2.
       A follow-up exploration scaled every fin by 2, 3 and 4: 1.57, 1.23 and 1.05 ps at
       code 63, with one line at 22 to 88 fJ/bit at tt for 4 and ckamp driving about 8 fF
       (doc/notes/rxclk-dline-fin-scale.md)
     - built with the one-chain line (F1 to F10): 58-fin drivers; guard: dline_match in
       the clock bench over twenty seeds
   * - D2
     - at doubled wire load the chain runs out of speed near full code
     - ss_hot, wscale 2, code 63: the last node high for 47 ps, y swings to 0.57 V; with
       cscale 1.15 edges are lost; more driver bandwidth or fewer units a node, and a swing
       check (every node >= 90 % of the supply) at ss_hot, wscale 2, every code
     - built with the one-chain line (F1, F2); the doubled-wire runs of the model's decks
       are pending (``wide_wires_decks``)
   * - D3
     - the output stage is too weak for the doubled wire
     - wscale 2, code 0: y reaches 0.62 V; 8 + 8 fins or a taper, and the odd demux's
       latch-enable load as a dummy on yb
     - built: 8 + 8 outputs and the latch-enable dummy on yb (cells/dline.sp,
       levels/rx.sp); the trim keeps dck and dckb rail to rail at wscale 2 (G5)
   * - D4
     - the largest step has no margin
     - 3.59 ps at ss_hot against the plan's 3.5 ps; the span grows 12.6 % at wscale 2, so
       about 4.04 ps against the 4 ps row; fixed with D1 and D2, checked by a 64-code sweep
       at ss_hot, wscale 1 and 2, twenty seeds
     - built; guard: dline_step in the clock bench over twenty seeds (wscale 1)
   * - D5
     - a sensor of dck's and dckb's duty cannot see every cause of even/odd skew
     - an equal delay on both edges of yb (the odd demux's latch-enable load on dck, about
       1 ps; the splitter's inverter against its transmission gate; units on the last
       node) is invisible to it; sense the rising-to-rising spacing (a latch set by dck and
       reset by dckb), balance the loads, keep the last node free of units
     - built (G1 to G10)
   * - D6
     - the loop's own offset eats the skew budget
     - a 4-fin pair: about 1.34 ps sigma; the mirror at 0.1 V carries 0.90 to 0.94 of its
       diode's current; about 60 fins a device, or vref driven from mid-supply through a
       resistor so both sides of the mirror sit alike, and the pair in the seeded runs
     - built (G1 to G10)
   * - D7
     - the correction range is far too wide, and a failed loop has no status
     - +-5 uA x 100 kohm = +-0.5 V: saturated at power-up or with a stopped clock, ckamp's
       threshold leaves the pad's swing; clamp to about +-100 mV, a range comparator that
       sets a status bit, the sequencer waits for the loop
     - built (G1 to G10)
   * - D8
     - correcting at ckamp moves the sampling edges that centring relies on
     - the input's rising edge moves with the data code, up to 1.7 ps nominally and 3.2 ps
       at the worst seed, so tracking can dither; act on the yb path after the split only,
       so the even and monitor edges stay where the scan saw them
     - built (G1 to G10)
   * - D9
     - the loop cannot be verified closed at CI's cost
     - a 400 ns sensor against a 40 ns lane; one stepped-code transient a seed and a
       seeded operating point of the pair, the settled skew computed and labelled so; the
       lane prints the loop state's drift over its run
     - built (G1 to G10)
   * - D10
     - ckamp's load grows and was not simulated
     - about 3.5 fF (6.1 fF at wscale 2, cscale 1.15) against 2.4 fF: with one line the input
       swung 0.004 to 0.633 V with a 57 ps high time; 8 + 8 fin outputs or a buffer a line
     - built: one buffer pair for each line in ckamp (ckd/ckdb, ckm/ckmb)
   * - D11
     - stability and proportional residual
     - phase margin 63 degrees nominally, about 42 degrees at high gain with +15 % RC; at
       low gain the wscale-2 error leaves 0.8 to 1.6 ps; a Gm-C integrating loop
     - built (G1 to G10)
   * - D12
     - the enable-switching test covers the easy case
     - untested: a unit on the most loaded node near full code at wscale 2; extend the
       mid-edge test to en55 and en62 at wscale 2, 16 phases, the far node preset both ways
     - pending: ``dline_turn_on`` (a unit turned on mid-edge moves the edge by up to two
       steps at ss_hot, wscale 2; F9)
   * - D13
     - wrong statements in the change's text
     - the sensor's ripple is about 55 uV; a continuous loop sensing behind the data line
       does correct the code-dependent spacing at the live code; the insertion cuts the
       drift at low codes only (29 ps at code 63)
     - corrected in the notes

The reviewer's reading of the structures: the rows favour one chain with yb made at its
end, closed by a loop that senses the rising-to-rising spacing and acts on the yb path
only (D5, D8), with its offset sized down (D6) and the doubled-wire speed fixed (D2); two
matched chains put their mismatch straight into the even/odd spacing and double the units.

Review of the trained lane: tests, records, house rules and CI (T4 to T8)
-------------------------------------------------------------------------

Held on the lane as it trains itself (logic, model, lane on trained codes at five corners).
One reader checked the project's files against its sign-off and documentation rules and ran
``make tests`` in a clone (T4 to T7); T8 comes from the landed CI runs' times and a profile
of the lane deck. T1 to T3 (the logic in operation) are in the next section.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - finding, in short
     - repair and guard
     - state
   * - T4
     - the programs behind locked figures lack known-answer tests
     - tests/cases/prbs_check_test.sh and pulse_check_test.sh, and build-path cases in
       tests/cases/model_params_test.sh: known answers tight enough to catch a factor of 2,
       a swapped edge or a sign, both orders where a worst is taken, garbled input that
       must fail; all in ``make tests``. Each was run once against a copy with such a slip
       (doc/notes/known-answer-tests.md)
     - built
   * - T5
     - plots and figures do not come from the run that they name
     - every bench run writes run_info.txt (commit, command, corner, seed); ``make
       doc-plots RUN=...`` draws the README's four plots from one signoff run's lane and
       model folders at tt and each title names that run; ``make lane`` draws into
       build/plots/, never into doc/; each figure stands once: the lane's in the README's
       table, the blocks' in the datasheet, which points to the README for the lane
     - built
   * - T6
     - the logic bench runs on stored corner tables older than the circuits
     - tests/cases/model_corners remade by ``make model-corners`` from the circuits of the
       commit that each table names in its first lines; the logic bench prints that commit
     - built
   * - T7
     - three cells are written by generators, not as netlists
     - cells/refdac.sp, cells/demux4.sp and cells/dline.sp written directly as netlists, short
       hierarchies (a unit or stage subcircuit and the block that places it), device for
       device equal to the generated files (flattened comparison in
       doc/notes/cells-as-netlists.md); generators removed; both circuit faults patch the
       ladder's netlist
     - built
   * - T8
     - CI cannot hold the rest of the specification
     - benches split by what they measure: ``blocks`` (block rows, no model: today the
       ladders from the DAC deck), ``model`` (the model's decks at the model's seed and the
       logic trained on them: the ``model.*`` rows of the lock) and ``lane``; none reads
       another's results and no deck output is kept (``--reuse`` removed); the decks run a
       fixed three ngspice processes (``--idle-cores`` removed); refdac_bottom_resistor on
       ``model``, refdac_tree_gate_swap on ``blocks``; each bench prints its CPU minutes and
       the README gives CI's wall and CPU minutes and the faults' stage
     - built: in the run of bbbdae0 on a clean clone CI took 81.4 minutes (benches 63.2,
       faults 16.0: signoff runs the model fault's five runs two at a time); CI's time stays
       pending (``ci_time``)

Review of the trained lane: the logic in operation (T1 to T3, S1)
-----------------------------------------------------------------

The same review ran the logic bench, closed around the model on the corner tables, with
added cases (T1 to T3, model estimates with σ_v 1 mV and σ_t 0.5 ps); S1 came from a model
run at a mismatch seed outside the project's twenty. The repair of T1 to T3 changed the
monitor's comparison, the scan's time-out, centring, the sequencer's live rules and the
counters (doc/notes/logic-every-eye.md); it was reviewed before it landed (next section).

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - finding, in short
     - repair and guard
     - state
   * - T1
     - each map held one eye, so training placed the eye where the first clean stride
       landed, a run cut at code 0 was centred at its midpoint, and a lane trained cold
       made errors as it heated
     - the monitor counts against the data bits -2 to +2 UI from its aligned bit and a
       point is open on any of the five, so every eye in the line's range is mapped;
       training takes the uncut eye with the most room to both code ends; a cut run is
       centred from its far wall less half the eye's width (the widest run in training, the
       trained width live); ``retrain`` (STATUS bit 19) rises before the margin runs out;
       ``model`` prints ``centre_room_ps``. Guard: logic-bench cases ``heat_after_cold`` and
       ``cool_after_hot`` (ss tables, eight phases of the insertion, ramp and 35 mV droop
       under PRBS-31: no error, or retrain before the first), ``insertion_step_ss`` and
       ``_ff`` print every map
     - built
   * - T2
     - a fixed 131,072-cycle scan time-out against scan_words up to 65,535; a live
       time-out froze tracking
     - the time-out is per point: 4,096 cycles with no counted word ends the scan, at any
       scan_words; a live time-out keeps the columns measured and tracking goes on; guard:
       logic-bench case ``deep_scan`` (8 and 1,024 words: training and live tracking of a
       3-code shift; 65,535 words: the first 413,000 cycles of a training and of a live
       scan; a live scan with the monitor clock stopped); the whole 65,535-word scan runs in
       ``make deep-scan`` (doc/deep_scan.md), outside CI
     - built; the whole 65,535-word scan outside CI: pending ``deep_scan_whole``
   * - T3
     - a self-synchronising checker read an all-zero stream as clean
     - each slicer's ones are counted over windows of 4,096 bits; a window outside a
       quarter to three quarters adds its bits to that slicer's error count; guard:
       logic-bench case ``dead_lane`` (dref 0 and 63 by override, each data slicer forced
       to 0 and to 1: the dead slicer's counter reads errors, the other 0)
     - built
   * - S1
     - at a held-out mismatch seed at ss_hot the model's decks gave no parameters: the clock
       decks held every slicer at one trim
     - the clock decks run each slicer at its calibrated trim (the toggle table's code
       nearest zero, checked by model_params), the word fit compares decisions from the
       settled clocks only, and code 0's toggle search reaches the whole trim range
       (doc/notes/model-clock-deck-trims.md); the pad clock's period table meets itself at
       its wrap (doc/notes/model-pad-edge-wrap.md); known-answer cases in ``make tests``;
       guard: ``make model-seeds`` (outside CI), the model's decks and training at ss_hot
       over the twenty seeds (doc/model_seeds.md: 17 train with 0 errors in 1e6 PRBS-31
       bits; at seeds 2, 8 and 14 a delay-line output loses its narrow half at high codes)
     - built; seeds 2, 8 and 14 pending: ``model_seeds``

Review of the logic's repair (E1 to E11)
----------------------------------------

Held before the repair of T1 to T3 landed, by one fresh reviewer who read only the
specification, the plan and a description of the change (five comparisons, a point
time-out, centring by room, ``retrain``, 256-bit balance windows), and worked failing
cases with small scratch scripts. E10 and E11 were found by the logic bench while the
change was built. Each fix below is in the RTL as it landed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - finding, in short
     - failing case and the fix taken
     - state
   * - E1
     - traffic whose bit pairs are equal (0xCCCCCCCC) has no transition at the even-to-odd
       crossing, so an eye and its neighbour could merge into one run and tracking walk one
       UI
     - already held by the scan's starvation rule: a column counts only with two
       transitions a word on each side of the even bits, so every column of such traffic
       keeps its old entry and tracking freezes; guard: case ``paired_traffic``
       (0xCCCCCCCC, 0x0F0F0F0F, 0x00FF00FF: ddly and the map unchanged, PRBS-31 clean
       after)
     - built
   * - E2
     - a starved map freezes tracking with no bit saying so; drift during idle meets the
       lane untracked
     - ``retrain`` after 16 live scans in a row that were starved or timed out
       (StaleScans); guard: ``paired_traffic`` (retrain after 15 or 16 scans of each word)
     - built
   * - E3
     - one tracking step a scan: a drift faster than that builds lag without ``retrain``
     - ``retrain`` when the live centre is 6 or more codes from ddly (LagCodes; the centre
       reads ±1 code from scan to scan, so 4 rose on a 3-code step); guard: case
       ``fast_drift`` (0.4 ps/us: retrain at 18.9 ps of drift, no error)
     - built
   * - E4
     - register ranges: scan_words 0, open_max large, retrain_room 0 or above 12
     - scan_words 0 counts one word (as before, not none); a run open from code 0 to 63
       resolves no eye and is no candidate (training rescans, then centre_fail; live:
       eye lost, ``retrain``); the register descriptions give the ranges (under 8 words
       or open_max near scan_words a crossing can read open; retrain_room 0 leaves the
       other causes; above 12 it can rise right after training)
     - built (register descriptions; no clamp)
   * - E5
     - open_max is not tied to the words counted, so crossings open up
     - stated in SCAN_CFG.open_max's description (keep it under scan_words); the reset
       value 0 is what every case uses
     - built (description)
   * - E6
     - when the tracked eye leaves the range, the nearest run is the neighbour eye and
       ddly would walk through the crossing into it
     - live mode takes only the run that holds the data code; when it is gone, no run is
       found, tracking holds and ``retrain`` rises; guard: ``drift_limit`` (ddly stays at
       code 0 past the first error) and ``heat_after_cold``
     - built
   * - E7
     - a stopped monitor times every live scan out and tracking runs on a frozen map
     - timed-out scans count towards StaleScans; guard: ``deep_scan`` (monitor clock
       stopped for good: ``retrain`` within 16 time-outs)
     - built
   * - E8
     - the symmetric room rule ignores the drift's direction; a hint would pick the eye
       that needs no retraining in 21 to 27 % of placements instead of 40 %
     - not taken: the lane does not know which way the die will move (a lane trained warm
       may cool or heat); ``retrain`` covers the rest; ``heat_after_cold`` and
       ``cool_after_hot`` print, per phase, whether it rose
     - not built (by choice)
   * - E9
     - the proposed checks could pass with faults present: phases 4.4 codes apart, PRBS
       only, a 65,535-word scan beyond CI's time, dead-lane counts left over from training
     - traffic cases added (``paired_traffic``); ``dead_lane`` clears the counters after
       the codes are set and needs the dead slicer's counter above 0 and the other at 0;
       slicers forced to 1 as well; the 65,535-word scan's first points in CI and the
       whole in ``make deep-scan``
     - built; phases in 1-code steps not run
   * - E10
     - placement stopped on the last codes of an eye before a UI boundary (two clean
       strides), where the data slicers, the monitor's reference, are marginal; with the
       one-UI move gone, the map read almost closed (insertion_step_ss, step 3)
     - placement stops in the middle of the first run of three or more clean strides
       (doc/notes/logic-placement-tail.md); guard: ``insertion_step_ss`` and ``_ff``
     - built
   * - E11
     - 256-bit balance windows called PRBS-31 dead in the stretch after its all-ones state
       (1,536 counted errors with none by the model)
     - 4,096-bit windows: none over a whole PRBS-31 period at four offsets and both parities
       (doc/notes/logic-balance-window.md); guard: every PRBS-31 case counts 0
     - built

Block rows over the seeds (B1 to B6)
------------------------------------

Found by the blocks bench's decks over the mismatch seeds (benches/blocks_offset.py,
blocks_dline.py, blocks_scan.py; schematic): twenty seeds at ss_hot and ss_cold, four or
five at tt and ff for the lines, each module's own run outside CI (doc/notes/blocks-*.md
name the runs); in CI the bench runs seeds 1 and 2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - finding, in short
     - repair and guard
     - state
   * - B1
     - the monitor's offset after trim reaches 13.1 mV at 200 mV (ss_hot, seed 11): offcal
       finds the toggle with the in gate on the shunt, the monitor slices through the
       series gate, and the two differ by 7 to 12 mV at some seeds
     - calibrate through the device in use (the short ahead of the series gate); guard:
       ``slicer_offset`` over twenty seeds
     - pending: ``blocks_twenty_seeds`` (doc/notes/blocks-offset-monitor.md)
   * - B2
     - even/odd skew 41.6 ps at ss_hot over twenty seeds: ckamp's own skew has a 4.6 ps
       sigma, three times its comment's estimate, and the line widens it at high codes
     - ckamp's duty-cycle loop sensed behind the data line (R5, with 10 to 20 ps of range
       at ss_hot) and the line's redesign; guard: ``even_odd_skew``
     - built: the one-chain line and the duty-cycle loop (G1 to G10); guard: even_odd_skew
       in the clock bench over twenty seeds
   * - B3
     - a line output loses its short half at high codes (seed 14 at ss_hot, from code 57),
       and the line rows, computed over the edges that arrived, would still pass such a seed
     - the locked row ``dline_lost_pulses`` from the clock bench (lost pulses over the seeds
       and codes, max 0), which replaced the project's row ``dline_pulses``
     - built: 0 lost pulses with the one-chain line (V5 below; doc/notes/blocks-dline-lost-pulses.md
       for the two-chain line's loss)
   * - B4
     - the model's clock decks read backward steps at seed 1 (ss_hot, ss_cold) that the
       line held at each code does not have: the decks move codes while edges are in flight
     - the line rows come from the held-code deck; seed 1 has no reversal there at ss_hot
       or ss_cold
     - closed (doc/notes/blocks-dline-reversals.md); 66 reversals over twenty seeds at
       ss_hot remain with B2
   * - B5
     - the scan moves vref_d by 0.64 to 2.90 mV against 0.5: the code edges' charge returns
       through the one RX bump pair and the whole RX die moves against the interposer's
       ground (vref_d against the die's vss 0.07 mV at most)
     - not mended: one ladder bit per update is not enough (single bits 0.7 mV at
       ff_cold); slower code edges or a second RX bump pair are the candidates
     - pending: ``erdwin:spec:scan_disturb_ref`` (doc/notes/blocks-scan-ref-bounce.md)
   * - B6
     - twenty seeds cost about 90 CPU minutes a corner (offsets 25 to 32, the lines 60),
       beyond CI at five corners and again for the blocks fault
     - CI runs seeds 1 and 2; ``make blocks-seeds`` runs the twenty outside CI
     - pending: ``erdwin:spec:slicer_offset_seeds``, ``blocks_twenty_seeds``, ``blocks_cost``

Review of the block benches (V1 to V6)
--------------------------------------

Held on the block benches and the RX circuits as they stood with the twenty-seed modules
(its table is in the design review of the plan). Each finding below names what this
project built for it and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - finding, in short
     - repair and guard
     - state
   * - V1
     - the delay line's match was set by its 1- and 2-fin drivers over 242 ps of fixed
       insertion (32.45 ps worst over twenty seeds at ss_hot)
     - one chain a line (cells/dline.sp): 23 nodes, 22 loaded, 36 P + 22 N slvt drivers,
       5.4 fF units over 24-fin ground-side switches (F1, F2, F4, F8 below); guard:
       ``dline_match`` in the clock bench over its seeds at every corner
     - built: 2.90 ps worst at ss_hot over the twenty seeds with the duty-cycle trim
       (doc/notes/clock-bench-dcc-settled.md); CI runs the twenty at every corner; wscale 2
       not run (pending ``wide_wires_decks``)
   * - V2
     - the line multiplied ckamp's duty error and remembered the previous half period;
       ckamp's later stages were minimum size
     - ckamp's stages 2 and 3 at 8 + 8 fins, the cross-coupled pair at 4 + 4, one buffer
       pair a line (own skew 2.88 ps at 3 sigma over twenty seeds at ss_hot against the
       plan's 2: doc/notes/ckamp-matching-skew.md); the line's nodes settle 10 to 90 % in
       27.9 ps at ss_hot, code 63 (plan: 19), y's high time follows its input's with a
       slope of 1.00 to 1.41; the clock bench prints the narrowest half period at each output
     - built: even/odd skew 1.77 ps at ss_hot over the twenty seeds with the duty-cycle
       loop settled (5.40 open; G1 to G10, doc/notes/clock-bench-dcc-settled.md);
       narrowest half period 56.5 ps there
   * - V3
     - the scan's reference disturbance was read on vref_d against the bench's ground, with
       the codes driven from an ideal supply and the band trims tied
     - the scan bench reads pad minus vref_d at the data slicers' sampling instants, codes
       and band trims from buffers on the RX rails, the band trim switched with the band
       (doc/notes/scan-disturb-reading.md); the select edges slowed in the ladder moved no
       figure and were taken out, so the tree was not reordered; each slicer sits behind
       1 kohm on both inputs, which spreads the monitor's kickback on the shared pad
       (doc/notes/scan-disturb-attempts.md)
     - built: 0.274 mV at ff_cold, the worst corner (scan bench)
   * - V4
     - the monitor's offset after trim at 200 mV comes from the circuit (shunt and series
       gate differ)
     - the offset bench runs offcal at four words a decision over the twenty seeds in CI:
       seed 11's 13.1 mV came from one decision a code (3.23 mV at four words); an input
       calibrated through the series gate was built and measured, and left larger offsets
       over twenty seeds at ss_hot with 0.41 fF more on the pad, so the input stays as drawn
       (doc/notes/slicer-cal-through-series.md)
     - four words and twenty seeds built; with the slicers' 1 kohm fronts (V3) the monitor
       at 10 mV leaves 10.98 mV at ff_cold: pending ``erdwin:spec:slicer_offset``
       (doc/notes/slicer-front-offset.md)
   * - V5
     - a line that stops could pass the line and slip rows
     - locked rows ``dline_lost_pulses``, ``monitor_slips`` and ``clock_seeds`` from the
       clock bench (benches/blocks_dline.py and the slips deck of blocks_scan.py at every
       clock seed; an output that stops counts each missing pulse)
     - built: 0 lost pulses and 0 slips over the twenty seeds at ss_hot with the loop
       settled (both passes and mdly stepping); CI runs the twenty at every corner
   * - V6
     - two benches of one line disagreed, and the block benches' pad clock had no duty error
     - the clock bench's CK pad carries the TX clock's budgeted 5 ps of duty error, its
       sign alternating by seed (pad high 67.5 ps at odd seeds, 57.5 ps at even seeds);
       the model's clock decks and the clock bench compared at seeds 2, 8 and 14, ss_hot
     - built: doc/notes/clock-bench-model-decks.md

Review of the RX clock path's rebuild (F1 to F10)
-------------------------------------------------

Held before the one-chain line and the resized ckamp were built, by one fresh reviewer who
read only the specification, the plan and the change (ckamp's later stages at 8 fins, one
buffer pair a line; one chain of ten nodes, nine loaded, 24 P + 16 N drivers, units of an
ideal capacitor over a ground-side switch, a splitter after the last node). The reviewer
built a prototype from the change's text and ran small scratch decks (schematic, nominal);
the rest are estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - finding, in short
     - failing case and what was done
     - state
   * - F1
     - the unit capacitor was about 15 times too small, and its floating bottom plate
       wastes part of it
     - 0.2 fF gave 2.8 ps of span at ff; sized from simulation: 5.4 fF x cscale, the x
       node's share written beside the unit
     - built: span 81.9 ps at ff_cold (tb_dline, doc/rxclk.md)
   * - F2
     - about ten loaded nodes cannot give both the span and the 19 ps settling
     - ten nodes lost y at ss_hot, code 63 (doc/notes/dline-onechain-node-count.md); 22
       loaded nodes with about three units each
     - built; settling 27.9 ps at ss_hot against the plan's 19 and insertion 101.8 ps
       against its 40 stay open (pending ``dline_plan_targets``)
   * - F3
     - after a stopped clock the first pulse shrinks or is lost
     - the line as built keeps a 57.3 ps first high time at code 63 (tb_dline); a stopped-
       clock case in the clock bench is not built
     - pending: ``dline_stopped_clock``
   * - F4
     - nine loaded nodes put 35 units on odd nodes and 28 on even ones, so the high time
       drifts with the code
     - 22 loaded nodes, an even count, so consecutive codes alternate sense at every wrap
     - built
   * - F5
     - the even/odd row stays open without the duty-cycle loop
     - the loop is built (G1 to G10); the clock bench prints the row with the loop settled
     - built
   * - F6
     - ckamp's stage-2 resize with 12.5 kohm loads stage 1b
     - kept 50 kohm with 40 fF (ckamp's own skew sigma halves); ckd's nominal high time is
       then 2.6 ps short at ss_hot (doc/notes/ckamp-high-time-rf.md)
     - built
   * - F7
     - ckamp's target measured ckdb, which now drives only a dummy
     - ckamp_seeds.py and the clock bench print ckd's high-time error and the ckd-to-ckm
       skew (0.47 ps worst over twenty seeds at ss_hot)
     - built
   * - F8
     - the match scales with the whole delay at the code, not with the insertion alone
     - 29-fin drivers gave 3.66 ps worst at code 63 over twenty seeds; drivers doubled to
       58 fins (doc/notes/dline-onechain-match.md): 2.48 ps worst at ss_hot (tb_dline)
     - built; guard ``dline_match`` in the clock bench
   * - F9
     - enables switch at any phase, and a unit turned on while its node is high dumps its
       charge into the edge in flight
     - no edge lost or added, but an edge moved 7.7 ps against a 3.7 ps step
       (doc/notes/dline-onechain-midedge-turn-on.md); a gate of 7 kohm onto 25 fF meets the
       target (0.75 step) but needs codes held 630 ps, longer than the clock bench and the
       model's decks hold them (doc/notes/dline-onechain-turn-on-attempts.md)
     - pending: ``dline_turn_on``
   * - F10
     - the lines' energy at high codes was not checked
     - two lines take 81 / 245 fJ/bit at codes 0 / 63 at tt against the plan's 190; the
       lane's total is 0.347 pJ/bit at tt against 0.9
     - pending: ``dline_plan_targets``


Review of the duty-cycle loop (G1 to G10)
-----------------------------------------

Held on the loop's first build (a 5-bit binary trim of eight inverters on each of y and yb,
the sensor dccsense, the logic stepping it first in bring-up and tracking in service) and on
the plan to go to 6 bits, by one fresh reviewer who read only the specification, the plan
and the change, and ran scratch decks of the changed cells (schematic, ss_hot and ss_cold,
fixed seeds). The loop was rebuilt on its findings before it was committed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - finding, in short
     - failing case and what was done
     - state
   * - G1
     - the binary trim was far from linear: an off unit's floating plate, pulled below vss
       on its node's falling edge, turned its switch on; weights sat on nodes of unequal
       drive
     - all 32 codes at ss_hot: steps 0.29 to 4.85 ps, INL -3.2 ps, dckb's rise and fall
       3.84 ps apart; now 31 equal units on each of two nodes, the switch on the node side of
       its capacitor, bit k 2^k units on each node (doc/notes/dcc-trim-linearity.md): steps
       0.90 to 1.11 ps, INL 0.42 ps at ss_hot, 1.17 ps largest at ss_hot with wscale 2
       (``benches/dcc_runs.py trim``)
     - built
   * - G2
     - a one-bit sensor far quieter than a step makes the loop end on either code around
       the crossing, and tracking dithered between them
     - a case with the crossing inside a 4.2 ps step sat at 5.21 ps half the time; the step
       is now about 1 ps at the slow corners (at most 1.2), tracking is removed, and the
       clock bench takes each code the walk would keep; the +1.17 ps sensor zero on the
       real path was not reproduced on the rebuilt trim (+0.126 ps at ss_hot,
       ``dcc_runs.py zero`` at d4c6b35; doc/notes/dcc-loop.md)
     - built; guard: even_odd_skew in the clock bench
   * - G3
     - a code change in service glitched the odd clock (one dckb edge 46 ps early)
     - the loop walks once in bring-up, after centring and before word alignment, and then
       holds its code (rtl/dcc.sv, its assertion; logic bench case dcc_holds)
     - built
   * - G4
     - a stopped clock saturated the sensor and walked the code silently to an end
     - a walk past either end or 20 steps sets dcc_fail and restores 16 (logic bench
       dcc_stuck at 1 and at 0); no stepping in service; the walk runs after centring,
       which needs the clock
     - built
   * - G5
     - the eight-inverter trims added 86 ps at ss_hot and 5.9 ps of drift
     - two 16 + 16 stages: 16.0 ps added at ss_hot, 14.7 at tt, drift -0.6 ps
       (tb_rxclk; doc/notes/dcc-trim-insertion.md)
     - built
   * - G6
     - the y-side trim copy added line-to-line mismatch (2.74 ps over twenty seeds)
     - y carries the same two stages with code 16's load as one large on switch and one off
       switch (dline_tref, >= 30 fins)
     - built; guard: dline_mismatch in the clock bench over twenty seeds
   * - G7
     - a code walked before centring goes stale once ddly moves
     - the walk runs at the trained ddly (logic bench dcc_trained_ddly); the clock bench
       settles the loop at every data code
     - built
   * - G8
     - the model's (code - 16) x step is only as good as the trim's linearity
     - with the rebuilt trim the INL is 0.25 to 0.55 ps at the slow corners; the step is
       measured a corner on the model seed's own copy (model_decks.py dcc_figures)
     - built
   * - G9
     - the loop could not be driven by a bench (E-sources, strobe held low) and the planned
       check did not test it
     - dcc0..dcc4, dcc_ck and up are rx and lane ports; the clock bench measures each
       seed's sensor offset on its copy, computes the settled code at every data code and
       holds a spread of codes at their settled trim codes in a second pass
     - built
   * - G10
     - small pulse-generator devices set most of the sensor's offset, read before it
       settled
     - the phase latch's timing devices upsized, 128-fin pair, read settled: sigma 0.300 ps,
       worst 0.637 ps over twenty seeds at ss_hot (``dcc_runs.py seeds``;
       doc/notes/dcc-sensor-offset.md)
     - built

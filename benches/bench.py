#!/usr/bin/env python3
"""bench: the ladder, offset, clock, scan, model, lane and flow command benches of erdwin-scan, one corner a run.

    bench.py ladder [--corner C]                 both reference ladders at the model's seed
    bench.py offset [--corner C] [--all-seeds | --seeds 1,2]   slicer offsets after offcal's trim
    bench.py clock [--corner C] [--all-seeds | --seeds 1,2]    ckamp, both delay lines, the monitor's divider
    bench.py scan [--corner C]                   the scan's disturbance of the data path
    bench.py model [--corner C]      the model's block decks -> parameters -> logic trained on the model
    bench.py lane [--corner C]       the same as model, then the transistor lane on the trained codes
    bench.py flow                    the logic through the kit's ORFS flow, each Liberty corner timed alone

Under signoff it reads $SIGNOFF_CORNER, $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR; run outside signoff it writes its own header and netlist into
build/run/<bench>/<corner>. Every bench recomputes what it uses: no bench reads another's
results and nothing is kept between runs. Each run writes run_info.txt (commit, command,
corner, seed) into its folder, for the plots drawn from it (make doc-plots).

ladder: the netlist copy with the mismatch of MODEL_SEED (benches/mismatch.py), then the
DAC deck alone (benches/model_decks.py --ladders): mdac_*, dref_* and dac_match_max_mv.
offset: a mismatch copy for each of OFFSET_SEEDS (the twenty with --all-seeds), then
benches/blocks_offset.py (offsets after offcal's trim, the pad carrying PRBS).
clock: a copy for each of CLOCK_SEEDS (the twenty), then one after the other
blocks_scan.py's slips deck (mdly stepped 0 -> 63 -> 0 at spread phases) and
benches/blocks_dline.py (ckamp and both one-chain lines held at each code with the data
line's trim at 16: the rows, the narrowest half period at each output, and the open
even/odd skew, even_odd_skew_open_ps), the CK pad carrying the TX clock's duty error with
its sign alternating by seed. Then the duty-cycle loop settled: each seed's sensor offset
on its own dccsense copy and the trim's step below and above 16 on MODEL_SEED's line
(benches/dcc_runs.py), from which each data code's settled trim code is the one nearer
the sensor's crossing (rtl/dcc.sv), clamped to 0 .. 63 and counted in dcc_range_ends; the
skew computed there at every code; and the data line alone held at CHECKED_CODES at their
settled trim codes (blocks_dline.py --line data), which measures it. even_odd_skew_ps is
the worse of the computed and the measured over the seeds. Lost pulses from every deck
add up in dline_lost_pulses, and clock_seeds is the seeds run; cpu_min_clock_* give the
pieces. scan: the copy at MODEL_SEED and blocks_scan.py's
scan deck (the rx level twice in one transient, one monitor scanning, one frozen).
model: the same netlist copy, the block decks that give
the model its parameters at this corner and seed (benches/model_decks.py: pulse responses,
the rx clock path per code, both ladders, the slicers' toggle points), then the logic
(Verilated) trained on the model and run on PRBS-31 under live scanning (build/bin/erdwin_model
train). lane: what model does, then the transistor lane (benches/lane.py) on the trained
codes with the same mismatch, which also writes its rx clock path; the dividers' start
state is read from its first nanoseconds (stray start-up rises depend on the codes and on
the whole lane), the model predicts the lane's stimulus from it (build/bin/erdwin_model
lane: eye at the pad, latency, sampling phase), the lane's words are compared at the latency
that the model's dividers and the logic's bit slip give (no search), and the model is set
against the transistors. flow: flow/flow.sh in the run folder (the stock ORFS flow on
erdwin_logic, then one timing session a Liberty corner), then the figures from the flow's
own reports: worst setup and hold slack at each corner (timing_slow.rpt, timing_fast.rpt),
the derate the SDC gives in them, and the markers of ORFS's detailed-route report. Prints
`name = value` and the bench's CPU minutes (cpu_min_<bench>); exits non-zero when a step
fails or a figure is missing from its report.
"""
import argparse
import concurrent.futures
import json
import os
import re
import resource
import subprocess
import sys

import dcc_runs
import lane as lanebench
import model_decks

ROOT = lanebench.ROOT
BIN = os.path.join(ROOT, "build", "bin")
# Mismatch seeds (threshold sigma 15 mV / sqrt(nfin)). The model's training, the lane, the
# ladders and the scan use MODEL_SEED, one of them.
ALL_SEEDS = list(range(1, 21))
MODEL_SEED = 1
# CI's seeds of the twenty-seed benches; `make blocks-seeds` runs the twenty (--all-seeds).
# offset: the twenty seeds, offcal with the logic's four words a decision; the cost a corner
# is in doc/notes/offset-bench-cost.md.
# clock: the twenty, with the loop settled (doc/notes/clock-bench-dcc-settled.md)
OFFSET_SEEDS = ALL_SEEDS
CLOCK_SEEDS = ALL_SEEDS
# ngspice processes of the model's decks: a fixed count, whatever else the machine runs
DECK_JOBS = 3
# ngspice processes of a block bench
BLOCK_JOBS = 2
# the block modules read ngspice's raw files with numpy, pinned in tools/requirements.txt
VENV_PYTHON = os.path.join(ROOT, "build", "venv", "bin", "python3")
# the ladders' rows (monitor: the locked mdac rows; data: the datasheet's), from the DAC deck
DAC_ROWS = [f"{p}_{k}" for p in ("mdac", "dref") for k in ("low_mv", "high_mv", "step_max_mv", "reversals")] \
    + ["dac_match_max_mv"]
# the monitor during the lane: off the data codes, slicing live traffic
MON_DLY_OFFSET = 16
MON_REF_OFFSET = 12


class BenchError(Exception):
    pass


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def step(name, cmd, cwd, log, cpu_line=True):
    """Run one step, keep its output in log, return its stdout's name = value figures.
    cpu_line=False for steps that run side by side (their children's CPU mixes) and
    print their own."""
    t0 = cpu_children()
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=f, text=True)
        f.write(p.stdout)
    cpu = cpu_children() - t0
    if cpu_line:
        print(f"cpu_min_{name} = {cpu / 60:.2f}")
    if p.returncode != 0:
        raise BenchError(f"{name} failed (exit {p.returncode}); see {log}")
    figures = {}
    for line in p.stdout.splitlines():
        m = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if m:
            figures[m.group(1)] = m.group(2)
    return figures


def git_commit():
    """HEAD's short hash, with a mark when tracked files differ from it."""
    def git(*a):
        r = subprocess.run(["git", "-C", ROOT] + list(a), capture_output=True, text=True)
        return r.stdout.strip() if r.returncode == 0 else ""
    commit = git("rev-parse", "--short=7", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    return commit


def run_info(run, bench, corner):
    """run_info.txt: what made this run folder (for the plots drawn from it)."""
    commit = git_commit()
    with open(os.path.join(run, "run_info.txt"), "w") as f:
        f.write(f"commit = {commit}\nbench = {bench}\ncorner = {corner}\nseed = {MODEL_SEED}\n"
                f"command = {'signoff run, bench ' if 'SIGNOFF_DIR' in os.environ else 'benches/bench.py '}"
                f"{bench} --corner {corner}\n")


def mismatch(run, netlist, seed=MODEL_SEED):
    """The cells and levels with the seed's threshold offsets (MODEL_SEED's in the benches;
    benches/model_seeds.py gives others); returns the folder."""
    print(f"model_seed = {seed}")
    mm = os.path.join(run, "mismatch")
    step("mismatch", [sys.executable, os.path.join(ROOT, "benches", "mismatch.py"), netlist,
                      os.path.join(ROOT, "levels"), str(seed), mm], run, os.path.join(run, "mismatch.log"))
    return mm


def seed_netlists(run, netlist, seeds):
    """One mismatch copy a seed: run/seeds/s<N>/netlist.sp."""
    folder = os.path.join(run, "seeds")
    log = os.path.join(run, "seeds.log")
    for seed in seeds:
        with open(log, "a") as f:
            p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "mismatch.py"), netlist,
                                os.path.join(ROOT, "levels"), str(seed), os.path.join(folder, f"s{seed}")],
                               stdout=f, stderr=subprocess.STDOUT)
        if p.returncode != 0:
            raise BenchError(f"mismatch copy of seed {seed} failed; see {log}")
    return folder


def block_module(run, corner, header, seeds, module, rows, jobs, extra=(), tag=None):
    """One block module over the seeds' folder; returns its figures (no printing)."""
    tag = tag or module
    out = os.path.join(run, tag)
    os.makedirs(out, exist_ok=True)
    log = os.path.join(run, f"{tag}.log")
    if not os.path.isfile(VENV_PYTHON):
        raise BenchError(f"no {VENV_PYTHON}: the block modules need the pinned packages (make setup)")
    cmd = [VENV_PYTHON, os.path.join(ROOT, "benches", f"{module}.py"), "--corner", corner,
           "--header", header, "--seeds", seeds, "--run", out, "--jobs", str(jobs)] + list(extra)
    fig = step(tag, cmd, run, log, cpu_line=False)
    for k in rows:
        if k not in fig:
            raise BenchError(f"{module} printed no {k}; see {log}")
    return fig


def print_figures(fig, skip=()):
    for k, v in fig.items():
        if k not in skip:
            print(f"{k} = {v}")


def ladder(run, corner, header, netlist):
    """Both reference ladders' rows from the DAC deck at the model's seed."""
    mm = mismatch(run, netlist)
    dfig = step("ladders", [sys.executable, os.path.join(ROOT, "benches", "model_decks.py"),
                            "--corner", corner, "--header", header, "--netlist", os.path.join(mm, "netlist.sp"),
                            "--seed", str(MODEL_SEED), "--run", os.path.join(run, "decks"), "--ladders"],
                run, os.path.join(run, "ladders.log"), cpu_line=False)
    for k in DAC_ROWS:
        if k not in dfig:
            raise BenchError(f"the DAC deck printed no {k}; see {os.path.join(run, 'ladders.log')}")
        print(f"{k} = {dfig[k]}")


def offset(run, corner, header, netlist, seeds):
    """Offsets after offcal's trim over the seeds (OFFSET_SEEDS in CI)."""
    folder = seed_netlists(run, netlist, seeds)
    fig = block_module(run, corner, header, folder, "blocks_offset",
                       ("offset_trimmed_mv", "offset_seeds", "cal_fails"), BLOCK_JOBS)
    print_figures(fig)


def clock(run, corner, header, netlist, seeds):
    """ckamp, both delay lines held at each code with the trim at 16 (blocks_dline.py) and the
    monitor's divider while mdly steps (blocks_scan.py's slips deck), one after the other,
    each with BLOCK_JOBS processes, over the seeds (CLOCK_SEEDS in CI); then the duty-cycle
    loop settled: each seed's sensor offset, the trim's step, the settled trim code at every
    data code, and the data line alone at those codes (blocks_dline.py --line data)."""
    folder = seed_netlists(run, netlist, seeds)
    # one module after the other: side by side, the slips decks (a third of the line decks'
    # time) left one process idle for most of the run
    t0 = cpu_children()
    sfig = block_module(run, corner, header, folder, "blocks_scan", ("mdly_slips", "mdly_slips_lost", "slips_seeds"),
                        BLOCK_JOBS, ("--only", "slips"), "blocks_slips")
    t1 = cpu_children()
    rows = ("dline_span_ps", "dline_step_max_ps", "dline_reversals", "dline_mismatch_ps", "even_odd_skew_ps",
            "dline_lost_pulses", "dline_half_min_ps", "dline_seeds")
    open_file = os.path.join(run, "skew_open.json")
    dfig = block_module(run, corner, header, folder, "blocks_dline", rows, BLOCK_JOBS, ("--skew-file", open_file))
    t2 = cpu_children()
    offsets, weights = dcc_seed_figures(run, corner, header, folder, seeds)
    t3 = cpu_children()
    open_skew = {int(k): v["skew_ps"] for k, v in json.load(open(open_file)).items()}
    settled, computed, ends = {}, {}, 0
    for s in seeds:
        settled[s], computed[s] = [], []
        for c, e in enumerate(open_skew[s]):
            if e is None:
                raise BenchError(f"blocks_dline gave no even/odd skew at seed {s}, code {c}")
            code, at_end = settled_code(e, offsets[s], weights)
            ends += at_end
            settled[s].append(code)
            computed[s].append(e + trim_shift(code, weights))
    trims = os.path.join(run, "dcc_settled.txt")
    with open(trims, "w") as f:
        for s in seeds:
            f.write(f"s{s} " + " ".join(str(settled[s][c]) for c in CHECKED_CODES) + "\n")
    data_file = os.path.join(run, "skew_settled.json")
    gfig = block_module(run, corner, header, folder, "blocks_dline",
                        [r for r in rows if r != "dline_mismatch_ps"], BLOCK_JOBS,
                        ("--line", "data", "--codes", ",".join(str(c) for c in CHECKED_CODES), "--trims", trims,
                         "--halves-per-code", str(CHECKED_HALVES),
                         "--skew-file", data_file), "blocks_dline_data")
    t4 = cpu_children()
    for name, fig in (("blocks_dline", dfig), ("blocks_dline_data", gfig), ("blocks_slips", sfig)):
        n = int(fig["dline_seeds" if name.startswith("blocks_dline") else "slips_seeds"])
        if n != len(seeds):
            raise BenchError(f"{name} ran {n} seeds, not {len(seeds)}")
    data = {int(k): v for k, v in json.load(open(data_file)).items()}
    measured, error = {}, 0.0
    for s in seeds:
        if data[s]["codes"] != CHECKED_CODES:
            raise BenchError(f"the second pass held codes {data[s]['codes']} at seed {s}, not {CHECKED_CODES}")
        m = dict(zip(CHECKED_CODES, data[s]["skew_ps"]))
        if any(v is None for v in m.values()):
            raise BenchError(f"the second pass gave no even/odd skew at seed {s}, codes "
                             + ", ".join(str(c) for c, v in m.items() if v is None))
        measured[s] = m
        error = max(error, max(abs(computed[s][c] - v) for c, v in m.items()))
    worst_computed = max(abs(v) for s in seeds for v in computed[s])
    worst_measured = max(abs(v) for s in seeds for v in measured[s].values())
    print_figures(dfig, skip=("dline_lost_pulses", "even_odd_skew_ps"))
    print_figures(sfig)
    for s in seeds:
        c = max(CHECKED_CODES, key=lambda k: abs(measured[s][k]))
        print(f"dcc_sense_offset_s{s}_ps = {offsets[s]:.3f}")
        print(f"dcc_settled_s{s}_min = {min(settled[s])}")
        print(f"dcc_settled_s{s}_max = {max(settled[s])}")
        print(f"even_odd_skew_computed_s{s}_ps = {max(abs(v) for v in computed[s]):.2f}")
        print(f"even_odd_skew_measured_s{s}_ps = {abs(measured[s][c]):.2f}")
        print(f"even_odd_skew_measured_s{s}_code = {c}")
        for o, v in data[s]["half_min_ps"].items():
            print(f"dline_data_half_min_{o}_s{s}_ps = {v:.2f}")
    for k in ("dline_span_ps", "dline_half_min_ps",
              "dline_half_min_dck_ps", "dline_half_min_dckb_ps", "dline_switch_margin_ps", "dline_lost_pulses",
              "dline_trim_min", "dline_trim_max"):
        if k in gfig:
            print(f"{k.replace('dline_', 'dline_data_', 1)} = {gfig[k]}")
    for d in TRIM_POINTS:
        print(f"dcc_trim_{d}_ps = {trim_shift(d, weights):.3f}")
    print(f"dcc_trim_step_below_16_ps = {-trim_shift(0, weights) / 16:.3f}")
    print(f"dcc_trim_step_above_16_ps = {trim_shift(31, weights) / 15:.3f}")
    print(f"dcc_trim_15_16_ps = {-trim_shift(15, weights):.3f}")
    offs = [offsets[s] for s in seeds]
    mean = sum(offs) / len(offs)
    sigma = (sum((o - mean) ** 2 for o in offs) / (len(offs) - 1)) ** 0.5 if len(offs) > 1 else 0.0
    print(f"dcc_sense_offset_worst_ps = {max(offs, key=abs):.3f}")
    print(f"dcc_sense_offset_mean_ps = {mean:.3f}")
    print(f"dcc_sense_offset_sigma_ps = {sigma:.3f}")
    print(f"dcc_settled_min = {min(min(v) for v in settled.values())}")
    print(f"dcc_settled_max = {max(max(v) for v in settled.values())}")
    print(f"dcc_range_ends = {ends}")
    print(f"even_odd_skew_open_ps = {dfig['even_odd_skew_ps']}")
    print(f"even_odd_skew_computed_ps = {worst_computed:.2f}")
    print(f"even_odd_skew_measured_ps = {worst_measured:.2f}")
    print(f"even_odd_skew_measured_codes = {','.join(str(c) for c in CHECKED_CODES)}")
    print(f"even_odd_skew_computed_vs_measured_ps = {error:.2f}")
    print(f"even_odd_skew_ps = {max(worst_computed, worst_measured):.2f}")
    # pulses lost with each code held (both passes) and while mdly steps at spread phases
    held = int(dfig["dline_lost_pulses"]) + int(gfig["dline_lost_pulses"])
    print(f"dline_lost_pulses_held = {held}")
    print(f"dline_lost_pulses_stepping = {sfig['mdly_slips_lost']}")
    print(f"dline_lost_pulses = {held + int(sfig['mdly_slips_lost'])}")
    print(f"clock_seeds = {len(seeds)}")
    for name, a, b in (("slips", t0, t1), ("line", t1, t2), ("dcc", t2, t3), ("line_data", t3, t4)):
        print(f"cpu_min_clock_{name} = {(b - a) / 60:.2f}")


# the data line's codes, and the duty-cycle loop's trim codes (cells/dline.sp, rtl/dcc.sv)
CODES = 64
DCC_CODES = 32
DCC_MID = 16
# trim codes measured on the model seed's line, denser around 16 where the loop settles and
# at bit 3's carries
TRIM_POINTS = [0, 4, 7, 8, 12, 14, 15, 16, 17, 18, 20, 24, 31]
# the data codes the second pass holds at their settled trim codes
CHECKED_CODES = [0, 9, 18, 27, 36, 45, 54, 63]
# pad half periods a checked code: with 3 a code after a trim switch read 0.4 ps off the
# same code held 7.5 periods (ss_hot, seed 1), with 7 within 0.03 ps
CHECKED_HALVES = 7


def trim_shift(code, space):
    """The move of dck rise to dckb rise from trim code 16 to code (ps), interpolated between
    the TRIM_POINTS' spacings."""
    if code in space:
        return space[code] - space[DCC_MID]
    lo = max(d for d in space if d < code)
    hi = min(d for d in space if d > code)
    return space[lo] + (space[hi] - space[lo]) * (code - lo) / (hi - lo) - space[DCC_MID]


def settled_code(e, offset, weights):
    """The trim code the logic's walk keeps (rtl/dcc.sv) where the spacing error at trim 16 is
    e and the sensor flips at offset (both ps, spacing less half a period). The sensor reads
    up (code up) while e + shift - offset < 0; far quieter than a step, its four decisions
    are unanimous, so the walk from 16 stops at the first code past the crossing and keeps
    it. A walk past either end restores 16 (dcc_fail). Returns (code, 1 at a range end)."""
    miss = [e + trim_shift(d, weights) - offset for d in range(DCC_CODES)]
    code = DCC_MID
    if miss[code] < 0:
        while miss[code] < 0:
            if code == DCC_CODES - 1:
                return DCC_MID, 1
            code += 1
    else:
        while miss[code] >= 0:
            if code == 0:
                return DCC_MID, 1
            code -= 1
    return code, 0


def dcc_seed_figures(run, corner, header, folder, seeds):
    """Each seed's sensor offset on its own dccsense__xdcc and the trim's spacings at
    TRIM_POINTS on the model seed's dline__xddly, BLOCK_JOBS ngspice runs at a time (tb_dcc.sp
    parts 1 and 2 through benches/dcc_runs.py)."""
    vdd = lanebench.header_params(header)["vdd"]
    base = os.path.join(run, "dcc")

    def includes(s):
        return [f".include {os.path.abspath(header)}",
                f".include {os.path.abspath(os.path.join(folder, f's{s}', 'netlist.sp'))}"]

    def sense(s):
        return dcc_runs.sense_offset(os.path.join(base, f"sense_s{s}"), corner, rename=("dccsense", "dccsense__xdcc"),
                                     includes=includes(s), vdd=vdd)["offset_ps"]

    seed = MODEL_SEED if MODEL_SEED in seeds else seeds[0]

    def point(d):
        return dcc_runs.trim_point(os.path.join(base, f"trim_s{seed}"), corner, d, ("dline", "dline__xddly"),
                                   includes(seed))

    try:
        with concurrent.futures.ThreadPoolExecutor(BLOCK_JOBS) as pool:
            points = {d: pool.submit(point, d) for d in TRIM_POINTS}
            futures = {s: pool.submit(sense, s) for s in seeds}
            offsets = {s: f.result() for s, f in futures.items()}
            weights = {d: f.result() for d, f in points.items()}
    except SystemExit as e:
        raise BenchError(f"duty-cycle runs: {e}")
    return offsets, weights


def scan(run, corner, header, netlist):
    """The scan's disturbance of the data path at the model's seed (blocks_scan.py's scan deck)."""
    folder = seed_netlists(run, netlist, [MODEL_SEED])
    fig = block_module(run, corner, header, folder, "blocks_scan", ("scan_disturb_ps", "scan_disturb_mv"),
                       BLOCK_JOBS, ("--only", "scan"))
    print_figures(fig)


def decks(run, corner, header, netlist, seed=MODEL_SEED):
    """Mismatch copy and the model's block decks at the seed; returns (params folder,
    mismatch folder)."""
    mm = mismatch(run, netlist, seed)
    params = os.path.join(run, "params")
    step("decks", [sys.executable, os.path.join(ROOT, "benches", "model_decks.py"),
                   "--corner", corner, "--header", header, "--netlist", os.path.join(mm, "netlist.sp"),
                   "--seed", str(seed), "--run", os.path.join(run, "decks"), "--params", params,
                   "--jobs", str(DECK_JOBS)],
         run, os.path.join(run, "decks.log"))
    return params, mm


def train(run, params):
    """The logic trained on the model of a parameter folder; returns its figures."""
    out = os.path.join(run, "model")
    os.makedirs(out, exist_ok=True)
    fig = step("train", [os.path.join(BIN, "erdwin_model"), "train", "--params", params,
                         "--out", out], run, os.path.join(run, "model.log"))
    for k, v in fig.items():
        print(f"{k} = {v}")
    return fig


def model(run, corner, header, netlist):
    """Mismatch copy, the model's block decks, the logic trained on the model.
    Returns (figures, params folder, mismatch folder)."""
    params, mm = decks(run, corner, header, netlist)
    return train(run, params), params, mm


def lane(run, corner, header, netlist):
    fig, params, mm = model(run, corner, header, netlist)
    if fig.get("model_train_ok") != "1":
        raise BenchError("the logic did not train on the model, so the lane has no codes")
    ddly, dref = int(fig["model_ddly"]), int(fig["model_dref"])
    mdly = ddly + MON_DLY_OFFSET if ddly + MON_DLY_OFFSET <= 63 else ddly - MON_DLY_OFFSET
    mref = dref + MON_REF_OFFSET
    band = mref // 16
    codes = dict(ddly=ddly, dref=dref, mdly=mdly, mref=mref, trim_e=int(fig["model_trim_e"]),
                 trim_o=int(fig["model_trim_o"]), trim_m=int(fig[f"model_trim_m{band}"]),
                 dcc=int(fig["model_dcc"]))
    # the transistor lane, same seed, trained codes (mismatch.py's netlist holds the cells and
    # the levels, rx and tx uniquified per instance); it also writes its rx clock path
    lane_run = os.path.join(run, "lane")
    try:
        t_start = model_decks.start_end(params, ddly, mdly)
        state = lanebench.simulate_lane(lane_run, corner, header, os.path.join(mm, "netlist.sp"), [], codes,
                                        start=True)
        start_dir = lanebench.start_window(lane_run, t_start)
        hp = lanebench.header_params(header)
        vdd, vddq = hp["vdd"], hp["vddq"]
        # the dividers' start state from the lane's own first nanoseconds (stray start-up
        # rises depend on the codes and on the whole lane's start)
        start = os.path.join(run, "params_start")
        edges = model_decks.start_params(params, start, start_dir, vdd, vddq,
                                         os.path.join(BIN, "model_params"))
    except (lanebench.LaneError, model_decks.DeckError) as e:
        raise BenchError(f"lane: {e}")
    print(f"start_window_ns = {t_start * 1e9:.3f}")
    print(f"start_rx_first_edge = {edges['rx_first_edge']}")
    # the model on the lane's own stimulus: eye at the pad, latency, sampling phase
    mrun = os.path.join(run, "model_lane")
    os.makedirs(mrun, exist_ok=True)
    mfig = step("model_lane", [os.path.join(BIN, "erdwin_model"), "lane", "--params", start,
                               "--ddly", str(ddly), "--dref", str(dref), "--mdly", str(mdly),
                               "--mref", str(mref), "--trim-e", str(codes["trim_e"]),
                               "--trim-o", str(codes["trim_o"]), "--trim-m", str(codes["trim_m"]),
                               "--dcc", str(codes["dcc"]),
                               "--words", str(lanebench.N_WORDS)], mrun, os.path.join(run, "model_lane.log"))
    latency = int(mfig["model_latency_bits"])
    print(f"model_latency_bits = {latency}")
    print(f"model_dck_vs_pad_clock_ps = {mfig['model_dck_vs_pad_clock_ps']}")
    meye = subprocess.run([os.path.join(BIN, "eye"), "model_eye.dat", "--ui", str(lanebench.UI),
                           "--from", f"{lanebench.T_SETTLE:.4e}",
                           "--to", f"{lanebench.T_C2_FIRST + lanebench.N_WORDS * lanebench.WORD:.4e}"],
                          cwd=mrun, capture_output=True, text=True)
    if meye.returncode != 0:
        raise BenchError(f"eye on the model's waveform failed: {meye.stderr.strip()}")
    model_eye = {m.group(1): float(m.group(2)) for m in
                 re.finditer(r"(\w+)\s*=\s*([-+0-9.eE]+)", meye.stdout)}
    # the lane's words at the model's latency (no search), its eye and energy
    try:
        tr = lanebench.measure_lane(lane_run, state, latency)
    except lanebench.LaneError as e:
        raise BenchError(f"lane: {e}")
    for name, key in (("eye_height", "eye_height_mv"), ("eye_width", "eye_width_ui")):
        print(f"model_{key} = {model_eye[key]:.4f}")
        err = abs(model_eye[key] - tr[key]) / tr[key] * 100 if tr[key] > 0 else 100.0
        print(f"{name}_model_error_pct = {err:.2f}")
    phase = abs(float(mfig["model_dck_vs_pad_clock_ps"]) - tr["dck_vs_pad_clock_ps"])
    print(f"sampling_phase_model_error_ps = {phase:.2f}")


def flow_slack(report, side):
    """Worst setup (max) or hold (min) slack of one corner's report, in ns."""
    text = open(report).read()
    if not re.search(r"^\s*time 1ps\s*$", text, re.M):
        raise BenchError(f"{report} gives no time unit of 1ps")
    m = re.search(rf"^worst slack {side} (\S+)\s*$", text, re.M)
    if not m:
        raise BenchError(f"{report} has no worst {side} slack")
    try:
        return float(m.group(1)) / 1000
    except ValueError:
        raise BenchError(f"{report}: worst {side} slack '{m.group(1)}' is no number")


def flow_derate(report):
    """The smallest derate, in %, that the SDC in a corner's report sets early and late on
    both cell and net delays; a side or a delay kind without one is an error."""
    found = {}
    for line in open(report):
        if not line.startswith("sdc: set_timing_derate"):
            continue
        words = line.split()[2:]
        side = "early" if "-early" in words else "late" if "-late" in words else None
        kinds = [k for k in ("cell_delay", "net_delay") if f"-{k}" in words] or \
            ([] if "-cell_check" in words else ["cell_delay", "net_delay"])
        value = float(words[-1])
        for k in kinds:
            pct = (1 - value) * 100 if side == "early" else (value - 1) * 100
            found[(side, k)] = min(found.get((side, k), pct), pct)
    need = [(s, k) for s in ("early", "late") for k in ("cell_delay", "net_delay")]
    missing = [f"{s} {k}" for s, k in need if (s, k) not in found]
    if missing:
        raise BenchError(f"{report}: the SDC sets no derate for {', '.join(missing)}")
    return min(found[n] for n in need)


def flow(run):
    """flow/flow.sh in the run folder, then the figures from its reports."""
    step("flow_script", ["bash", os.path.join(ROOT, "flow", "flow.sh"), run], run,
         os.path.join(run, "flow_script.log"))
    derate = []
    for corner in ("slow", "fast"):
        report = os.path.join(run, f"timing_{corner}.rpt")
        if not os.path.isfile(report):
            raise BenchError(f"no {report}")
        print(f"setup_slack_{corner}_ns = {flow_slack(report, 'max'):.4f}")
        print(f"hold_slack_{corner}_ns = {flow_slack(report, 'min'):.4f}")
        derate.append(flow_derate(report))
    print(f"derate_pct = {min(derate):.2f}")
    # the detailed router's last count in ORFS's route log, against the markers of its report
    base = os.path.join(run, "orfs", "{}", "asap7", "erdwin_logic", "base")
    log, drc = os.path.join(base.format("logs"), "5_2_route.log"), os.path.join(base.format("reports"), "5_route_drc.rpt")
    for f in (log, drc):
        if not os.path.isfile(f):
            raise BenchError(f"no {f}")
    counts = re.findall(r"Number of violations = (\d+)", open(log).read())
    if not counts:
        raise BenchError(f"{log} gives no number of violations")
    markers = sum(1 for line in open(drc) if re.match(r"\s*violation type:", line, re.I))
    if markers != int(counts[-1]):
        raise BenchError(f"{drc} holds {markers} markers, the router's log {counts[-1]}")
    print(f"route_violations = {markers}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("bench", choices=("ladder", "offset", "clock", "scan", "model", "lane", "flow"))
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--all-seeds", action="store_true",
                    help="offset, clock: the twenty seeds instead of CI's (make blocks-seeds, outside CI)")
    ap.add_argument("--seeds", help="offset, clock: a comma list of seeds in place of CI's (design runs)")
    ap.add_argument("--run", help="run folder (default $SIGNOFF_DIR, else build/run/BENCH/CORNER)")
    args = ap.parse_args()
    if (args.all_seeds or args.seeds) and args.bench not in ("offset", "clock"):
        sys.exit(f"bench {args.bench}: --all-seeds and --seeds are for offset and clock")
    if args.all_seeds and args.seeds:
        sys.exit(f"bench {args.bench}: --all-seeds or --seeds, not both")
    # the flow has no transistor corner: one run folder, build/run/flow outside signoff
    run = args.run or os.environ.get("SIGNOFF_DIR") or (os.path.join(ROOT, "build", "run", "flow")
                                                         if args.bench == "flow" else
                                                         os.path.join(ROOT, "build", "run", args.bench, args.corner))
    os.makedirs(run, exist_ok=True)
    if args.bench != "flow":
        header, netlist = lanebench.corner_files(args.corner, run)
    run_info(run, args.bench, args.corner)
    t0 = cpu_children()
    try:
        if args.bench == "flow":
            flow(run)
        elif args.bench in ("offset", "clock"):
            seeds = ALL_SEEDS if args.all_seeds else [int(x) for x in args.seeds.split(",")] if args.seeds \
                else {"offset": OFFSET_SEEDS, "clock": CLOCK_SEEDS}[args.bench]
            {"offset": offset, "clock": clock}[args.bench](run, args.corner, header, netlist, seeds)
        else:
            {"ladder": ladder, "scan": scan, "model": model, "lane": lane}[args.bench](run, args.corner, header,
                                                                                    netlist)
    except BenchError as e:
        sys.exit(f"bench {args.bench}: {e}")
    print(f"cpu_min_{args.bench} = {(cpu_children() - t0) / 60:.2f}")


if __name__ == "__main__":
    main()

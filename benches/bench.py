#!/usr/bin/env python3
"""bench: the blocks and lane command benches of erdwin-scan, one corner a run.

    bench.py blocks [--corner C]     block decks -> model parameters -> logic trained on the model
    bench.py lane [--corner C]       the same, then the transistor lane on the trained codes

Under signoff it reads $SIGNOFF_CORNER, $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR; by hand it writes its own header and netlist into build/run/<bench>/<corner>.
Every step recomputes what it uses: nothing is kept between runs.

blocks: the netlist copy with the mismatch of MODEL_SEED (benches/mismatch.py), the block
decks that give the model its parameters at this corner and seed (benches/model_decks.py:
pulse responses, the rx clock path per code, both ladders, the slicers' toggle points),
the ladders' rows from the DAC deck (mdac_*, dref_*, dac_match_max_mv, at MODEL_SEED),
then the logic (Verilated) trained on the model and run on PRBS-31 under live scanning
(build/bin/erdwin_model train). lane: the same, then the transistor lane (benches/lane.py)
on the trained codes with the same mismatch, which also writes its rx clock path; the
dividers' start state is read from its first nanoseconds (stray start-up rises depend on
the codes and on the whole lane), the model predicts the lane's stimulus from it
(build/bin/erdwin_model lane: eye at the pad, latency, sampling phase), the lane's words
are compared at the latency that the model's dividers and the logic's bit slip give (no
search), and the model is set against the transistors. Prints `name = value`; exits
non-zero when a step fails.
"""
import argparse
import os
import re
import resource
import subprocess
import sys

import lane as lanebench
import model_decks

ROOT = lanebench.ROOT
BIN = os.path.join(ROOT, "build", "bin")
# Mismatch seeds of the blocks bench (threshold sigma 15 mV / sqrt(nfin)). The model's
# training and the lane use MODEL_SEED, one of them.
BLOCK_SEEDS = list(range(1, 21))
MODEL_SEED = 1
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


def step(name, cmd, cwd, log):
    """Run one step, keep its output in log, return its stdout's name = value figures."""
    t0 = cpu_children()
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=f, text=True)
        f.write(p.stdout)
    cpu = cpu_children() - t0
    print(f"cpu_min_{name} = {cpu / 60:.2f}")
    if p.returncode != 0:
        raise BenchError(f"{name} failed (exit {p.returncode}); see {log}")
    figures = {}
    for line in p.stdout.splitlines():
        m = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if m:
            figures[m.group(1)] = m.group(2)
    return figures


def blocks(run, corner, header, netlist, lane=False):
    """Mismatch copy, block decks, model training. Returns (figures, params folder, mismatch folder).
    The lane's decks are on CI's critical path and take three ngspice processes; the blocks
    bench's start each deck only onto an idle core, so that they leave the cores to the
    lanes."""
    print(f"model_seed = {MODEL_SEED}")
    mm = os.path.join(run, "mismatch")
    step("mismatch", [sys.executable, os.path.join(ROOT, "benches", "mismatch.py"), netlist,
                      os.path.join(ROOT, "levels"), str(MODEL_SEED), mm], run, os.path.join(run, "mismatch.log"))
    params = os.path.join(run, "params")
    dfig = step("decks", [sys.executable, os.path.join(ROOT, "benches", "model_decks.py"),
                   "--corner", corner, "--header", header, "--netlist", os.path.join(mm, "netlist.sp"),
                   "--seed", str(MODEL_SEED), "--run", os.path.join(run, "decks"), "--params", params,
                   "--jobs", "3"] + ([] if lane else ["--idle-cores"]),
         run, os.path.join(run, "decks.log"))
    if not lane:
        # both reference ladders' rows from the DAC deck, at the model's seed
        for k in DAC_ROWS:
            if k not in dfig:
                raise BenchError(f"the decks printed no {k}; see {os.path.join(run, 'decks.log')}")
            print(f"{k} = {dfig[k]}")
    out = os.path.join(run, "model")
    os.makedirs(out, exist_ok=True)
    fig = step("model", [os.path.join(BIN, "erdwin_model"), "train", "--params", params,
                         "--out", out], run, os.path.join(run, "model.log"))
    for k, v in fig.items():
        print(f"{k} = {v}")
    return fig, params, mm


def lane(run, corner, header, netlist, plot=None):
    fig, params, mm = blocks(run, corner, header, netlist, lane=True)
    if fig.get("model_train_ok") != "1":
        raise BenchError("the logic did not train on the model, so the lane has no codes")
    ddly, dref = int(fig["model_ddly"]), int(fig["model_dref"])
    mdly = ddly + MON_DLY_OFFSET if ddly + MON_DLY_OFFSET <= 63 else ddly - MON_DLY_OFFSET
    mref = dref + MON_REF_OFFSET
    band = mref // 16
    codes = dict(ddly=ddly, dref=dref, mdly=mdly, mref=mref, trim_e=int(fig["model_trim_e"]),
                 trim_o=int(fig["model_trim_o"]), trim_m=int(fig[f"model_trim_m{band}"]))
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
        tr = lanebench.measure_lane(lane_run, state, latency, plot=plot)
    except lanebench.LaneError as e:
        raise BenchError(f"lane: {e}")
    for name, key in (("eye_height", "eye_height_mv"), ("eye_width", "eye_width_ui")):
        print(f"model_{key} = {model_eye[key]:.4f}")
        err = abs(model_eye[key] - tr[key]) / tr[key] * 100 if tr[key] > 0 else 100.0
        print(f"{name}_model_error_pct = {err:.2f}")
    phase = abs(float(mfig["model_dck_vs_pad_clock_ps"]) - tr["dck_vs_pad_clock_ps"])
    print(f"sampling_phase_model_error_ps = {phase:.2f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("bench", choices=("blocks", "lane"))
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--plot", help="lane: draw the transistor eye into this PNG")
    args = ap.parse_args()
    run = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "run", args.bench, args.corner)
    os.makedirs(run, exist_ok=True)
    header, netlist = lanebench.corner_files(args.corner, run)
    t0 = cpu_children()
    try:
        if args.bench == "blocks":
            blocks(run, args.corner, header, netlist)
        else:
            lane(run, args.corner, header, netlist, args.plot)
    except BenchError as e:
        sys.exit(f"bench {args.bench}: {e}")
    print(f"cpu_min_{args.bench} = {(cpu_children() - t0) / 60:.2f}")


if __name__ == "__main__":
    main()

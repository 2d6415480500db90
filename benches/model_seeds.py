#!/usr/bin/env python3
"""model_seeds: the model bench's decks and training at each of the twenty mismatch seeds, ss_hot.

    benches/model_seeds.py [--seeds 1-20] [--parallel 2] [--results doc/model_seeds.md]
    benches/model_seeds.py --train-only [--seeds ...] [--results ...]

For each seed, in its own run folder build/model_seeds/s<N>/, what the model bench does at
MODEL_SEED (benches/bench.py): the cells and levels with that seed's mismatch
(benches/mismatch.py), the model's block decks (benches/model_decks.py, DECK_JOBS ngspice
processes), then the logic trained on the model (build/bin/erdwin_model train). Seeds run
--parallel at a time (at most 2, so at most 6 ngspice processes). Every deck is simulated
afresh; a seed's params folder and decks_info.txt (the commit that made the decks, their
result) stay in its folder, so --train-only retrains the logic of the present commit on
them without simulating. Writes the results file (doc/model_seeds.md): per seed, the
decks' result or failure message, the clock decks' trims and the training figures as the
model bench prints them; failures are listed, never skipped. Outside CI: make model-seeds.
"""
import argparse
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bench  # noqa: E402
import lane as lanebench  # noqa: E402

CORNER = "ss_hot"
RUNS = os.path.join(ROOT, "build", "model_seeds")
# the circuits and the logic: a commit is marked when these differ from it
SOURCES = ["cells", "levels", "channel", "benches", "tools", "model", "rtl", "signoff"]
TRAIN_FIGURES = ["model_train_ok", "model_status", "model_ddly", "model_dref", "model_mdly", "model_mref",
                 "model_trim_e", "model_trim_o", "model_trim_m0", "model_trim_m1", "model_trim_m2", "model_trim_m3",
                 "model_prbs31_errors", "model_prbs31_bits"]


def commit():
    """HEAD's short hash, marked when the sources differ from it."""
    def git(*a):
        r = subprocess.run(["git", "-C", ROOT] + list(a), capture_output=True, text=True)
        return r.stdout.strip() if r.returncode == 0 else ""
    c = git("rev-parse", "--short=7", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no", "--", *SOURCES):
        c += " with uncommitted changes"
    return c


def seed_list(text):
    seeds = []
    for part in text.split(","):
        a, _, b = part.partition("-")
        seeds += list(range(int(a), int(b or a) + 1))
    return seeds


def figures(path):
    fig = {}
    if os.path.isfile(path):
        for line in open(path, errors="replace"):
            m = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if m:
                fig[m.group(1)] = m.group(2)
    return fig


def failure(run, log, prefixes):
    """The first line of a failed step's log that starts with one of prefixes, its paths
    taken relative to the project."""
    path = os.path.join(run, log)
    lines = open(path, errors="replace").read().splitlines() if os.path.isfile(path) else []
    for prefix in prefixes:
        for line in lines:
            if line.startswith(prefix):
                return line.strip().replace(ROOT + "/", "")
    return lines[-1].strip().replace(ROOT + "/", "") if lines else f"no {log}"


def write_info(run, info):
    with open(os.path.join(run, "decks_info.txt"), "w") as f:
        f.write("".join(f"{k} = {v}\n" for k, v in info.items()))


# ---- one seed (a worker process: bench.py's step() times its own children)
def run_seed(seed, decks_commit, train_only):
    run = os.path.join(RUNS, f"s{seed}")
    params = os.path.join(run, "params")
    if not train_only:
        os.makedirs(run, exist_ok=True)
        for name in ("params", "decks", "mismatch", "model"):
            subprocess.run(["rm", "-rf", os.path.join(run, name)], check=True)
        header, netlist = lanebench.corner_files(CORNER, run)
        info = {"seed": seed, "corner": CORNER, "decks_commit": decks_commit}
        t0 = time.time()
        try:
            bench.decks(run, CORNER, header, netlist, seed)
            info["decks"] = "params"
        except bench.BenchError:
            info["decks"] = "failed"
            info["message"] = failure(run, "decks.log", ("model_params:", "model_decks:", "mismatch:"))
        info["decks_wall_min"] = f"{(time.time() - t0) / 60:.2f}"
        info["decks_cpu_min"] = f"{bench.cpu_children() / 60:.2f}"
        write_info(run, info)
    info = figures(os.path.join(run, "decks_info.txt"))
    if info.get("decks") != "params":
        return 0
    try:
        bench.train(run, params)
    except bench.BenchError:
        print(f"train_failed = 1\n# {failure(run, 'model.log', ('erdwin_model',))}")
    return 0


# ---- the results file
def row(seed):
    run = os.path.join(RUNS, f"s{seed}")
    info = figures(os.path.join(run, "decks_info.txt"))
    log = os.path.join(run, "seed.log")
    fig = figures(log)
    dk = figures(os.path.join(run, "decks.log"))
    r = {"seed": seed, "decks": info.get("decks", "not run"), "decks_commit": info.get("decks_commit", ""),
         "decks_cpu": info.get("decks_cpu_min", "-"), "message": "", "fig": fig, "dk": dk}
    if r["decks"] == "failed":
        m = re.search(r"^message = (.*)$", open(os.path.join(run, "decks_info.txt")).read(), re.M)
        r["message"] = m.group(1).replace(ROOT + "/", "") if m else "no message"
    if "train_failed" in fig:
        m = re.search(r"^# (.*)$", open(log, errors="replace").read(), re.M)
        r["message"] = m.group(1) if m else "no message"
    return r


def args_text(seeds):
    if seeds == list(range(seeds[0], seeds[-1] + 1)) and len(seeds) > 1:
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(map(str, seeds))


def results(path, seeds, rows, logic_commit, wall, cpu, train_only, parallel):
    decks_commits = sorted({r["decks_commit"] for r in rows if r["decks_commit"]})
    cmd = "`python3 benches/model_seeds.py --train-only`" if train_only else "`make model-seeds` (benches/model_seeds.py)"
    L = [f"Generated by {cmd}: decks from commit {', '.join(decks_commits) or 'none'}, logic trained "
         f"at commit {logic_commit}. Do not edit.",
         "",
         f"# Model decks and training at {CORNER}, {'seeds' if len(seeds) > 1 else 'seed'} {args_text(seeds)}",
         "",
         f"The model bench's path at {CORNER} for each seed: the decks of benches/model_decks.py on the "
         "seed's mismatch netlist (benches/mismatch.py), then `erdwin_model train` on their parameters "
         "(PRBS-31 under live scanning). Clock trims are the clock decks' calibrated codes; the trained "
         "codes and trims are the logic's. Each seed's run folder is build/model_seeds/s<N>.",
         "",
         "| seed | decks | decks CPU min | clock trims e, o, m1 | train_ok | status | ddly, dref, mdly, mref | "
         "trim e, o | trim m0..m3 | PRBS-31 errors / bits |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    fails = []
    for r in rows:
        f, dk = r["fig"], r["dk"]
        trims = ", ".join(dk.get(f"clock_trim_{t}", "-") for t in ("e", "o", "m1"))
        head = f"| {r['seed']} | {r['decks']} | {r['decks_cpu']} | {trims} |"
        if r["decks"] != "params":
            L.append(f"{head} - | - | - | - | - | - |")
            fails.append(f"- seed {r['seed']}: decks {r['decks']}: {r['message'] or 'not run'}")
            continue
        if "model_train_ok" not in f:
            L.append(f"{head} no result | - | - | - | - | - |")
            fails.append(f"- seed {r['seed']}: training stopped: {r['message'] or 'no figures'}")
            continue
        g = lambda k: f.get(k, "-")
        L.append(f"{head} {g('model_train_ok')} | {g('model_status')} | "
                 f"{g('model_ddly')}, {g('model_dref')}, {g('model_mdly')}, {g('model_mref')} | "
                 f"{g('model_trim_e')}, {g('model_trim_o')} | "
                 f"{g('model_trim_m0')}, {g('model_trim_m1')}, {g('model_trim_m2')}, {g('model_trim_m3')} | "
                 f"{g('model_prbs31_errors')} / {g('model_prbs31_bits')} |")
        if g("model_train_ok") != "1" or g("model_prbs31_errors") != "0" or "train_failed" in f:
            fails.append(f"- seed {r['seed']}: train_ok {g('model_train_ok')}, status {g('model_status')}, "
                         f"PRBS-31 errors {g('model_prbs31_errors')} of {g('model_prbs31_bits')}")
    L += ["", "## Failures", ""]
    L += fails or ["None."]
    n = f"{len(rows)} {'seeds' if len(rows) > 1 else 'seed'}"
    decks_cpu = sum(float(r["decks_cpu"]) for r in rows if r["decks_cpu"] != "-")
    L += ["", "## Cost", ""]
    if train_only:
        L.append(f"The decks of {n}: {decks_cpu:.1f} CPU minutes (per seed in the table). Retraining: "
                 f"{wall / 60:.1f} minutes of wall time, {cpu / 60:.1f} CPU minutes.")
    else:
        L.append(f"{n}, {parallel} side by side: {wall / 60:.1f} minutes of wall time, {cpu / 60:.1f} CPU minutes "
                 f"(decks {decks_cpu:.1f}, the rest training).")
    with open(path, "w") as fh:
        fh.write("\n".join(L) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--seeds", default="1-20", help="seeds, such as 1-20 or 3,9 (default 1-20)")
    ap.add_argument("--parallel", type=int, default=2, help="seeds side by side, 1 or 2")
    ap.add_argument("--train-only", action="store_true", help="retrain on each seed's kept params folder")
    ap.add_argument("--results", default=os.path.join(ROOT, "doc", "model_seeds.md"))
    ap.add_argument("--worker", type=int, help=argparse.SUPPRESS)
    ap.add_argument("--decks-commit", help=argparse.SUPPRESS)
    args = ap.parse_args()
    if args.worker is not None:
        sys.exit(run_seed(args.worker, args.decks_commit, args.train_only))
    if args.parallel not in (1, 2):
        sys.exit("model_seeds: --parallel is 1 or 2")
    for tool in ("model_params", "erdwin_model"):
        if not os.access(os.path.join(bench.BIN, tool), os.X_OK):
            sys.exit(f"model_seeds: build/bin/{tool} is missing: run make first")
    seeds = seed_list(args.seeds)
    here = commit()
    if args.train_only:
        missing = [s for s in seeds if not os.path.isfile(os.path.join(RUNS, f"s{s}", "decks_info.txt"))]
        if missing:
            sys.exit(f"model_seeds: no decks for seeds {missing}: run without --train-only first")
    os.makedirs(RUNS, exist_ok=True)
    t0 = time.time()
    queue, running = list(seeds), {}
    while queue or running:
        while queue and len(running) < args.parallel:
            s = queue.pop(0)
            os.makedirs(os.path.join(RUNS, f"s{s}"), exist_ok=True)
            log = open(os.path.join(RUNS, f"s{s}", "seed.log"), "w")
            cmd = [sys.executable, os.path.abspath(__file__), "--worker", str(s), "--decks-commit", here]
            if args.train_only:
                cmd.append("--train-only")
            running[subprocess.Popen(cmd, stdout=log, stderr=subprocess.STDOUT)] = (s, log)
            print(f"seed {s}: started", flush=True)
        pid, status = os.wait()
        for p in [p for p in running if p.pid == pid]:
            p.returncode = os.waitstatus_to_exitcode(status)
            s, log = running.pop(p)
            log.close()
            r = row(s)
            state = r["decks"] if r["decks"] != "params" else \
                f"train_ok {r['fig'].get('model_train_ok', '-')}, errors {r['fig'].get('model_prbs31_errors', '-')}"
            print(f"seed {s}: {state} ({(time.time() - t0) / 60:.1f} min)", flush=True)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall, cpu = time.time() - t0, ru.ru_utime + ru.ru_stime
    results(args.results, seeds, [row(s) for s in seeds], here, wall, cpu, args.train_only, args.parallel)
    print(f"model_seeds: {args.results} written ({wall / 60:.1f} min wall, {cpu / 60:.1f} CPU min)")


if __name__ == "__main__":
    main()

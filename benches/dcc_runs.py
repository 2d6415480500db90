#!/usr/bin/env python3
"""dcc_runs: runs of benches/tb_dcc.sp for the duty-cycle loop's trim and sensor, one corner a call.

    benches/dcc_runs.py trim CORNER [wscale=2]   yb's delay against dcc at line codes 0 and 63
    benches/dcc_runs.py sense CORNER             up against the spacing error, 0.25 ps steps
    benches/dcc_runs.py seeds                    sensor offset over seeds 1 to 20 at ss_hot
    benches/dcc_runs.py loop [START]             rx clock path with the sensor stepping dcc from START
                                                 (16 unless given), ss_hot

Each run is tb_dcc.sp with its .param line set, in build/run/dcc/<mode>/<corner>/<run>,
at most two ngspice processes at a time. The seeds take benches/mismatch.py's offsets for
the sensor instance rx.xdcc (a level file holding only that instance), so a seed here
draws what the rx level's sensor draws at that seed. Exits non-zero when a run fails.
"""
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
DECK = os.path.join(ROOT, "benches", "tb_dcc.sp")
PARAM_LINE = ".param part=1 code=0 dcc=16 err=0 dpad=5p"
WORKERS = int(os.environ.get("DCC_WORKERS", "2"))   # ngspice processes at a time
DCC_CODES = (0, 8, 16, 24, 31)
ERR_STEP = 0.25                       # ps
SEEDS = range(1, 21)


def cells_text():
    return "".join(open(os.path.join(ROOT, "cells", f)).read()
                   for f in sorted(os.listdir(os.path.join(ROOT, "cells"))) if f.endswith(".sp"))


def run(folder, corner, params, wscale=None, extra="", rename=None):
    """One ngspice run of tb_dcc.sp; returns its measures as {name: float}."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    head = [sys.executable, os.path.join(ROOT, "benches", "header.py"), corner]
    if wscale:
        head.append(f"wscale={wscale}")
    header = subprocess.run(head, check=True, capture_output=True, text=True).stdout
    text = open(DECK).read()
    if PARAM_LINE not in text:
        sys.exit("dcc_runs: tb_dcc.sp's .param line changed")
    line = ".param " + " ".join(f"{k}={v}" for k, v in params.items())
    text = text.replace(PARAM_LINE, line)
    if rename:
        text = re.sub(rf"\b{rename[0]}$", rename[1], text, flags=re.M)
    title, body = text.split("\n", 1)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write("\n".join([title, header, cells_text(), extra, body]))
    with open(os.path.join(folder, "run.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    out = open(os.path.join(folder, "run.log")).read()
    bad = re.search(r"^(error|fatal)|simulation interrupted|timestep too small|=\s*failed", out,
                    re.M | re.I)
    if rc or bad or "Total analysis time" not in out and "Total elapsed time" not in out:
        sys.exit(f"dcc_runs: run failed: {folder}/run.log")
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", out, re.M)}


def pool_map(fn, items):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(fn, items))


def trim(corner, wscale=None):
    base = os.path.join(ROOT, "build", "run", "dcc", "trim", corner + (f"_w{wscale}" if wscale else ""))
    jobs = [(code, dcc) for code in (0, 63) for dcc in DCC_CODES]
    res = dict(zip(jobs, pool_map(lambda j: run(os.path.join(base, f"c{j[0]}_d{j[1]}"), corner,
               {"part": 1, "code": j[0], "dcc": j[1], "err": 0, "dpad": "5p"}, wscale), jobs)))
    tag = corner + (f" wscale {wscale}" if wscale else "")
    print(f"* trim at {tag}: dck rise -> dckb rise (rise) and fall -> fall (fall), ps")
    for code in (0, 63):
        r = {d: res[(code, d)] for d in DCC_CODES}
        print(f"line_code = {code}")
        for d in DCC_CODES:
            print(f"  dcc {d:2d}: rise {r[d]['space_rise_ps']:7.2f}  fall {r[d]['space_fall_ps']:7.2f}"
                  f"  dck delay {r[d]['dly_y_ps']:7.2f}")
        rise = [r[d]["space_rise_ps"] for d in DCC_CODES]
        fall = [r[d]["space_fall_ps"] for d in DCC_CODES]
        dly = [r[d]["dly_y_ps"] for d in DCC_CODES]
        lo = min(min(r[d][k] for d in DCC_CODES) for k in ("y_hi", "yb_hi"))
        hi = max(max(r[d][k] for d in DCC_CODES) for k in ("y_lo", "yb_lo"))
        print(f"trim_step_{code}_ps = {(rise[-1] - rise[0]) / 31:.3f}")
        print(f"trim_below_16_{code}_ps = {rise[2] - rise[0]:.2f}")
        print(f"trim_above_16_{code}_ps = {rise[-1] - rise[2]:.2f}")
        print(f"trim_rise_fall_diff_{code}_ps = "
              f"{max(abs((a - rise[0]) - (b - fall[0])) for a, b in zip(rise, fall)):.2f}")
        print(f"dck_moved_{code}_ps = {max(dly) - min(dly):.3f}")
        print(f"swing_high_min_{code}_v = {lo:.4f}")
        print(f"swing_low_max_{code}_v = {hi:.4f}")


def sense_up(folder, corner, err_ps, extra="", rename=None, strict=True):
    """up at the second strobe; strict: the first must agree (the nominal sweep)."""
    r = run(folder, corner, {"part": 2, "code": 0, "dcc": 16, "err": f"{err_ps:.4f}p", "dpad": "5p"},
            extra=extra, rename=rename)
    vdd = float(subprocess.run([sys.executable, os.path.join(ROOT, "benches", "header.py"), corner],
                               check=True, capture_output=True, text=True).stdout.split(".param vdd=")[1].split()[0])
    ups = [r["up1"] > vdd / 2, r["up2"] > vdd / 2]
    if strict and ups[0] != ups[1]:
        sys.exit(f"dcc_runs: decisions differ at err {err_ps} ps, {corner}: not settled")
    return ups[1], r["mean_diff_mv"]


def sense(corner):
    base = os.path.join(ROOT, "build", "run", "dcc", "sense", corner)
    errs = [ERR_STEP * k for k in range(-4, 5)]
    res = pool_map(lambda e: sense_up(os.path.join(base, f"e{e:+.2f}"), corner, e), errs)
    print(f"* sensor at {corner}: up against the spacing error (dckb rise - dck rise - 62.5 ps)")
    for e, (up, mv) in zip(errs, res):
        print(f"  err {e:+5.2f} ps: up {int(up)}  mean difference {mv:+7.2f} mV")
    flips = [i for i in range(len(errs) - 1) if res[i][0] != res[i + 1][0]]
    if len(flips) != 1 or not res[0][0] or res[-1][0]:
        sys.exit(f"dcc_runs: sensor at {corner} is not one clean step from up 1 to up 0")
    i = flips[0]
    print(f"sense_offset_ps = {(errs[i] + errs[i + 1]) / 2:.3f}")
    print(f"sense_mv_per_ps = {(res[-1][1] - res[0][1]) / (errs[-1] - errs[0]):.2f}")


def seeds():
    corner = "ss_hot"
    base = os.path.join(ROOT, "build", "run", "dcc", "seeds")
    os.makedirs(base, exist_ok=True)
    levels = os.path.join(base, "levels")
    os.makedirs(levels, exist_ok=True)
    with open(os.path.join(levels, "rx.sp"), "w") as f:
        f.write(".subckt rx dck dckb dcc_ck up vdd vss\nXdcc dck dckb dcc_ck up vdd vss dccsense\n.ends rx\n"
                ".subckt tx vdd vss\n.ends tx\n")
    cells = os.path.join(base, "cells.sp")
    with open(cells, "w") as f:
        f.write(cells_text())

    def one(seed):
        folder = os.path.join(base, f"s{seed}")
        subprocess.run([sys.executable, os.path.join(ROOT, "benches", "mismatch.py"), cells, levels,
                        str(seed), folder], check=True, capture_output=True)
        text = open(os.path.join(folder, "netlist.sp")).read()
        copies = re.findall(r"^\.subckt (\w+__xdcc\w*).*?^\.ends \1", text, re.M | re.S)
        extra = "\n".join(re.search(rf"^\.subckt {c}\b.*?^\.ends {c}\b", text, re.M | re.S).group(0)
                          for c in copies)
        n_dev = sum(1 for l in extra.splitlines() if "delvtrand=" in l.lower())
        # bisection inside +-2 ps to 0.25 ps (an offset outside shows as +-1.875), on the second
        # decision: the means start at the ideal values and the seed's own offset in the phase
        # latch has settled to 90 % by then
        lo, hi = -2.0, 2.0                          # ps
        while hi - lo > 0.26:
            mid = (lo + hi) / 2
            up, _ = sense_up(os.path.join(folder, f"m{mid:+.3f}"), corner, mid, extra,
                             ("dccsense", "dccsense__xdcc"), strict=False)
            lo, hi = (mid, hi) if up else (lo, mid)
        return (lo + hi) / 2, n_dev

    res = pool_map(one, list(SEEDS))
    print(f"* sensor offset at {corner} over seeds {SEEDS[0]} to {SEEDS[-1]} (bisection to 0.25 ps, midpoints)")
    for s, (off, n) in zip(SEEDS, res):
        print(f"  seed {s:2d}: offset {off:+6.3f} ps  ({n} devices offset)")
    offs = [o for o, _ in res]
    mean = sum(offs) / len(offs)
    sd = (sum((o - mean) ** 2 for o in offs) / (len(offs) - 1)) ** 0.5
    print(f"sense_seed_offset_max_ps = {max(abs(o) for o in offs):.3f}")
    print(f"sense_seed_offset_mean_ps = {mean:.3f}")
    print(f"sense_seed_offset_sigma_ps = {sd:.3f}")
    print(f"sense_seeds = {len(offs)}")


def loop(start=16, steps=8):
    corner = "ss_hot"
    base = os.path.join(ROOT, "build", "run", "dcc", f"loop_{start}")
    dcc, seen = start, []
    print(f"* loop at {corner} from dcc {start}: pad high time half a period + 5 ps, data line code 0, monitor 32")
    for k in range(steps):
        r = run(os.path.join(base, f"r{k}_d{dcc}"), corner,
                {"part": 3, "code": 0, "dcc": dcc, "err": 0, "dpad": "5p"})
        up = r["lup1"] > 0.33 and r["lup2"] > 0.33
        down = r["lup1"] < 0.33 and r["lup2"] < 0.33
        if not (up or down):
            sys.exit(f"dcc_runs: loop decisions differ at dcc {dcc}")
        print(f"  step {k}: dcc {dcc:2d}  spacing {r['spacing_ps']:6.2f} ps  skew {r['skew_ps']:5.2f} ps"
              f"  up {int(up)}")
        seen.append((dcc, r["skew_ps"], up))
        if k == 0:
            print(f"loop_skew_before_ps = {r['skew_ps']:.2f}")
        if len(seen) >= 2 and seen[-1][2] != seen[-2][2]:
            break
        dcc = min(31, max(0, dcc + (1 if up else -1)))
    a, b = seen[-2], seen[-1]
    print(f"loop_code = {min((a, b), key=lambda s: s[1])[0]}")
    print(f"loop_skew_after_ps = {min(a[1], b[1]):.2f}")
    print(f"loop_dither_skew_ps = {max(a[1], b[1]):.2f}")


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    mode = sys.argv[1]
    if mode == "trim":
        ws = sys.argv[3].split("=")[1] if len(sys.argv) > 3 else None
        trim(sys.argv[2], ws)
    elif mode == "sense":
        sense(sys.argv[2])
    elif mode == "seeds":
        seeds()
    elif mode == "loop":
        loop(int(sys.argv[2]) if len(sys.argv) > 2 else 16)
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""dcc_runs: runs of benches/tb_dcc.sp for the duty-cycle loop's trim and sensor, one corner a call.

    benches/dcc_runs.py trim CORNER [wscale=2] [ends] [vdd=V vddq=V rscale=S cscale=S]
                                                 yb's delay against dcc 0 to 31 (ends: 0, 16, 31)
                                                 at line code 0
    benches/dcc_runs.py sense CORNER [vdd=V vddq=V rscale=S cscale=S]
                                                 the sensor's settled flip point on ideal clocks
    benches/dcc_runs.py seeds [CORNER]           the same over seeds 1 to 20 (ss_hot unless given)
    benches/dcc_runs.py settle SEED              one seed at ss_hot read after 20 ns of settling
    benches/dcc_runs.py zero [CORNER] [CODES] [vdd=V vddq=V rscale=S cscale=S]
                                                 the sensor's zero on the rx clock path
                                                 (ss_hot and dcc 15, 16, 17 unless given)
    benches/dcc_runs.py loop [CORNER] [START] [vdd=V vddq=V rscale=S cscale=S]
                                                 rx clock path with the sensor stepping dcc from START
                                                 as rtl/dcc.sv walks (ss_hot and 16 unless given)

Each run is tb_dcc.sp with its .param line set, in build/run/dcc/<mode>/<corner>/<run>,
at most three ngspice processes at a time. The seeds take benches/mismatch.py's offsets for
the sensor instance rx.xdcc (a level file holding only that instance), so a seed here
draws what the rx level's sensor draws at that seed. trim, sense, zero and loop take
header.py's overrides (a crossing of the corner's ranges): the runs go to
<corner>_<param><value>...
Exits non-zero when a run fails.
benches/model_decks.py calls trim_step and sense_offset on the model seed's netlist.
"""
import concurrent.futures
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
DECK = os.path.join(ROOT, "benches", "tb_dcc.sp")
PARAM_LINE = ".param part=1 code=0 dcc=16 err=0 vlat=0 dpad=5p"
DEFAULTS = {"part": 1, "code": 0, "dcc": 16, "err": 0, "vlat": 0, "dpad": "5p"}
WORKERS = int(os.environ.get("DCC_WORKERS", "3"))   # ngspice processes at a time
DCC_CODES = tuple(range(32))
DCC_ENDS = (0, 16, 31)
SEEDS = range(1, 21)
OVERRIDE_KEYS = ("vdd", "vddq", "rscale", "cscale")
LOOP_MAX_STEPS = 20                                 # rtl/dcc.sv's MaxSteps
overrides = []                                      # header.py's param=value pairs


def cells_text():
    return "".join(open(os.path.join(ROOT, "cells", f)).read()
                   for f in sorted(os.listdir(os.path.join(ROOT, "cells"))) if f.endswith(".sp"))


def run(folder, corner, params, wscale=None, extra="", rename=None, includes=None):
    """One ngspice run of tb_dcc.sp; returns its measures as {name: float} and its CPU seconds.
    includes: the header and netlist lines to use instead of header.py's and cells/*.sp."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    if includes is None:
        head = [sys.executable, os.path.join(ROOT, "benches", "header.py"), corner] + overrides
        if wscale:
            head.append(f"wscale={wscale}")
        includes = [subprocess.run(head, check=True, capture_output=True, text=True).stdout, cells_text()]
    text = open(DECK).read()
    if PARAM_LINE not in text:
        sys.exit("dcc_runs: tb_dcc.sp's .param line changed")
    line = ".param " + " ".join(f"{k}={v}" for k, v in {**DEFAULTS, **params}.items())
    text = text.replace(PARAM_LINE, line)
    if rename:
        text = re.sub(rf"\b{rename[0]}$", rename[1], text, flags=re.M)
    title, body = text.split("\n", 1)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write("\n".join([title] + list(includes) + [extra, body]))
    with open(os.path.join(folder, "run.log"), "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = rc = os.waitstatus_to_exitcode(status)
    out = open(os.path.join(folder, "run.log")).read()
    bad = re.search(r"^(error|fatal)|simulation interrupted|timestep too small|=\s*failed", out,
                    re.M | re.I)
    if rc or bad or "Total analysis time" not in out and "Total elapsed time" not in out:
        sys.exit(f"dcc_runs: run failed: {folder}/run.log")
    res = {m.group(1): float(m.group(2))
           for m in re.finditer(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    res["cpu_s"] = usage.ru_utime + usage.ru_stime
    return res


def pool_map(fn, items):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(fn, items))


def trim(corner, wscale=None, codes=DCC_CODES):
    base = os.path.join(ROOT, "build", "run", "dcc", "trim", tagged(corner) + (f"_w{wscale}" if wscale else ""))
    res = dict(zip(codes, pool_map(lambda d: run(os.path.join(base, f"c0_d{d}"), corner,
               {"part": 1, "code": 0, "dcc": d, "err": 0, "dpad": "5p"}, wscale), codes)))
    tag = " ".join([corner] + overrides) + (f" wscale {wscale}" if wscale else "")
    print(f"* trim at {tag}, line code 0: dck rise -> dckb rise (rise) and fall -> fall (fall), ps")
    for d in codes:
        r = res[d]
        print(f"  dcc {d:2d}: rise {r['space_rise_ps']:7.2f}  fall {r['space_fall_ps']:7.2f}"
              f"  dck delay {r['dly_y_ps']:7.2f}")
    rise = [res[d]["space_rise_ps"] for d in codes]
    fall = [res[d]["space_fall_ps"] for d in codes]
    dly = [res[d]["dly_y_ps"] for d in codes]
    mid = codes.index(16)
    step = (rise[-1] - rise[0]) / (codes[-1] - codes[0])
    print(f"trim_step_ps = {step:.3f}")
    print(f"trim_below_16_ps = {rise[mid] - rise[0]:.2f}")
    print(f"trim_above_16_ps = {rise[-1] - rise[mid]:.2f}")
    if list(codes) == list(range(codes[0], codes[-1] + 1)):
        for name, t in (("rise", rise), ("fall", fall)):
            steps = [b - a for a, b in zip(t, t[1:])]
            tstep = (t[-1] - t[0]) / (len(t) - 1)
            inl = [t[k] - t[0] - k * tstep for k in range(len(t))]
            k_max = max(range(len(steps)), key=lambda k: steps[k])
            k_min = min(range(len(steps)), key=lambda k: steps[k])
            k_inl = max(range(len(inl)), key=lambda k: abs(inl[k]))
            print(f"trim_{name}_step_max_ps = {steps[k_max]:.3f}  ({codes[k_max]} -> {codes[k_max] + 1})")
            print(f"trim_{name}_step_min_ps = {steps[k_min]:.3f}  ({codes[k_min]} -> {codes[k_min] + 1})")
            print(f"trim_{name}_inl_ps = {inl[k_inl]:.3f}  (code {codes[k_inl]})")
    diff = [(a - rise[0]) - (b - fall[0]) for a, b in zip(rise, fall)]
    k_diff = max(range(len(diff)), key=lambda k: abs(diff[k]))
    print(f"trim_rise_fall_diff_ps = {diff[k_diff]:.3f}  (code {codes[k_diff]})")
    print(f"dck_moved_ps = {max(dly) - min(dly):.3f}")
    print(f"swing_high_min_v = {min(min(res[d][k] for d in codes) for k in ('y_hi', 'yb_hi')):.4f}")
    print(f"swing_low_max_v = {max(max(res[d][k] for d in codes) for k in ('y_lo', 'yb_lo')):.4f}")


def tagged(corner):
    """The run folder's name: the corner and its overrides."""
    return "_".join([corner] + [kv.replace("=", "") for kv in overrides])


def corner_vdd(corner):
    head = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "header.py"), corner] + overrides,
                          check=True, capture_output=True, text=True).stdout
    return float(head.split(".param vdd=")[1].split()[0])


def trim_step(folder, corner, rename=None, includes=None, vdd=None):
    """yb's trim step at line code 32 (ps a code), from dcc 0 to 31 (tb_dcc.sp part 1)."""
    space = {d: run(os.path.join(folder, f"d{d}"), corner, {"part": 1, "code": 32, "dcc": d},
                    rename=rename, includes=includes)["space_rise_ps"] for d in DCC_ENDS}
    return (space[31] - space[0]) / 31, space


def trim_point(folder, corner, dcc, rename=None, includes=None):
    """dck rise to dckb rise (ps) at line code 32 and trim code dcc (tb_dcc.sp part 1)."""
    return run(os.path.join(folder, f"d{dcc}"), corner, {"part": 1, "code": 32, "dcc": dcc},
               rename=rename, includes=includes)["space_rise_ps"]


def sense_offset(folder, corner, extra="", rename=None, includes=None, vdd=None):
    """The settled sensor's flip point (ps) on ideal clocks: one run at err 0 gives the phase
    latch's own mean difference vlat; then five one-strobe runs, means started at their settled
    values, bisect err inside +-1 ps of -vlat / slope to 0.0625 ps. The flip point is where the
    settled difference (slope err + vlat) meets the comparator's threshold, read as the means'
    difference at the strobe halfway between the last up and the last down run (the runs'
    start leaves the means a few tenths of a mV off their settled values)."""
    vdd = vdd or corner_vdd(corner)
    slope = 2e3 * vdd / 125.0                          # mV a ps: vdd (2 spacing / period - 1)
    cpu = 0.0

    def one(err, vlat):
        nonlocal cpu
        r = run(os.path.join(folder, f"e{err:+.4f}"), corner,
                {"part": 2, "err": f"{err:.4f}p", "vlat": f"{vlat:.4f}"}, extra=extra, rename=rename,
                includes=includes)
        cpu += r["cpu_s"]
        return r

    r0 = one(0.0, 0.0)
    vlat = r0["vlat_mv"]
    centre = -vlat / slope
    lo, hi = centre - 1.0, centre + 1.0
    md = {}
    for _ in range(5):
        mid = (lo + hi) / 2
        r = one(mid, vlat)
        md[mid] = r["mean_diff_mv"]
        lo, hi = (mid, hi) if r["up1"] > vdd / 2 else (lo, mid)
    if lo == centre - 1.0 or hi == centre + 1.0:
        sys.exit(f"dcc_runs: flip point outside +-1 ps of the phase latch's at {folder}")
    threshold = (md[lo] + md[hi]) / 2
    return {"offset_ps": (threshold - vlat) / slope, "vlat_ps": vlat / slope,
            "ck_load_ff": r0["ck_load_ff"], "cpu_s": cpu}


def sense(corner):
    r = sense_offset(os.path.join(ROOT, "build", "run", "dcc", "sense", tagged(corner)), corner)
    print(f"* sensor at {' '.join([corner] + overrides)} on ideal clocks: flip point (dckb rise - dck rise - 62.5 ps)")
    print(f"sense_offset_ps = {r['offset_ps']:.3f}")
    print(f"sense_latch_ps = {r['vlat_ps']:.3f}")
    print(f"sense_ck_load_ff = {r['ck_load_ff']:.3f}")
    print(f"sense_cpu_s = {r['cpu_s']:.1f}")


def seed_copies(base, seed):
    """The sensor's subcircuits at a seed, as benches/mismatch.py offsets rx.xdcc."""
    levels = os.path.join(base, "levels")
    os.makedirs(levels, exist_ok=True)
    with open(os.path.join(levels, "rx.sp"), "w") as f:
        f.write(".subckt rx dck dckb dcc_ck up vdd vss\nXdcc dck dckb dcc_ck up vdd vss dccsense\n.ends rx\n"
                ".subckt tx vdd vss\n.ends tx\n")
    cells = os.path.join(base, "cells.sp")
    with open(cells, "w") as f:
        f.write(cells_text())
    folder = os.path.join(base, f"s{seed}")
    subprocess.run([sys.executable, os.path.join(ROOT, "benches", "mismatch.py"), cells, levels,
                    str(seed), folder], check=True, capture_output=True)
    text = open(os.path.join(folder, "netlist.sp")).read()
    copies = re.findall(r"^\.subckt (\w+__xdcc\w*).*?^\.ends \1", text, re.M | re.S)
    extra = "\n".join(re.search(rf"^\.subckt {c}\b.*?^\.ends {c}\b", text, re.M | re.S).group(0)
                      for c in copies)
    n_dev = sum(1 for line in extra.splitlines() if "delvtrand=" in line.lower())
    return folder, extra, n_dev


def seeds(corner="ss_hot"):
    base = os.path.join(ROOT, "build", "run", "dcc", "seeds", corner)

    def one(seed):
        folder, extra, n_dev = seed_copies(base, seed)
        return sense_offset(folder, corner, extra, ("dccsense", "dccsense__xdcc")), n_dev

    res = pool_map(one, list(SEEDS))
    print(f"* settled sensor offset at {corner} over seeds {SEEDS[0]} to {SEEDS[-1]}")
    for s, (r, n) in zip(SEEDS, res):
        print(f"  seed {s:2d}: offset {r['offset_ps']:+6.3f} ps  phase latch {r['vlat_ps']:+6.3f} ps"
              f"  ({n} devices offset, {r['cpu_s']:.1f} CPU s)")
    offs = [r["offset_ps"] for r, _ in res]
    mean = sum(offs) / len(offs)
    sd = (sum((o - mean) ** 2 for o in offs) / (len(offs) - 1)) ** 0.5
    print(f"sense_seed_offset_max_ps = {max(abs(o) for o in offs):.3f}")
    print(f"sense_seed_offset_mean_ps = {mean:.3f}")
    print(f"sense_seed_offset_sigma_ps = {sd:.3f}")
    print(f"sense_seed_cpu_s_max = {max(r['cpu_s'] for r, _ in res):.1f}")
    print(f"sense_seeds = {len(offs)}")


def settle(seed, corner="ss_hot"):
    """The check of sense_offset at one seed: means from the ideal values, strobes at 20 and
    22 ns (settled to 99.7 %), bisection inside +-2 ps to 0.0625 ps on the second decision."""
    base = os.path.join(ROOT, "build", "run", "dcc", "settle", corner)
    folder, extra, _ = seed_copies(base, seed)
    fast = sense_offset(folder + "_fast", corner, extra, ("dccsense", "dccsense__xdcc"))
    lo, hi = -2.0, 2.0
    while hi - lo > 0.07:
        mid = (lo + hi) / 2
        r = run(os.path.join(folder, f"m{mid:+.4f}"), corner, {"part": 4, "err": f"{mid:.4f}p"},
                extra=extra, rename=("dccsense", "dccsense__xdcc"))
        lo, hi = (mid, hi) if r["up2"] > corner_vdd(corner) / 2 else (lo, mid)
    print(f"* seed {seed} at {corner}: settled bisection against the one-strobe runs")
    print(f"settle_offset_ps = {(lo + hi) / 2:.3f}")
    print(f"fast_offset_ps = {fast['offset_ps']:.3f}")


def loop(start=16, corner="ss_hot", max_steps=LOOP_MAX_STEPS):
    """The walk of rtl/dcc.sv on the rx clock path (tb_dcc.sp part 3), one run a code: from
    START one code a step until the decision reverses. A decision is the sensor's two
    strobes (20 and 22 ns), which must agree, so every majority is unanimous and the logic
    keeps the later of the two codes around the reversal (loop_kept_code); loop_code is the
    one nearer half a period. Up at 31, down at 0 or max_steps steps without a reversal is
    the logic's dcc_fail (code 16 restored): printed, and the exit is non-zero."""
    base = os.path.join(ROOT, "build", "run", "dcc", "loop", tagged(corner), f"from{start}")
    vdd = corner_vdd(corner)
    dcc, seen, cpu, fail = start, [], 0.0, 0
    print(f"* loop at {' '.join([corner] + overrides)} from dcc {start}: pad high time half a period + 5 ps,"
          f" data line code 0, monitor trim 16")
    for k in range(max_steps + 1):
        r = run(os.path.join(base, f"r{k}_d{dcc}"), corner,
                {"part": 3, "code": 0, "dcc": dcc, "err": 0, "dpad": "5p"})
        cpu += r["cpu_s"]
        up = r["lup1"] > vdd / 2 and r["lup2"] > vdd / 2
        down = r["lup1"] < vdd / 2 and r["lup2"] < vdd / 2
        if not (up or down):
            sys.exit(f"dcc_runs: loop decisions differ at dcc {dcc}")
        print(f"  step {k}: dcc {dcc:2d}  spacing {r['spacing_ps']:6.2f} ps  skew {r['skew_ps']:5.2f} ps"
              f"  up {int(up)}  ({r['cpu_s']:.0f} CPU s)", flush=True)
        seen.append((dcc, r["skew_ps"], up))
        if k == 0:
            print(f"loop_skew_before_ps = {r['skew_ps']:.2f}")
        if len(seen) >= 2 and seen[-1][2] != seen[-2][2]:
            break
        if (up and dcc == 31) or (down and dcc == 0) or k == max_steps:
            fail = 1
            break
        dcc += 1 if up else -1
    print(f"loop_steps = {len(seen) - 1}")
    print(f"loop_dcc_fail = {fail}")
    print(f"loop_cpu_s = {cpu:.0f}")
    if fail:
        sys.exit(f"dcc_runs: the walk from {start} ended without a reversal at dcc {dcc} (dcc_fail)")
    a, b = seen[-2], seen[-1]
    print(f"loop_code = {min((a, b), key=lambda s: s[1])[0]}")
    print(f"loop_skew_after_ps = {min(a[1], b[1]):.2f}")
    print(f"loop_dither_skew_ps = {max(a[1], b[1]):.2f}")
    print(f"loop_kept_code = {b[0]}")
    print(f"loop_kept_skew_ps = {b[1]:.2f}")


def zero(codes=(15, 16, 17), corner="ss_hot"):
    """The sensor's zero on the rx clock path (tb_dcc.sp part 3): the spacing at which the
    means' difference at the strobe crosses the comparator's threshold on ideal clocks
    (sense_offset's flip point), interpolated between the codes' runs, and the sensor's two
    decisions at each code. sense_path_flip is the highest code read up below the lowest
    read down (-1: the decisions do not flip once between neighbouring codes); a zero
    that the codes do not bracket is extrapolated and says so."""
    if len(codes) < 2:
        sys.exit("dcc_runs: zero takes two codes or more")
    codes = tuple(sorted(codes))
    base = os.path.join(ROOT, "build", "run", "dcc", "zero", tagged(corner))
    vdd = corner_vdd(corner)
    slope = 2e3 * vdd / 125.0
    res = pool_map(lambda d: run(os.path.join(base, f"d{d}"), corner,
                                 {"part": 3, "code": 0, "dcc": d, "err": 0, "dpad": "5p"}), codes)
    print(f"* sensor on the rx clock path at {' '.join([corner] + overrides)}, data line code 0, monitor trim 16")
    ups = []
    for d, r in zip(codes, res):
        u = [int(r[k] > vdd / 2) for k in ("lup1", "lup2")]
        ups.append(u)
        print(f"  dcc {d:2d}: spacing {r['spacing_ps']:6.2f} ps, over four periods {r['spacing4_ps']:6.2f} ps"
              f"  mean difference {r['mean_diff_mv']:+7.3f} mV"
              f"  ({r['mean_diff_mv'] / slope:+6.3f} ps)  dck edge {r['dck_edge_ps']:5.2f} ps"
              f"  dckb edge {r['dckb_edge_ps']:5.2f} ps  pulses {r['sb_min']:.3f} / {r['rb_min']:.3f} V"
              f"  up {u[0]} {u[1]}")
    pts = [(r["spacing4_ps"], r["mean_diff_mv"]) for r in res]
    (s0, m0), (s1, m1) = min(zip(pts, pts[1:]), key=lambda p: abs(p[0][1]) + abs(p[1][1]))
    cross = s0 - m0 * (s1 - s0) / (m1 - m0)
    note = "" if m0 * m1 <= 0 else "  (extrapolated: the codes do not bracket it)"
    print(f"sense_zero_path_ps = {cross - 62.5:.3f}{note}")
    print(f"sense_path_slope_mv_ps = {(m1 - m0) / (s1 - s0):.3f}")
    # one flip: unanimous ups up to a code, unanimous downs above it
    agree = all(u[0] == u[1] for u in ups)
    seq = [u[0] for u in ups]
    flips = [k for k in range(len(seq) - 1) if seq[k] != seq[k + 1]]
    one_flip = agree and len(flips) == 1 and seq[flips[0]] == 1 and codes[flips[0] + 1] == codes[flips[0]] + 1
    print(f"sense_path_flip = {codes[flips[0]] if one_flip else -1}")
    print(f"sense_path_cpu_s = {sum(r['cpu_s'] for r in res):.0f}")


def corner_args(args, default="ss_hot"):
    """zero's and loop's arguments: a corner name, integers, and header.py's overrides."""
    corner, numbers = default, []
    for a in args:
        if "=" in a:
            if a.split("=")[0] not in OVERRIDE_KEYS:
                sys.exit(f"dcc_runs: unknown override '{a}'")
            overrides.append(a)
        elif re.fullmatch(r"-?\d+", a):
            numbers.append(int(a))
        else:
            corner = a
    return corner, numbers


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    mode = sys.argv[1]
    if mode in ("trim", "sense"):
        overrides.extend(a for a in sys.argv[3:] if a.split("=")[0] in OVERRIDE_KEYS)
    if mode == "trim":
        ws = next((a.split("=")[1] for a in sys.argv[3:] if a.startswith("wscale=")), None)
        trim(sys.argv[2], ws, DCC_ENDS if "ends" in sys.argv[3:] else DCC_CODES)
    elif mode == "sense":
        sense(sys.argv[2])
    elif mode == "seeds":
        seeds(sys.argv[2] if len(sys.argv) > 2 else "ss_hot")
    elif mode == "settle":
        settle(int(sys.argv[2]))
    elif mode == "zero":
        corner, codes = corner_args(sys.argv[2:])
        zero(tuple(codes) or (15, 16, 17), corner)
    elif mode == "loop":
        corner, start = corner_args(sys.argv[2:])
        if len(start) > 1:
            sys.exit("dcc_runs: loop takes one START")
        loop(start[0] if start else 16, corner)
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main()

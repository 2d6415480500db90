#!/usr/bin/env python3
"""ckamp_seeds: benches/tb_ckamp.sp at one corner over mismatch seeds.

    benches/ckamp_seeds.py CORNER [FIRST LAST] [OUTDIR]

For each seed (default 1 to 20) benches/mismatch.py offsets every device under the rx
level; the deck runs with rx's own ckamp and bias copies (ckamp__xckamp, bias__xbias, the
lane's offsets) in place of the plain cells, two runs at a time, one thread each. Prints
each seed's figures and, for each but ins_ps, the mean, sigma, worst
magnitude and 3 sigma; exits non-zero when a run fails.
"""
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURES = ("skew_d_ps", "skew_m_ps", "high_d_ps", "high_m_ps", "dm_ps", "ins_ps")
SEEDED = {"ckamp__xckamp": "ckamp", "bias__xbias": "bias"}


def subckt(text, name):
    m = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", text, re.M | re.S | re.I)
    if not m:
        sys.exit(f"ckamp_seeds: no subcircuit {name}")
    return m.group(0)


def run(corner, seed, out):
    os.makedirs(out, exist_ok=True)
    cells = "".join(open(os.path.join(ROOT, "cells", f)).read()
                    for f in sorted(os.listdir(os.path.join(ROOT, "cells"))) if f.endswith(".sp"))
    with open(os.path.join(out, "cells_plain.spice"), "w") as f:
        f.write(cells)
    subprocess.run([sys.executable, os.path.join(ROOT, "benches", "mismatch.py"),
                    os.path.join(out, "cells_plain.spice"), os.path.join(ROOT, "levels"),
                    str(seed), out], check=True, capture_output=True)
    seeded = open(os.path.join(out, "netlist.sp")).read()
    for copy, cell in SEEDED.items():
        body = subckt(seeded, copy)
        body = re.sub(rf"^\.subckt {copy} ", f".subckt {cell} ", body, flags=re.M | re.I)
        body = re.sub(rf"^\.ends {copy}", f".ends {cell}", body, flags=re.M | re.I)
        cells = cells.replace(subckt(cells, cell), body)
    with open(os.path.join(out, "cells.spice"), "w") as f:
        f.write(cells)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(out, ".spiceinit"), "w") as f:
        f.write(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    header = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "header.py"), corner],
                            check=True, capture_output=True, text=True).stdout
    with open(os.path.join(out, "header.spice"), "w") as f:
        f.write(header)
    deck = open(os.path.join(ROOT, "benches", "tb_ckamp.sp")).read().split("\n", 1)
    with open(os.path.join(out, "run.sp"), "w") as f:
        f.write(f"{deck[0]}\n.include {out}/header.spice\n.include {out}/cells.spice\n{deck[1]}")
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    log = p.stdout + p.stderr
    open(os.path.join(out, "run.log"), "w").write(log)
    vals = dict(re.findall(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", log, re.M))
    bad = re.search(r"^(error|fatal)|timestep too small|simulation interrupted", log, re.M | re.I)
    if p.returncode or bad or "Total elapsed time" not in log and "Total analysis time" not in log \
            or any(k not in vals for k in FIGURES):
        sys.exit(f"ckamp_seeds: seed {seed} at {corner} failed; see {out}/run.log")
    return {k: float(vals[k]) for k in FIGURES}


def main():
    args = sys.argv[1:]
    if not args:
        sys.exit(__doc__)
    corner = args[0]
    first, last = (int(args[1]), int(args[2])) if len(args) >= 3 else (1, 20)
    outdir = args[3] if len(args) >= 4 else os.path.join(ROOT, "build", "run", "ckamp_seeds", corner)
    seeds = range(first, last + 1)
    with ThreadPoolExecutor(2) as pool:
        res = list(pool.map(lambda s: run(corner, s, os.path.join(outdir, f"seed{s}")), seeds))
    for s, r in zip(seeds, res):
        print(f"seed {s:2d}: " + "  ".join(f"{k} {r[k]:7.3f}" for k in FIGURES))
    print(f"clock_seeds = {len(res)}")
    for k in FIGURES[:5]:
        v = [r[k] for r in res]
        sd = statistics.stdev(v) if len(v) > 1 else 0.0
        print(f"{k}_mean = {statistics.mean(v):.3f}")
        print(f"{k}_sigma = {sd:.3f}")
        print(f"{k}_worst = {max(abs(x) for x in v):.3f}")
        print(f"{k}_3sigma = {3 * sd:.3f}")


if __name__ == "__main__":
    main()

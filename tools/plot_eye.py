#!/usr/bin/env python3
"""Draw the eye that tools/eye folded (its --dump file) as a small PNG.

    plot_eye.py DUMP OUT.png [--run "lane, tt, schematic"]     (--title is the same)

Every folded UI is one trace against its phase from the received clock's crossing; the
height is marked at the best phase, the width at the eye's threshold. The title names the
run (--run, else the waveform file the dump came from). The PNG is kept to 100 kB.
"""
import argparse
import io
import math
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402
from PIL import Image  # noqa: E402  (matplotlib's own dependency)

MAX_BYTES = 100_000


def read_dump(path):
    """Header '# key = value' lines, then one 'bit v0 v1 ...' line (mV) per folded UI."""
    head, bits, traces = {}, [], []
    with open(path) as f:
        for line in f:
            if line.startswith("#"):
                if " = " in line:
                    k, v = line[1:].split(" = ", 1)
                    head[k.strip()] = v.strip()
            elif line.strip():
                cols = line.split()
                bits.append(int(cols[0]))
                traces.append([float(x) for x in cols[1:]])
    if not traces:
        sys.exit(f"plot_eye: {path}: no folded traces")
    return head, bits, traces


def main():
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("dump")
    ap.add_argument("png")
    ap.add_argument("--run", "--title", dest="run",
                    help="the run to name in the title (deck, corner, schematic)")
    a = ap.parse_args()
    h, _, traces = read_dump(a.dump)

    def num(key):
        return float(h[key])

    step, p0 = num("step_ps"), num("phase0_ps")
    phase = [p0 + j * step for j in range(len(traces[0]))]
    height, width = num("height_mv"), num("width_ui")
    run = a.run or os.path.basename(h.get("source", a.dump))

    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    segs = [[(p, v) for p, v in zip(phase, tr) if not math.isnan(v)] for tr in traces]
    ax.add_collection(LineCollection(segs, colors="tab:blue", linewidths=0.5, alpha=0.25))
    ax.autoscale()
    ax.axvline(0, color="grey", lw=0.6, ls="--")
    ax.text(0, ax.get_ylim()[1], " clock crossing", color="grey", fontsize=7, va="top")
    if height > 0:
        best, lo1, hi0, vth = num("best_ps"), num("lo1_mv"), num("hi0_mv"), num("threshold_mv")
        left, right = num("left_ps") - step / 2, num("right_ps") + step / 2
        arrow = dict(arrowstyle="<->", color="tab:red", lw=1.2, shrinkA=0, shrinkB=0)
        ax.annotate("", (best, hi0), (best, lo1), arrowprops=arrow)
        ax.text(best, (lo1 + hi0) / 2 + 0.12 * (lo1 - hi0), f" {height:.1f} mV",
                color="tab:red", fontsize=8)
        ax.annotate("", (left, vth), (right, vth), arrowprops=arrow)
        ax.text(left + 0.7 * (right - left), vth, f"{width:.3f} UI", color="tab:red", fontsize=8,
                ha="center", va="top")
        figs = f"height {height:.1f} mV, width {width:.3f} UI, centre {num('centre_ps'):+.2f} ps"
    else:
        figs = "closed eye"
    title = textwrap.fill(f"DQ pad eye: {run}", 72)
    ax.set_title(f"{title}\n{figs}, {len(traces)} UIs", fontsize=8)
    ax.set_xlabel("phase from the received clock's crossing (ps)", fontsize=8)
    ax.set_ylabel("v(dq) (mV)", fontsize=8)
    ax.set_xlim(phase[0], phase[-1] + step)
    ax.tick_params(labelsize=7)
    fig.tight_layout()

    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    img = Image.open(buf).convert("RGB").quantize(colors=64)  # palette PNG: a few tens of kB
    img.save(a.png, optimize=True)
    size = os.path.getsize(a.png)
    if size > MAX_BYTES:
        sys.exit(f"plot_eye: {a.png} is {size} bytes, more than {MAX_BYTES}")
    print(f"plot_eye: wrote {a.png} ({size} bytes)")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Draw the link model's bathtubs, training trace and scanned eye map as small PNGs.

    plot_model.py RUN_DIR OUT_DIR [--corner tt] [--run "model, tt, seed 1"]

RUN_DIR is an `erdwin_model train --out` folder (bathtub.csv, training.csv, scan.csv).
Writes OUT_DIR/bathtub_CORNER.png (log10 BER against phase from each data slicer's instant,
the 1e-12 line), OUT_DIR/training_CORNER.png (the codes the logic drove against time) and
OUT_DIR/scan_CORNER.png (the monitor's map: the open threshold range of each phase code).
Each title names the run (--run).
"""
import argparse
import csv
import math
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def rows(path):
    with open(path) as f:
        return list(csv.DictReader(line for line in f if not line.startswith("#")))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run_dir")
    ap.add_argument("out_dir")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--run", default="model")
    a = ap.parse_args()

    tub = rows(f"{a.run_dir}/bathtub.csv")
    if not tub:
        raise SystemExit("plot_model: bathtub.csv is empty")
    ph = [float(r["phase_ps"]) for r in tub]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for key, label in (("ber_even", "even slicer"), ("ber_odd", "odd slicer")):
        ax.plot(ph, [max(-30.0, math.log10(float(r[key]))) for r in tub], label=label)
    ax.axhline(-12, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("phase from the trained instant, ps")
    ax.set_ylabel("log10 BER")
    ax.set_ylim(-30, 0)
    ax.set_title(textwrap.fill(f"bathtub (estimate), {a.run}", 64), fontsize=8)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(f"{a.out_dir}/bathtub_{a.corner}.png")

    tr = rows(f"{a.run_dir}/training.csv")
    if not tr:
        raise SystemExit("plot_model: training.csv is empty")
    t = [float(r["time_us"]) for r in tr]
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for key in ("ddly", "dref", "mdly", "mref", "dcc"):
        ax.step(t, [int(r[key]) for r in tr], where="post", label=key, lw=0.8)
    ax.set_xlabel("time, us")
    ax.set_ylabel("code")
    ax.set_ylim(-2, 65)
    ax.set_title(textwrap.fill(f"training trace, {a.run}", 76), fontsize=8)
    ax.legend(fontsize=7, ncol=5, loc="upper right")
    fig.tight_layout()
    fig.savefig(f"{a.out_dir}/training_{a.corner}.png")

    scan = rows(f"{a.run_dir}/scan.csv")
    if not scan:
        raise SystemExit("plot_model: scan.csv is empty")
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for r in scan:
        if int(r["open"]):
            ax.plot([int(r["phase"])] * 2, [int(r["lo"]), int(r["hi"])], color="tab:blue", lw=3)
    ax.set_xlabel("monitor delay code (mdly)")
    ax.set_ylabel("monitor reference code (mref)")
    ax.set_xlim(-1, 64)
    ax.set_ylim(-1, 64)
    ax.set_title(textwrap.fill(f"scanned eye, open thresholds by phase, {a.run}", 64), fontsize=8)
    fig.tight_layout()
    fig.savefig(f"{a.out_dir}/scan_{a.corner}.png")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""blocks_table: the block benches' rows per corner as worst, mean and sigma over their seeds.

    benches/blocks_table.py --title TEXT CORNER:BENCH=OUTPUT [CORNER:BENCH=OUTPUT ...] > doc/FILE.md

Each OUTPUT is one run's printed figures of a block bench (ladder, offset, clock or scan):
signoff's build/signoff/erdwin/spec/<bench>/<corner>/command.log, or the .out that make
blocks-seeds writes. Prints a Markdown page: the runs and their seeds, then one line a
figure of the benches given, with each corner's worst (the row's figure), mean and sigma
over the seeds. A run that lacks one of its bench's rows fails; the rows of a bench not
given are left out.
"""
import argparse
import re
import sys

# (bench, row figure, its detail prefix or None, unit, label)
ROWS = [
    ("offset", "offset_trimmed_mv", None, "mV", "slicer offset after trim, largest \\|offset\\| (row ≤ 10)"),
    ("offset", None, "offset_e", "mV", "even slicer at dref's mid-swing code"),
    ("offset", None, "offset_o", "mV", "odd slicer"),
    ("offset", None, "offset_m10", "mV", "monitor at 10 mV, its band's trim"),
    ("offset", None, "offset_m100", "mV", "monitor at 100 mV"),
    ("offset", None, "offset_m200", "mV", "monitor at 200 mV"),
    ("offset", "cal_fails", None, "", "slicers whose calibration found no toggle (project row ≤ 0)"),
    ("clock", "dline_span_ps", "dline_span", "ps", "delay line span, code 0 to 63, smaller line (row ≥ 75)"),
    ("clock", "dline_step_max_ps", "dline_step_max", "ps", "delay line largest step (row ≤ 4)"),
    ("clock", "dline_reversals", "dline_reversals", "", "delay line reversals, sum over seeds (row 0)"),
    ("clock", "dline_mismatch_ps", "dline_mismatch", "ps", "data line against monitor line at equal code (row ≤ 3)"),
    ("clock", "even_odd_skew_ps", None, "ps", "even/odd skew at the data slicers' clocks, the duty-cycle loop settled: worst of the computed (every code) and measured (eight codes) (row ≤ 3)"),
    ("clock", "even_odd_skew_open_ps", "even_odd_skew", "ps", "even/odd skew with the trim held at 16 (the loop open)"),
    ("clock", None, "dcc_sense_offset", "ps", "duty-cycle sensor's offset, each seed's own copy"),
    ("clock", "dcc_range_ends", None, "", "seeds and codes where the loop's walk would run past a range end"),
    ("clock", "dline_lost_pulses", None, "", "line output pulses lost, codes held and mdly stepping (row 0)"),
    ("clock", "dline_half_min_ps", "dline_half_min", "ps", "narrowest half period at any line output"),
    ("scan", "scan_disturb_ps", None, "ps", "scan disturbance of dck and dckb, model's seed (row ≤ 0.5)"),
    ("scan", "scan_disturb_mv", None, "mV", "scan disturbance of the data slicers' input, pad minus vref_d at their clock edges, model's seed (row ≤ 0.5)"),
    ("scan", "scan_vref_gnd_mv", None, "mV", "the former reading: vref_d against the bench's ground, model's seed"),
    ("clock", "mdly_slips", None, "", "monitor divider slips, mdly 0 to 63 to 0, sum over the seeds (row 0)"),
    ("ladder", "mdac_low_mv", None, "mV", "monitor reference at code 0, model's seed (row ≤ 10)"),
    ("ladder", "mdac_high_mv", None, "mV", "monitor reference at code 63, model's seed (row ≥ 200)"),
    ("ladder", "mdac_step_max_mv", None, "mV", "monitor reference largest step, model's seed (row ≤ 4)"),
    ("ladder", "mdac_reversals", None, "", "monitor reference reversals, model's seed (row 0)"),
    ("ladder", "dac_match_max_mv", None, "mV", "\\|dref − mref\\| at equal code, model's seed"),
]


def figures(path):
    fig = {}
    for line in open(path):
        m = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if m:
            fig[m.group(1)] = m.group(2)
    return fig


def cell(fig, row, prefix, unit, corner):
    suffix = f"_{unit.lower()}" if unit else ""
    if prefix and f"{prefix}_worst{suffix}" in fig:
        w, m, s = (fig[f"{prefix}_{k}{suffix}"] for k in ("worst", "mean", "sigma"))
        if row and row in fig:
            w = fig[row]
        return f"{w} ({m}, {s})"
    key = row or f"{prefix}_worst{suffix}"
    if key not in fig:
        sys.exit(f"blocks_table: {corner} printed no {key}")
    return fig[key]


SEED_COUNT = {"offset": "offset_seeds", "clock": "clock_seeds"}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--title", required=True)
    ap.add_argument("runs", nargs="+", help="CORNER:BENCH=OUTPUT")
    args = ap.parse_args()
    corners, benches, figs, paths = [], [], {}, []
    for r in args.runs:
        key, _, path = r.partition("=")
        corner, _, bench = key.partition(":")
        if not path or not bench:
            sys.exit(f"blocks_table: {r} is not CORNER:BENCH=OUTPUT")
        if corner not in corners:
            corners.append(corner)
        if bench not in benches:
            benches.append(bench)
        fig = figures(path)
        for k, v in fig.items():
            figs.setdefault(corner, {})[k] = v
        paths.append((corner, bench, path, fig.get(SEED_COUNT.get(bench, ""), "1 (the model's)")))
    print("Generated by `benches/blocks_table.py` from the block benches' output at each corner. Do not edit.\n")
    print(f"# {args.title}\n")
    print("| corner | bench | output | seeds |")
    print("|---|---|---|---|")
    for corner, bench, path, seeds in paths:
        shown = path[path.index("build/"):] if "build/" in path else path
        print(f"| {corner} | {bench} | {shown} | {seeds} |")
    print("\nEach cell: the row's figure (worst over the seeds), then (mean, sigma) over the seeds "
          "where the bench prints them. Schematic (transistor decks).\n")
    print("| figure | unit | " + " | ".join(corners) + " |")
    print("|---|---|" + "---|" * len(corners))
    for bench, row, prefix, unit, label in ROWS:
        if bench not in benches:
            continue
        cells = [cell(figs.get(c, {}), row, prefix, unit, c) for c in corners]
        print(f"| {label} | {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""blocks_dline: both delay lines and the even/odd skew over the mismatch seeds, one corner.

    benches/blocks_dline.py --corner C --header HEADER --seeds SEEDS_DIR --run RUN_DIR --jobs N
                            [--only 1,8] [--periods-per-code K]

Each seed's deck (benches/blocks_dline.sp) holds that seed's own copies from
SEEDS_DIR/s<N>/netlist.sp: bias__xbias and ckamp__xckamp on the CK pad (pad and term, an
ideal 8 GHz trapezoid with the swing and mid-swing slopes of the model bench's v(ckr) at
this corner, exact 50 % duty), driving dline__xddly (dck, dckb) and dline__xmdly (mck,
mckb), each output in equivalent gate loads of levels/rx.sp's cells (slicer clock
inverters, the dividers' clock pins, the demux's latch enable and the dummies). Both lines
step together through codes 0 to 63, K pad periods a code (default 2), after
SETTLE_PERIODS at code 0. Unit k turns on in the quiet gap at its own node just after the
previous code's last measured edge has passed it, so every measured edge, and the edge
before it, crosses each node with that node's unit settled at the edge's code (with K = 1
the edge before a measured dck edge would cross the newly switched node at the old code).
The run checks that placement from its own waveforms and fails when an enable ramp came
within SWITCH_MARGIN of a measured edge, or of the edge before it, at its node.
--only runs a list of seeds instead of the twenty (the rows then cover only those, and
dline_seeds says how many).

Measured per seed, code and output (rising crossings at vdd/2): the delay from ckamp's
output (cka for dck and mck, ckab for dckb and mckb) to the line output, so ckamp's own
drift stays out of the line's steps; the insertion at code 0 from the pad's mid-swing
crossing; the even/odd skew |t(dckb) - t(dck) - 62.5 ps| of the dckb edge that follows each
measured dck edge. Each measured edge is followed node by node through its chain; an edge
that does not reach the output, or an output period with no rising edge, counts as a lost
pulse (dline_lost_pulses), and the delays that edge would have given are left out of the
rows and counted (dline_edges_unmeasured).

Prints the locked rows (dline_span_ps, dline_step_max_ps, dline_reversals,
dline_mismatch_ps, even_odd_skew_ps), worst, mean and sigma of each over the seeds,
per-seed detail, the insertion at code 0 of each output, dline_lost_pulses and
cpu_min_blocks_dline; exits non-zero with a message when a deck or a check fails.
"""
import argparse
import concurrent.futures
import math
import os
import re
import resource
import sys

import numpy as np

import model_decks  # deck folders, ngspice runs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "blocks_dline.sp")
CODES = 64
PERIOD = 125e-12
HALF = PERIOD / 2
T_CK0 = 50e-12            # first pad rise starts
SETTLE_PERIODS = 12       # code 0 held this long before its measured edges (ckamp settles in ~1 ns from the op)
# pad periods a code: with 1, the edge before a measured dck edge crosses the newly switched
# node at the old code, and at ss_hot seed 1 that moved dck's delay by up to 1.9 ps and its
# steps by up to 2.3 ps against 2 (doc/notes/blocks-dline-cost.md)
PER_CODE = 2
RAMP = 10e-12             # enable ramps
SWITCH_MARGIN = 4e-12     # an enable ramp keeps this far from the measured edges and the edges before them
T_STEP = 2e-12            # maximum step: against 1 ps it moved delays by 0.1 ps with trap, 4 ps moved them 2 ps
# the ramps' start against the estimate: centres them in the measured gaps (ss_hot, seed 1,
# where they had 10 to 16 ps before and 22 to 28 ps after); scaled by the line's delay at
# other corners
GAP_TRIM = 6e-12
HOP_MAX = 90e-12          # an edge that takes longer than this from one node to the next is lost
OUTPUTS = ("dck", "dckb", "mck", "mckb")
CHAINS = {"dck": ("xddly", "na", "cka"), "dckb": ("xddly", "nb", "ckab"),
          "mck": ("xmdly", "na", "cka"), "mckb": ("xmdly", "nb", "ckab")}
NODES = 22
# The pad clock of the model bench's pulse deck (v(ckr) of its quiet lane from 2 to 3 ns,
# seed 1, benches/model_decks.py's pulse deck alone at f2183ed, one run a corner): low and
# high level (mV) and the ramp times, swing / slope at mid-swing, of the rise and the fall
# (ps). The deck's trapezoid has these levels and ramps at an exact 50 % duty at mid-swing
# (the pulse deck's own high time is 62.7 to 63.4 ps); the real edges' slow tails after the
# mid-swing slope are not kept.
PAD = {"tt": (4.1, 166.1, 17.6, 18.3), "ss_hot": (7.4, 145.9, 22.2, 23.5), "ss_cold": (6.5, 148.8, 20.7, 23.7),
       "ff_hot": (3.6, 177.1, 15.7, 15.3), "ff_cold": (3.2, 181.5, 14.8, 14.6)}
# Nominal a -> y delay of one line at codes 0 and 63 (tb_dline, doc/rxclk.md) and ckamp's
# pad -> ck delay (tb_ckamp), ps: only to place each enable ramp in its node's quiet gap.
LINE = {"tt": (175.7, 285.0, 29.3), "ss_hot": (242.3, 361.6, 49.7), "ss_cold": (221.5, 333.1, 40.4),
        "ff_hot": (147.9, 261.5, 25.1), "ff_cold": (135.3, 242.7, 20.7)}
# "gmin stepping failed" is not in the list: the operating point may still be found by
# source stepping after it (seed 2 at ss_hot); the transient's start proves the op solved
BAD = re.compile(r"^(error|fatal)|simulation interrupted|timestep too small|aborted"
                 r"|no convergence|source stepping failed", re.I)


class DlineError(Exception):
    pass


def node_of(k):
    """Node (1..22) that unit k loads (cells/dline.sp: round robin)."""
    return k % NODES + 1


def units_on(node, code):
    return sum(1 for k in range(code) if node_of(k) == node)


class Schedule:
    """Pad edges, measured edges and enable times of one run."""

    def __init__(self, corner, per_code):
        d0, d63, amp = LINE[corner]
        self.per_code = per_code
        self.tpr = PAD[corner][2] * 1e-12
        # stage delay at no load and per unit: d0 = 22 stages + the output (about 2 stages)
        self.tau0 = d0 * 1e-12 / 24.0
        self.tau_u = (d63 - d0) * 1e-12 / 63.0
        self.amp = amp * 1e-12
        self.j0 = SETTLE_PERIODS
        self.t_stop = T_CK0 + (self.j0 + CODES * per_code + 4) * PERIOD
        self.ton = []
        for k in range(63):
            c = k + 1
            n = node_of(k)
            # just after the previous code's chain-b edge (pad fall of j_(c-1)) has passed node n
            r_prev = self.cka_rise(self.j_code(c - 1))
            self.ton.append(r_prev + 0.75 * PERIOD + self.passage(n, c) - RAMP / 2 + GAP_TRIM * d0 / 242.3)

    def j_code(self, c):
        return self.j0 + c * self.per_code

    def cka_rise(self, j):
        # the pad's mid-swing crossing (half the rise ramp and the pad's RC), then ckamp
        return T_CK0 + j * PERIOD + self.tpr / 2 + 4e-12 + self.amp

    def passage(self, n, c):
        return n * self.tau0 + self.tau_u * sum(units_on(i, c) for i in range(1, n + 1))


def read_raw(path):
    """ngspice binary rawfile (one real plot) -> dict of arrays."""
    with open(path, "rb") as f:
        data = f.read()
    i = data.find(b"Binary:\n")
    if i < 0:
        raise DlineError(f"{path}: not a binary rawfile")
    head = data[:i].decode(errors="replace")
    nvar = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    names = []
    vs = head.split("Variables:\n", 1)[1].splitlines()
    for line in vs[:nvar]:
        names.append(line.split()[1].lower())
    arr = np.frombuffer(data[i + 8:i + 8 + 8 * nvar * npts], dtype=np.float64)
    if arr.size != nvar * npts:
        raise DlineError(f"{path}: rawfile is short ({arr.size} of {nvar * npts} values)")
    arr = arr.reshape(npts, nvar)
    return {n: arr[:, j] for j, n in enumerate(names)}


def crossings(t, v, level, rising):
    if rising:
        i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        i = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def first_after(times, t0, limit):
    k = np.searchsorted(times, t0, side="right")
    if k < len(times) and times[k] - t0 <= limit:
        return times[k]
    return None


def deck_text(corner, header, netlist, sched):
    tmpl = open(TEMPLATE).read().splitlines()
    pad = PAD[corner]
    if pad is None:
        raise DlineError(f"no pad clock for corner {corner}")
    lo, hi, ramp_rise, ramp_fall = pad
    lines = [tmpl[0], f".include {header}", f".include {netlist}",
             f".param tck0={T_CK0:.4e} tstop={sched.t_stop:.4e} tmax={T_STEP:.3e} tramp={RAMP:.3e}",
             f".param padlo={lo * 1e-3:.5f} padhi={hi * 1e-3:.5f} tpr={ramp_rise * 1e-12:.4e} "
             f"tpf={ramp_fall * 1e-12:.4e}"]
    for k in range(0, 63, 7):
        lines.append(".param " + " ".join(f"ton{j}={sched.ton[j]:.6e}" for j in range(k, min(k + 7, 63))))
    return "\n".join(lines + tmpl[1:]) + "\n"


def run_seed(args, seed, sched):
    folder = model_decks.deck_folder(os.path.join(args.run, f"s{seed}"))
    netlist = os.path.abspath(os.path.join(args.seeds, f"s{seed}", "netlist.sp"))
    if not os.path.isfile(netlist):
        raise DlineError(f"no {netlist}")
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck_text(args.corner, os.path.abspath(args.header), netlist, sched))
    log_path = os.path.join(folder, "deck.log")
    rc, cpu, text = model_decks.run_ngspice(folder)
    bad = [l.strip() for l in text.splitlines() if BAD.search(l)]
    if rc != 0 or bad or "DECK-COMPLETE" not in text or "Initial Transient Solution" not in text:
        raise DlineError(f"seed {seed}: ngspice failed (exit {rc}) {bad[:3]}; see {log_path}")
    raw = os.path.join(folder, "dline.raw")
    if not os.path.isfile(raw):
        raise DlineError(f"seed {seed}: dline.raw was not written; see {log_path}")
    return measure(seed, read_raw(raw), sched, args.vdd), cpu


def measure(seed, w, sched, vdd):
    """Delays, skew, insertion and lost pulses of one seed's run."""
    t = w["time"]
    vh = vdd / 2
    need = ["v(ck)", "v(cka)", "v(ckab)"] + [f"v({o})" for o in OUTPUTS]
    for n in need:
        if n not in w:
            raise DlineError(f"seed {seed}: {n} missing from the rawfile")
    settled = t > T_CK0 + (sched.j0 - 2) * PERIOD
    pad = w["v(ck)"]
    pmid = (pad[settled].max() + pad[settled].min()) / 2
    pad_up = crossings(t, pad, pmid, True)
    pad_dn = crossings(t, pad, pmid, False)
    inp = {"cka": crossings(t, w["v(cka)"], vh, True), "ckab": crossings(t, w["v(ckab)"], vh, True)}
    node_x = {}
    for o in OUTPUTS:
        inst, pre, _ = CHAINS[o]
        for n in range(1, NODES + 1):
            key = f"v({inst}.{pre}{n})"
            if key not in w:
                raise DlineError(f"seed {seed}: {key} missing from the rawfile")
            # node n falls on the input's rise when n is odd
            node_x[(o, n, True)] = crossings(t, w[key], vh, n % 2 == 0)
            node_x[(o, n, False)] = crossings(t, w[key], vh, n % 2 == 1)
    out_x = {o: crossings(t, w[f"v({o})"], vh, True) for o in OUTPUTS}

    def follow(o, t_in):
        """Crossing times of one input rise through the chain of o (None where it stopped)."""
        path, tc = [], t_in
        for n in range(1, NODES + 1):
            tc = first_after(node_x[(o, n, True)], tc, HOP_MAX)
            if tc is None:
                return path, None
            path.append(tc)
        return path, first_after(out_x[o], tc, HOP_MAX)

    res = {o: [None] * CODES for o in OUTPUTS}
    paths = {o: [None] * CODES for o in OUTPUTS}
    ins0 = {}
    unmeasured = 0
    for c in range(CODES):
        j = sched.j_code(c)
        t_pad = {True: pad_up, False: pad_dn}
        for o in OUTPUTS:
            rising_pad = o in ("dck", "mck")
            pe = t_pad[rising_pad]
            nominal = T_CK0 + j * PERIOD + (0 if rising_pad else HALF)
            k = np.searchsorted(pe, nominal)
            if k >= len(pe) or pe[k] - nominal > PERIOD / 4:
                raise DlineError(f"seed {seed}: no pad edge near {nominal * 1e9:.3f} ns")
            tp = pe[k]
            src = inp[CHAINS[o][2]]
            t_in = first_after(src, tp, 0.9 * PERIOD)
            if t_in is None:
                raise DlineError(f"seed {seed}: ckamp gave no {CHAINS[o][2]} rise after the pad edge at "
                                 f"{tp * 1e9:.3f} ns")
            path, t_out = follow(o, t_in)
            paths[o][c] = path
            if t_out is None:
                unmeasured += 1
                continue
            res[o][c] = t_out - t_in
            if c == 0:
                ins0[o] = t_out - tp
            if o == "dck":
                res.setdefault("t_dck", {})[c] = t_out
            if o == "dckb":
                res.setdefault("t_dckb", {})[c] = t_out
    # every output period from the first measured edge on: a missing rise is a lost pulse
    t_first = T_CK0 + sched.j0 * PERIOD
    lost, narrow = 0, {}
    for o in OUTPUTS:
        x = out_x[o][out_x[o] > t_first]
        iv = np.diff(x)
        lost += int(sum(max(0, round(d / PERIOD) - 1) for d in iv if d > 1.5 * PERIOD))
        lost += int(sum(1 for d in iv if d < 0.5 * PERIOD))
        # and an output that stops before the end: the periods after its last rise
        last = x[-1] if len(x) else t_first
        lost += max(0, int((sched.t_stop - HALF - last) / PERIOD))
        fall = crossings(t, w[f"v({o})"], vh, False)
        fall = fall[fall > t_first]
        highs = [f - x[np.searchsorted(x, f) - 1] for f in fall if np.searchsorted(x, f) > 0]
        lows = [r - fall[np.searchsorted(fall, r) - 1] for r in x if np.searchsorted(fall, r) > 0]
        narrow[o] = min(highs + lows) if highs and lows else 0.0
    # enable placement. order: each ramp starts after the previous code's measured edges
    # crossed its node and ends before this code's measured edges (K >= 2: before the edge
    # that precedes each of them at that node) cross it; the deck fails below SWITCH_MARGIN.
    # quiet: the distance to any crossing at the node in the four chains, printed only: where
    # a seed's duty is far off (seed 14 at ss_hot) the chains' edges leave no common gap
    order, quiet = math.inf, math.inf
    for k in range(63):
        c, n = k + 1, node_of(k)
        t0, t1 = sched.ton[k], sched.ton[k] + RAMP
        for o in OUTPUTS:
            for rising in (True, False):
                xs = node_x[(o, n, rising)]
                i = np.searchsorted(xs, t0)
                if i > 0:
                    quiet = min(quiet, t0 - xs[i - 1])
                if i < len(xs):
                    quiet = min(quiet, xs[i] - t1)
            prev, cur = paths[o][c - 1], paths[o][c]
            if prev is not None and len(prev) >= n:
                order = min(order, t0 - prev[n - 1])
            if cur is not None and len(cur) >= n:
                t_cur = cur[n - 1]
                if sched.per_code >= 2:
                    xs = node_x[(o, n, False)]
                    i = np.searchsorted(xs, t_cur)
                    t_cur = xs[i - 1] if i > 0 else -math.inf
                order = min(order, t_cur - t1)
    return dict(delay=res, ins0=ins0, lost=lost, unmeasured=unmeasured,
                narrow=narrow, margin=order, quiet=quiet, pad_mid=pmid)


def seed_figures(m):
    d = m["delay"]
    f = {}
    spans, steps, revs, mis = [], [], 0, []
    unmeasured = 0
    for o in OUTPUTS:
        dl = d[o]
        unmeasured += sum(1 for x in dl if x is None)
        if dl[0] is not None and dl[63] is not None:
            spans.append((o, dl[63] - dl[0]))
        for c in range(63):
            if dl[c] is not None and dl[c + 1] is not None:
                s = dl[c + 1] - dl[c]
                steps.append((o, c, s))
                if s < 0:
                    revs += 1
    for a, b in (("dck", "mck"), ("dckb", "mckb")):
        for c in range(CODES):
            if d[a][c] is not None and d[b][c] is not None:
                mis.append((a, c, abs(d[a][c] - d[b][c])))
    skew = []
    td, tb = d.get("t_dck", {}), d.get("t_dckb", {})
    for c in range(CODES):
        if c in td and c in tb:
            skew.append((c, tb[c] - td[c] - HALF))
    span_line = {}
    for line, outs in (("data", ("dck", "dckb")), ("monitor", ("mck", "mckb"))):
        v = [s for o, s in spans if o in outs]
        span_line[line] = min(v) if len(v) == 2 else None
    f["span"] = min(v for v in span_line.values() if v is not None) if all(
        v is not None for v in span_line.values()) else None
    f["span_data"], f["span_monitor"] = span_line["data"], span_line["monitor"]
    f["step_max"] = max(steps, key=lambda s: s[2]) if steps else None
    f["step_min"] = min(steps, key=lambda s: s[2]) if steps else None
    f["reversals"] = revs
    f["rev_list"] = [(o, c, s) for o, c, s in steps if s < 0]
    f["mismatch"] = max(mis, key=lambda s: s[2]) if mis else None
    f["skew"] = max(skew, key=lambda s: abs(s[1])) if skew else None
    f["skew_mean"] = float(np.mean([s for _, s in skew])) if skew else None
    f["unmeasured"] = unmeasured
    return f


def stats(vals):
    a = np.array(vals, dtype=float)
    return float(a.mean()), float(a.std(ddof=1)) if len(a) > 1 else 0.0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--header", required=True)
    ap.add_argument("--seeds", required=True, help="folder with s<N>/netlist.sp, one a seed")
    ap.add_argument("--run", required=True)
    ap.add_argument("--jobs", type=int, required=True)
    ap.add_argument("--only", help="a comma list of seeds instead of the twenty (the rows then cover only these)")
    ap.add_argument("--periods-per-code", type=int, default=PER_CODE, choices=(1, 2, 3, 4))
    args = ap.parse_args()
    if args.corner not in LINE:
        sys.exit(f"blocks_dline: unknown corner {args.corner}")
    if args.jobs < 1:
        sys.exit("blocks_dline: --jobs must be 1 or more")
    if not os.path.isfile(args.header):
        sys.exit(f"blocks_dline: no header {args.header}")
    hp = {}
    for line in open(args.header):
        m = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
        if m:
            hp[m.group(1)] = float(m.group(2))
    if "vdd" not in hp:
        sys.exit(f"blocks_dline: no .param vdd in {args.header}")
    args.vdd = hp["vdd"]
    # the seeds are the folder's s<N> (benches/bench.py makes BLOCK_SEEDS, or the twenty)
    seeds = sorted(int(m.group(1)) for m in (re.fullmatch(r"s(\d+)", n) for n in os.listdir(args.seeds))
                   if m and os.path.isfile(os.path.join(args.seeds, m.group(0), "netlist.sp")))
    if args.only:
        seeds = [int(s) for s in args.only.split(",")]
    if not seeds:
        sys.exit(f"blocks_dline: no s<N>/netlist.sp in {args.seeds}")
    os.makedirs(args.run, exist_ok=True)
    args.run = os.path.abspath(args.run)
    sched = Schedule(args.corner, args.periods_per_code)
    results, cpu = {}, 0.0
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs)
    futs = {pool.submit(run_seed, args, s, sched): s for s in seeds}
    try:
        for fu in concurrent.futures.as_completed(futs):
            s = futs[fu]
            results[s], c = fu.result()
            cpu += c
    except DlineError as e:
        pool.shutdown(cancel_futures=True)
        sys.exit(f"blocks_dline: {e}")
    pool.shutdown()
    report(seeds, results, args.periods_per_code, cpu)


def report(seeds, results, per_code, cpu):
    """Print the figures; exits non-zero when the schedule did not hold the codes."""
    ps = lambda x: x * 1e12
    figs = {s: seed_figures(results[s]) for s in seeds}
    print(f"dline_seeds = {len(seeds)}")
    print(f"dline_codes = {CODES}")
    print(f"dline_periods_per_code = {per_code}")
    # placement of the enable ramps
    margin = min(results[s]["margin"] for s in seeds)
    print(f"dline_switch_margin_ps = {ps(margin):.2f}")
    print(f"dline_switch_quiet_ps = {ps(min(results[s]['quiet'] for s in seeds)):.2f}")
    lost = sum(results[s]["lost"] for s in seeds)
    unmeasured = sum(figs[s]["unmeasured"] for s in seeds)
    for s in seeds:
        f, m = figs[s], results[s]
        for key, val in (("span", f["span"]), ("span_data", f["span_data"]), ("span_monitor", f["span_monitor"])):
            print(f"dline_{key}_s{s}_ps = {ps(val):.2f}" if val is not None else f"dline_{key}_s{s}_ps = not_measured")
        if f["step_max"]:
            o, c, v = f["step_max"]
            print(f"dline_step_max_s{s}_ps = {ps(v):.2f}")
            print(f"dline_step_max_s{s}_at = {o}_{c}_{c + 1}")
            o, c, v = f["step_min"]
            print(f"dline_step_min_s{s}_ps = {ps(v):.2f}")
            print(f"dline_step_min_s{s}_at = {o}_{c}_{c + 1}")
        print(f"dline_reversals_s{s} = {f['reversals']}")
        for o, c, v in f["rev_list"]:
            print(f"dline_reversal_s{s}_{o}_{c}_{c + 1}_ps = {ps(v):.2f}")
        if f["mismatch"]:
            o, c, v = f["mismatch"]
            print(f"dline_mismatch_s{s}_ps = {ps(v):.2f}")
            print(f"dline_mismatch_s{s}_at = {o}_{c}")
        if f["skew"]:
            c, v = f["skew"]
            print(f"even_odd_skew_s{s}_ps = {ps(abs(v)):.2f}")
            print(f"even_odd_skew_signed_s{s}_ps = {ps(v):.2f}")
            print(f"even_odd_skew_s{s}_code = {c}")
            print(f"even_odd_skew_mean_s{s}_ps = {ps(f['skew_mean']):.2f}")
        for o in OUTPUTS:
            if o in m["ins0"]:
                print(f"dline_ins0_{o}_s{s}_ps = {ps(m['ins0'][o]):.2f}")
            print(f"dline_narrowest_half_{o}_s{s}_ps = {ps(m['narrow'][o]):.2f}")
        print(f"dline_lost_pulses_s{s} = {m['lost']}")
    # datasheet: worst, mean, sigma of each figure over the seeds
    table = {
        "dline_span": ([figs[s]["span"] for s in seeds], min, "ps"),
        "dline_step_max": ([figs[s]["step_max"][2] if figs[s]["step_max"] else None for s in seeds], max, "ps"),
        "dline_mismatch": ([figs[s]["mismatch"][2] if figs[s]["mismatch"] else None for s in seeds], max, "ps"),
        "even_odd_skew": ([abs(figs[s]["skew"][1]) if figs[s]["skew"] else None for s in seeds], max, "ps"),
    }
    for name, (vals, worst, _) in table.items():
        got = [v for v in vals if v is not None]
        if got:
            mean, sig = stats(got)
            print(f"{name}_worst_ps = {ps(worst(got)):.2f}")
            print(f"{name}_mean_ps = {ps(mean):.2f}")
            print(f"{name}_sigma_ps = {ps(sig):.2f}")
    rv = [figs[s]["reversals"] for s in seeds]
    print(f"dline_reversals_worst = {max(rv)}")
    print(f"dline_reversals_mean = {np.mean(rv):.2f}")
    print(f"dline_reversals_sigma = {np.std(rv, ddof=1) if len(rv) > 1 else 0.0:.2f}")
    for o in OUTPUTS:
        v = [results[s]["ins0"][o] for s in seeds if o in results[s]["ins0"]]
        if v:
            mean, sig = stats(v)
            print(f"dline_ins0_{o}_mean_ps = {ps(mean):.2f}")
            print(f"dline_ins0_{o}_max_ps = {ps(max(v)):.2f}")
            print(f"dline_ins0_{o}_sigma_ps = {ps(sig):.2f}")
    print(f"dline_lost_pulses = {lost}")
    print(f"dline_edges_unmeasured = {unmeasured}")
    # the rows
    def row(name, vals, worst, fmt):
        got = [v for v in vals if v is not None]
        if not got:
            sys.exit(f"blocks_dline: no seed gave {name}")
        print(f"{name} = {fmt(worst(got))}")
    row("dline_span_ps", table["dline_span"][0], min, lambda v: f"{ps(v):.2f}")
    row("dline_step_max_ps", table["dline_step_max"][0], max, lambda v: f"{ps(v):.2f}")
    print(f"dline_reversals = {sum(rv)}")
    row("dline_mismatch_ps", table["dline_mismatch"][0], max, lambda v: f"{ps(v):.2f}")
    row("even_odd_skew_ps", table["even_odd_skew"][0], max, lambda v: f"{ps(v):.2f}")
    r = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_min_blocks_dline = {(cpu + r.ru_utime + r.ru_stime) / 60:.2f}")
    if margin < SWITCH_MARGIN:
        sys.exit(f"blocks_dline: an enable ramp came within {ps(margin):.1f} ps of a measured edge, or of "
                 f"the edge before it, at its node; the schedule does not hold the codes")


if __name__ == "__main__":
    main()

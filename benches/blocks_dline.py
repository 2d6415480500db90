#!/usr/bin/env python3
"""blocks_dline: ckamp and both one-chain delay lines over the mismatch seeds, one corner.

    benches/blocks_dline.py --corner C --header HEADER --seeds SEEDS_DIR --run RUN_DIR --jobs N
                            [--only 1,8] [--halves-per-code H] [--skew-file FILE]
                            [--line data [--codes 0,9,..,63] [--trims FILE]]

Each seed's deck (benches/blocks_dline.sp) holds that seed's own copies from
SEEDS_DIR/s<N>/netlist.sp: bias__xbias and ckamp__xckamp on the CK pad (pad and term),
ckamp's ckd/ckdb driving dline__xddly (dck, dckb) and its ckm/ckmb driving dline__xmdly
(mck, mckb), each output in equivalent gate loads of levels/rx.sp's cells (slicer clock
inverters, the dividers' clock pins, the demux's latch enable, the duty-cycle sensor's
pins and the dummies). The data line's trim pins dcc0 .. dcc4 are driven from the deck
(32 in this pass); the monitor line's are tied at 32, as in rx.

The pad clock is a trapezoid with the swing and mid-swing slopes of the model bench's
v(ckr) at this corner, carrying the TX clock lane's duty error: high for 62.5 ps + or -
DUTY_ERROR between its mid-swing crossings, never 50 %. DUTY_ERROR = 5 ps is the plan's
budget at the pad (serializer and mux DCD 3 ps, driver rise/fall 2 ps). Both signs are
covered at no extra cost by alternating the sign by seed: odd seeds run high 67.5 ps, even
seeds 57.5 ps, so any two consecutive seeds hold both and the twenty hold each sign on ten.
A sign is held for a whole run since ckamp's RC-mean reference (tau 10 ns) follows the
pad's mean, which the duty moves by 4 % of the swing: a sign changed within one transient
would leave the reference at the mean of a 50 % clock that the TX never sends, and both
signs at every seed would double the deck.

Both lines step together through codes 0 to 63, H pad half periods a code (default 3: one
edge of history, then the two measured edges, rise before fall on even codes and fall
before rise on odd ones), after SETTLE_PERIODS at code 0; H = 4 is the earlier schedule of
two periods a code. A line is one chain of NODES nodes (unit k on node
(k mod LOADED_NODES) + 1, the last node unit-free); the deck fails when a seed's netlist
holds another line. Unit k turns on in the quiet gap at its node after the previous code's
last measured edge has passed it, so every measured edge, and the edge before it, crosses
each node with that node's unit settled at the code. The run checks that placement from
its own waveforms and fails when an enable ramp came within SWITCH_MARGIN of any crossing
at its node, in either line.

Measured per seed, code and output at vdd/2: dck's edge follows ckd's rise node by node
through the data line's one chain, dckb's follows ckd's fall through the same nodes, and
mck and mckb alike from ckm. The delay of each is from its line's input edge (ckd or ckm),
so ckamp's own drift stays out of the line's steps; the insertion at code 0 is from the
pad's mid-swing crossing. The even/odd skew is |t(dckb) - t(dck) - 62.5 ps| of the dckb edge
that follows each measured dck edge (a dckb edge measured before it stands for its twin one
period later), the pad's duty error included, with the data line's trim at 16 (the loop open: benches/bench.py
settles it); even_odd_skew_vs_pad takes the pad's own high time out. --skew-file writes
each seed's signed skew at every code and its narrowest halves. An edge that does not
reach the output, an output period with no rising edge or with two, or an output that stops
counts as a lost pulse (dline_lost_pulses); the narrowest high or low half at each output
is printed (dline_half_min_ps and per output).

The operating point comes from ngspice's gmin and source stepping, then from a 2 ns
transient in 1 ps steps with the sources held (optran) where both fail: at ss_cold seed 37 the deck
stopped on "source stepping failed" while the operating point was still to be found.
A seed's deck passes when its transient started and ran to its end; the two routes read the
rows alike (ss_cold, seed 37: within 0.1 ps, doc/notes/blocks-clock-bench.md). --op optran takes
the operating point from that transient alone (a design run's check of the path).

Prints the locked rows (dline_span_ps, dline_step_max_ps, dline_reversals,
dline_mismatch_ps, even_odd_skew_ps, dline_lost_pulses), dline_half_min_ps, worst, mean and
sigma of each over the seeds, per-seed detail (duty sign, insertion at code 0, ckamp's own
skew and its data-to-monitor buffer difference), dline_seeds and cpu_min_blocks_dline; exits
non-zero with a message when a deck or a check fails. --only runs a list of seeds instead
of the folder's (the rows then cover only those).

--line data is the second pass over the data line at the duty-cycle loop's trim codes:
benches/blocks_dline_data.sp, ckamp and the data line in its loads (the monitor line's
input stage and dummy on ckm and ckmb), on a placement run of its own. It holds the codes
of --codes in turn (every code without it; a step over several codes turns their units on
together, each in the quiet gap at its node), each at its trim code from --trims (one a
held code, for every seed or one line a seed; DCC_MID without it). The trim switches just
after the previous code's last measured edge leaves the line's output, so the code's
history edges, not its measured ones, cross the trim while it moves. It prints the data
line's figures (no dline_mismatch; over sparse codes a step is the mean step between
them) and cpu_min_blocks_dline_data.
"""
import argparse
import concurrent.futures
import json
import math
import os
import re
import resource
import sys

import numpy as np

import lane  # the line's node counts
import model_decks  # deck folders, ngspice runs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# both lines (the rows), or the data line alone at the duty-cycle loop's trim codes
TEMPLATES = {"both": os.path.join(ROOT, "benches", "blocks_dline.sp"),
             "data": os.path.join(ROOT, "benches", "blocks_dline_data.sp")}
CODES = 64
# the codes a run holds in turn (--codes)
HELD = list(range(CODES))
PERIOD = 125e-12
HALF = PERIOD / 2
# the line: nodes of its one chain, and the nodes that carry units (n1 .. n22; n23 carries none)
NODES = lane.LINE_NODES
LOADED_NODES = lane.LOADED_NODES
ALL_LINES = {"data": ("xddly", "ckd", "dck", "dckb"), "monitor": ("xmdly", "ckm", "mck", "mckb")}
# output -> (line, edge of the line's input it follows: True = rising)
ALL_SOURCES = {"dck": ("data", True), "dckb": ("data", False), "mck": ("monitor", True), "mckb": ("monitor", False)}
# the lines of this run (use_lines)
LINES, OUTPUTS, SOURCE = ALL_LINES, tuple(ALL_SOURCES), ALL_SOURCES
# the duty-cycle loop's trim on the data line's yb path: DCC_BITS pins after en62 (dcc4 the
# MSB), at DCC_MID wherever the loop sets none (the first pass, the placement runs); the
# monitor line's pins are tied at DCC_MID in the decks, as in levels/rx.sp
DCC_BITS = 5
DCC_MID = 16
DCC_PINS = tuple(f"dcc{b}" for b in range(DCC_BITS))
# the TX clock lane's duty error at the pad: serializer and mux DCD 3 ps + driver rise/fall 2 ps
DUTY_ERROR = 5e-12
T_CK0 = 50e-12            # first pad rise starts
# code 0 held this long before its measured edges: from the pad held at its mean, ckamp's
# duty settles within 0.05 ps in 12 periods (from the pad held low it took 22, ss_hot seed 1)
SETTLE_PERIODS = 16
# pad half periods a code: one edge of history after the switch, then the two measured edges
# (rise then fall, or fall then rise on every other code)
HALVES_PER_CODE = 3
RAMP = 10e-12             # enable ramps
SWITCH_MARGIN = 4e-12     # an enable ramp keeps this far from every crossing at its node
T_STEP = 2e-12            # maximum step (trap): 1 ps moved the old line's delays by 0.1 ps, 4 ps by 2 ps
HOP_MAX = 90e-12          # an edge that takes longer than this from one node to the next is lost
# the last hop, n23 to the output through the splitter and the trim's eight inverters: 105 ps
# at ss_hot, code 0 (75 of them the trim's); the next period's edge comes 125 ps later
OUT_HOP_MAX = 160e-12
# a node may cross vdd/2 before the node that drives it: the drivers' P/N ratio puts their
# trip point off vdd/2, so a fast stage's output crosses first (placement run, ss_hot, code 0)
HOP_BACK = 15e-12
# The pad clock of the model bench's pulse deck (v(ckr) of its quiet lane from 2 to 3 ns,
# seed 1, benches/model_decks.py's pulse deck alone at f2183ed, one run a corner): low and
# high level (mV) and the ramp times, swing / slope at mid-swing, of the rise and the fall
# (ps); the real edges' slow tails after the mid-swing slope are not kept.
PAD = {"tt": (4.1, 166.1, 17.6, 18.3), "ss_hot": (7.4, 145.9, 22.2, 23.5), "ss_cold": (6.5, 148.8, 20.7, 23.7),
       "ff_hot": (3.6, 177.1, 15.7, 15.3), "ff_cold": (3.2, 181.5, 14.8, 14.6)}
# placement run: code 0 for SETTLE_PERIODS, every unit on at once, code 63 measured
# CAL_PERIODS later (its edges take up to 3.6 periods from the pad to the outputs at ss_hot)
CAL_PERIODS = 4
# periods run after code 63's pad edge: with the trim its dckb edge reaches the output 4.1
# periods later at ss_hot (pad to n23 350 ps, n23 to dckb 101 ps, the fall 67.5 ps after the rise)
CAL_TAIL = 6
# A deck passes when its transient started and ran to its end: "gmin stepping failed" and
# "source stepping failed" are steps on the way to the operating point (optran follows)
BAD = re.compile(r"^(error|fatal)|simulation interrupted|timestep too small|aborted"
                 r"|no convergence|could not be simulated", re.I)


class DlineError(Exception):
    pass


def use_lines(names):
    """Run these lines (a subset of ALL_LINES) and their outputs."""
    global LINES, OUTPUTS, SOURCE
    LINES = {n: ALL_LINES[n] for n in names}
    SOURCE = {o: v for o, v in ALL_SOURCES.items() if v[0] in LINES}
    OUTPUTS = tuple(SOURCE)


def node_of(k):
    """Node (1..NODES) that unit k loads (cells/dline.sp)."""
    return k % LOADED_NODES + 1


def units_on(node, code):
    return sum(1 for k in range(code) if node_of(k) == node)


def duty_sign(seed):
    """+1 (pad high 67.5 ps) on odd seeds, -1 (57.5 ps) on even seeds."""
    return 1 if seed % 2 else -1


class Schedule:
    """Pad edges, measured edges and enable times of one run (one duty sign). cal: the
    placement run's crossing times at codes 0 and 63 (Waves.calibration). The run holds
    the codes of HELD in turn; a step over several codes turns their units on together,
    each in the quiet gap at its node after the code before."""

    def __init__(self, corner, halves, sign, cal):
        self.halves = halves
        self.tpr = PAD[corner][2] * 1e-12
        self.thigh = HALF + sign * DUTY_ERROR
        self.cal = cal
        self.j0 = SETTLE_PERIODS
        h = self.h_meas(len(HELD) - 1)[1]
        last = self.half_edge(h) + cal[(h % 2 == 0, "out", 63)]
        self.t_stop = T_CK0 + (math.ceil((last - T_CK0) / PERIOD) + 2) * PERIOD
        self.ton = []
        for k in range(63):
            # unit k turns on for the first held code above k; units above the last stay off
            i = next((i for i, c in enumerate(HELD) if c > k), None)
            if i is None:
                self.ton.append(self.t_stop + PERIOD)
                continue
            n = node_of(k)
            # midway between the previous code's last measured edge and the next edge at node n
            h = self.h_meas(i - 1)[1]
            t_last = self.half_edge(h) + self.passage(n, HELD[i - 1], h % 2 == 0)
            t_next = self.half_edge(h + 1) + self.passage(n, HELD[i - 1], h % 2 == 1)
            self.ton.append((t_last + t_next) / 2 - RAMP / 2)

    def h_meas(self, i):
        """Pad half periods of the two measured edges of HELD[i], the last two of the code
        (even: a rise, odd: a fall)."""
        h = 2 * self.j0 + (i + 1) * self.halves
        return h - 2, h - 1

    def half_edge(self, h):
        return self.pad_edge(h // 2, h % 2 == 0)

    def t_trim(self, i):
        """Start of the trim ramp of HELD[i]: SWITCH_MARGIN after the previous code's last
        measured edge reaches the line's output (the trim is on the yb path). The trim's
        stages hold 75 ps of yb at ss_hot, so a switch midway to the next output edge caught
        the first measured edge as it entered them (ss_hot, seed 1: 1.1 and 2.6 ps of skew);
        from here the next edge but one is still 20 ps short of the trim's input when the
        ramp ends, and the edge between them is the code's history."""
        h = self.h_meas(i - 1)[1]
        c = HELD[i - 1]
        out = self.cal[(h % 2 == 0, "out", 0)] \
            + (self.cal[(h % 2 == 0, "out", 63)] - self.cal[(h % 2 == 0, "out", 0)]) * c / 63
        return self.half_edge(h) + out + SWITCH_MARGIN

    def pad_edge(self, j, rising):
        """The pad's mid-swing crossing of period j."""
        return T_CK0 + j * PERIOD + self.tpr / 2 + (0 if rising else self.thigh)

    def passage(self, n, c, rising):
        """Pad edge to node n's crossing at code c: the placement run's, at codes 0 and 63,
        shared in proportion to the units on nodes 1 .. n."""
        u63 = sum(units_on(i, 63) for i in range(1, n + 1))
        f = sum(units_on(i, c) for i in range(1, n + 1)) / u63 if u63 else 0.0
        a, b = self.cal[(rising, n, 0)], self.cal[(rising, n, 63)]
        return a + (b - a) * f


class Placement:
    """The placement run's deck: code 0, then every unit on at once."""

    def __init__(self, corner, sign):
        self.tpr = PAD[corner][2] * 1e-12
        self.thigh = HALF + sign * DUTY_ERROR
        self.j0 = SETTLE_PERIODS
        t_on = T_CK0 + (self.j0 + 0.5) * PERIOD
        self.ton = [t_on] * 63
        # code 0 read 3.5 periods before the units switch: its edges take up to 1.9 periods
        # from the pad to the outputs at ss_hot
        self.j00 = self.j0 - 3
        self.j63 = self.j0 + CAL_PERIODS
        self.t_stop = T_CK0 + (self.j63 + CAL_TAIL) * PERIOD

    def pad_edge(self, j, rising):
        return T_CK0 + j * PERIOD + self.tpr / 2 + (0 if rising else self.thigh)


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


def check_line(netlist, seed):
    """The seed's data and monitor lines have NODES chain nodes and unit k on node_of(k)."""
    text = open(netlist).read().replace("\n+", " ")
    for inst in ("xddly", "xmdly"):
        m = re.search(rf"^\.subckt\s+dline__{inst}\b(.*?)^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise DlineError(f"seed {seed}: no subcircuit dline__{inst} in {netlist}")
        pins = m.group(1).splitlines()[0].split()
        if pins[-(DCC_BITS + 4):-4] != list(DCC_PINS) or pins[-(DCC_BITS + 5)] != "en62":
            raise DlineError(f"seed {seed}: dline__{inst} does not take the trim pins {' '.join(DCC_PINS)} "
                             f"after en62 (DCC_PINS)")
        nodes, units = set(), {}
        for line in m.group(1).splitlines():
            words = line.split()
            if not words or words[0][0] in "*.":
                continue
            ns = [int(w[1:]) for w in words[1:] if re.fullmatch(r"n\d+", w, re.I)]
            nodes.update(ns)
            ens = [int(w[2:]) for w in words[1:] if re.fullmatch(r"en\d+", w, re.I)]
            if words[0][0] in "xX" and len(ens) == 1 and len(ns) == 1:
                units[ens[0]] = ns[0]
        if max(nodes, default=0) != NODES or sorted(units) != list(range(63)) \
                or any(units[k] != node_of(k) for k in range(63)):
            raise DlineError(f"seed {seed}: dline__{inst} has {max(nodes, default=0)} chain nodes and units on "
                             f"{sorted(set(units.values()))}, not the {NODES} nodes and unit k on "
                             f"n((k mod {LOADED_NODES}) + 1) that this bench holds (NODES, LOADED_NODES)")


def trim_lines(sched, trims, vdd):
    """Sources of the trim nets dcc0 .. dcc4: trims[c] from code c's trim time on (DCC_MID
    throughout when trims is None)."""
    out = []
    for b in range(DCC_BITS):
        bits = [(t >> b) & 1 for t in (trims or [DCC_MID] * len(HELD))]
        if len(set(bits)) == 1:
            out.append(f"Vdcc{b} dcc{b} 0 {vdd * bits[0]:g}")
            continue
        pts = [(0.0, vdd * bits[0])]
        for c in range(1, len(HELD)):
            if bits[c] != bits[c - 1]:
                t = sched.t_trim(c)
                pts += [(t, vdd * bits[c - 1]), (t + RAMP, vdd * bits[c])]
        out.append(model_decks.bpwl(f"dcc{b}", f"dcc{b}", pts))
    return out


def deck_text(corner, header, netlist, sched, template, trims, vdd):
    tmpl = open(template).read().splitlines()
    lo, hi, ramp_rise, ramp_fall = PAD[corner]
    lines = [tmpl[0], f".include {header}", f".include {netlist}",
             f".param tck0={T_CK0:.4e} tstop={sched.t_stop:.4e} tmax={T_STEP:.3e} tramp={RAMP:.3e}",
             f".param padlo={lo * 1e-3:.5f} padhi={hi * 1e-3:.5f} tpr={ramp_rise * 1e-12:.4e} "
             f"tpf={ramp_fall * 1e-12:.4e} thigh={sched.thigh:.4e}"]
    for k in range(0, 63, 7):
        lines.append(".param " + " ".join(f"ton{j}={sched.ton[j]:.6e}" for j in range(k, min(k + 7, 63))))
    body = tmpl[1:]
    saves = [".save " + " ".join(f"v({inst}.n{n})" for n in range(1, NODES + 1))
             for inst, _, _, _ in LINES.values()]
    for name, add in (("* ---- trim", trim_lines(sched, trims, vdd)), ("* ---- chain nodes", saves)):
        mark = [i for i, l in enumerate(body) if l.strip() == name]
        if len(mark) != 1:
            raise DlineError(f"{template} has no single '{name}' mark")
        body = body[:mark[0] + 1] + add + body[mark[0] + 1:]
    text = "\n".join(lines + body) + "\n"
    tail = f"en62 {' '.join(DCC_PINS)} dck dckb vdd 0 dline__xddly"
    if text.count(tail) != 1:
        raise DlineError(f"{template}: the data line does not take the trim pins {' '.join(DCC_PINS)} after en62")
    return text


def simulate(args, seed, sched, name):
    """One deck of a seed; returns the waves and the run's CPU seconds and op method."""
    folder = model_decks.deck_folder(os.path.join(args.run, name))
    netlist = os.path.abspath(os.path.join(args.seeds, f"s{seed}", "netlist.sp"))
    if not os.path.isfile(netlist):
        raise DlineError(f"no {netlist}")
    check_line(netlist, seed)
    trims = args.trims(seed) if args.trims and isinstance(sched, Schedule) else None
    text = deck_text(args.corner, os.path.abspath(args.header), netlist, sched, TEMPLATES[args.line], trims,
                     args.vdd)
    if args.op == "optran":
        text = text.replace("optran 1 1 1 1p 2n 0", "optran 0 0 0 1p 2n 0")
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(text)
    log_path = os.path.join(folder, "deck.log")
    rc, cpu, text = model_decks.run_ngspice(folder)
    bad = [l.strip() for l in text.splitlines() if BAD.search(l)]
    if rc != 0 or bad or "DECK-COMPLETE" not in text or "Initial Transient Solution" not in text:
        raise DlineError(f"seed {seed}: ngspice failed (exit {rc}) {bad[:3]}; see {log_path}")
    raw = os.path.join(folder, "dline.raw")
    if not os.path.isfile(raw):
        raise DlineError(f"seed {seed}: dline.raw was not written; see {log_path}")
    w = read_raw(raw)
    if w["time"][-1] < 0.999 * sched.t_stop:
        raise DlineError(f"seed {seed}: the transient stopped at {w['time'][-1] * 1e9:.3f} ns; see {log_path}")
    os.remove(raw)
    op = "optran" if "Transient op finished successfully" in text else "stepping"
    return w, cpu, op


def run_placement(args, seed):
    """The placement run of a duty sign, on the seed's netlist: its calibration and CPU s."""
    sched = Placement(args.corner, duty_sign(seed))
    w, cpu, _ = simulate(args, seed, sched, f"placement_s{seed}")
    return Waves(seed, w, args.vdd, sched).calibration(), cpu


def run_seed(args, seed, cal):
    sched = Schedule(args.corner, args.halves_per_code, duty_sign(seed), cal)
    w, cpu, op = simulate(args, seed, sched, f"s{seed}")
    return measure(seed, w, sched, args.vdd) | {"op": op}, cpu


class Waves:
    """One run's crossings at vdd/2 (the pad's at its mid-swing): pad, line inputs, chain
    nodes and outputs, each node's sense, and edges followed node by node."""

    def __init__(self, seed, w, vdd, sched):
        self.seed, self.w, self.sched = seed, w, sched
        t = self.t = w["time"]
        self.vh = vh = vdd / 2
        need = ["v(ck)"] + [f"v({LINES[l][1]})" for l in LINES] + [f"v({o})" for o in OUTPUTS] \
            + [f"v({LINES[l][0]}.n{n})" for l in LINES for n in range(1, NODES + 1)]
        for n in need:
            if n not in w:
                raise DlineError(f"seed {seed}: {n} missing from the rawfile")
        settled = t > T_CK0 + (sched.j0 - 2) * PERIOD
        pad = w["v(ck)"]
        self.pmid = pmid = (pad[settled].max() + pad[settled].min()) / 2
        self.pad_x = {True: crossings(t, pad, pmid, True), False: crossings(t, pad, pmid, False)}
        self.inp, self.node_x = {}, {}
        for line, (inst, src, _, _) in LINES.items():
            self.inp[(line, True)] = crossings(t, w[f"v({src})"], vh, True)
            self.inp[(line, False)] = crossings(t, w[f"v({src})"], vh, False)
            for n in range(1, NODES + 1):
                v = w[f"v({inst}.n{n})"]
                self.node_x[(line, n, True)] = crossings(t, v, vh, True)
                self.node_x[(line, n, False)] = crossings(t, v, vh, False)
        self.out_x = {o: crossings(t, w[f"v({o})"], vh, True) for o in OUTPUTS}
        # each node's sense (True: it rises on the input's rise), from a settled input rise
        self.sense = {}
        for line in LINES:
            t_ref = T_CK0 + (sched.j0 - 3) * PERIOD
            tc = first_after(self.inp[(line, True)], t_ref, PERIOD)
            if tc is None:
                raise DlineError(f"seed {seed}: no {LINES[line][1]} rise after {t_ref * 1e9:.3f} ns")
            for n in range(1, NODES + 1):
                up = first_after(self.node_x[(line, n, True)], tc - HOP_BACK, HOP_MAX + HOP_BACK)
                dn = first_after(self.node_x[(line, n, False)], tc - HOP_BACK, HOP_MAX + HOP_BACK)
                if up is None and dn is None:
                    raise DlineError(f"seed {seed}: the {line} line's n{n} does not follow the settled input edge")
                rising = dn is None or (up is not None and up < dn)
                self.sense[(line, n)] = rising
                tc = up if rising else dn

    def pad_edge(self, j, rising):
        """The pad's measured mid-swing crossing of period j."""
        nominal = self.sched.pad_edge(j, rising)
        pe = self.pad_x[rising]
        k = np.searchsorted(pe, nominal - PERIOD / 4)
        if k >= len(pe) or abs(pe[k] - nominal) > PERIOD / 4:
            raise DlineError(f"seed {self.seed}: no pad edge near {nominal * 1e9:.3f} ns")
        return pe[k]

    def line_input(self, line, rising, t_pad):
        x = first_after(self.inp[(line, rising)], t_pad, 0.9 * PERIOD)
        if x is None:
            raise DlineError(f"seed {self.seed}: ckamp gave no {LINES[line][1]} {'rise' if rising else 'fall'} "
                             f"after the pad edge at {t_pad * 1e9:.3f} ns")
        return x

    def follow(self, o, t_in):
        """Crossing times of one input edge through the chain of o (None where it stopped)."""
        line, rising_in = SOURCE[o]
        path, tc = [], t_in
        for n in range(1, NODES + 1):
            tc = first_after(self.node_x[(line, n, self.sense[(line, n)] == rising_in)], tc - HOP_BACK,
                             HOP_MAX + HOP_BACK)
            if tc is None:
                return path, None
            path.append(tc)
        return path, first_after(self.out_x[o], tc - HOP_BACK, OUT_HOP_MAX + HOP_BACK)

    def calibration(self):
        """Pad edge to each node's crossing and to the output, rise and fall, at codes 0
        (period j00) and 63 (period j63), the mean of the two lines."""
        cal = {}
        for code, j in ((0, self.sched.j00), (63, self.sched.j63)):
            for rising in (True, False):
                t_pad = self.pad_edge(j, rising)
                paths = []
                for line in LINES:
                    o = [x for x, (ln, r) in SOURCE.items() if ln == line and r == rising][0]
                    path, x = self.follow(o, self.line_input(line, rising, t_pad))
                    if x is None:
                        raise DlineError(f"seed {self.seed}: placement run: {o}'s edge stopped at code {code}")
                    paths.append(path + [x])
                for n in range(1, NODES + 2):
                    key = n if n <= NODES else "out"
                    cal[(rising, key, code)] = float(np.mean([p[n - 1] for p in paths])) - t_pad
        return cal


def measure(seed, w, sched, vdd):
    """Delays, skew, insertion, halves and lost pulses of one seed's run."""
    wv = Waves(seed, w, sched=sched, vdd=vdd)
    t, vh = wv.t, wv.vh
    node_x, out_x = wv.node_x, wv.out_x
    delay = {o: [None] * len(HELD) for o in OUTPUTS}
    t_out = {o: [None] * len(HELD) for o in OUTPUTS}
    ins0, amp_skew, buf_diff, pad_high, wrap = {}, [], [], [], []
    unmeasured = 0
    for c in range(len(HELD)):
        ha, hb = sched.h_meas(c)
        h_rise, h_fall = (ha, hb) if ha % 2 == 0 else (hb, ha)
        t_pad = {True: wv.pad_edge(h_rise // 2, True), False: wv.pad_edge(h_fall // 2, False)}
        # a fall measured before the rise stands for the fall one period later (the pad is
        # periodic and the line holds its code)
        wrap.append(PERIOD if h_fall < h_rise else 0.0)
        pad_high.append(t_pad[False] - t_pad[True] + wrap[-1])
        t_in = {(line, r): wv.line_input(line, r, t_pad[r]) for line in LINES for r in (True, False)}
        amp_skew.append((t_in[("data", False)] - t_in[("data", True)]) - (t_pad[False] - t_pad[True]))
        if "monitor" in LINES:
            buf_diff.append(t_in[("monitor", True)] - t_in[("data", True)])
        for o in OUTPUTS:
            line, rising = SOURCE[o]
            path, x = wv.follow(o, t_in[(line, rising)])
            if x is None:
                unmeasured += 1
                continue
            delay[o][c] = x - t_in[(line, rising)]
            t_out[o][c] = x
            if c == 0:
                ins0[o] = x - t_pad[rising]
    # every output period from the first measured edge on: a missing rise is a lost pulse
    t_first = T_CK0 + sched.j0 * PERIOD
    lost, halves = 0, {}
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
        halves[o] = min(highs + lows) if highs and lows else 0.0
    # enable placement: each ramp clear of every crossing at its node in both lines
    margin, where = math.inf, None
    for k in range(63):
        n = node_of(k)
        t0, t1 = sched.ton[k], sched.ton[k] + RAMP
        for line in LINES:
            xs = np.sort(np.concatenate((node_x[(line, n, True)], node_x[(line, n, False)])))
            i = np.searchsorted(xs, t0)
            gaps = []
            if i > 0:
                gaps.append(t0 - xs[i - 1])
            if i < len(xs):
                gaps.append(xs[i] - t1)
            if gaps and min(gaps) < margin:
                margin, where = min(gaps), (k, line)
    return dict(delay=delay, t_out=t_out, ins0=ins0, lost=lost, unmeasured=unmeasured, halves=halves,
                margin=margin, margin_at=where, pad_mid=wv.pmid, amp_skew=amp_skew, buf_diff=buf_diff,
                pad_high=pad_high, wrap=wrap, sign=duty_sign(seed))


def seed_figures(m):
    d = m["delay"]
    f = {}
    spans, steps, revs, mis = [], [], 0, []
    unmeasured = 0
    for o in OUTPUTS:
        dl = d[o]
        unmeasured += sum(1 for x in dl if x is None)
        if dl[0] is not None and dl[-1] is not None:
            spans.append((o, dl[-1] - dl[0]))
        # a step a code; over several held codes, their mean
        for i in range(len(HELD) - 1):
            if dl[i] is not None and dl[i + 1] is not None:
                s = (dl[i + 1] - dl[i]) / (HELD[i + 1] - HELD[i])
                steps.append((o, HELD[i], s))
                if s < 0:
                    revs += 1
    for a, b in (("dck", "mck"), ("dckb", "mckb")):
        for i in range(len(HELD) if b in d else 0):
            if d[a][i] is not None and d[b][i] is not None:
                mis.append((a, HELD[i], abs(d[a][i] - d[b][i])))
    skew, skew_pad = [], []
    td, tb = m["t_out"]["dck"], m["t_out"]["dckb"]
    for i, c in enumerate(HELD):
        if td[i] is not None and tb[i] is not None:
            high = tb[i] - td[i] + m["wrap"][i]
            skew.append((c, high - HALF))
            skew_pad.append((c, high - m["pad_high"][i]))
    span_line = {}
    for line, (_, _, out, outb) in LINES.items():
        v = [s for o, s in spans if o in (out, outb)]
        span_line[line] = min(v) if len(v) == 2 else None
    f["span"] = min(span_line.values()) if all(v is not None for v in span_line.values()) else None
    f["span_data"], f["span_monitor"] = span_line["data"], span_line.get("monitor")
    f["step_max"] = max(steps, key=lambda s: s[2]) if steps else None
    f["step_min"] = min(steps, key=lambda s: s[2]) if steps else None
    f["reversals"] = revs
    f["rev_list"] = [(o, c, s) for o, c, s in steps if s < 0]
    f["mismatch"] = max(mis, key=lambda s: s[2]) if mis else None
    f["skew"] = max(skew, key=lambda s: abs(s[1])) if skew else None
    f["skew_mean"] = float(np.mean([s for _, s in skew])) if skew else None
    f["skew_pad"] = max(skew_pad, key=lambda s: abs(s[1])) if skew_pad else None
    f["half_min"] = min(m["halves"].values())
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
    ap.add_argument("--only", help="a comma list of seeds instead of the folder's (the rows then cover only these)")
    ap.add_argument("--halves-per-code", type=int, default=HALVES_PER_CODE, choices=range(2, 41),
                    help="pad half periods a code (4: a period of history, the earlier schedule)")
    ap.add_argument("--line", choices=tuple(TEMPLATES), default="both",
                    help="data: the data line alone (blocks_dline_data.sp), each code at its trim code")
    ap.add_argument("--trims", help=f"--line data: a file of trim codes, one a held code, for every seed, or "
                                    f"one line a seed 's<N> code0 .. code63' (default {DCC_MID} each)")
    ap.add_argument("--codes", help="--line data: the codes held, a comma list from 0 to 63 (default every code)")
    ap.add_argument("--skew-file", help="write each seed's signed even/odd skew at every code and its narrowest "
                                        "halves (ps, json) to this file")
    ap.add_argument("--op", choices=("auto", "optran"), default="auto",
                    help="optran: the operating point from the transient alone (a design run's check of that path)")
    args = ap.parse_args()
    if args.corner not in PAD:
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
    use_lines(("data",) if args.line == "data" else tuple(ALL_LINES))
    global HELD
    if args.codes:
        if args.line != "data":
            sys.exit("blocks_dline: --codes is for --line data")
        HELD = [int(c) for c in args.codes.split(",")]
        if HELD[0] != 0 or HELD[-1] != CODES - 1 or any(b <= a for a, b in zip(HELD, HELD[1:])):
            sys.exit(f"blocks_dline: --codes must rise from 0 to {CODES - 1}")
    if args.trims:
        if args.line != "data":
            sys.exit("blocks_dline: --trims is for --line data")
        table = {}
        for line in open(args.trims):
            words = line.split()
            if not words:
                continue
            key = int(words.pop(0)[1:]) if words[0].startswith("s") else None
            try:
                table[key] = [int(w) for w in words]
            except ValueError:
                sys.exit(f"blocks_dline: {args.trims} holds something other than trim codes")
        for key, trims in table.items():
            if len(trims) != len(HELD) or any(not 0 <= t < 2 ** DCC_BITS for t in trims):
                sys.exit(f"blocks_dline: {args.trims} needs {len(HELD)} trim codes of 0 .. {2 ** DCC_BITS - 1} "
                         f"a line, one a held code")
        if None in table and len(table) > 1:
            sys.exit(f"blocks_dline: {args.trims} holds a line for every seed and lines of seeds")
        args.trim_table = table
        args.trims = lambda seed: table[None] if None in table else table[seed]
    seeds = sorted(int(m.group(1)) for m in (re.fullmatch(r"s(\d+)", n) for n in os.listdir(args.seeds))
                   if m and os.path.isfile(os.path.join(args.seeds, m.group(0), "netlist.sp")))
    if args.only:
        seeds = [int(s) for s in args.only.split(",")]
    if not seeds:
        sys.exit(f"blocks_dline: no s<N>/netlist.sp in {args.seeds}")
    if args.trims and None not in args.trim_table and set(seeds) - set(args.trim_table):
        sys.exit(f"blocks_dline: {args.trims} has no trim codes for seeds "
                 + ", ".join(str(s) for s in sorted(set(seeds) - set(args.trim_table))))
    os.makedirs(args.run, exist_ok=True)
    args.run = os.path.abspath(args.run)
    results, cpu = {}, 0.0
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs)
    try:
        # one placement run a duty sign, on the first seed of that sign
        first = {}
        for s in seeds:
            first.setdefault(duty_sign(s), s)
        cal = {}
        for sign, fu in [(sign, pool.submit(run_placement, args, s)) for sign, s in first.items()]:
            cal[sign], c = fu.result()
            cpu += c
        futs = {pool.submit(run_seed, args, s, cal[duty_sign(s)]): s for s in seeds}
        for fu in concurrent.futures.as_completed(futs):
            s = futs[fu]
            results[s], c = fu.result()
            cpu += c
    except DlineError as e:
        pool.shutdown(cancel_futures=True)
        sys.exit(f"blocks_dline: {e}")
    pool.shutdown()
    print(f"dline_placement_runs = {len(cal)}")
    print(f"dline_pass = {args.line}")
    print(f"dline_dcc_pins = {len(DCC_PINS)}")
    if args.line == "data":
        t = [c for s in seeds for c in (args.trims(s) if args.trims else [DCC_MID] * len(HELD))]
        print(f"dline_trim_min = {min(t)}")
        print(f"dline_trim_max = {max(t)}")
    if args.skew_file:
        write_skews(args.skew_file, seeds, results)
    report(seeds, results, args.halves_per_code, cpu)


def write_skews(path, seeds, results):
    """Each seed's signed even/odd skew at every code (None where an edge was lost) and
    its narrowest half at each output, in ps."""
    out = {}
    for s in seeds:
        m = results[s]
        td, tb = m["t_out"]["dck"], m["t_out"]["dckb"]
        out[s] = {"codes": HELD,
                  "skew_ps": [(tb[i] - td[i] + m["wrap"][i] - HALF) * 1e12
                              if td[i] is not None and tb[i] is not None else None for i in range(len(HELD))],
                  "half_min_ps": {o: v * 1e12 for o, v in m["halves"].items()}}
    with open(path, "w") as f:
        json.dump(out, f, indent=1)


def report(seeds, results, halves, cpu):
    """Print the figures; exits non-zero when the schedule did not hold the codes."""
    ps = lambda x: x * 1e12
    figs = {s: seed_figures(results[s]) for s in seeds}
    print(f"dline_seeds = {len(seeds)}")
    print(f"dline_codes = {len(HELD)}")
    print(f"dline_held_codes = {','.join(str(c) for c in HELD)}")
    print(f"dline_periods_per_code = {halves / 2:g}")
    print(f"dline_nodes = {NODES}")
    print(f"dline_loaded_nodes = {LOADED_NODES}")
    print(f"dline_pad_duty_error_ps = {ps(DUTY_ERROR):.2f}")
    margin = min(results[s]["margin"] for s in seeds)
    print(f"dline_switch_margin_ps = {ps(margin):.2f}")
    lost = sum(results[s]["lost"] for s in seeds)
    unmeasured = sum(figs[s]["unmeasured"] for s in seeds)
    for s in seeds:
        f, m = figs[s], results[s]
        print(f"dline_pad_high_s{s}_ps = {ps(float(np.mean(m['pad_high']))):.2f}")
        print(f"dline_op_s{s} = {m['op']}")
        print(f"dline_switch_margin_s{s}_ps = {ps(m['margin']):.2f}")
        for key, val in [("span", f["span"])] + [(f"span_{line}", f[f"span_{line}"]) for line in LINES]:
            print(f"dline_{key}_s{s}_ps = {ps(val):.2f}" if val is not None else f"dline_{key}_s{s}_ps = not_measured")
        if f["step_max"]:
            o, c, v = f["step_max"]
            print(f"dline_step_max_s{s}_ps = {ps(v):.2f}")
            print(f"dline_step_max_s{s}_at = {o}_{c}_{HELD[HELD.index(c) + 1]}")
            o, c, v = f["step_min"]
            print(f"dline_step_min_s{s}_ps = {ps(v):.2f}")
            print(f"dline_step_min_s{s}_at = {o}_{c}_{HELD[HELD.index(c) + 1]}")
        print(f"dline_reversals_s{s} = {f['reversals']}")
        for o, c, v in f["rev_list"][:10]:
            print(f"dline_reversal_s{s}_{o}_{c}_{HELD[HELD.index(c) + 1]}_ps = {ps(v):.2f}")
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
            c, v = f["skew_pad"]
            print(f"even_odd_skew_vs_pad_s{s}_ps = {ps(v):.2f}")
        print(f"ckamp_skew_s{s}_ps = {ps(float(np.mean(m['amp_skew']))):.2f}")
        if m["buf_diff"]:
            print(f"ckamp_buffer_mismatch_s{s}_ps = {ps(float(np.mean(m['buf_diff']))):.2f}")
        for o in OUTPUTS:
            if o in m["ins0"]:
                print(f"dline_ins0_{o}_s{s}_ps = {ps(m['ins0'][o]):.2f}")
            print(f"dline_half_min_{o}_s{s}_ps = {ps(m['halves'][o]):.2f}")
        print(f"dline_lost_pulses_s{s} = {m['lost']}")
    # datasheet: worst, mean, sigma of each figure over the seeds
    table = {
        "dline_span": ([figs[s]["span"] for s in seeds], min),
        "dline_step_max": ([figs[s]["step_max"][2] if figs[s]["step_max"] else None for s in seeds], max),
        "dline_mismatch": ([figs[s]["mismatch"][2] if figs[s]["mismatch"] else None for s in seeds], max),
        "even_odd_skew": ([abs(figs[s]["skew"][1]) if figs[s]["skew"] else None for s in seeds], max),
        "even_odd_skew_vs_pad": ([abs(figs[s]["skew_pad"][1]) if figs[s]["skew_pad"] else None for s in seeds], max),
        "dline_half_min": ([figs[s]["half_min"] for s in seeds], min),
        "ckamp_skew": ([abs(float(np.mean(results[s]["amp_skew"]))) for s in seeds], max),
    }
    if "monitor" in LINES:
        table["ckamp_buffer_mismatch"] = ([abs(float(np.mean(results[s]["buf_diff"]))) for s in seeds], max)
    for name, (vals, worst) in table.items():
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
        print(f"dline_half_min_{o}_ps = {ps(min(results[s]['halves'][o] for s in seeds)):.2f}")
    print(f"dline_edges_unmeasured = {unmeasured}")
    print(f"dline_lost_pulses = {lost}")

    # the rows: a seed whose line lost the edges of a row's codes leaves that row unmeasured,
    # and the module fails after printing the others
    missing = []

    def row(name, key, worst):
        vals = table[key][0]
        if any(v is None for v in vals):
            missing.append(f"{name} at seed{'s' if sum(v is None for v in vals) > 1 else ''} "
                           + ", ".join(str(s) for s, v in zip(seeds, vals) if v is None))
            return
        print(f"{name} = {ps(worst(vals)):.2f}")
    row("dline_span_ps", "dline_span", min)
    row("dline_step_max_ps", "dline_step_max", max)
    print(f"dline_reversals = {sum(rv)}")
    if "monitor" in LINES:
        row("dline_mismatch_ps", "dline_mismatch", max)
    row("even_odd_skew_ps", "even_odd_skew", max)
    row("dline_half_min_ps", "dline_half_min", min)
    r = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_min_blocks_dline{'' if 'monitor' in LINES else '_data'} = {(cpu + r.ru_utime + r.ru_stime) / 60:.2f}")
    if missing:
        sys.exit("blocks_dline: not measured (edges lost): " + "; ".join(missing))
    if margin < SWITCH_MARGIN:
        s = min(seeds, key=lambda x: results[x]["margin"])
        k, line = results[s]["margin_at"]
        sys.exit(f"blocks_dline: seed {s}: unit {k}'s enable ramp came within {ps(margin):.1f} ps of a crossing "
                 f"at its node n{node_of(k)} in the {line} line; the schedule does not hold the codes")


if __name__ == "__main__":
    main()

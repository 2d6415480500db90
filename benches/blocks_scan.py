#!/usr/bin/env python3
"""blocks_scan: the scan's disturbance of the data slicers and the monitor divider's slips.

    benches/blocks_scan.py --corner C --header HEADER --seeds SEEDS_DIR --run RUN_DIR --jobs N
                           [--only scan|slips] [--floor]

SEEDS_DIR holds s<N>/netlist.sp (benches/mismatch.py's copies, one a seed). Two decks:
  scan   at the model's seed, 1 (SEEDS_DIR/s1): benches/blocks_scan.sp, two copies of the rx
         level behind their own RX bumps in one transient, one with the monitor's codes
         frozen, one stepping them as a scan does (mref walking and jumping with the band
         trim of its band, mdly one unit between points across ddly), every monitor pin
         driven by the kit's buffer on its copy's RX rails; the largest shift of dck's and
         dckb's rising edges (scan_disturb_ps) and the largest change of the data slicers'
         input dq - vref_d at their sampling instants (scan_disturb_mv), with v(vref_d)
         against the bench's ground (scan_vref_gnd_mv, the row's former figure), the die's
         rails and the input at every time point as detail figures (the `scan` bench)
  slips  at every seed of SEEDS_DIR: benches/blocks_slips.sp, the monitor's clock path, mdly
         stepped 0 -> 63 -> 0 one unit an update, the updates spread over the pad clock's
         period, the pad clock carrying the seed's duty error as in benches/blocks_dline.py
         (odd seeds high 67.5 ps, even seeds 57.5 ps); slips of the divider, lost and runt
         pulses on mck (after ckm's rise) and mckb (after ckm's fall) (row mdly_slips, summed
         over the seeds; mdly_slips_lost joins the clock bench's dline_lost_pulses)
--floor also runs the scan deck with both copies frozen: the comparison's numerical floor
(the copies share every time point, so they agree to the last digit). Cost of the scan
deck: doc/notes/scan-disturb-attempts.md; the slips deck's in doc/notes/clock-bench-cost-twenty.md.
The scan deck's rows are about coupling through the shared rail, not about matching, so
one seed serves.
Prints `name = value` figures and cpu_min_blocks_scan (this module and its ngspice runs);
exits non-zero on any failure (ngspice error, a run that stops early, a file not written,
an edge that cannot be matched). At most --jobs ngspice processes at once.
"""
import argparse
import bisect
import concurrent.futures
import math
import os
import resource
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import blocks_dline  # noqa: E402  (the pad clock's duty error and its sign by seed)
import lane          # noqa: E402  (header, PRBS, line wrapping)
import model_decks   # noqa: E402  (B-source pwl, the log's failure lines)

UI, PERIOD = lane.UI, lane.PERIOD
SEED = 1
CK_SHARP = 2.0          # pad clock: vddq/2 (1 + tanh(2 sin)), 10-90 % in about 22 ps
T_DQ_EDGE = 20e-12      # dq traffic edges
RAMP = 20e-12           # code edges from the logic's flops
# scan deck: the monitor's start codes, then one update every SCAN_DT from SCAN_T0 (the
# clock path's first 0.9 ns from uic are its start, the same in both copies)
# mdly 18 -> 21 crosses ddly 20: the monitor's clock passes over the data slicers' sampling
# instant (about 3 ps a unit at ss_hot), where its kickback on the shared pad counts
MDLY0, MREF0 = 18, 28
DREF = 28               # the data codes are in benches/blocks_scan.sp: ddly 20, dref 28, trims 32
SCAN_T0 = 1.1e-9
SCAN_DT = 130e-12       # 1.04 clock periods: the updates land at spread phases
SCAN_TAIL = 0.6e-9      # past the last update: the bumps' ring (1.2 GHz) peaks within it
# mref walks as the scan's threshold does (31 -> 32 turns all six bits), jumps to a
# column's seed (33 -> 27: four bits), and mdly steps one unit between points
# and mref's band (mref[5:4]) selects the monitor's trim as the logic does (rtl/erdwin_logic.sv)
SCAN_STEPS = [("mref", 29), ("mref", 30), ("mref", 31), ("mref", 32), ("mdly", 19),
              ("mref", 33), ("mref", 27), ("mdly", 20), ("mref", 26), ("mdly", 21)]
# The band trims straddle mid scale, so the band change at mref 31 -> 32 turns all six trim
# bits in the same update as all six mref bits: the worst case of the scan's code edges
BAND_TRIMS = (30, 31, 32, 33)
# slips deck: update i at SLIP_T0 + i SLIP_DT; SLIP_DT = 0.382 periods puts the 126
# updates at phases frac(0.382 i) of the pad clock, spread evenly over its period (the same
# phases as 0.618 periods, mirrored, in 62 % of the time). From its operating point ckamp
# toggles at once and ckm's high time is within 1 ps of its final value from 0.9 ns at
# ss_hot; the first mckb pulse, a 40 ps runt at 0.24 ns, falls before the count, which
# starts two periods before the first update
SLIP_T0 = 1.2e-9
GOLDEN = (math.sqrt(5) - 1) / 2
SLIP_DT = (1 - GOLDEN) * PERIOD
SLIP_TAIL = 0.4e-9
PHASE_BINS = 16
DIV_TOL = 5e-12         # a divider transition this far off its polarity's median delay is a slip


class ScanError(Exception):
    pass


def ref_of(vdd, code):
    """A ladder's output at a code (cells/refdac.sp: 20 ohm below tap 0, 35 ohm a tap, 7 kohm)."""
    return vdd * (20 + 35 * code) / 7000.0


def bit_pts(vdd, codes, times, bit):
    """One bit of a code series as pwl points: each change ramps over RAMP from its update."""
    pts = [(0.0, vdd * ((codes[0] >> bit) & 1))]
    for c_prev, c, t in zip(codes, codes[1:], times):
        a, b = (c_prev >> bit) & 1, (c >> bit) & 1
        if a != b:
            pts += [(t, vdd * a), (t + RAMP, vdd * b)]
    return pts


class Run:
    def __init__(self, args):
        self.args = args
        self.run = os.path.abspath(args.run)
        os.makedirs(self.run, exist_ok=True)
        self.header = os.path.abspath(args.header)
        self.seeds = os.path.abspath(args.seeds)
        if not os.path.isfile(self.header):
            raise ScanError(f"no file {self.header}")
        self.p = lane.header_params(self.header)
        for k in ("vdd", "vddq", "rscale", "cscale", "wscale"):
            if k not in self.p:
                raise ScanError(f".param {k} missing in {self.header}")
        self.cpu = {}
        lane.kit_buffer(os.path.join(self.run, "kitbuf.spice"))

    # ---- common run lines
    def netlist(self, seed):
        path = os.path.join(self.seeds, f"s{seed}", "netlist.sp")
        if not os.path.isfile(path):
            raise ScanError(f"no file {path}")
        return path

    def common(self, t_stop, seed, duty=0.0):
        """Run lines every deck shares; duty: the pad clock's high time less half a period."""
        vdd, vddq, rscale = self.p["vdd"], self.p["vddq"], self.p["rscale"]
        # high while sin > -b: high for PERIOD (1/2 + asin(b) / pi)
        b = math.sin(math.pi * duty / PERIOD)
        d = [f".include {self.header}", f".include {self.netlist(seed)}",
             f".include {os.path.join(ROOT, 'channel', 'bumps.sp')}",
             f".include {os.path.join(self.run, 'kitbuf.spice')}",
             f".param t_stop={t_stop:.6e} t_max={self.t_max:.3e}",
             f"* pad clock, 8 GHz, high {(PERIOD / 2 + duty) * 1e12:.1f} ps a period; no breakpoints (B source)",
             f"Bck cks 0 V = {vddq} * 0.5 * (1 + tanh({CK_SHARP} * (sin({2 * math.pi / PERIOD:.6e} * time)"
             f"{' + ' + format(b, '.6f') if duty else ''})))"]
        # dq: PRBS-7 at 16 Gb/s, edges midway between the pad clock's edges
        bits = lane.prbs7(0x7F, int(t_stop / UI) + 4)
        t_first = UI / 2 - T_DQ_EDGE / 2
        dq = [(0.0, vddq * bits[0])]
        for k in range(1, len(bits)):
            if bits[k] != bits[k - 1]:
                t = t_first + (k - 1) * UI
                dq += [(t, vddq * bits[k - 1]), (t + T_DQ_EDGE, vddq * bits[k])]
        d.append("* dq traffic: PRBS-7 at 16 Gb/s")
        d.append(model_decks.bpwl("dq", "dqs", dq))
        rt = 50.0 * rscale
        u = [0.5 * (1 + math.tanh(CK_SHARP * (math.sin(2 * math.pi * i / 1000) + b))) for i in range(1000)]
        self.ck_mean = vddq * sum(u) / len(u) * rt / (50.0 + rt)
        return d

    def divider_ic(self, x, c4, c4b, c2, c2b):
        vdd = self.p["vdd"]
        return [f".ic v({x}.q4)=0 v({x}.x4)={vdd} v({x}.y4)={vdd} v({x}.c4n)={vdd} "
                f"v({x}.q2)=0 v({x}.x2)={vdd} v({x}.y2)={vdd}",
                f".ic v({c4})=0 v({c4b})={vdd} v({c2})=0 v({c2b})={vdd}"]

    # ---- scan deck
    def scan_schedule(self):
        times = [SCAN_T0 + i * SCAN_DT for i in range(len(SCAN_STEPS))]
        mdly, mref = [MDLY0], [MREF0]
        for kind, v in SCAN_STEPS:
            if kind == "mdly":
                if abs(v - mdly[-1]) != 1:
                    raise ScanError("an mdly update moves one unit")
                mdly.append(v)
            else:
                mref.append(v)
        return times, mdly, mref

    def scan_lines(self, frozen_both):
        vdd = self.p["vdd"]
        times, _, _ = self.scan_schedule()
        t_stop = times[-1] + SCAN_TAIL
        d = self.common(t_stop, SEED)
        # the monitor's codes: the pins a scan moves come from the logic's flops on the RX
        # rail, here the kit's buffer on each copy's own die rails; the others are tied to them
        steps = [] if frozen_both else list(zip(SCAN_STEPS, times))
        en_t, code = {}, MDLY0
        mref_codes, mref_times = [MREF0], []
        for (kind, v), t in zip(SCAN_STEPS, times):
            if kind == "mdly":
                en_t[code if v > code else code - 1] = (t, v > code)
                code = v
        for (kind, v), t in steps:
            if kind == "mref":
                mref_codes.append(v)
                mref_times.append(t)
        d.append(f"* monitor codes: copy f frozen at mdly {MDLY0}, mref {MREF0}; copy s "
                 + ("frozen too (the floor)" if frozen_both else "stepping"))
        d.append(f"* band trims {', '.join(map(str, BAND_TRIMS))}: the one of mref's band, applied with mref")
        for tag in ("f", "s"):
            moving = tag == "s" and not frozen_both
            vdd_die, vss_die = f"{tag}_vdd", f"{tag}_vss"
            for k in range(63):
                if k in en_t:
                    t, up = en_t[k]
                    lv = [(0.0, vdd * (k < MDLY0))]
                    if moving:
                        lv += [(t, vdd * (not up)), (t + RAMP, vdd * up)]
                    d.append(model_decks.bpwl(f"{tag}_meni{k}", f"{tag}_meni{k}", lv, vss_die))
                    d.append(f"X{tag}_bmen{k} {vss_die} {vdd_die} {tag}_meni{k} {tag}_men{k} {lane.KIT_BUF}")
                else:
                    d.append(f"R{tag}_men{k} {tag}_men{k} {vdd_die if k < MDLY0 else vss_die} 1")
            codes = mref_codes if moving else [MREF0]
            trims = [BAND_TRIMS[c >> 4] for c in codes]
            for name, series in (("mref", codes), ("trimm", trims)):
                for bit in range(6):
                    lv = (bit_pts(vdd, series, mref_times, bit) if moving
                          else [(0.0, vdd * ((series[0] >> bit) & 1))])
                    d.append(model_decks.bpwl(f"{tag}_{name}i{bit}", f"{tag}_{name}i{bit}", lv, vss_die))
                    d.append(f"X{tag}_b{name}{bit} {vss_die} {vdd_die} {tag}_{name}i{bit} {tag}_{name}{bit} "
                             f"{lane.KIT_BUF}")
        # start state, as the lane's (lane.ic_lines) on both copies
        for tag in ("f", "s"):
            x = f"x{tag}"
            d.append(f".ic v({tag}_vdd)={vdd} v({tag}_vss)=0 v({x}.vref_d)={ref_of(vdd, DREF):.5f} "
                     f"v({x}.vref_m)={ref_of(vdd, MREF0):.5f} v({x}.xckamp.vref)={self.ck_mean:.5f}")
            d += self.divider_ic(f"{x}.xdivd", f"{x}.c4d", f"{x}.c4db", f"{tag}_ck2g_rx", f"{x}.c2db")
            d += self.divider_ic(f"{x}.xdivm", f"{x}.c4m", f"{x}.c4mb", f"{tag}_ck2g_mon", f"{x}.c2mb")
        return d, t_stop

    # ---- slips deck
    def slip_schedule(self):
        """Update i: unit i on (i < 63), then unit 125 - i off; its time and its phase
        against the pad clock's rising crossing (0 .. 1 of a period)."""
        ups = []
        for i in range(126):
            t = SLIP_T0 + i * SLIP_DT
            k, on = (i, True) if i < 63 else (125 - i, False)
            ups.append((t, k, on))
        return ups

    def slip_lines(self, seed):
        vdd = self.p["vdd"]
        ups = self.slip_schedule()
        t_stop = ups[-1][0] + SLIP_TAIL
        d = self.common(t_stop, seed, blocks_dline.duty_sign(seed) * blocks_dline.DUTY_ERROR)
        d.append("* enables: unit k on at its update on the way up, off on the way down")
        ev = {k: [] for k in range(63)}
        for t, k, on in ups:
            ev[k].append((t, on))
        for k in range(63):
            pts = [(0.0, 0.0)]
            for t, on in ev[k]:
                pts += [(t, vdd * (not on)), (t + RAMP, vdd * on)]
            d.append(model_decks.bpwl(f"men{k}", f"men{k}", pts))
        d.append(f".ic v(vdd)={vdd} v(vss)=0 v(xckamp.vref)={self.ck_mean:.5f}")
        d += self.divider_ic("xdivm", "c4m", "c4mb", "ck2g_mon", "c2mb")
        return d, t_stop

    # ---- running
    def deck(self, name, template, lines):
        folder = model_decks.deck_folder(os.path.join(self.run, name))
        text = open(os.path.join(ROOT, "benches", template)).read().splitlines()
        marks = [i for i, l in enumerate(text) if l.strip() == "* ---- run lines"]
        if len(marks) != 1:
            raise ScanError(f"benches/{template} has no single '* ---- run lines' mark")
        out = text[:marks[0] + 1] + lines + text[marks[0] + 1:]
        with open(os.path.join(folder, "deck.sp"), "w") as f:
            f.write("\n".join(out) + "\n")
        return folder

    def simulate(self, name, folder, data, t_stop):
        log_path = os.path.join(folder, "deck.log")
        t0 = time.time()
        rc, self.cpu[name], text = model_decks.run_ngspice(folder)
        # the slips deck starts from an operating point: gmin and source stepping's messages
        # are steps on the way to it, as in the line deck, and its transient must have started
        slips = name.startswith("slips")
        bad = [l.strip() for l in text.splitlines() if (blocks_dline.BAD if slips else model_decks.BAD).search(l)]
        if rc != 0 or bad or "DECK-COMPLETE" not in text or (slips and "Initial Transient Solution" not in text):
            raise ScanError(f"{name}: ngspice failed (exit {rc}) {bad[:3]}; see {log_path}")
        path = os.path.join(folder, data)
        if not os.path.isfile(path):
            raise ScanError(f"{name}: {data} was not written; see {log_path}")
        cols = read_columns(path)
        if not cols[0] or cols[0][-1] < 0.999 * t_stop:
            raise ScanError(f"{name}: the transient stopped before {t_stop:.3e} s; see {log_path}")
        print(f"cpu_s_{name} = {self.cpu[name]:.1f}  (wall {time.time() - t0:.0f} s)", flush=True)
        return cols


def read_columns(path):
    cols = None
    with open(path) as f:
        for n, line in enumerate(f, 1):
            w = line.split()
            if not w:
                continue
            try:
                v = [float(x) for x in w]
            except ValueError:
                if n == 1:
                    continue          # a title line
                raise ScanError(f"{path}:{n}: not numbers")
            if cols is None:
                cols = [[] for _ in v]
            if len(v) != len(cols):
                raise ScanError(f"{path}:{n}: {len(v)} columns, not {len(cols)}")
            for c, x in zip(cols, v):
                c.append(x)
    if cols is None:
        raise ScanError(f"{path} holds no data")
    return cols


def crossings(t, v, level, rising=True):
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (level - a) / (b - a))
    return out


def value_at(t, v, x):
    i = bisect.bisect_left(t, x)
    if i <= 0:
        return v[0]
    if i >= len(t):
        return v[-1]
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])


def scan_figures(cols, vdd, t_from, tag):
    """Largest edge shift (ps) and reference change (mV) of copy s against copy f from
    t_from; both copies share the time points, so the reference is compared point by point."""
    t = cols[0]
    names = ["dck_f", "dck_s", "dckb_f", "dckb_s", "vref_f", "vref_s", "vdd_f", "vdd_s", "vss_f", "vss_s",
             "dq_f", "dq_s", "mck_f", "mck_s", "vref_m_s", "ckne_f", "ckno_f"]
    if len(cols) != len(names) + 1:
        raise ScanError(f"scan.dat: {len(cols) - 1} vectors, not {len(names)}")
    c = dict(zip(names, cols[1:]))
    fig = {}
    worst = 0.0
    for clk in ("dck", "dckb"):
        ef = crossings(t, c[f"{clk}_f"], vdd / 2)
        es = crossings(t, c[f"{clk}_s"], vdd / 2)
        ef = [x for x in ef if x >= t_from]
        es = [x for x in es if x >= t_from - 20e-12]
        if len(ef) < 8:
            raise ScanError(f"{tag}: only {len(ef)} rising {clk} edges of copy f after {t_from:.3e} s")
        shift, n = 0.0, 0
        for x in ef:
            j = bisect.bisect_left(es, x)
            near = [es[k] for k in (j - 1, j) if 0 <= k < len(es)]
            if not near:
                raise ScanError(f"{tag}: no {clk} edge of copy s near {x:.4e} s")
            y = min(near, key=lambda e: abs(e - x))
            if abs(y - x) > PERIOD / 4:
                raise ScanError(f"{tag}: {clk} edge at {x:.4e} s has no partner in copy s (nearest {y:.4e} s)")
            shift = max(shift, abs(y - x))
            n += 1
        if abs(len([e for e in es if e >= t_from]) - len(ef)) > 1:
            raise ScanError(f"{tag}: {clk} has {len(ef)} edges in copy f and {len(es)} in copy s")
        fig[f"{clk}_edges"] = n
        fig[f"{clk}_shift_ps"] = shift * 1e12
        worst = max(worst, shift)
    # the data slicers' input dq - vref_d at their sampling instants, both copies read at the
    # frozen copy's: ckn falling inside the even slicer (on dck) and the odd (on dckb), one
    # inverter after the clock's rise (cells/slicer.sp); also at the clocks' own crossings
    def inp(tag, x):
        return value_at(t, c[f"dq_{tag}"], x) - value_at(t, c[f"vref_{tag}"], x)

    def worst_at(instants):
        w, at = 0.0, 0.0
        for x in instants:
            if x >= t_from and abs(inp("s", x) - inp("f", x)) > w:
                w, at = abs(inp("s", x) - inp("f", x)), x
        return w, at
    sampled, at = 0.0, 0.0
    for name, clk in (("even", "ckne"), ("odd", "ckno")):
        instants = [x for x in crossings(t, c[f"{clk}_f"], vdd / 2, rising=False) if x >= t_from]
        if len(instants) < 8:
            raise ScanError(f"{tag}: only {len(instants)} sampling instants of the {name} slicer "
                            f"after {t_from:.3e} s")
        w, x = worst_at(instants)
        fig[f"input_{name}_mv"] = w * 1e3
        if w > sampled:
            sampled, at = w, x
    fig["input_at_clock_mv"] = max(worst_at(crossings(t, c[f"{clk}_f"], vdd / 2))[0]
                                   for clk in ("dck", "dckb")) * 1e3
    fig["input_sampled_mv"] = sampled * 1e3
    fig["input_at_ns"] = at * 1e9
    i0 = bisect.bisect_left(t, t_from)
    dv = lambda a, b: max(abs(c[a][i] - c[b][i]) for i in range(i0, len(t)))
    # v(vref_d) against the bench's ground, point by point (the row's former figure)
    fig["vref_gnd_mv"] = dv("vref_s", "vref_f") * 1e3
    i_w = max(range(i0, len(t)), key=lambda i: abs(c["vref_s"][i] - c["vref_f"][i]))
    fig["vref_at_ns"] = t[i_w] * 1e9
    fig["vdd_mv"] = dv("vdd_s", "vdd_f") * 1e3
    fig["vss_mv"] = dv("vss_s", "vss_f") * 1e3
    fig["dq_mv"] = dv("dq_s", "dq_f") * 1e3
    # vref_d against its own die's vss, and the slicers' input at every time point
    fig["vref_vss_mv"] = max(abs((c["vref_s"][i] - c["vss_s"][i]) - (c["vref_f"][i] - c["vss_f"][i]))
                             for i in range(i0, len(t))) * 1e3
    fig["input_mv"] = max(abs((c["dq_s"][i] - c["vref_s"][i]) - (c["dq_f"][i] - c["vref_f"][i]))
                          for i in range(i0, len(t))) * 1e3
    fig["ps"] = worst * 1e12
    return fig


def pulses(t, v, vdd, t_from):
    """High pulses of a clock after t_from: (rise, fall, peak) at vdd/2, and the lowest
    level between pulses."""
    up = crossings(t, v, vdd / 2, True)
    dn = crossings(t, v, vdd / 2, False)
    out = []
    for r in up:
        if r < t_from:
            continue
        j = bisect.bisect_right(dn, r)
        if j >= len(dn):
            break
        f = dn[j]
        i0, i1 = bisect.bisect_left(t, r), bisect.bisect_right(t, f)
        peak = max(v[i0:i1]) if i1 > i0 else v[i0]
        out.append((r, f, peak))
    return out


def slip_figures(cols, vdd, ups):
    """Slips of the monitor's clock path from slips.dat (ckm, mck, mckb, c4m, ck2g_mon)."""
    t = cols[0]
    if len(cols) != 6:
        raise ScanError(f"slips.dat: {len(cols) - 1} vectors, not 5")
    ckm, mck, mckb, c4m, c2 = cols[1:]
    t_from = ups[0][0] - 2 * PERIOD
    t_to = ups[-1][0] + SLIP_TAIL - PERIOD
    fig = {"lost": 0, "runt": 0, "divider": 0, "phase": 0}
    where = []
    # mck and mckb: every ckm rise (mckb: every ckm fall) reaches the line's output once: a
    # lost or an added pulse moves the delay from one edge to the next by a period, the code
    # steps by a few unit steps at most
    for name, rising, out in (("mck", True, mck), ("mckb", False, mckb)):
        a = [x for x in crossings(t, ckm, vdd / 2, rising) if t_from - PERIOD <= x <= t_to]
        p = [q for q in pulses(t, out, vdd, t_from) if q[0] <= t_to]
        expect = (t_to - t_from) / PERIOD
        if len(p) < 0.9 * expect:
            # an output that stops: its missing pulses are lost, its delays unread
            fig["lost"] += max(1, round(expect - len(p)))
            where.append(f"{name} gave {len(p)} pulses of {expect:.0f}")
            fig[f"{name}_width_min_ps"] = min((f - r for r, f, _ in p), default=0.0) * 1e12
            fig[f"{name}_width_max_ps"] = max((f - r for r, f, _ in p), default=0.0) * 1e12
            fig[f"{name}_delay_span_ps"] = 0.0
            continue
        widths = [f - r for r, f, _ in p]
        # runt: a pulse narrower than 40 % of its period or not reaching 90 % of vdd, or a
        # low phase not reaching 10 % of vdd
        for (r, f, peak), (r2, _, _) in zip(p, p[1:] + [(None, None, None)]):
            low = None
            if r2 is not None:
                i0, i1 = bisect.bisect_left(t, f), bisect.bisect_right(t, r2)
                low = min(out[i0:i1]) if i1 > i0 else value_at(t, out, f)
            if f - r < 0.4 * PERIOD or peak < 0.9 * vdd or (low is not None and low > 0.1 * vdd):
                fig["runt"] += 1
                where.append(f"runt {name} at {r * 1e9:.3f} ns")
        fig[f"{name}_width_min_ps"] = min(widths) * 1e12
        fig[f"{name}_width_max_ps"] = max(widths) * 1e12
        # delay tracking: each output rise follows the input rise one line delay earlier
        j = bisect.bisect_left(a, p[0][0]) - 1
        while j > 0 and p[0][0] - a[j] < 40e-12:
            j -= 1
        d_prev = p[0][0] - a[j]
        dmin, dmax = d_prev, d_prev
        for r, _, _ in p[1:]:
            j += 1
            if j >= len(a):
                break
            d = r - a[j]
            if abs(d - d_prev) > PERIOD / 2:
                n = round((d - d_prev) / PERIOD)
                fig["lost"] += 1
                where.append(f"{name} delay jumps {(d - d_prev) * 1e12:+.1f} ps at {r * 1e9:.3f} ns")
                j -= n if n else 0
                d = r - a[j]
            d_prev = d
            dmin, dmax = min(dmin, d), max(dmax, d)
        fig[f"{name}_delay_span_ps"] = (dmax - dmin) * 1e12
    # divider (clocked by mckb, levels/rx.sp): one c4m transition after every mckb rise, at
    # a fixed delay for each polarity; one ck2g_mon transition after every c4m rise
    for name, clk, outv in (("c4m", mckb, c4m), ("ck2g_mon", None, c2)):
        if clk is None:
            edges = [x for x in crossings(t, c4m, vdd / 2) if t_from <= x <= t_to]
        else:
            edges = [x for x in crossings(t, clk, vdd / 2) if t_from <= x <= t_to]
        trans = sorted([(x, 1) for x in crossings(t, outv, vdd / 2, True)]
                       + [(x, 0) for x in crossings(t, outv, vdd / 2, False)])
        tt = [x for x, _ in trans]
        delays = {0: [], 1: []}
        for e, e2 in zip(edges, edges[1:]):
            k0, k1 = bisect.bisect_right(tt, e), bisect.bisect_right(tt, e2)
            if k1 - k0 != 1:
                fig["divider"] += 1
                where.append(f"{name}: {k1 - k0} transitions after the clock edge at {e * 1e9:.3f} ns")
                continue
            delays[trans[k0][1]].append((tt[k0] - e, e))
        spread = 0.0
        for pol, dl in delays.items():
            if len(dl) < 0.4 * len(edges):
                raise ScanError(f"slips: only {len(dl)} {'rising' if pol else 'falling'} {name} transitions")
            med = sorted(x for x, _ in dl)[len(dl) // 2]
            off = [(x, e) for x, e in dl if abs(x - med) > DIV_TOL]
            fig["phase"] += len(off)
            for x, e in off[:5]:
                where.append(f"{name} {'rises' if pol else 'falls'} {(x - med) * 1e12:+.1f} ps off its median "
                             f"{med * 1e12:.1f} ps after the clock edge at {e * 1e9:.3f} ns")
            spread = max(spread, max(abs(x - med) for x, _ in dl))
        fig[f"{name}_delay_dev_ps"] = spread * 1e12
    # the updates' phases against the pad clock's rising crossings (at k PERIOD)
    bins = [0] * PHASE_BINS
    for tu, _, _ in ups:
        ph = (tu / PERIOD) % 1.0
        bins[int(ph * PHASE_BINS) % PHASE_BINS] += 1
    fig["phase_bins_min"] = min(bins)
    fig["slips"] = fig["lost"] + fig["runt"] + fig["divider"] + fig["phase"]
    return fig, where


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--header", required=True)
    ap.add_argument("--seeds", required=True)
    ap.add_argument("--run", required=True)
    ap.add_argument("--jobs", type=int, required=True)
    ap.add_argument("--floor", action="store_true", help="also run the scan deck with both copies frozen")
    ap.add_argument("--only", choices=("scan", "slips"), help="one deck alone (design runs)")
    ap.add_argument("--t-max", type=float, default=2.0, help="maximum step, ps (design runs; default 2)")
    args = ap.parse_args()
    if args.jobs < 1:
        sys.exit("blocks_scan: --jobs is at least 1")
    self0 = resource.getrusage(resource.RUSAGE_SELF)
    try:
        r = Run(args)
        r.t_max = args.t_max * 1e-12
        vdd = r.p["vdd"]
        jobs = []
        if args.only != "slips":
            lines, t_stop = r.scan_lines(False)
            jobs.append(("scan", r.deck("scan", "blocks_scan.sp", lines), "scan.dat", t_stop))
            if args.floor:
                lines, t_stop = r.scan_lines(True)
                jobs.append(("floor", r.deck("floor", "blocks_scan.sp", lines), "scan.dat", t_stop))
        slip_seeds = []
        if args.only != "scan":
            slip_seeds = sorted(int(n[1:]) for n in os.listdir(r.seeds)
                                if n[:1] == "s" and n[1:].isdigit()
                                and os.path.isfile(os.path.join(r.seeds, n, "netlist.sp")))
            if not slip_seeds:
                raise ScanError(f"no s<N>/netlist.sp in {r.seeds}")
            for seed in slip_seeds:
                lines, t_stop = r.slip_lines(seed)
                jobs.append((f"slips_s{seed}", r.deck(f"slips_s{seed}", "blocks_slips.sp", lines), "slips.dat",
                             t_stop))
        with concurrent.futures.ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
            futs = {name: pool.submit(r.simulate, name, folder, data, t_stop) for name, folder, data, t_stop in jobs}
            cols = {name: f.result() for name, f in futs.items()}
        if "scan" in cols:
            print(f"scan_seed = {SEED}")
            fig = scan_figures(cols["scan"], vdd, SCAN_T0, "scan")
            print(f"scan_disturb_ps = {fig['ps']:.4f}")
            print(f"scan_disturb_mv = {fig['input_sampled_mv']:.4f}")
            for k in ("input_even_mv", "input_odd_mv", "input_at_ns", "input_at_clock_mv", "vref_gnd_mv",
                      "vref_at_ns", "dck_shift_ps", "dckb_shift_ps", "dck_edges", "dckb_edges", "vdd_mv",
                      "vss_mv", "dq_mv", "vref_vss_mv", "input_mv"):
                v = fig[k]
                print(f"scan_{k} = {v}" if isinstance(v, int) else f"scan_{k} = {v:.4f}")
            print(f"scan_updates = {len(SCAN_STEPS)}")
        if "floor" in cols:
            fl = scan_figures(cols["floor"], vdd, SCAN_T0, "floor")
            print(f"scan_floor_ps = {fl['ps']:.6f}")
            print(f"scan_floor_mv = {fl['input_sampled_mv']:.6f}")
            print(f"scan_floor_vdd_mv = {fl['vdd_mv']:.6f}")
        if slip_seeds:
            ups = r.slip_schedule()
            total = {k: 0 for k in ("slips", "lost", "runt", "divider", "phase")}
            detail, per_seed = {}, []
            for seed in slip_seeds:
                sf, where = slip_figures(cols[f"slips_s{seed}"], vdd, ups)
                for w in where[:20]:
                    print(f"# seed {seed}: {w}")
                print(f"mdly_slips_s{seed} = {sf['slips']}")
                per_seed.append(sf["slips"])
                for k in total:
                    total[k] += sf[k]
                for k in ("mck_width_min_ps", "mckb_width_min_ps", "mck_delay_span_ps", "mckb_delay_span_ps",
                          "c4m_delay_dev_ps", "ck2g_mon_delay_dev_ps", "mck_width_max_ps", "mckb_width_max_ps"):
                    detail.setdefault(k, []).append(sf[k])
            mean = sum(per_seed) / len(per_seed)
            sigma = (sum((x - mean) ** 2 for x in per_seed) / (len(per_seed) - 1)) ** 0.5 if len(per_seed) > 1 else 0.0
            print(f"mdly_slips_worst = {max(per_seed)}")
            print(f"mdly_slips_mean = {mean:.2f}")
            print(f"mdly_slips_sigma = {sigma:.2f}")
            print(f"mdly_slips = {total['slips']}")
            for k in ("lost", "runt", "divider", "phase"):
                print(f"mdly_slips_{k} = {total[k]}")
            for k, v in detail.items():
                print(f"mdly_{k} = {(min(v) if 'width_min' in k else max(v)):.2f}")
            print(f"mdly_updates = {len(ups)}")
            print(f"mdly_phase_bins = {PHASE_BINS}")
            print(f"mdly_phase_bins_min = {sf['phase_bins_min']}")
            print(f"slips_seeds = {len(slip_seeds)}")
    except ScanError as e:
        sys.exit(f"blocks_scan: {e}")
    self1 = resource.getrusage(resource.RUSAGE_SELF)
    own = (self1.ru_utime - self0.ru_utime) + (self1.ru_stime - self0.ru_stime)
    print(f"cpu_min_blocks_scan = {(sum(r.cpu.values()) + own) / 60:.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""blocks_offset: the slicers' input offset after offcal's trim, over the mismatch seeds.

    benches/blocks_offset.py --corner C --header HEADER --seeds SEEDS_DIR --run RUN_DIR
                             [--jobs N] [--words W]

SEEDS_DIR holds s<N>/netlist.sp (benches/mismatch.py's output, one a seed); each seed's own
slicer copies slicer__xse (even, dck), slicer__xso (odd, dckb) and slicer__xsm (monitor,
mck) are used. Four decks a seed, all benches/blocks_offset.sp:
  cal_even, cal_odd, cal_monitor
            one DQ pad (pad and term cells) driven through 25 ohm with PRBS-7 at 16 Gb/s,
            0 to 200 mV at the pad, the three slicers on it: the one under calibration as
            transistors with its clock and q loads, the other two as their input capacitance
            on the pad and on their reference. rtl/offcal.sv itself runs in the loop (d_cosim
            with Icarus, wrapper offcal_bench below) with CalWords = W (default 4, the
            logic's), one decision a word: even and odd at dref's DrefMid, then the monitor
            at mref 8, 24, 40 and 56, each walk from TrimMid as the logic walks it, one slicer
            at a time. offcal enters each deck at its first slicer (the logic's state on
            entering that walk) and the deck stops when offcal leaves its last. offcal's clock
            runs one edge a decision at the phase of the slicer under calibration; after a
            trim change one decision is not read (offcal's settle state), and after a change
            of cal or mref one more (the logic's blank).
  residual  cal off, pad quiet, each case a copy of its slicer on its own pad: even and odd
            at dref's mid-swing voltage (code 28 on the ladder's nominal transfer
            vdd x (20 + 35 code) / 7000) with their trims, the monitor at 10, 100 and 200 mV
            with the trim of the band of mref's code at that voltage (code = the nearest on
            the same transfer, band = code / 16). A search per case: 2 decisions to start,
            then the pad steps by 16 mV halving each decision (reach +-32 mV). The offset
            (pad minus ref pin where q toggles) is the middle of the bracket between the
            highest input read 0 and the lowest read 1, both read 6 ps before the slicer's
            clock edge; the bracket must close within RESOLUTION.
Prints per seed trim_<case>_s<N>, offset_<case>_s<N>_mv, cal_fail_s<N> (slicers whose walk
found no toggle: offcal's fail bits), per case worst, mean and sigma over the seeds, then
offset_trimmed_mv (largest |offset| over seeds and cases), offset_seeds and
cpu_min_blocks_offset. Exits non-zero when a deck fails, offcal does not finish, or a search
does not bracket its toggle. --jobs ngspice processes at once (1 or 2). A deck that stops on
"timestep too small" at the 2 ps step runs again at 1 ps (decks_at_1ps counts them; tt needs
it: doc/notes/blocks-offset-cosim.md). Cost: doc/notes/offset-bench-cost.md.
"""
import argparse
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lane  # noqa: E402  (prbs7, wrap, header_params)
import model_decks  # noqa: E402  (deck folders, ngspice runs)

DECK = os.path.join(ROOT, "benches", "blocks_offset.sp")
RTL = os.path.join(ROOT, "rtl")
PERIOD = 125e-12
T_DCK = 100e-12            # dck's source starts rising; the slicer's ck crosses ~21 ps later
EDGE = 129e-12             # offcal's edge this long after the source's start (ck + ~108 ps)
T_START = 350e-12          # offcal's reset released
PAD_HIGH = 0.2             # PRBS high level at the pad, V
DREF_CODE = 28             # DrefMid
MON_CASES = (("m10", 0.010), ("m100", 0.100), ("m200", 0.200))
CASES = ("e", "o") + tuple(c for c, _ in MON_CASES)
SEARCH_START = 2           # decisions before the search's first
SEARCH_STEPS = 10          # 16 mV, halving
SEARCH_FIRST = 16e-3
RESOLUTION = 0.25e-3
T_CAL_MAX = 120e-9         # offcal's 6 walks of at most 64 codes end well before this
# calibration decks: name, offcal's first and last slicer (0 even, 1 odd, 2..5 monitor bands);
# the deck's phase is its index
CAL_DECKS = (("cal_even", 0, 0), ("cal_odd", 1, 1), ("cal_monitor", 2, 5))
# offcal's edge after each deck's slicer clock: even, odd half a period later, monitor 20 ps
PHASES = (0.0, PERIOD / 2, 20e-12)
# a slicer not under calibration: its capacitance on the pad and on its reference (tb_slicer at
# tt, cells/slicer.sp), times cscale
CIN_SLICER = 0.71e-15
BAD = re.compile(r"^(error|fatal)|timestep too small|aborted|singular matrix|no convergence"
                 r"|gmin stepping failed|^\s*\w+\s*=\s*failed", re.I)

# offcal in the loop. Each bit of a word carries the one decision sampled before the edge;
# the monitor takes its band's trim as rtl/erdwin_logic.sv gives it; a change of cal or
# mref holds settled low for one edge (the logic's blank, 20 ns there).
OFFCAL_BENCH = r"""`timescale 1ps/1fs
// offcal_bench: rtl/offcal.sv driving the offset bench's slicer under calibration (d_cosim).
// Its edges and reset come from the deck's sources, so the simulator schedules every event.
// offcal starts its walks at slicer First (its state on entering that walk: the slicer
// index set once, trims at TrimMid) and the run ends when it leaves slicer Last.
module offcal_bench import erdwin_pkg::*; #(
  parameter int CalWords = 4, parameter int First = 0, parameter int Last = 5
) (
  input  wire               clk, rst_n, q,
  output logic              cal_e, cal_o, cal_m,
  output logic [CodeW-1:0]  trim_e, trim_o, trim_m, mref,
  output logic              mref_load, done
);
  logic run = 0, done_c, fail_e, fail_o, ended = 0, done_seen = 0;
  initial $timeformat(-12, 0, "", 0);
  always @(posedge clk or negedge rst_n) run <= rst_n;

  logic cal_e_c, cal_o_c, cal_m_c;
  logic [CodeW-1:0] trim_e_c, trim_o_c, mref_c, mref_q;
  logic [3:0][CodeW-1:0] band_c;
  logic [3:0] fail_m;
  logic cal_e_q, cal_o_q, cal_m_q, settled;

  // q feeds every bit of both words; offcal reads only the slicer it calibrates
  offcal #(.CalWords(CalWords)) u_offcal (
    .clk_i(clk), .rst_ni(rst_n), .run_i(run),
    .raw_i({32{q}}), .raw_valid_i(1'b1), .mon_i({16{q}}), .mon_valid_i(1'b1),
    .data_settled_i(settled), .mon_settled_i(settled),
    .trim_e_o(trim_e_c), .trim_o_o(trim_o_c), .trim_band_o(band_c),
    .cal_e_o(cal_e_c), .cal_o_o(cal_o_c), .cal_m_o(cal_m_c), .mref_o(mref_c),
    .fail_e_o(fail_e), .fail_o_o(fail_o), .fail_m_o(fail_m), .done_o(done_c));

  // enter slicer First's walk: set offcal's slicer index once, before its first read
  initial if (First != 0) begin
    wait (u_offcal.st_q == u_offcal.CalSettle);
    #1 force u_offcal.slicer_q = 3'(First);
    #1 release u_offcal.slicer_q;
  end

  // settled one edge after a change of cal or mref (the logic blanks 20 ns)
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_e_q <= 0; cal_o_q <= 0; cal_m_q <= 0; mref_q <= DrefMid;
    end else begin
      cal_e_q <= cal_e_c; cal_o_q <= cal_o_c; cal_m_q <= cal_m_c; mref_q <= mref_c;
    end
  assign settled = ({cal_e_c, cal_o_c, cal_m_c, mref_c} == {cal_e_q, cal_o_q, cal_m_q, mref_q});

  assign cal_e = cal_e_c;
  assign cal_o = cal_o_c;
  assign cal_m = cal_m_c;
  assign trim_e = trim_e_c;
  assign trim_o = trim_o_c;
  assign mref = mref_c;
  assign trim_m = band_c[mref_c[CodeW-1 -: 2]];
  assign mref_load = (mref_c != mref_q);
  assign done = done_seen;   // one edge after the result line below

  always @(posedge clk)
    if (rst_n && u_offcal.st_q == u_offcal.CalObserve && u_offcal.words_q == 3'(CalWords - 1))
      // the decision as offcal makes it: at least half the bits of its words are 1
      $display("offcal_read t=%0t slicer=%0d trim=%0d q=%0d", $time, u_offcal.slicer_q,
               u_offcal.trim_q[u_offcal.slicer_q],
               int'(u_offcal.ones_q) + $countones(u_offcal.obs_bits) >= CalWords * 8);
  always @(posedge clk) begin
    if (ended) done_seen <= 1;
    if (!ended && rst_n && (done_c || (u_offcal.st_q == u_offcal.CalSettle && int'(u_offcal.slicer_q) > Last))) begin
      ended <= 1;
      $display("offcal_done t=%0t trim_e=%0d trim_o=%0d band0=%0d band1=%0d band2=%0d band3=%0d fail_e=%0d fail_o=%0d fail_m=%0d",
               $time, trim_e_c, trim_o_c, band_c[0], band_c[1], band_c[2], band_c[3], fail_e, fail_o, fail_m);
    end
  end
endmodule
"""


class OffsetError(Exception):
    pass


def ladder(vdd, code):
    """The ladder's nominal transfer (cells/refdac.sp: 20 ohm + 63 x 35 ohm + 4775 ohm)."""
    return vdd * (20 + 35 * code) / 7000.0


def ladder_code(vdd, v):
    return min(63, max(0, round((v * 7000.0 / vdd - 20) / 35)))


def bpwl(name, node, pts):
    """A B source pwl (no breakpoints), held flat 1 us past its last point."""
    pts = list(pts) + [(pts[-1][0] + 1e-6, pts[-1][1])]
    body = ", ".join(f"{t:.6e}, {v:.6g}" for t, v in pts)
    return lane.wrap(f"V = pwl(time, {body})", f"B{name} {node} 0")


def compile_offcal(run, words):
    """offcal_bench_<deck>.vvp in run: the wrapper with rtl/offcal.sv, one for each deck."""
    src = os.path.join(run, "offcal_bench.sv")
    with open(src, "w") as f:
        f.write(OFFCAL_BENCH)
    for name, first, last in CAL_DECKS:
        params = {"CalWords": words, "First": first, "Last": last}
        cmd = ["iverilog", "-g2012", "-gsupported-assertions", "-I", RTL, "-s", "offcal_bench",
               "-o", os.path.join(run, f"offcal_bench_{name}.vvp")]
        cmd += [f"-Poffcal_bench.{k}={v}" for k, v in params.items()]
        cmd += [os.path.join(RTL, "erdwin_pkg.sv"), os.path.join(RTL, "offcal.sv"), src]
        r = subprocess.run(cmd, capture_output=True, text=True)
        errs = [l for l in (r.stdout + r.stderr).splitlines() if "unique/unique0 qualities are ignored" not in l]
        if r.returncode != 0 or errs:
            raise OffsetError(f"iverilog on rtl/offcal.sv failed: {' '.join(errs)[:300]}")


class Seed:
    def __init__(self, args, hp, n, netlist):
        self.args, self.hp, self.n, self.netlist = args, hp, n, netlist
        self.dir = os.path.join(args.run, f"s{n}")
        self.cpu, self.rerun = {}, []

    def folder(self, name):
        return model_decks.deck_folder(os.path.join(self.dir, name))

    def params(self, phase, trims):
        vdd = self.hp["vdd"]
        p = {"phase": phase, "t_phase": f"{(PHASES[phase] if phase < 3 else 0.0):.4e}",
             "cin_slicer": f"{CIN_SLICER * self.hp['cscale']:.4e}",
             "t_dck": f"{T_DCK:.4e}", "t_edge": f"{T_DCK + EDGE:.4e}",
             "t_start": f"{T_START:.4e}", "vdref": f"{ladder(vdd, DREF_CODE):.6f}",
             "vmref0": f"{ladder(vdd, DREF_CODE):.6f}"}
        for c in CASES:
            p[f"trim_{c}"] = trims.get(c, 32)
        for c, v in MON_CASES:
            p[f"v_{c}"] = f"{v:.6f}"
        return ".param " + " ".join(f"{k}={v}" for k, v in p.items())

    def run_deck(self, name, lines, stop_done):
        """Run a deck; one that stops on "timestep too small" at the 2 ps step is run again at
        1 ps (toolchain: ASAP7 may need 1 ps; at tt the calibration deck stopped as a q edge
        crossed, doc/notes/blocks-offset-cosim.md), and counted in self.rerun."""
        d = self.folder(name)
        for tmax in ("2p", "1p"):
            with open(os.path.join(d, "deck.sp"), "w") as f:
                f.write("\n".join(l.replace("tran 2p ", f"tran {tmax} ") for l in lines) + "\n")
            log_path = os.path.join(d, "deck.log")
            rc, cpu, text = model_decks.run_ngspice(d)
            self.cpu[name] = self.cpu.get(name, 0.0) + cpu
            bad = [l.strip() for l in text.splitlines() if BAD.search(l)]
            if tmax == "2p" and rc == 0 and any("timestep too small" in l.lower() for l in bad):
                self.rerun.append(name)
                continue
            break
        # the calibration deck is halted by `stop when` at offcal's done: that is its end
        interrupted = "simulation interrupted" in text
        if rc != 0 or bad or "DECK-COMPLETE" not in text or (interrupted and not stop_done):
            raise OffsetError(f"seed {self.n} {name}: ngspice failed (exit {rc}) {bad[:3]}; see {log_path}")
        return d, text

    def calibrate(self):
        vdd, rscale = self.hp["vdd"], self.hp["rscale"]
        bits = lane.prbs7(0x5A ^ self.n, int(T_CAL_MAX / (PERIOD / 2)) + 2)
        high = PAD_HIGH * (25 + 50 * rscale) / (50 * rscale)   # source behind 25 ohm into the term
        pts = [(0.0, high * bits[0])]
        for k in range(1, len(bits)):
            if bits[k] != bits[k - 1]:
                t = T_START + k * PERIOD / 2
                pts += [(t, high * bits[k - 1]), (t + lane.T_EDGE, high * bits[k])]
        self.trims = {"e": 32, "o": 32, "band": [32] * 4}
        self.fails = {"e": 0, "o": 0, "m": [0] * 4}
        self.t_cal, self.reads = 0.0, []
        for phase, (name, first, last) in enumerate(CAL_DECKS):
            d = self.folder(name)
            vvp = os.path.join(d, "offcal_bench.vvp")
            if not os.path.exists(vvp):
                os.symlink(os.path.join(self.args.run, f"offcal_bench_{name}.vvp"), vvp)
            lines = [f"blocks_offset {name}: corner {self.args.corner}, seed {self.n}",
                     f".include {self.args.header}", f".include {self.netlist}",
                     self.params(phase, {}), f".include {self.args.deck}", bpwl("prbs", "prbs", pts),
                     ".save v(done) v(dq)",
                     ".option klu method=gear abstol=1e-10 vntol=1e-5 xtrtol=7",
                     ".control", f"stop when v(done) > {vdd / 2:.4f}", f"tran 2p {T_CAL_MAX:.4e} uic",
                     "echo DECK-COMPLETE", "quit", ".endc", ".end"]
            d, text = self.run_deck(name, lines, True)
            reads = [tuple(int(x) for x in m.groups()) for m in
                     re.finditer(r"offcal_read t=(\d+) slicer=(\d+) trim=(\d+) q=(\d+)", text)]
            m = re.search(r"offcal_done t=(\d+) trim_e=(\d+) trim_o=(\d+) band0=(\d+) band1=(\d+) "
                          r"band2=(\d+) band3=(\d+) fail_e=(\d+) fail_o=(\d+) fail_m=(\d+)", text)
            if not m:
                raise OffsetError(f"seed {self.n} {name}: offcal did not finish within {T_CAL_MAX * 1e9:.0f} ns; "
                                  f"see {os.path.join(d, 'deck.log')}")
            g = [int(x) for x in m.groups()]
            self.t_cal += g[0] * 1e-12
            if first == 0:
                self.trims["e"], self.fails["e"] = g[1], g[7]
            if first <= 1 <= last:
                self.trims["o"], self.fails["o"] = g[2], g[8]
            for b in range(4):
                if first <= b + 2 <= last:
                    self.trims["band"][b], self.fails["m"][b] = g[3 + b], (g[9] >> b) & 1
            if any(not first <= sl <= last for _, sl, _, _ in reads):
                raise OffsetError(f"seed {self.n} {name}: offcal read a slicer outside {first}..{last}")
            self.reads += reads
        reads = self.reads
        # each walk as offcal.sv makes it, re-checked from the reads: start 32, first q sets
        # the direction, kept code the lowest read 0
        for s in range(6):
            walk = [(tr, q) for _, sl, tr, q in reads if sl == s]
            kept = self.trims["e"] if s == 0 else self.trims["o"] if s == 1 else self.trims["band"][s - 2]
            fail = self.fails["e"] if s == 0 else self.fails["o"] if s == 1 else self.fails["m"][s - 2]
            if not walk or walk[0][0] != 32:
                raise OffsetError(f"seed {self.n}: slicer {s}'s walk does not start at 32")
            if not fail:
                up = walk[0][1] == 1
                expect = walk[-1][0] if up else walk[-1][0] + 1
                if expect != kept:
                    raise OffsetError(f"seed {self.n}: slicer {s} kept {kept}, its reads give {expect}")

    def residual(self):
        vdd = self.hp["vdd"]
        band = {c: ladder_code(vdd, v) // 16 for c, v in MON_CASES}
        trims = {"e": self.trims["e"], "o": self.trims["o"]}
        for c, _ in MON_CASES:
            trims[c] = self.trims["band"][band[c]]
        self.band, self.res_trims = band, trims
        # search pulses: after decision k (source start t_k), 32 ps ending 3 ps after t_k+1
        n_dec = SEARCH_START + SEARCH_STEPS + 1
        t_stop = T_DCK + (n_dec + 1) * PERIOD
        lines = [f"blocks_offset residual: corner {self.args.corner}, seed {self.n}",
                 f".include {self.args.header}", f".include {self.netlist}",
                 self.params(3, trims), f".include {self.args.deck}"]
        for node, shift in (("ge", 0.0), ("go", PERIOD / 2), ("gm", 20e-12)):
            pts = [(0.0, 0.0)]
            for i in range(SEARCH_STEPS):
                k = SEARCH_START + i
                t = T_DCK + shift + k * PERIOD
                cur = SEARCH_FIRST * 0.5 ** i * 1e-12 / 30e-12
                pts += [(t + 90e-12, 0.0), (t + 91e-12, cur), (t + 121e-12, cur), (t + 122e-12, 0.0)]
            lines.append(bpwl(node, node, pts))
        vecs = []
        for c in CASES:
            vecs += [f"v(in_{c})", f"v(ref_{c})", f"v(q_{c})"]
        lines += [".save " + " ".join(vecs),
                  ".option klu method=gear abstol=1e-10 vntol=1e-5",
                  ".control", f"tran 2p {t_stop:.4e} uic", "set wr_singlescale",
                  "wrdata residual.dat " + " ".join(vecs), "echo DECK-COMPLETE", "quit", ".endc", ".end"]
        d, _ = self.run_deck("residual", lines, False)
        rows = []
        with open(os.path.join(d, "residual.dat")) as f:
            for line in f:
                w = line.split()
                if w and not w[0][0].isalpha():
                    rows.append([float(x) for x in w])
        if not rows:
            raise OffsetError(f"seed {self.n}: residual.dat is empty")
        cols = list(zip(*rows))
        t = cols[0]

        def at(col, tt):
            # linear interpolation on the time axis
            lo, hi = 0, len(t) - 1
            while hi - lo > 1:
                mid = (lo + hi) // 2
                if t[mid] <= tt:
                    lo = mid
                else:
                    hi = mid
            f = (tt - t[lo]) / (t[hi] - t[lo]) if t[hi] > t[lo] else 0.0
            return col[lo] + f * (col[hi] - col[lo])

        self.offsets, self.resolution = {}, {}
        for j, c in enumerate(CASES):
            vin, vref, q = cols[1 + 3 * j], cols[2 + 3 * j], cols[3 + 3 * j]
            shift = PERIOD / 2 if c == "o" else 20e-12 if c.startswith("m") else 0.0
            zero, one = [], []
            for k in range(SEARCH_START, n_dec):
                t_in = T_DCK + shift + k * PERIOD + 15e-12       # 6 ps before the slicer's ck
                t_q = T_DCK + shift + (k + 1) * PERIOD + 15e-12  # before the next decision resolves
                diff = at(vin, t_in) - at(vref, t_in)
                (one if at(q, t_q) > vdd / 2 else zero).append(diff)
            if not zero or not one:
                raise OffsetError(f"seed {self.n} case {c}: the search did not bracket the toggle "
                                  f"(reach +-{2 * SEARCH_FIRST * 1e3:.0f} mV); see {d}")
            lo, hi = max(zero), min(one)
            if hi - lo > RESOLUTION or hi < lo - RESOLUTION:
                raise OffsetError(f"seed {self.n} case {c}: bracket {lo * 1e3:.3f} .. {hi * 1e3:.3f} mV "
                                  f"is not within {RESOLUTION * 1e3} mV; see {d}")
            self.offsets[c] = 0.5 * (lo + hi)
            self.resolution[c] = abs(hi - lo)

    def run(self):
        self.calibrate()
        self.residual()
        return self


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--header", required=True)
    ap.add_argument("--seeds", required=True)
    ap.add_argument("--run", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--words", type=int, default=4, help="offcal's CalWords, one decision a word")
    args = ap.parse_args()
    args.run = os.path.abspath(args.run)
    args.header = os.path.abspath(args.header)
    t0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if not os.path.isfile(args.header):
            raise OffsetError(f"no header {args.header}")
        hp = lane.header_params(args.header)
        for k in ("vdd", "rscale", "cscale", "wscale"):
            if k not in hp:
                raise OffsetError(f".param {k} missing in {args.header}")
        seeds = []
        for name in os.listdir(args.seeds):
            m = re.fullmatch(r"s(\d+)", name)
            if m and os.path.isfile(os.path.join(args.seeds, name, "netlist.sp")):
                seeds.append((int(m.group(1)), os.path.abspath(os.path.join(args.seeds, name, "netlist.sp"))))
        seeds.sort()
        if not seeds:
            raise OffsetError(f"no s<N>/netlist.sp in {args.seeds}")
        for _, nl in seeds:
            text = open(nl).read()
            for copy in ("slicer__xse", "slicer__xso", "slicer__xsm"):
                if f".subckt {copy} " not in text:
                    raise OffsetError(f"{nl} has no {copy}")
        os.makedirs(args.run, exist_ok=True)
        # the decks include this copy, so an edit of the template cannot reach a run under way
        args.deck = os.path.join(args.run, "blocks_offset.sp")
        with open(DECK) as f, open(args.deck, "w") as g:
            g.write(f.read())
        compile_offcal(args.run, args.words)
        jobs = max(1, min(2, args.jobs))
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
            done = list(ex.map(lambda s: Seed(args, hp, *s).run(), seeds))
    except OffsetError as e:
        sys.exit(f"blocks_offset: {e}")
    fails = 0
    for s in done:
        n = s.n
        print(f"trim_e_s{n} = {s.trims['e']}")
        print(f"trim_o_s{n} = {s.trims['o']}")
        for b in range(4):
            print(f"trim_m{b}_s{n} = {s.trims['band'][b]}")
        nf = s.fails["e"] + s.fails["o"] + sum(s.fails["m"])
        fails += nf
        print(f"cal_fail_s{n} = {nf}")
        print(f"cal_ns_s{n} = {s.t_cal * 1e9:.2f}")
        for c in CASES:
            print(f"offset_{c}_s{n}_mv = {s.offsets[c] * 1e3:.3f}")
    for c in CASES:
        v = [s.offsets[c] * 1e3 for s in done]
        mean = sum(v) / len(v)
        sigma = math.sqrt(sum((x - mean) ** 2 for x in v) / (len(v) - 1)) if len(v) > 1 else 0.0
        print(f"offset_{c}_worst_mv = {max(abs(x) for x in v):.3f}")
        print(f"offset_{c}_mean_mv = {mean:.3f}")
        print(f"offset_{c}_sigma_mv = {sigma:.3f}")
    for c, v in MON_CASES:
        print(f"offset_{c}_band = {done[0].band[c]}")
    print(f"offset_resolution_max_mv = {max(max(s.resolution.values()) for s in done) * 1e3:.3f}")
    print(f"cal_fails = {fails}")
    print(f"offset_trimmed_mv = {max(abs(s.offsets[c]) for s in done for c in CASES) * 1e3:.3f}")
    print(f"offset_seeds = {len(done)}")
    print(f"decks_at_1ps = {sum(len(s.rerun) for s in done)}")
    print(f"cpu_min_cal = {sum(s.cpu[n] for s in done for n, _, _ in CAL_DECKS) / 60:.2f}")
    print(f"cpu_min_residual = {sum(s.cpu['residual'] for s in done) / 60:.2f}")
    t1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (t1.ru_utime + t1.ru_stime - t0.ru_utime - t0.ru_stime)
    print(f"cpu_min_blocks_offset = {cpu / 60:.2f}")


if __name__ == "__main__":
    main()

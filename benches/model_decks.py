#!/usr/bin/env python3
"""model_decks: the block decks that give the link model its parameters, one corner and seed.

    benches/model_decks.py [--corner C] [--seed S] [--run DIR] [--params DIR] [--header F]
                           [--netlist F] [--jobs N] [--ladders]

--header is the corner header (default: $SIGNOFF_HEADER, else benches/header.py's output);
--netlist the cells and levels with this seed's mismatch, as benches/mismatch.py writes them
(default: mismatch.py run here on $SIGNOFF_NETLIST, else on cells/*.sp); --run the folder
for the decks (default: $SIGNOFF_DIR, else build/run/blocks/<corner>_s<seed>); --params
where the finished parameter folder goes (default RUN/params). Decks, --jobs (1 to 4,
default 3) ngspice processes at once, a fixed count whatever else the machine runs; every
deck is simulated afresh in each run (no output is kept for a later one). --ladders runs the
dac deck alone and prints both ladders' rows (model_params dac), with no parameter folder:
  pulse       TX level, bumps, chan3 for data and clock, the seven neighbours as in the lane,
              RX pads and terminations with the slicers' and ckamp's input loads; all bits 0
              up to T_QUIET, then lone 1s: the victim at wire index N_EVEN and N_ODD, the
              neighbours at M_AGGR (about 1 ns apart at the RX pad); the quiet lane is the
              run before T_QUIET, repeated (model_params)
  dac         both ladders per code, one operating point a code
  toggle_*    toggle point per trim code: a search loop on the input, 24 decisions at code
              0 reaching +-54 mV (the whole trim range) and 1 + 3 a code after it (the first
              lets the trim settle; 1 + 4 at codes that carry into bit 2 or above), each code
              starting from the last code's point plus the step the trim's weights predict
  cal         cal high, trim walked over the zero code +-6, two decisions a code
  aperture    toggle shift against the arrival of a 20 mV input step, 10 arrival times
  clock_lo    the rx level (ladders as ideal sources) from the lane's .ic, its ck pad
              replaying the pulse deck's quiet v(ckr) from t = 0, its dq pad a PRBS-7 through
              50 ohm, both delay lines at code 0 to T_HOLD, then one code more every STEP;
              each slicer at its calibrated trim, the code nearest zero of its toggle table
              (the monitor's band 1, MREF's), so its decisions are the dq bits; insertion,
              decisions and words read from edges after T_SETTLE
  clock_hi    the same from code 32 to 63, the demuxes replaced by their loads on the clocks
  dcc         yb's trim step and the sensor's settled offset on this seed's copies
              (dcc_figures, after the others), for model_params build's --dcc-step-ps and
              --dcc-offset-ps
The clock decks start once the pulse deck and the toggle decks of those slicers are done
(toggle_eo and toggle_m01 end before the pulse deck).
build/bin/model_params turns their waveforms into params.txt and the .dat files (the
parameter table of the interfaces page). Prints each deck's CPU seconds; exits non-zero on
any failure. Cost, seed 1, 3 processes: 13.2 to 14.2 CPU minutes a corner in the model
bench of the CI run of bbbdae0, about 5.3 minutes of wall time, set by the pulse deck and
then a clock deck (with the 1.6 ns hold it was 669 CPU s at tt: doc/notes/blocks-decks.md);
8.2 to 12.2 CPU minutes a seed at ss_hot in make model-seeds (doc/model_seeds.md).
start_end and start_params (for benches/bench.py) take the dividers' start state from the
lane's own run: the lane writes its rx clock path, and model_params reads the first
divider edges from its first nanoseconds.
"""
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lane  # noqa: E402  (the lane's time axis, sources and start state)
import dcc_runs  # noqa: E402  (tb_dcc.sp's trim and sensor runs)

UI, PERIOD, WORD = lane.UI, lane.PERIOD, lane.WORD
T_WORD0 = lane.T_C2_FIRST + lane.T_LAUNCH
T_NB0 = lane.T_I0 + lane.T_NB
N_EVEN, N_ODD, M_AGGR = 34, 51, 76      # lone 1s about 1 ns apart at the RX pad
T_QUIET = T_WORD0 + (N_EVEN // 8) * WORD - 20e-12   # before the first lone 1's word launches
T_PULSE_STOP = 6.2e-9
T_STEADY = 2.0e-9                        # t_ck0 is the first rising crossing after this
# The clock decks hold their first code until T_HOLD and count insertion, decisions and
# words only from edges after T_SETTLE: the rx level's start from the lane's .ic moves the
# pad-to-dck delay by about 10 ps over its first 2 ns at ss_hot, so a hold to 1.6 ns read
# the first code of clock_hi 4 ps long (doc/notes/model-clock-deck-settling.md), and its
# first dck pulses are short (doc/notes/model-clock-deck-trims.md)
T_HOLD = 3.2e-9
T_SETTLE = 2.6e-9
STEP = 190e-12                           # then one unit more every STEP (see clock_deck)
RAMP = 20e-12                            # code edges
DREF = MREF = 28
DCC_CODE = 16                           # data line's yb trim at nominal: the model moves dckb by (code - 16) x dcc_step_ps
START_EDGES = 24                         # lane's start window: pad edges past the arrival (start_end)
CK_R0 = 100e-12                          # slicer decks: the clock source rises at CK_R0 + k PERIOD
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
# trim bit weights of the even slicer (tt, seed 0, first run of these decks), mV; a search
# predicts code c from code c - 1 by the weight of the bit that c sets less those it clears
TRIM_WEIGHTS = [1.081, 2.361, 6.476, 13.449, 24.018, 48.495]
TRIM_CODE0 = -46.89
# the monitor bands against the even slicer (same tt run): ref at 8, 24, 40, 56
BAND_SCALE = [0.80, 0.95, 1.15, 1.39]
BAD = re.compile(r"^(error|fatal)|simulation interrupted|timestep too small|aborted|singular matrix"
                 r"|no convergence|gmin stepping failed|^\s*\w+\s*=\s*failed", re.I)


def deck_folder(path):
    """A deck's folder with its .spiceinit: the ASAP7 OSDI models, one thread a run."""
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, ".spiceinit"), "w") as f:
        f.write(f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    return path


def run_ngspice(folder):
    """ngspice -b on folder/deck.sp, its output into folder/deck.log; returns the exit code,
    the run's CPU seconds and the log's text (carriage returns as line ends)."""
    log_path = os.path.join(folder, "deck.log")
    with open(log_path, "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(proc.pid, 0)
    text = open(log_path, errors="replace").read().replace("\r", "\n")
    return os.waitstatus_to_exitcode(status), ru.ru_utime + ru.ru_stime, text


def wrap(text, first):
    return lane.wrap(text, first)


def bpwl(name, node, pts, ref="0"):
    """A B source holding a piecewise-linear function of time. Unlike a PWL source it sets
    no breakpoints: a PWL corner every 2 ps cut ngspice's step to a tenth of that after each
    corner and made the clock deck three times slower (doc/notes/blocks-decks.md). ngspice
    extends a B source's pwl past its last point along the last segment, so a flat point
    1 us later ends every list (without it a trim bit ran away to 30 V)."""
    pts = list(pts) + [(pts[-1][0] + 1e-6, pts[-1][1])]
    body = ", ".join(f"{t:.6e}, {v:.6g}" for t, v in pts)
    return wrap(f"V = pwl(time, {body})", f"B{name} {node} {ref}")


def trim_step(c):
    """Predicted toggle change from code c - 1 to code c, mV (even slicer's weights)."""
    k = 0
    while (c - 1) >> k & 1:
        k += 1
    return TRIM_WEIGHTS[k] - sum(TRIM_WEIGHTS[:k])


class DeckError(Exception):
    pass


class Decks:
    def __init__(self, args):
        self.corner, self.seed = args.corner, args.seed
        self.run = os.path.abspath(args.run or os.environ.get("SIGNOFF_DIR") or os.path.join(
            ROOT, "build", "run", "blocks", f"{self.corner}_s{self.seed}"))
        os.makedirs(self.run, exist_ok=True)
        self.params_dir = os.path.abspath(args.params or os.path.join(self.run, "params"))
        self.cpu, self.wall, self.rerun = {}, {}, []
        self.header, self.netlist = args.header, args.netlist

    # ---- setup
    def prepare(self):
        run = self.run
        if not self.header:
            self.header = os.environ.get("SIGNOFF_HEADER")
        if not self.header:
            self.header = os.path.join(run, "header.spice")
            with open(self.header, "w") as f:
                f.write(subprocess.run([sys.executable, os.path.join(ROOT, "benches", "header.py"), self.corner],
                                       check=True, capture_output=True, text=True).stdout)
        self.p = lane.header_params(self.header)
        for k in ("vdd", "vddq", "rscale", "cscale", "wscale"):
            if k not in self.p:
                raise DeckError(f".param {k} missing in {self.header}")
        if not self.netlist:
            cells = os.environ.get("SIGNOFF_NETLIST")
            if not cells:
                cells = os.path.join(run, "cells.spice")
                with open(cells, "w") as f:
                    for c in sorted(os.listdir(os.path.join(ROOT, "cells"))):
                        if c.endswith(".sp"):
                            f.write(open(os.path.join(ROOT, "cells", c)).read())
            mm = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "mismatch.py"), cells,
                                 os.path.join(ROOT, "levels"), str(self.seed), os.path.join(run, "mm")],
                                capture_output=True, text=True)
            if mm.returncode != 0:
                raise DeckError(f"mismatch.py failed: {mm.stderr.strip()}")
            print(mm.stdout.strip())
            self.netlist = os.path.join(run, "mm", "netlist.sp")
        for f in (self.header, self.netlist):
            if not os.path.isfile(f):
                raise DeckError(f"no file {f}")
        lane.kit_buffer(os.path.join(run, "kitbuf.spice"))

    def folder(self, name):
        return deck_folder(os.path.join(self.run, name))

    def includes(self, channel=True, kit=False):
        d = [f".include {self.header}", f".include {self.netlist}"]
        if channel:
            for fn in sorted(os.listdir(os.path.join(ROOT, "channel"))):
                if fn.endswith(".sp"):
                    d.append(f".include {os.path.join(ROOT, 'channel', fn)}")
        if kit:
            d.append(f".include {os.path.join(self.run, 'kitbuf.spice')}")
        return d

    # ---- running
    def check_log(self, name, rc):
        """The run must reach DECK-COMPLETE with no error in its log: ngspice runs the control
        block (and prints DECK-COMPLETE) even after a transient aborted."""
        log_path = os.path.join(self.run, name, "deck.log")
        text = open(log_path, errors="replace").read().replace("\r", "\n")
        lines = text.splitlines()
        if name == "dac":
            # a singular matrix at an operating point is solved by gmin stepping (floating
            # tree nodes); every op must then complete it, and dac.txt names each op's plot
            starts = sum("Starting dynamic gmin stepping" in l for l in lines)
            done = sum("Dynamic gmin stepping completed" in l for l in lines)
            if starts != done:
                raise DeckError(f"dac: {starts - done} operating points did not finish gmin stepping; see {log_path}")
            lines = [l for l in lines if "singular matrix" not in l]
        bad = [l.strip() for l in lines if BAD.search(l)]
        if rc != 0 or bad or "DECK-COMPLETE" not in text:
            raise DeckError(f"{name}: ngspice failed (exit {rc}) {bad[:3]}; see {log_path}")

    def simulate(self, name, deck_lines, outputs):
        """Run a deck at the 2 ps step; one that stops on "timestep too small" runs again at
        1.5 ps, then 1 ps (toolchain: ASAP7 may need 1 ps; clock_lo at ff_cold stopped at
        2 ps and at 1 ps on the same slicer reset, and ran at 1.5 ps:
        doc/notes/model-decks-timestep.md). Reruns are counted in self.rerun."""
        d = self.folder(name)
        log_path = os.path.join(d, "deck.log")
        t0 = time.time()
        self.cpu[name] = 0.0
        for tmax in ("2p", "1.5p", "1p"):
            with open(os.path.join(d, "deck.sp"), "w") as f:
                f.write("\n".join(l.replace(".tran 2p ", f".tran {tmax} ") for l in deck_lines) + "\n")
            rc, cpu, text = run_ngspice(d)
            self.cpu[name] += cpu
            if tmax != "1p" and rc == 0 and "timestep too small" in text.lower():
                self.rerun.append(f"{name}@{tmax}")
                continue
            break
        self.wall[name] = time.time() - t0
        self.check_log(name, rc)
        for o in outputs:
            if not os.path.exists(os.path.join(d, o)):
                raise DeckError(f"{name}: {o} was not written; see {log_path}")
        print(f"cpu_s_{name} = {self.cpu[name]:.1f}  (wall {self.wall[name]:.0f} s)", flush=True)
        return d

    # ---- pulse deck
    def pulse_deck(self):
        vdd, vddq = self.p["vdd"], self.p["vddq"]
        n_words = int((T_PULSE_STOP - T_WORD0) / WORD) + 2
        victim = [0] * (8 * n_words)
        nb = [0] * int(T_PULSE_STOP / UI + 4)
        victim[N_EVEN] = victim[N_ODD] = 1
        nb[M_AGGR] = 1
        d = [f"model_decks pulse: quiet lane, then lone 1s, corner {self.corner}, seed {self.seed}"]
        d += self.includes(kit=True)
        d.append("Vdd_tx vdd_tx 0 {vdd}\nVdd_nb vdd_nb 0 {vdd}\nVddq vddq_ext 0 {vddq}")
        d.extend(lane.clock_sources(vdd))
        for j in range(8):
            bits = [victim[8 * w + j] for w in range(n_words)]
            d.append(lane.pwl(bits, T_WORD0, WORD, vdd, f"txd{j}", f"txs{j}"))
            d.append(f"Xbtxd{j} 0 vdd_nb txs{j} txd{j} {lane.KIT_BUF}")
        d.append(lane.pwl(nb, T_NB0, UI, vdd, "nb", "nbs"))
        d.extend(lane.neighbour_lines())
        mean = 0.5 * vddq * 50.0 / (100.0 + 16.4 * self.p["rscale"])
        d.append(f"""* the victim's TX and lines as in levels/lane.sp
Xtx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 cki ckib ckq ckqb dqt ckt ck2g_tx vdd_tx 0
+ vddq_die vssq_die tx
Xtxb vddq_ext 0 vddq_die vssq_die txbumps
Xchd n1t dqt n2t n1r dqr n2r 0 chan3
Xchc n3t ckt n4t n3r ckr n4r 0 chan3
Cl_ck2g_tx ck2g_tx 0 0.5f
* RX pads and terminations as in levels/rx.sp
Xpdq dqr 0 pad
Xtdq dqr 0 term
Xpck ckr 0 pad
Xtck ckr 0 term
* three slicers on dqr: 0.71 fF each (series gate and pair, averaged over the clock; cells/slicer.sp)
Csl dqr 0 {{3*0.71f*cscale}}
* ckamp on ckr: its RC-mean reference (100k, 100f) and the input pair's gate (~0.8 fF)
Rckref ckr ckvref {{100k*rscale}}
Cckref ckvref 0 {{100f*cscale}}
Cckin ckr 0 {{0.8f*cscale}}
.ic v(vddq_die)={vddq} v(vssq_die)=0 v(ckvref)={mean:.4f}
.ic v(xtx.xdiv.o1)=0 v(xtx.xdiv.x1)=0 v(xtx.xdiv.y1)={vdd} v(xtx.xdiv.o2)=0 v(xtx.xdiv.x2)=0 v(xtx.xdiv.y2)={vdd}
.save v(dqr) v(ckr)
* 2 ps as in the lane (a 1 ps step moved the pulse peaks by < 0.1 mV and cost twice the time)
.option klu method=gear abstol=1e-10 vntol=1e-5
.tran 2p {T_PULSE_STOP:.4e} uic
.control
run
wrdata pulse.dat v(dqr) v(ckr)
echo DECK-COMPLETE
quit
.endc
.end""")
        return d

    # ---- dac deck
    def dac_deck(self):
        vdd = self.p["vdd"]
        d = [f"model_decks dac: both ladders per code, corner {self.corner}, seed {self.seed}"]
        d += self.includes(channel=False)
        d.append("Vdd vdd 0 {vdd}")
        for k in range(6):
            d.append(f"Vc{k} c{k} 0 0")
        d.append("Xdref c0 c1 c2 c3 c4 c5 refd vdd 0 refdac__xdref")
        d.append("Xmref c0 c1 c2 c3 c4 c5 refm vdd 0 refdac__xmref")
        # the tree's off branches float at DC: an op can start singular and is then solved by
        # gmin stepping; each op's plot name goes into dac.txt, so a failed op (which leaves
        # the previous plot current) shows as a repeated name
        d.append(".option klu")
        lines = [".control", "let code = 0", "echo dac_begin > dac.txt", "while code < 64"]
        for k in range(6):
            lines.append(f"  let b{k} = {vdd} * (floor(code / {2 ** k}) - 2 * floor(code / {2 ** (k + 1)}))")
            lines.append(f"  alter vc{k} dc = b{k}")
        lines += ["  op", "  let vd = v(refd)", "  let vm = v(refm)",
                  "  echo dac $&code $&vd $&vm $curplot >> dac.txt", "  let code = code + 1", "end",
                  "echo DECK-COMPLETE", "quit", ".endc", ".end"]
        return d + lines

    # ---- slicer decks
    def ck_rise(self, k):
        return CK_R0 + k * PERIOD

    def slicer_bench_lines(self, tag, copy, ref_v, trims, cal, in_expr):
        """One slicer with its clock buffer, reference, pad, input, trim and cal sources.
        trims: six lists of (t, v) points or six constants; cal likewise."""
        vdd = self.p["vdd"]
        L = [f"* {tag}: slicer {copy}, ref {ref_v * 1e3:.2f} mV",
             f"Vck{tag} cks{tag} 0 pulse(0 {vdd} {CK_R0:.4e} 15p 15p 47.5p {PERIOD:.4e})",
             f"Rck{tag} cks{tag} ck0{tag} 200",
             f"Nb1p{tag} ck1{tag} ck0{tag} vdd vdd pmos_lvt l=20n nfin=4",
             f"Nb1n{tag} ck1{tag} ck0{tag} 0 0 nmos_lvt l=20n nfin=4",
             f"Nb2p{tag} ck{tag} ck1{tag} vdd vdd pmos_lvt l=20n nfin=8",
             f"Nb2n{tag} ck{tag} ck1{tag} 0 0 nmos_lvt l=20n nfin=8",
             f"Cck{tag} ck{tag} 0 {{2f*wscale*cscale}}",
             f"Vr{tag} rs{tag} 0 {ref_v:.6f}",
             f"Rr{tag} rs{tag} ref{tag} {{1.5k*rscale}}",
             f"Cr{tag} ref{tag} 0 {{2p*cscale}}",
             f"Bin{tag} ins{tag} 0 V = {in_expr}",
             f"Rin{tag} ins{tag} in{tag} 25",
             f"Xpad{tag} in{tag} 0 pad"]
        for k in range(6):
            if isinstance(trims[k], list):
                L.append(bpwl(f"t{tag}{k}", f"t{tag}{k}", trims[k]))
            else:
                L.append(f"Vt{tag}{k} t{tag}{k} 0 {trims[k]}")
        L.append(f"Vcal{tag} cal{tag} 0 {cal}")
        L.append(f"X{tag} in{tag} ref{tag} ck{tag} " + " ".join(f"t{tag}{k}" for k in range(6))
                 + f" cal{tag} q{tag} qb{tag} vdd 0 {copy}")
        L.append(f"Cq{tag} q{tag} 0 0.25f\nCqb{tag} qb{tag} 0 0.25f")
        L.append(f".ic v(ref{tag})={ref_v:.6f}")
        return L

    def code_points(self, codes, changes, bit):
        """(t, v) points of one trim bit: codes[i] from changes[i] on (RAMP edges)."""
        vdd = self.p["vdd"]
        prev = (codes[0] >> bit) & 1
        pts = [(0.0, vdd * prev)]
        for c, t in zip(codes[1:], changes[1:]):
            b = (c >> bit) & 1
            if b != prev:
                pts += [(t, vdd * prev), (t + RAMP, vdd * b)]
                prev = b
        return pts

    def ref_of(self, code):
        return self.p["vdd"] * (20 + 35 * code) / 7000.0

    def toggle_deck(self, name, slicers):
        """slicers: list of (tag, copy, ref code, band scale). A search loop per trim code:
        the input is ref + pred(code) + x; x (1 pF) is pushed down by a current pulse after
        each decision q = 1 and up after q = 0, the pulse's charge a step that halves within
        the code. A code changes 45 ps before a clock rise (clock low, the last decision
        latched). model_params brackets the toggle between the decisions' sampled inputs."""
        # code 0's search reaches +-54 mV, the whole trim range: from 5 mV it reached 23 mV, so
        # at ss_hot, seed 53, the odd slicer (toggle +39 mV at code 30) read codes 0 to 10
        # one-sided, 9 mV low at its calibrated code 5 (doc/notes/model-clock-deck-trims.md)
        n_first, k0 = 24, 3
        first = [max(12e-3 * 0.78 ** i, 0.06e-3) for i in range(n_first)]
        # a trim change settles through the trim resistors (349 kohm on bit 0, ~100 ps): the
        # first decision after it moved the toggle by up to 2 mV, so it moves nothing here
        # and model_params leaves it out
        # and a carry into bit 2 or above (code % 4 == 0) is predicted worst (band 3 at tt:
        # -1 mV against +0.9 mV at code 16; band 1 at ss_hot: 4.1 against 2.9 mV at code 4),
        # so those codes search 2.8 mV wide
        later = [0.0, 0.8e-3, 0.4e-3, 0.2e-3]
        carry = [0.0, 1.6e-3, 0.8e-3, 0.4e-3, 0.2e-3]
        sched = [first] + [carry if c % 4 == 0 else later for c in range(1, 64)]
        ks, k = [], k0                        # first clock rise of each code's window
        for c in range(64):
            ks.append(k)
            k += len(sched[c])
        changes = [self.ck_rise(kk) - 45e-12 for kk in ks] + [self.ck_rise(k) - 45e-12]
        t_stop = changes[-1] + 60e-12
        g_pts = [(0.0, 0.0)]
        for c in range(64):
            for i, s in enumerate(sched[c]):
                if s == 0:
                    continue
                t = self.ck_rise(ks[c] + i)
                # charge s x 1 pF in 48 ps, after q has settled (85 ps after the source's rise
                # at ss_hot) and before the next sampling instant (~150 ps)
                cur = s * 1e-12 / 48e-12
                g_pts += [(t + 85e-12, 0.0), (t + 87e-12, cur), (t + 133e-12, cur), (t + 135e-12, 0.0)]
        d = [f"model_decks {name}: toggle per trim code, corner {self.corner}, seed {self.seed}"]
        d += self.includes(channel=False)
        d.append("Vdd vdd 0 {vdd}")
        d.append(bpwl("g", "g", g_pts))
        codes = list(range(64))
        trims = [self.code_points(codes, changes, b) for b in range(6)]
        saves, refs = [], []
        for tag, copy, rcode, scale in slicers:
            pred = TRIM_CODE0 * scale * 1e-3
            nom = [(0.0, pred)]
            for c in range(1, 64):
                nxt = pred + trim_step(c) * scale * 1e-3
                nom += [(changes[c], pred), (changes[c] + RAMP, nxt)]
                pred = nxt
            rv = self.ref_of(rcode)
            refs.append(rv)
            d.append(bpwl(f"nom{tag}", f"nom{tag}", nom))
            d += self.slicer_bench_lines(tag, copy, rv, trims, "0", f"{rv:.6f} + v(nom{tag}) + v(x{tag})")
            d.append(f"Cx{tag} x{tag} 0 1p")
            d.append(f"Bx{tag} 0 x{tag} I = v(g) * (1 - 2 * (v(q{tag}) > {self.p['vdd'] / 2:.4f}))")
            d.append(f".ic v(x{tag})=0")
            saves += [f"v(ins{tag})", f"v(q{tag})", f"v(ck{tag})"]
        d.append(f""".save {' '.join(saves)}
.option klu method=gear abstol=1e-10 vntol=1e-5
.tran 2p {t_stop:.4e} uic
.control
run
wrdata toggle.dat {' '.join(saves)}
echo DECK-COMPLETE
quit
.endc
.end""")
        folder = self.folder(name)
        with open(os.path.join(folder, "windows.txt"), "w") as f:
            for c in range(64):
                w1 = changes[c] if c == 0 else changes[c] + PERIOD
                f.write(f"{c} {w1:.6e} {changes[c + 1]:.6e}\n")
        with open(os.path.join(folder, "refs.txt"), "w") as f:
            f.write("".join(f"{rv:.6f}\n" for rv in refs))
        return d

    def cal_deck(self, name, slicers, centres):
        """cal = 1, trim walked over centre-6 .. centre+6, two decisions a code."""
        d = [f"model_decks {name}: calibration walk, corner {self.corner}, seed {self.seed}"]
        d += self.includes(channel=False)
        d.append("Vdd vdd 0 {vdd}")
        k0, n_dec = 4, 2
        changes = [self.ck_rise(k0 + n_dec * i) - 45e-12 for i in range(14)]
        saves = []
        for (tag, copy, rcode, _), c0 in zip(slicers, centres):
            codes = [min(63, max(0, c0 + k)) for k in range(-6, 7)]
            trims = [self.code_points(codes, changes, b) for b in range(6)]
            rv = self.ref_of(rcode)
            d += self.slicer_bench_lines(tag, copy, rv, trims, f"{self.p['vdd']}", f"{rv:.6f}")
            saves += [f"v(q{tag})", f"v(ck{tag})"]
            with open(os.path.join(self.folder(name), f"codes_{tag}.txt"), "w") as f:
                for i, c in enumerate(codes):
                    f.write(f"{c} {changes[i]:.6e} {changes[i + 1]:.6e}\n")
        d.append(f""".save {' '.join(saves)}
.option klu method=gear abstol=1e-10 vntol=1e-5
.tran 2p {changes[-1] + 60e-12:.4e} uic
.control
run
wrdata cal.dat {' '.join(saves)}
echo DECK-COMPLETE
quit
.endc
.end""")
        return d

    def aperture_deck(self, name, slicers, centres):
        """The input steps by +-STEP/2 with a 15 ps edge at tau after the clock source's rise
        + 17 ps (about the buffered clock's crossing), every decision, and falls back 80 ps
        after the rise (the decision is latched); the loop finds the base level that toggles. The toggle's shift
        against the step's measured arrival gives the aperture (model_params)."""
        step = 20e-3
        taus = [-28e-12 + 8e-12 * k for k in range(10)]     # tt: 10 to 90 % from -4 to +12 ps
        n_dec, k0 = 10, 3
        t0 = self.ck_rise(k0) - 50e-12
        win = n_dec * PERIOD
        d = [f"model_decks {name}: aperture, corner {self.corner}, seed {self.seed}"]
        d += self.includes(channel=False)
        d.append("Vdd vdd 0 {vdd}")
        g_pts = [(0.0, 0.0)]
        for w in range(len(taus)):
            for i in range(n_dec):
                s = max(2.5e-3 * 0.72 ** i, 0.06e-3)
                t = t0 + (w * n_dec + i) * PERIOD + 20e-12
                g_pts += [(t, g_pts[-1][1]), (t + 2e-12, s * 1e-12 / PERIOD)]
        d.append(bpwl("g", "g", g_pts))
        pts = [(0.0, -step / 2)]
        for w, tau in enumerate(taus):
            for i in range(n_dec):
                tr = self.ck_rise(k0 + w * n_dec + i)
                ta = tr + 17e-12 + tau
                tf = tr + 80e-12              # back low before the earliest next step
                pts += [(ta - lane.T_EDGE / 2, -step / 2), (ta + lane.T_EDGE / 2, step / 2),
                        (tf, step / 2), (tf + lane.T_EDGE, -step / 2)]
        d.append(bpwl("step", "stp", pts))
        saves = []
        for (tag, copy, rcode, _), c0 in zip(slicers, centres):
            trims = [f"{self.p['vdd'] * ((c0 >> b) & 1)}" for b in range(6)]
            rv = self.ref_of(rcode)
            d += self.slicer_bench_lines(tag, copy, rv, trims, "0", f"{rv:.6f} + v(stp) + v(x{tag})")
            d.append(f"Cx{tag} x{tag} 0 1p")
            d.append(f"Bx{tag} 0 x{tag} I = v(g) * (1 - 2 * (v(q{tag}) > {self.p['vdd'] / 2:.4f}))")
            d.append(f".ic v(x{tag})={-step / 2:.4f}")      # the early plateau
            saves += [f"v(x{tag})", f"v(ck{tag})", f"v(in{tag})", f"v(ref{tag})"]
        t_stop = t0 + len(taus) * win + 50e-12
        with open(os.path.join(self.folder(name), "taus.txt"), "w") as f:
            for w, tau in enumerate(taus):
                f.write(f"{w} {tau:.6e} {t0 + w * win:.6e} {t0 + (w + 1) * win:.6e} "
                        f"{17e-12 + tau:.6e} {step:.6e}\n")
        d.append(f""".save {' '.join(saves)}
.option klu method=gear abstol=1e-10 vntol=1e-5
.tran 2p {t_stop:.4e} uic
.control
run
wrdata aperture.dat {' '.join(saves)}
echo DECK-COMPLETE
quit
.endc
.end""")
        return d

    # ---- clock decks
    def rx_variant(self, path, name, keep_demux):
        """The rx level of the mismatch netlist as subcircuit NAME: the ladders become ideal
        sources at their codes behind their output resistance and 2 pF (they load no clock);
        without keep_demux the three demuxes become their loads on the clock and data nets
        (the odd demux's latch enable on dck: two 2-fin NMOS gates; each d pin ~0.25 fF)."""
        text = open(self.netlist).read()
        m = re.search(r"^\.subckt rx .*?^\.ends rx\b[^\n]*", text, re.M | re.S | re.I)
        if not m:
            raise DeckError(f"no .subckt rx in {self.netlist}")
        joined = []
        for raw in m.group(0).splitlines():
            if raw.startswith("+") and joined:
                joined[-1] += " " + raw[1:].strip()
            else:
                joined.append(raw)
        out = []
        for line in joined:
            w = line.split()
            first = w[0].lower() if w else ""
            if first.startswith(".subckt"):
                w[1] = name
                out.append(wrap(" ".join(w[2:]), f".subckt {name}"))
            elif first.startswith(".ends"):
                out.append(f".ends {name}")
            elif first in ("xdref", "xmref"):
                node = "vref_d" if first == "xdref" else "vref_m"
                code = DREF if first == "xdref" else MREF
                out += [f"V{first}_ideal {node}_s vss {self.ref_of(code):.6f}",
                        f"R{first}_ideal {node}_s {node} {{1.2k*rscale}}",
                        f"C{first}_ideal {node} vss {{2p*cscale}}"]
            elif first in ("xdme", "xdmo", "xdmm") and not keep_demux:
                out.append(f"C{first}_d {w[1]} vss {{0.25f*cscale}}")
                if first == "xdmo":
                    out += [f"N{first}_le1 vss {w[2]} vss vss nmos_lvt l=20n nfin=2",
                            f"N{first}_le2 vss {w[2]} vss vss nmos_lvt l=20n nfin=2"]
            else:
                out.append(line)
        with open(path, "w") as f:
            f.write(f"* generated by benches/model_decks.py from {self.netlist}: the rx level for the clock decks\n")
            f.write("\n".join(out) + "\n")

    def clock_deck(self, name, code0, with_words, replay, t_ck0, trims):
        """The rx level from the lane's start at code0, then one unit more every STEP. An edge
        measures code c when it passed each unit's node with that unit settled (on for k < c,
        off for k >= c). Consecutive units sit on consecutive nodes, so a step every STEP
        leaves the edges of each output a window of STEP - 45 ps (model_params' RAMP_ON and
        GUARD) - one stage (~5 ps) for that, longer than the 125 ps between them: every code gets at least one dck and one
        dckb edge (from the pad's rise and from its fall, through the same chain).
        trims: the even, odd and monitor slicers' calibrated codes, with the toggle table
        each came from (tag, code), written to trims.txt for model_params."""
        vdd, vddq, rscale, cscale = self.p["vdd"], self.p["vddq"], self.p["rscale"], self.p["cscale"]
        folder = self.folder(name)
        with open(os.path.join(folder, "trims.txt"), "w") as f:
            f.write("".join(f"{tag} {c}\n" for tag, c in trims))
        n_steps = 31
        steps = [T_HOLD + i * STEP for i in range(n_steps)]
        t_stop = steps[-1] + 0.6e-9
        title = f"delay codes {code0}..{code0 + n_steps}"
        unit_on = []
        for k in range(63):
            if k < code0:
                unit_on.append(-1e-9)
            elif k - code0 < n_steps:
                unit_on.append(steps[k - code0])
            else:
                unit_on.append(1.0)
        with open(os.path.join(folder, "steps.txt"), "w") as f:
            f.write("".join(f"{k} {s:.6e}\n" for k, s in enumerate(unit_on)))
        self.rx_variant(os.path.join(folder, "rx_clock.sp"), f"rx_{name}", with_words)
        # the replay: the quiet v(ckr) from t = 0, its last word period repeated past its end
        ts, vs = [], []
        for line in open(replay):
            a = line.split()
            ts.append(float(a[0]))
            vs.append(float(a[1]))
        dt = 2e-12
        step_in = ts[1] - ts[0]
        per = int(round(WORD / step_in))
        n_src = len(ts)

        def v_at(t):
            i = int(round(t / step_in))
            if i >= n_src:
                i = n_src - per + (i - n_src) % per
            return vs[max(i, 0)]
        c_pad = 120e-15 * cscale + 0.8e-15 * cscale     # ck pad: pad and ckamp's input gate
        pts = []
        t = 0.0
        while t <= t_stop + dt:
            v = v_at(t)
            dv = (v_at(t + dt / 2) - v_at(max(t - dt / 2, 0))) / (dt if t > 0 else dt / 2)
            pts.append((t, v + 50.0 * (v / (50.0 * rscale) + c_pad * dv)))
            t += dt
        d = [f"model_decks {name}: rx level, replayed pad clock, {title}, corner {self.corner}, seed {self.seed}"]
        d += self.includes()
        d.append(f".include {os.path.join(folder, 'rx_clock.sp')}")
        d.append("""Vdd_rx vdd_rx_ext 0 {vdd}
Ibias vdd_rx_ext ibias 25u
Rbias vdd_rx_ext ibias 200k
Xrxb vdd_rx_ext 0 vdd_rx vss_rx rxbumps""")
        d.append("* the pad clock of the pulse deck's quiet lane, Thevenin through 50 ohm")
        d.append(bpwl("ck", "cks", pts))
        d.append("Rck cks ckr 50")
        # dq: PRBS-7 through 50 ohm, bit b's edges at t_first + b UI (clock edges mid-bit)
        bits = lane.prbs7(0x7F, int(t_stop / UI) + 4)
        b0 = int(t_ck0 / UI) + 1
        t_first = t_ck0 + UI / 2 - b0 * UI
        with open(os.path.join(folder, "dq_bits.txt"), "w") as f:
            f.write(f"{t_first:.6e} {UI:.6e} {lane.T_EDGE:.6e}\n")
            f.write("".join(str(b) for b in bits) + "\n")
        dq = [(0.0, vddq * bits[0])]
        for k in range(1, len(bits)):
            if bits[k] != bits[k - 1]:
                t = t_first + k * UI
                dq += [(t, vddq * bits[k - 1]), (t + lane.T_EDGE, vddq * bits[k])]
        d.append(bpwl("dq", "dqs", dq))
        d.append("Rdq dqs dqr 50")
        d.append("Vcode vcode 0 {vdd}")
        en = []
        for k in range(63):
            if k < code0:
                en.append("vcode")
            elif k - code0 < n_steps:
                s = steps[k - code0]
                d.append(bpwl(f"en{k}", f"en{k}", [(0.0, 0.0), (s, 0.0), (s + RAMP, vdd)]))
                en.append(f"en{k}")
            else:
                en.append("0")
        en = en + en
        code = lambda v, nb: ["vcode" if (v >> b) & 1 else "0" for b in range(nb)]
        conns = (["dqr", "ckr", "ibias"] + en + code(DREF, 6) + code(MREF, 6) + sum((code(c, 6) for _, c in trims), [])
                 + ["0", "0", "0"] + [f"rxd{j}" for j in range(8)] + [f"rxm{j}" for j in range(4)]
                 + ["ck2g_rx", "ck2g_mon"] + code(DCC_CODE, 5) + ["0", "dcc_up", "vdd_rx", "vss_rx"])
        d.append(wrap(" ".join(conns) + f" rx_{name}", "Xrx"))
        for nn in [f"rxd{j}" for j in range(8)] + [f"rxm{j}" for j in range(4)] + ["ck2g_rx", "ck2g_mon", "dcc_up"]:
            d.append(f"Cl_{nn} {nn} 0 0.5f")
        # the lane's start state for rx, on this deck's node names
        for line in lane.ic_lines(vdd, vddq, rscale, DREF, MREF):
            keep = []
            for item in re.findall(r"v\([^)]*\)=\S+", line):
                node = item[2:item.index(")")]
                if node.startswith("xlane.xrx.") or node in ("xlane.vdd_rx", "xlane.vss_rx", "ck2g_rx", "ck2g_mon"):
                    keep.append(item.replace("xlane.", ""))
            if keep:
                d.append(".ic " + " ".join(keep))
        clock, chains = lane.rx_clock_vectors("xrx")
        words = [f"v(rxd{j})" for j in range(8)] + [f"v(rxm{j})" for j in range(4)] if with_words else []
        d.append(wrap(" ".join(clock + words + chains), ".save"))
        d.append(f""".option klu method=gear abstol=1e-10 vntol=1e-5
.tran 2p {t_stop:.4e} uic
.control
run
wrdata clock.dat {' '.join(clock)}
wrdata chains.dat {' '.join(chains)}""")
        if with_words:
            d.append(f"wrdata words.dat {' '.join(words)}")
        d.append("""echo DECK-COMPLETE
quit
.endc
.end""")
        return d


def dcc_figures(dk):
    """The duty-cycle loop's figures at the corner and the model's seed, on this seed's copies
    dline__xddly and dccsense__xdcc: yb's trim step at line code 32 from dcc 0 to 31 (ps a
    code) and the settled sensor's flip point on ideal clocks (ps), run with tb_dcc.sp parts
    1 and 2 (benches/dcc_runs.py), nine short runs one after another (29 CPU s at ss_hot,
    seed 1)."""
    includes = dk.includes(channel=False)
    folder = os.path.join(dk.run, "dcc")
    cpu0 = os.times().children_user + os.times().children_system
    step, _ = dcc_runs.trim_step(os.path.join(folder, "trim"), dk.corner, ("dline", "dline__xddly"),
                                 includes, dk.p["vdd"])
    sense = dcc_runs.sense_offset(os.path.join(folder, "sense"), dk.corner, rename=("dccsense", "dccsense__xdcc"),
                                  includes=includes, vdd=dk.p["vdd"])
    dk.cpu["dcc"] = os.times().children_user + os.times().children_system - cpu0
    print(f"dcc_step_ps = {step:.3f}")
    print(f"dcc_offset_ps = {sense['offset_ps']:.3f}")
    print(f"cpu_s_dcc = {dk.cpu['dcc']:.1f}", flush=True)
    return step, sense["offset_ps"]


def tool_run(args, what):
    r = subprocess.run(args, capture_output=True, text=True)
    if r.returncode != 0:
        raise DeckError(f"model_params {what}: {r.stderr.strip()}")
    return r.stdout


def read_params(folder):
    """params.txt of a parameter folder as name -> list of words."""
    path = os.path.join(folder, "params.txt")
    if not os.path.isfile(path):
        raise DeckError(f"no {path}")
    p = {}
    for n, line in enumerate(open(path), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        m = re.match(r"(\w+)\s*=\s*(\S.*)$", line)
        if not m:
            raise DeckError(f"{path}:{n}: not a name = value line")
        p[m.group(1)] = m.group(2).split()
    return p


def start_end(params_dir, ddly, mdly):
    """Where the lane's start window ends at these delay codes: a few divider rises after
    the pad clock's arrival (from the parameter folder's ck_start.dat, t_ck0 and insertion)."""
    pin = read_params(params_dir)
    try:
        num = lambda k: float(pin[k][0])
        t_ck0, level = num("t_ck0"), num("ck_level")
        late = max(float(pin["ins_dckb"][ddly]) + num("t_c2_rx"), float(pin["ins_mckb"][mdly]) + num("t_c2_mon"))
    except (KeyError, IndexError, ValueError) as e:
        raise DeckError(f"{params_dir}/params.txt: missing or garbled value ({e})")
    replay = os.path.join(params_dir, "ck_start.dat")
    ts, vs = [], []
    try:
        for line in open(replay):
            a = line.split()
            ts.append(float(a[0]))
            vs.append(float(a[1]))
    except (OSError, ValueError, IndexError) as e:
        raise DeckError(f"{replay}: {e}")
    # the pad clock's arrival: the first rising crossing from which every one sits on the
    # lane's grid t_ck0 + e PERIOD (within 10 ps; the start's glitch at ~35 ps does not)
    rises = [ts[i - 1] + (ts[i] - ts[i - 1]) * (level - vs[i - 1]) / (vs[i] - vs[i - 1])
             for i in range(1, len(ts)) if vs[i - 1] < level <= vs[i] and ts[i] <= t_ck0 + 1e-12]
    e_arrive = None
    for t in reversed(rises):
        e = round((t - t_ck0) / PERIOD)
        if abs(t - t_ck0 - e * PERIOD) > 10e-12:
            break
        e_arrive = e
    if e_arrive is None:
        raise DeckError(f"{replay}: no pad clock on the grid of t_ck0")
    # ckamp's AC-coupled stage 2 starts toggling up to 1.2 ns after the pad clock arrives
    # (ss_hot), so a divider's first traced rise comes up to about 14 pad edges after the
    # arrival; START_EDGES leaves two or more traced rises a divider after that, which
    # model_params needs (with 14, ss_hot traced one ck2g_mon rise: doc/notes/lane-start-window-ckamp.md)
    return t_ck0 + (e_arrive + START_EDGES) * PERIOD + late + 50e-12


def start_params(src, out, start_dir, vdd, vddq, tool):
    """OUT = the parameter folder SRC with the dividers' first edges (rx_first_edge,
    mon_first_edge, rx_phase, mon_phase) read from the lane's own start window in
    start_dir (clock.dat, chains.dat); returns them."""
    src, out = os.path.abspath(src), os.path.abspath(out)
    if src == out:
        raise DeckError("the start folder must differ from the parameter folder")
    pin = read_params(src)
    try:
        t_ck0 = float(pin["t_ck0"][0])
        lo = {k: int(pin[k][0]) for k in ("rx_first_edge", "mon_first_edge")}
    except (KeyError, IndexError, ValueError) as e:
        raise DeckError(f"{src}/params.txt: missing or garbled value ({e})")
    r = subprocess.run([tool, "start", start_dir, "--vdd", str(vdd), "--vddq", str(vddq),
                        "--t-ck0", f"{t_ck0:.6e}"], capture_output=True, text=True)
    sys.stdout.write(r.stdout)
    if r.returncode != 0:
        raise DeckError(f"model_params start: {r.stderr.strip()}")
    got = {m.group(1): int(m.group(2)) for m in re.finditer(r"^(rx_first_edge|mon_first_edge) = (-?\d+)$",
                                                              r.stdout, re.M)}
    if len(got) != 2:
        raise DeckError("model_params start printed no first edges")
    got["rx_phase"], got["mon_phase"] = got["rx_first_edge"] % 4, got["mon_first_edge"] % 4
    tmp = out + ".tmp"
    if os.path.isdir(tmp):
        shutil.rmtree(tmp)
    shutil.copytree(src, tmp)
    lines, seen = [], set()
    for line in open(os.path.join(src, "params.txt")):
        m = re.match(r"(\w+)\s*=", line)
        if m and m.group(1) in got:
            line = f"{m.group(1)} = {got[m.group(1)]}\n"
            seen.add(m.group(1))
        lines.append(line)
    if len(seen) != 4:
        raise DeckError(f"{src}/params.txt lacks {sorted(set(got) - seen)}")
    lines.insert(1, f"# rx_first_edge, mon_first_edge, rx_phase, mon_phase: the lane's own start ({start_dir}); "
                    f"were {lo['rx_first_edge']}, {lo['mon_first_edge']} from clock_lo\n")
    with open(os.path.join(tmp, "params.txt"), "w") as f:
        f.writelines(lines)
    if os.path.isdir(out):
        shutil.rmtree(out)
    os.rename(tmp, out)
    print(f"clock_lo_rx_first_edge = {lo['rx_first_edge']}\nclock_lo_mon_first_edge = {lo['mon_first_edge']}")
    return got


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, help="default $SIGNOFF_CORNER or tt")
    ap.add_argument("--seed", type=int, default=None, help="default 0")
    ap.add_argument("--run")
    ap.add_argument("--params", help="the finished parameter folder (default RUN/params)")
    ap.add_argument("--header", help="corner header (default $SIGNOFF_HEADER or benches/header.py)")
    ap.add_argument("--netlist", help="cells and levels with this seed's mismatch (default: mismatch.py here)")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--ladders", action="store_true",
                    help="the dac deck alone: both ladders' rows, no parameter folder")
    args = ap.parse_args()
    if not 1 <= args.jobs <= 4:
        sys.exit("model_decks: --jobs is 1 to 4")
    tool = os.path.join(ROOT, "build", "bin", "model_params")
    if not os.access(tool, os.X_OK):
        sys.exit("model_decks: build/bin/model_params is missing: run make first")
    if args.corner is None:
        args.corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if args.seed is None:
        args.seed = 0
    wall0 = time.time()
    dk = Decks(args)
    try:
        dk.prepare()
    except DeckError as e:
        sys.exit(f"model_decks: {e}")
    run = dk.run
    vdd, vddq = dk.p["vdd"], dk.p["vddq"]
    if args.ladders:
        try:
            dk.simulate("dac", dk.dac_deck(), ["dac.txt"])
            out = tool_run([tool, "dac", os.path.join(run, "dac", "dac.txt")], "dac")
        except DeckError as e:
            sys.exit(f"model_decks: {e}")
        # the rows, not the two 64-code tables
        sys.stdout.write("".join(l + "\n" for l in out.splitlines() if not l.startswith(("dref_v", "mref_v"))))
        print(f"cpu_s_total = {sum(dk.cpu.values()):.1f}")
        return
    slicers_eo = [("e", "slicer__xse", DREF, 1.0), ("o", "slicer__xso", DREF, 1.0)]
    slicers_m = [(f"m{b}", "slicer__xsm", 8 + 16 * b, BAND_SCALE[b]) for b in range(4)]
    state = {}

    # deck name -> (decks it needs, builder, outputs); started in this order as slots free
    def after_pulse():
        out = tool_run([tool, "quiet", os.path.join(run, "pulse"), "--vddq", str(vddq),
                        "--t-quiet", f"{T_QUIET:.6e}", "--t-steady", f"{T_STEADY:.6e}"], "quiet")
        m = re.search(r"^t_ck0 = (\S+)", out, re.M)
        state["t_ck0"] = float(m.group(1))
        state["replay"] = os.path.join(run, "pulse", "ck_start.dat")

    def after_toggle(name, group):
        """Each slicer's centre for the cal walk and the aperture (the first code whose toggle
        is above zero) and its calibrated trim for the clock decks (the code nearest zero)."""
        def hook():
            out = tool_run([tool, "toggle", os.path.join(run, name)] + [g[0] for g in group], f"toggle {name}")
            for key, table in (("zero_code", "centres"), ("trim_code", "trims")):
                for m in re.finditer(rf"^{key}_(\w+) = (\d+)", out, re.M):
                    state.setdefault(table, {})[m.group(1)] = int(m.group(2))
        return hook

    def clock_trims():
        """The even, odd and monitor slicers at their calibrated trims (the monitor's from its
        band at MREF), as the lane runs them after calibration: at one trim for all three, a
        slicer's offset could sit far from its reference (doc/notes/model-clock-deck-trims.md)."""
        if "clock_trims" not in state:
            state["clock_trims"] = [(tag, state["trims"][tag]) for tag in ("e", "o", f"m{MREF // 16}")]
            for tag, c in state["clock_trims"]:
                print(f"clock_trim_{tag} = {c}", flush=True)
        return state["clock_trims"]

    allsl = slicers_eo + slicers_m
    ap_sl = [slicers_eo[0], slicers_eo[1], ("m", "slicer__xsm", MREF, 1.0)]
    clock_needs = ["pulse", "toggle_eo", "toggle_m01"]     # m1: MREF's band
    decks = {
        "pulse": ([], lambda: dk.pulse_deck(), ["pulse.dat"], after_pulse),
        "clock_lo": (clock_needs, lambda: dk.clock_deck("clock_lo", 0, True, state["replay"], state["t_ck0"],
                                                        clock_trims()),
                     ["clock.dat", "chains.dat", "words.dat"], None),
        "clock_hi": (clock_needs, lambda: dk.clock_deck("clock_hi", 32, False, state["replay"], state["t_ck0"],
                                                        clock_trims()),
                     ["clock.dat", "chains.dat"], None),
        "toggle_eo": ([], lambda: dk.toggle_deck("toggle_eo", slicers_eo), ["toggle.dat"],
                      after_toggle("toggle_eo", slicers_eo)),
        "toggle_m01": ([], lambda: dk.toggle_deck("toggle_m01", slicers_m[:2]), ["toggle.dat"],
                       after_toggle("toggle_m01", slicers_m[:2])),
        "toggle_m23": ([], lambda: dk.toggle_deck("toggle_m23", slicers_m[2:]), ["toggle.dat"],
                       after_toggle("toggle_m23", slicers_m[2:])),
        "dac": ([], lambda: dk.dac_deck(), ["dac.txt"], None),
        "cal": (["toggle_eo", "toggle_m01", "toggle_m23"],
                lambda: dk.cal_deck("cal", allsl, [state["centres"][s[0]] for s in allsl]), ["cal.dat"], None),
        "aperture": (["toggle_eo", "toggle_m01", "toggle_m23"], lambda: dk.aperture_deck(
            "aperture", ap_sl, [state["centres"]["e"], state["centres"]["o"], state["centres"]["m1"]]),
            ["aperture.dat"], None),
    }
    done, running = set(), {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs)
    try:
        while len(done) < len(decks):
            for name, (needs, build, outputs, _) in decks.items():
                if len(running) >= args.jobs:
                    break
                if name in done or name in running or not all(n in done for n in needs):
                    continue
                running[name] = pool.submit(dk.simulate, name, build(), outputs)
            if not running:
                raise DeckError("no deck can start: a dependency is missing")
            finished, _ = concurrent.futures.wait(running.values(), return_when=concurrent.futures.FIRST_COMPLETED)
            for name in [n for n, f in running.items() if f in finished]:
                running.pop(name).result()
                hook = decks[name][3]
                if hook:
                    hook()
                done.add(name)
    except DeckError as e:
        pool.shutdown(cancel_futures=True)
        sys.exit(f"model_decks: {e}")
    pool.shutdown()
    dcc_step, dcc_offset = dcc_figures(dk)
    out = dk.params_dir
    os.makedirs(out, exist_ok=True)
    cmd = [tool, "build", run, out, "--corner", dk.corner, "--seed", str(dk.seed), "--vdd", str(vdd),
           "--vddq", str(vddq), "--t-word0", f"{T_WORD0:.6e}", "--t-nb0", f"{T_NB0:.6e}",
           "--n-even", str(N_EVEN), "--n-odd", str(N_ODD), "--m-aggr", str(M_AGGR),
           "--t-quiet", f"{T_QUIET:.6e}", "--t-steady", f"{T_STEADY:.6e}", "--t-settle", f"{T_SETTLE:.6e}",
           "--dcc-step-ps", f"{dcc_step:.3f}", "--dcc-offset-ps", f"{dcc_offset:.3f}"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    sys.stdout.write(r.stdout)
    sys.stderr.write(r.stderr)
    if r.returncode != 0:
        sys.exit("model_decks: model_params build failed")
    print(f"decks_rerun = {len(dk.rerun)}  ({' '.join(dk.rerun) or 'none'}: stopped at that step, ran again at a smaller one)")
    print(f"cpu_s_total = {sum(dk.cpu.values()):.1f}")
    print(f"wall_s_total = {time.time() - wall0:.0f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""lane: PRBS-7 at 16 Gb/s through the whole erdwin-scan lane on transistors, one corner.

benches/bench.py runs it under signoff (command bench `lane`) on the codes that the logic
trained on the model at the same corner and seed, with the netlist copy that carries that
seed's mismatch; standalone, `benches/lane.py --corner tt --ddly 20 --latency 19 ...` runs it
on codes given on the command line (the header comes from benches/header.py, the cells
from cells/*.sp, the run folder is build/run/lane/<corner>).

What the deck holds (levels/lane.sp and the bench around it):
- the bench's 8 GHz I/Q clocks, pulse sources with 15 ps edges through 100 ohm;
- PRBS-7 as 8 bits at 2 GHz, PWL sources through kit buffers, each word launched 30 ps
  after ck2g_tx rises, as the RTL's flops would launch it;
- the 25 uA bias from a current source with 200 kohm output resistance;
- seven neighbours: txdrv copies fed through kit buffers by one common PRBS-7 of another
  seed, edges in phase with the victim's bit boundaries at the TX pads; N1..N4 share the
  data and clock lines, N5..N7 drive single lines; all share the one VDDQ/VSSQ bump pair;
- the codes given: delay lines, references, trims; the monitor off the data codes,
  slicing live traffic.
It compares the demultiplexed words with the bits sent at the latency given (no search),
after settling, with tools/prbs_check, measures the eye at the RX pad against the received
clock at its pad with tools/eye, and the energy of the lane's own rails: the data and clock
drivers' VDDQ branch behind the bump, the TX core rail and the RX rail (R11); neighbours
excluded. It prints each figure as `name = value` and raises LaneError when a simulation
or a tool fails.
"""
import argparse
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UI = 62.5e-12
PERIOD = 2 * UI            # 8 GHz clock period
WORD = 8 * UI              # 2 GHz word period
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_NETLIST = f"{PDK}/asap7/netlist/asap7sc7p5t_28_R.sp"
KIT_BUF = "BUFx2_ASAP7_75t_R"

# Timing of the bench's sources.
T_I0 = 200e-12        # first rising edge of cki
T_EDGE = 15e-12       # 10-90 edges of the bench's clock and data sources
T_LAUNCH = 30e-12     # RTL flop clock-to-out after ck2g_tx rises
T_SETTLE = 4.0e-9     # words captured before this are not compared
N_WORDS = 76          # words sent: 8 settling + latency + 64 compared (512 bits)
T_C2_FIRST = T_I0 + 142.9e-12  # first rising edge of ck2g_tx from the .ic start (levels/tx.sp, tt)
T_NB = 5.9e-12        # neighbour data edges after the I edges, to meet the victim's at the TX pads

# The delay line's chain (cells/dline.sp): nodes n1 .. n_last, unit k on
# n((k mod LOADED_NODES) + 1), the last node unit-free; benches/blocks_dline.py reads
# them from here and tools/model_params.cpp holds the same two counts
LINE_NODES = 23
LOADED_NODES = 22


def prbs7(seed, n):
    """PRBS-7, x^7 + x^6 + 1, Fibonacci form, first bit out first."""
    s = seed & 0x7F
    out = []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append((s >> 6) & 1)
        s = ((s << 1) | b) & 0x7F
    return out


def pwl(bits, t0, period, vhi, name, node):
    """A PWL source holding each bit for one period from t0, with T_EDGE edges."""
    pts = [(0.0, vhi * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t0 + k * period
            pts.append((t, vhi * bits[k - 1]))
            pts.append((t + T_EDGE, vhi * bits[k]))
    body = " ".join(f"{t:.4e} {v:.4g}" for t, v in pts)
    return f"V{name} {node} 0 PWL({body})"


def seq(p, n):
    return " ".join(f"{p}{i}" for i in range(n))


def wrap(text, first):
    lines, cur = [], first
    for w in text.split():
        if len(cur) + len(w) + 1 > 100:
            lines.append(cur)
            cur = "+ " + w
        else:
            cur += " " + w
    lines.append(cur)
    return "\n".join(lines)


def kit_buffer(path):
    """Copy the kit buffer (with its parasitic subcircuits) into the run folder, with its
    devices renamed for the OSDI model (N prefix) and the W the model does not take."""
    subs, cur = {}, None
    with open(KIT_NETLIST) as f:
        for line in f:
            line = line.rstrip("\n")
            if line.lower().startswith(".subckt"):
                cur = line.split()[1]
                subs[cur] = [line]
            elif cur:
                subs[cur].append(line)
                if line.lower().startswith(".ends"):
                    cur = None
    out, done = [], set()

    def add(name):
        for ref in sorted(set(re.findall(r"(PM_\S+)", "\n".join(subs[name])))):
            if ref in subs and ref != name and ref not in done:
                done.add(ref)
                add(ref)
        out.extend(subs[name])

    if KIT_BUF not in subs:
        sys.exit(f"lane: {KIT_BUF} not found in {KIT_NETLIST}")
    add(KIT_BUF)
    text = "\n".join(out)
    text = re.sub(r"(?m)^M(\S+)", r"NM\1", text)
    text = re.sub(r" W=\S+", "", text)
    with open(path, "w") as f:
        f.write("* run-time copy of the kit's " + KIT_BUF + " (not committed)\n" + text + "\n")


def ic_lines(vdd, vddq, rscale, dref, mref):
    """Start state. No operating point is solved (the TSPC stages and the switched loads'
    off nodes give Newton no unique DC answer), so the run starts from `uic` with the
    supplies behind their bumps at their rails, the two reference ladders' 2 pF outputs at
    their codes' voltages, ckamp's RC-mean reference at the pad clock's mean (it would
    take five 10 ns time constants to get there): half the high level of a 50 ohm SST
    driver into 50 ohm through the line's 16.4 ohm (x rscale) of DC resistance; txclkdiv
    in the state that levels/tx.sp names (cki low at t = 0) and both receive dividers in
    the state that cells/rxclkdiv.sp names (their clocks start low). Every other node
    starts at 0 V and settles within the first nanoseconds, before anything is compared."""
    tx = "xlane.xtx.xdiv"
    mean = 0.5 * vddq * 50.0 / (100.0 + 16.4 * rscale)
    lines = [f".ic v(vddq_die)={vddq} v(vssq_die)=0 v(xlane.vdd_rx)={vdd} v(xlane.vss_rx)=0",
             f".ic v(xlane.xrx.vref_d)={0.002 + 0.0035 * dref:.4f} v(xlane.xrx.vref_m)={0.002 + 0.0035 * mref:.4f}",
             f".ic v({tx}.o1)=0 v({tx}.x1)=0 v({tx}.y1)={vdd} v({tx}.o2)=0 v({tx}.x2)=0 v({tx}.y2)={vdd}",
             f".ic v(xlane.xrx.xckamp.vref)={mean:.4f}"]
    for div, c4, c4b, c2, c2b in (("xdivd", "c4d", "c4db", "ck2g_rx", "c2db"),
                                  ("xdivm", "c4m", "c4mb", "ck2g_mon", "c2mb")):
        x = f"xlane.xrx.{div}"
        lines.append(f".ic v({x}.q4)=0 v({x}.x4)={vdd} v({x}.y4)={vdd} v({x}.c4n)={vdd} "
                     f"v({x}.q2)=0 v({x}.x2)={vdd} v({x}.y2)={vdd}")
        lines.append(f".ic v(xlane.xrx.{c4})=0 v(xlane.xrx.{c4b})={vdd} "
                     f"v({c2})=0 v(xlane.xrx.{c2b})={vdd}")   # c2 is a port: the top net
    return lines


def clock_sources(vdd):
    """The bench's 8 GHz clocks: I rises at T_I0 (low before it), Q a quarter period later;
    IB and QB are their complements; pulse sources with T_EDGE edges through 100 ohm."""
    lines = []
    for name, lo, hi, t in (("cki", 0, 1, T_I0), ("ckib", 1, 0, T_I0),
                            ("ckq", 0, 1, T_I0 + UI / 2), ("ckqb", 1, 0, T_I0 + UI / 2)):
        lines.append(f"V{name} {name}_s 0 PULSE({lo * vdd:.4g} {hi * vdd:.4g} {t:.4e} {T_EDGE:.3e} "
                     f"{T_EDGE:.3e} {UI - T_EDGE:.4e} {PERIOD:.4e})")
        lines.append(f"R{name} {name}_s {name} 100")
    return lines


def neighbour_lines():
    """The seven neighbours from the common source nbs: kit buffers, txdrv copies on the
    shared VDDQ/VSSQ, N1..N4 on the lane's two chan3 lines, N5..N7 on single lines, pads
    and terminations."""
    lines = []
    for k, pad in enumerate(["n1t", "n2t", "n3t", "n4t", "n5t", "n6t", "n7t"]):
        lines.append(f"Xbnb{k} 0 vdd_nb nbs nbi{k} {KIT_BUF}")
        lines.append(f"Xdnb{k} nbi{k} {pad} vdd_nb 0 vddq_die vssq_die txdrv")
        if k >= 4:
            lines.append(f"Xpnb{k} {pad} vssq_die pad")
    for k in (5, 6, 7):
        lines.append(f"Xln{k} n{k}t n{k}r 0 chan1")
    for k in range(1, 8):
        lines.append(f"Xpr{k} n{k}r 0 pad\nXtr{k} n{k}r 0 term")
    for k in range(1, 5):
        lines.append(f"Xpt{k} n{k}t vssq_die pad")
    return lines


def code_nodes(value, nbits, thermo=False):
    """Tie code pins to the code rail (1) or ground (0)."""
    if thermo:
        return ["vcode" if k < value else "0" for k in range(nbits)]
    return ["vcode" if (value >> k) & 1 else "0" for k in range(nbits)]


class LaneError(Exception):
    """A simulation or a measurement of the lane failed."""


def corner_files(corner, run):
    """The corner's header and the cells netlist: signoff's, or written into run here."""
    if "SIGNOFF_HEADER" in os.environ:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    header, netlist = os.path.join(run, "header.spice"), os.path.join(run, "cells.spice")
    with open(header, "w") as f:
        f.write(subprocess.run([sys.executable, os.path.join(ROOT, "benches", "header.py"), corner],
                               check=True, capture_output=True, text=True).stdout)
    with open(netlist, "w") as f:
        for c in sorted(os.listdir(os.path.join(ROOT, "cells"))):
            if c.endswith(".sp"):
                f.write(open(os.path.join(ROOT, "cells", c)).read())
    return header, netlist


def header_params(header):
    params = {}
    for line in open(header):
        m = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
        if m:
            params[m.group(1)] = float(m.group(2))
    return params


def rx_clock_vectors(rx):
    """The rx clock path as model_params reads it, for the rx instance path `rx` (xlane.xrx
    in the lane, xrx in the clock decks): clock.dat (pad clock, each line's input from
    ckamp, the lines' outputs, the dividers' c4, ck2g) and chains.dat (the chain nodes
    n1 .. n_last of the data line, then of the monitor line)."""
    clock = ["v(ckr)"] + [f"v({rx}.{n})" for n in ("ckd", "ckm", "dck", "dckb", "mck", "mckb", "c4d", "c4m")] \
        + ["v(ck2g_rx)", "v(ck2g_mon)"]
    chains = [f"v({rx}.{line}.n{k})" for line in ("xddly", "xmdly") for k in range(1, LINE_NODES + 1)]
    return clock, chains


def lane_deck(run, corner, header, netlist, levels, codes, words=N_WORDS, start=False):
    """The lane deck on the given codes (ddly dref mdly mref trim_e trim_o trim_m), written
    into run as lane.sp; returns (t_stop, bits sent). start: also write the rx clock path
    (rx_clock_vectors) into start_clock.dat and start_chains.dat, for the dividers' start
    state."""
    os.makedirs(run, exist_ok=True)
    params = header_params(header)
    vdd, vddq = params["vdd"], params["vddq"]
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write(f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    kit_buffer(os.path.join(run, "kitbuf.spice"))
    ddly, dref, mdly, mref = codes["ddly"], codes["dref"], codes["mdly"], codes["mref"]
    for k, v in codes.items():
        if not 0 <= v <= 63:
            raise LaneError(f"code {k} = {v} outside 0..63")

    # the bits
    n_words = words
    nbits = 8 * n_words
    sent = prbs7(0x7F, nbits)
    neigh = prbs7(0x2A, nbits + 16)
    with open(os.path.join(run, "sent.txt"), "w") as f:
        f.write("\n".join(str(b) for b in sent) + "\n")
    t_c2 = T_C2_FIRST
    t_stop = t_c2 + (n_words + 2) * WORD

    d = [f"erdwin-scan lane: PRBS-7 at 16 Gb/s, corner {corner}",
         f".include {header}", f".include {netlist}"]
    for fn in levels:
        d.append(f".include {fn}")
    for fn in sorted(os.listdir(os.path.join(ROOT, "channel"))):
        if fn.endswith(".sp"):
            d.append(f".include {os.path.join(ROOT, 'channel', fn)}")
    d.append(f".include {os.path.join(run, 'kitbuf.spice')}")
    d.append("""* supplies: TX core (lane), the bench's own logic and the neighbours' pre-drivers,
* VDDQ and the RX supply outside their bumps, the code rail
Vdd_tx vdd_tx 0 {vdd}
Vdd_nb vdd_nb 0 {vdd}
Vddq vddq_ext 0 {vddq}
Vdd_rx vdd_rx_ext 0 {vdd}
Vcode vcode 0 {vdd}
* the lane's VDDQ branch behind the bump: the bench's meter for R11 (0 V)
Vmeter_q vddq_die vdd_txq 0""")
    # clocks: I rises at T_I0 (low before it), Q a quarter period later; IB and QB are
    # their complements (high before the first edge)
    d.extend(clock_sources(vdd))
    d.append("* bias: 25 uA from a current source with 200 kohm output resistance\n"
             "Ibias vdd_nb ibias 25u\nRbias vdd_nb ibias 200k")
    # data words through kit buffers
    d.append("* PRBS-7 words, txd0 first on the wire, launched after ck2g_tx rises")
    for j in range(8):
        bits = [sent[8 * w + j] for w in range(n_words)]
        d.append(pwl(bits, t_c2 + T_LAUNCH, WORD, vdd, f"txd{j}", f"txs{j}"))
        d.append(f"Xbtxd{j} 0 vdd_nb txs{j} txd{j} {KIT_BUF}")
    # neighbours: 16 Gb/s, edges on the victim's bit boundaries at the TX pads
    d.append("* neighbours: one PRBS-7 of another seed, edges in phase with the victim's")
    d.append(pwl(neigh, T_I0 + T_NB, UI, vdd, "nb", "nbs"))
    d.extend(neighbour_lines())
    # the lane
    conns = ([f"txd{j}" for j in range(8)] + ["cki", "ckib", "ckq", "ckqb", "ibias"]
             + code_nodes(ddly, 63, True) + code_nodes(mdly, 63, True)
             + code_nodes(dref, 6) + code_nodes(mref, 6)
             + code_nodes(codes["trim_e"], 6) + code_nodes(codes["trim_o"], 6)
             + code_nodes(codes["trim_m"], 6) + ["0", "0", "0"]
             + [f"rxd{j}" for j in range(8)] + [f"rxm{j}" for j in range(4)]
             + ["ck2g_tx", "ck2g_rx", "ck2g_mon",
                "n1t", "n2t", "n3t", "n4t", "n1r", "n2r", "n3r", "n4r", "dqt", "dqr", "ckt", "ckr",
                "vdd_tx", "vdd_txq", "vddq_die", "vssq_die", "vddq_ext", "0", "vdd_rx_ext", "0", "0"]
             + code_nodes(codes["dcc"], 5) + ["0", "dcc_up"])
    # dcc0 .. dcc4: the data line's yb trim, the code the logic's duty-cycle loop trained on
    # the model; the sensor's strobe dcc_ck held low
    d.append(wrap(" ".join(conns) + " lane", "Xlane"))
    # the RTL's capture loads on the outputs and the sensor's decision
    for n in [f"rxd{j}" for j in range(8)] + [f"rxm{j}" for j in range(4)] + ["ck2g_tx", "ck2g_rx", "ck2g_mon", "dcc_up"]:
        d.append(f"Cl_{n} {n} 0 0.5f")
    d.extend(ic_lines(vdd, vddq, params["rscale"], dref, mref))
    t0m = T_SETTLE
    # what the control block writes and the .meas lines read
    saves = (["v(dqr)", "v(ckr)"] + [f"v(rxd{j})" for j in range(8)]
             + ["v(ck2g_rx)", "v(dqt)", "v(n1t)", "v(xlane.xrx.dck)", "i(Vdd_tx)", "i(Vmeter_q)", "i(Vdd_rx)"])
    start_out = ""
    if start:
        clock, chains = rx_clock_vectors("xlane.xrx")
        saves += [v for v in clock + chains if v not in saves]
        start_out = (wrap(" ".join(clock), "wrdata start_clock.dat") + "\n"
                     + wrap(" ".join(chains), "wrdata start_chains.dat") + "\n")
    d.append(f"""* neighbours in phase: one data edge of the victim and of N1 at their TX pads
.meas tran t_dqt_edge when v(dqt)={vddq / 4:.4f} cross=30
.meas tran t_n1t_edge when v(n1t)={vddq / 4:.4f} cross=30
* where the even slicer's clock edge falls against the received clock at its pad
.meas tran t_ckr_edge when v(ckr)={vddq / 4:.4f} rise=40
.meas tran t_dck_edge when v(xlane.xrx.dck)={vdd / 2:.4f} rise=40
* energy over the compared window, from each of the lane's own rails
.meas tran q_tx integ i(Vdd_tx) from={t0m:.4e} to={t_stop:.4e}
.meas tran q_q integ i(Vmeter_q) from={t0m:.4e} to={t_stop:.4e}
.meas tran q_rx integ i(Vdd_rx) from={t0m:.4e} to={t_stop:.4e}
* Gear integration (trapezoidal rings on the lines and aborts at start-up); absolute
* tolerances of 100 pA and 10 uV, against mA supplies and mV eye figures, cut Newton
* iterations threefold (doc/notes/lane-simulation-speed.md)
.option klu method=gear abstol=1e-10 vntol=1e-5
* only what the bench reads: every vector took 0.6 GB in a 24-word run
{wrap(' '.join(saves), '.save')}
.tran 2p {t_stop:.4e} uic
.control
run
wrdata eye.dat v(dqr) v(ckr)
wrdata words.dat {' '.join(f'v(rxd{j})' for j in range(8))} v(ck2g_rx)
{start_out}echo LANE-RUN-COMPLETE
quit
.endc
.end""")
    with open(os.path.join(run, "lane.sp"), "w") as f:
        f.write("\n".join(d) + "\n")
    return t_stop, sent


def simulate(run, corner, t_stop, last_file):
    """ngspice on run/lane.sp; the run must reach t_stop (last_file's last time: ngspice
    can stop early and still run the control block). Returns the log's text and CPU s.
    A run that stops on "timestep too small" at the 2 ps step runs again at 1.5 ps, then
    1 ps (at ff_cold the lane stopped at 1.67 ns at 2 ps and ran on at 1.5 ps, for the same
    CPU time: doc/notes/model-decks-timestep.md)."""
    cpu = 0.0
    deck = os.path.join(run, "lane.sp")
    text = open(deck).read()
    for tmax in ("2p", "1.5p", "1p"):
        with open(deck, "w") as f:
            f.write(re.sub(r"^\.tran \S+ ", f".tran {tmax} ", text, count=1, flags=re.M))
        t0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(run, "lane.log"), "w") as log:
            rc = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
        t1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu += (t1.ru_utime - t0.ru_utime) + (t1.ru_stime - t0.ru_stime)
        logtext = open(os.path.join(run, "lane.log")).read()
        if tmax != "1p" and rc == 0 and "timestep too small" in logtext.lower():
            print(f"lane_rerun: lane.sp stopped on timestep too small at the {tmax} step; run again at a smaller one", flush=True)
            continue
        break
    bad = [l for l in logtext.splitlines()
           if re.search(r"^(error|fatal)|simulation interrupted|timestep too small|aborted|singular matrix",
                        l, re.I)]
    if rc != 0 or bad or "LANE-RUN-COMPLETE" not in logtext:
        raise LaneError(f"ngspice failed at {corner} (exit {rc}): {bad[:3]}; see {run}/lane.log")
    last = None
    if not os.path.exists(os.path.join(run, last_file)):
        raise LaneError(f"no waveform was written; see {run}/lane.log")
    with open(os.path.join(run, last_file)) as f:
        for line in f:
            if line.strip():
                last = line
    if last is None or float(last.split()[0]) < 0.999 * t_stop:
        raise LaneError(f"the transient stopped before {t_stop:.3e} s; see {run}/lane.log")
    return logtext, cpu


def start_window(run, t_end):
    """run/start/clock.dat and chains.dat: the start vectors' lines up to t_end (the first
    divider rises); the whole-run files are removed."""
    out = os.path.join(run, "start")
    os.makedirs(out, exist_ok=True)
    for name in ("clock", "chains"):
        src = os.path.join(run, f"start_{name}.dat")
        if not os.path.exists(src):
            raise LaneError(f"{src} was not written; see {run}/lane.log")
        with open(src) as f, open(os.path.join(out, f"{name}.dat"), "w") as g:
            for line in f:
                w = line.split(None, 1)
                if w and float(w[0]) > t_end:
                    break
                g.write(line)
            else:
                raise LaneError(f"{src} ends before {t_end:.3e} s")
        os.remove(src)
    return out


def simulate_lane(run, corner, header, netlist, levels, codes, words=N_WORDS, start=False):
    """Simulate the lane in run on the given codes (ddly dref mdly mref trim_e trim_o trim_m).
    levels: the level files to include (tx, rx, lane). Returns what measure_lane needs."""
    bindir = os.path.join(ROOT, "build", "bin")
    for tool in ("eye", "prbs_check"):
        if not os.access(os.path.join(bindir, tool), os.X_OK):
            raise LaneError(f"build/bin/{tool} is missing: run make first")
    t_stop, sent = lane_deck(run, corner, header, netlist, levels, codes, words, start)
    logtext, cpu = simulate(run, corner, t_stop, "words.dat")
    return dict(corner=corner, header=header, codes=codes, words=words, t_stop=t_stop, sent=sent,
                logtext=logtext, cpu=cpu)


def run_lane(run, corner, header, netlist, levels, codes, latency, words=N_WORDS):
    """simulate_lane, then measure_lane at the given latency."""
    return measure_lane(run, simulate_lane(run, corner, header, netlist, levels, codes, words), latency)


def measure_lane(run, state, latency):
    """Compare the lane's words at the given latency, measure its eye and energy. Prints
    the figures and returns them as a dict."""
    bindir = os.path.join(ROOT, "build", "bin")
    corner, codes, sent, t_stop, logtext, cpu = (state[k] for k in ("corner", "codes", "sent", "t_stop",
                                                                    "logtext", "cpu"))
    params = header_params(state["header"])
    vdd, vddq = params["vdd"], params["vddq"]
    t_c2, n_words = T_C2_FIRST, state["words"]

    def meas(name):
        m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", logtext, re.M)
        if not m:
            raise LaneError(f"measure {name} missing in {run}/lane.log")
        return float(m.group(1))

    skew = (meas("t_n1t_edge") - meas("t_dqt_edge")) % UI
    skew = skew - UI if skew > UI / 2 else skew

    # even slicer's clock edge against the pad clock's rising crossing, modulo one UI
    samp = (meas("t_dck_edge") - meas("t_ckr_edge")) % UI
    samp = samp - UI if samp > UI / 2 else samp

    # compare and eye
    lat = latency
    chk = subprocess.run([os.path.join(bindir, "prbs_check"), "words.dat", "sent.txt", "--latency", str(lat),
                          "--from", f"{T_SETTLE:.4e}", "--vdd", str(vdd)], cwd=run, capture_output=True, text=True)
    sys.stderr.write(chk.stderr)
    if chk.returncode != 0:
        raise LaneError("prbs_check failed")
    # the eye's window ends with the last word sent (the pad holds its last bit after it)
    eye_cmd = [os.path.join(bindir, "eye"), "eye.dat", "--ui", str(UI), "--from", f"{T_SETTLE:.4e}",
               "--to", f"{t_c2 + n_words * WORD:.4e}", "--dump", "eye_dump.dat"]
    eye = subprocess.run(eye_cmd, cwd=run, capture_output=True, text=True)
    sys.stderr.write(eye.stderr)

    window = t_stop - T_SETTLE
    bits_window = window / UI
    e_tx = -meas("q_tx") * vdd / bits_window
    e_q = meas("q_q") * vddq / bits_window     # the meter's current flows into the lane
    e_rx = -meas("q_rx") * vdd / bits_window
    figures = {}
    for text in (chk.stdout, eye.stdout):
        for line in text.splitlines():
            m = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if m:
                figures[m.group(1)] = float(m.group(2))
    figures.update(energy_tx_core_pj_bit=e_tx * 1e12, energy_vddq_lane_pj_bit=e_q * 1e12,
                   energy_rx_pj_bit=e_rx * 1e12, energy_pj_bit=(e_tx + e_q + e_rx) * 1e12,
                   neighbour_edge_skew_ps=skew * 1e12, dck_vs_pad_clock_ps=samp * 1e12,
                   bits_simulated=round(t_stop / UI), cpu_s_per_bit=cpu / (t_stop / UI),
                   lane_cpu_min=cpu / 60)
    print(chk.stdout.strip())
    print(eye.stdout.strip())
    for k in ("energy_tx_core_pj_bit", "energy_vddq_lane_pj_bit", "energy_rx_pj_bit", "energy_pj_bit"):
        print(f"{k} = {figures[k]:.4f}")
    print(f"neighbour_edge_skew_ps = {figures['neighbour_edge_skew_ps']:.2f}")
    print(f"dck_vs_pad_clock_ps = {figures['dck_vs_pad_clock_ps']:.2f}")
    print(f"bits_simulated = {figures['bits_simulated']}")
    print(f"cpu_s_per_bit = {figures['cpu_s_per_bit']:.3f}")
    print(f"lane_cpu_min = {figures['lane_cpu_min']:.2f}")
    print("lane codes: " + " ".join(f"{k} {v}" for k, v in codes.items()) + f" latency {lat}",
          file=sys.stderr)
    if eye.returncode != 0:
        raise LaneError("eye failed")
    # the eye tool labels each folded UI by its own level; those labels must be a run of the
    # bits sent, or the eye figures describe a wrongly sorted (closed) eye
    labels = "".join(l.split()[0] for l in open(os.path.join(run, "eye_dump.dat")) if l[0] in "01")
    stream = "".join(str(b) for b in sent)
    if len(labels) < 100 or labels[5:-5] not in stream:
        raise LaneError("the eye's traces do not follow the bits sent: the eye is not open")
    return figures


def main():
    ap = argparse.ArgumentParser(description="the transistor lane at one corner on codes given on the command line")
    ap.add_argument("--corner", default="tt")
    for k in ("ddly", "dref", "mdly", "mref", "trim-e", "trim-o", "trim-m", "latency"):
        ap.add_argument("--" + k, type=int, required=True)
    ap.add_argument("--words", type=int, default=N_WORDS, help="words sent (fewer only while designing)")
    args = ap.parse_args()
    run = os.path.join(ROOT, "build", "run", "lane", args.corner)
    os.makedirs(run, exist_ok=True)
    header, netlist = corner_files(args.corner, run)
    levels = [os.path.join(ROOT, "levels", f) for f in ("tx.sp", "rx.sp", "lane.sp")]
    codes = dict(ddly=args.ddly, dref=args.dref, mdly=args.mdly, mref=args.mref,
                 trim_e=args.trim_e, trim_o=args.trim_o, trim_m=args.trim_m)
    try:
        run_lane(run, args.corner, header, netlist, levels, codes, args.latency, args.words)
    except LaneError as e:
        sys.exit(f"lane: {e}")




if __name__ == "__main__":
    main()

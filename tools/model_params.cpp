// model_params: turns the block decks' waveforms (benches/model_decks.py) into the model's
// parameter folder: params.txt and the .dat files of the interfaces page, "Model parameters".
//
//   model_params quiet PULSE_DIR --vddq V --t-quiet T --t-steady T
//       the pulse run's v(ckr) with the lone 1s taken out -> PULSE_DIR/ck_start.dat; prints t_ck0
//   model_params toggle DIR TAG...      toggle curve of each slicer TAG in DIR/toggle.dat, its
//       zero code (first toggle above zero) and trim code (toggle nearest zero)
//   model_params dac FILE               both ladders' tables and rows from the dac deck's dac.txt
//   model_params aperture DIR --vdd V   sampling instant and aperture width of each slicer
//   model_params build RUN OUT --corner C --seed S --vdd V --vddq V --t-word0 T --t-nb0 T
//       --n-even N --n-odd N --m-aggr M --t-quiet T --t-steady T --t-settle T
//       --dcc-step-ps P --dcc-offset-ps P
//       (--t-settle: the clock decks' insertion and word fit count edges after T only; the
//       clock decks' trims.txt must hold each slicer's trim code. --dcc-step-ps, the
//       duty-cycle trim's delay a code, and --dcc-offset-ps, its sensor's offset, pass to
//       params.txt as given until a deck measures them; neither has a default)
//   model_params start DIR --vdd V --vddq V --t-ck0 T
//       first divider edges of the lane's start window (both lines at one code each)
//   model_params edges LO_DIR HI_DIR --vdd V --vddq V --t-ck0 T
//       two such runs through the build's merge of the clock decks' first edges (tests)
//
// The pulse deck is one run: the bits are all 0 until t_quiet, so up to there v(dqr) and
// v(ckr) are the quiet lane's, and after it the quiet waveforms are the last word period
// before t_quiet repeated (the quiet lane repeats every word to 0.02 mV from 2 ns, tt).
// Every input is checked: a missing file, a line that does not parse, a missing crossing or
// a measure without clean samples exits with status 2 and says what is missing.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <climits>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

const double UI = 62.5e-12, PERIOD = 125e-12, WORD = 8 * UI;

// what the clock decks' lines did, added to a failure of the checks that read them
std::string fail_note;

[[noreturn]] void fail(const std::string& why) {
    std::fprintf(stderr, "model_params: %s%s\n", why.c_str(), fail_note.empty() ? "" : (" (" + fail_note + ")").c_str());
    std::exit(2);
}

struct Trace {
    std::vector<double> t, v;
    double at(double x) const {
        if (t.empty()) fail("empty trace");
        if (x <= t.front()) return v.front();
        if (x >= t.back()) return v.back();
        size_t i = std::upper_bound(t.begin(), t.end(), x) - t.begin();
        double f = (x - t[i - 1]) / (t[i] - t[i - 1]);
        return v[i - 1] + f * (v[i] - v[i - 1]);
    }
    // cubic through the four samples around x: on the 2 ps steps of a clock edge, linear
    // interpolation is 1 mV off where the edge bends, which two runs' time points (or one
    // run a word apart) do not share
    double at3(double x) const {
        if (t.size() < 4 || x <= t[1] || x >= t[t.size() - 2]) return at(x);
        size_t i = std::upper_bound(t.begin(), t.end(), x) - t.begin();  // t[i-1] <= x < t[i]
        size_t a = std::min(std::max<size_t>(i, 2) - 2, t.size() - 4);
        double s = 0;
        for (size_t j = a; j < a + 4; ++j) {
            double w = 1;
            for (size_t k = a; k < a + 4; ++k)
                if (k != j) w *= (x - t[k]) / (t[j] - t[k]);
            s += w * v[j];
        }
        return s;
    }
    // crossings of level, rising (dir > 0) or falling (dir < 0)
    std::vector<double> cross(double level, int dir) const {
        std::vector<double> out;
        for (size_t i = 1; i < t.size(); ++i) {
            double a = v[i - 1] - level, b = v[i] - level;
            bool hit = dir > 0 ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
            if (hit) out.push_back(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a));
        }
        return out;
    }
    double mean(double t0, double t1) const {
        double s = 0;
        int n = 0;
        for (double x = t0; x < t1; x += 0.25e-12, ++n) s += at(x);
        if (n == 0) fail("empty averaging window");
        return s / n;
    }
};

// wrdata file: pairs (t, v) per vector on each line
std::vector<Trace> read_wrdata(const std::string& path, size_t nvec) {
    std::ifstream f(path);
    if (!f) fail("cannot open " + path);
    std::vector<Trace> tr(nvec);
    std::string line;
    size_t lineno = 0;
    while (std::getline(f, line)) {
        ++lineno;
        std::istringstream is(line);
        std::vector<double> x;
        std::string w;
        while (is >> w) {
            char* end = nullptr;
            double d = std::strtod(w.c_str(), &end);
            if (end == w.c_str() || *end) fail(path + ":" + std::to_string(lineno) + ": not a number: " + w);
            x.push_back(d);
        }
        if (x.empty()) continue;
        if (x.size() != 2 * nvec)
            fail(path + ":" + std::to_string(lineno) + ": expected " + std::to_string(2 * nvec) + " columns, got " +
                 std::to_string(x.size()));
        for (size_t c = 0; c < nvec; ++c) {
            if (!tr[c].t.empty() && x[2 * c] < tr[c].t.back()) fail(path + ": time goes backwards");
            if (!tr[c].t.empty() && x[2 * c] == tr[c].t.back()) continue;
            tr[c].t.push_back(x[2 * c]);
            tr[c].v.push_back(x[2 * c + 1]);
        }
    }
    if (tr[0].t.size() < 10) fail("no waveform in " + path);
    return tr;
}

std::vector<std::vector<double>> read_table(const std::string& path, size_t ncol) {
    std::ifstream f(path);
    if (!f) fail("cannot open " + path);
    std::vector<std::vector<double>> rows;
    std::string line;
    while (std::getline(f, line)) {
        std::istringstream is(line);
        std::vector<double> r;
        std::string w;
        while (is >> w) {
            char* end = nullptr;
            double d = std::strtod(w.c_str(), &end);
            if (end == w.c_str() || *end) fail(path + ": not a number: " + w);
            r.push_back(d);
        }
        if (r.empty()) continue;
        if (r.size() != ncol) fail(path + ": expected " + std::to_string(ncol) + " columns: " + line);
        rows.push_back(r);
    }
    if (rows.empty()) fail("no rows in " + path);
    return rows;
}

void write_dat(const std::string& path, const Trace& tr, double t0, double t1, double dt) {
    FILE* f = std::fopen(path.c_str(), "w");
    if (!f) fail("cannot write " + path);
    for (double t = t0; t <= t1 + dt / 2; t += dt) std::fprintf(f, "%.6e %.6e\n", t, tr.at(t));
    std::fclose(f);
}

std::string table(const std::vector<double>& v, const char* fmt = "%.6e") {
    std::string s;
    char buf[32];
    for (size_t i = 0; i < v.size(); ++i) {
        std::snprintf(buf, sizeof buf, fmt, v[i]);
        s += (i ? " " : "") + std::string(buf);
    }
    return s;
}

// toggle curve. Each code's window holds a few decisions of a search loop on the input;
// a decision sampled at v = in - ref (the input and reference sources, without the slicer's
// own kickback) gives q = 1 when v > toggle. The toggle lies between the highest v that gave
// 0 and the lowest v that gave 1; a window whose decisions all agree gives only that bound
// (counted in one_sided).
const double T_SAMPLE = 4e-12;  // slicer samples one inverter after its ck crosses vdd/2

struct Toggle {
    std::vector<double> v;
    int one_sided = 0;
};

// decision of the slicer on the ck rise at tr: q just before the next rise
int decision(const Trace& q, const std::vector<double>& rises, size_t i, double level) {
    double t_next = i + 1 < rises.size() ? std::min(rises[i + 1], rises[i] + PERIOD) : rises[i] + PERIOD;
    return q.at(t_next - 3e-12) > level;
}

Toggle toggle_curve(const std::string& dir, size_t idx, size_t ntag, std::vector<Trace>* cache) {
    if (cache->empty()) *cache = read_wrdata(dir + "/toggle.dat", 3 * ntag);
    auto win = read_table(dir + "/windows.txt", 3);
    auto refs = read_table(dir + "/refs.txt", 1);
    if (win.size() != 64) fail(dir + "/windows.txt: expected 64 codes");
    if (refs.size() != ntag) fail(dir + "/refs.txt: expected one reference a slicer");
    const Trace& in = (*cache)[3 * idx];
    const Trace& q = (*cache)[3 * idx + 1];
    const Trace& ck = (*cache)[3 * idx + 2];
    double level = 0.5 * *std::max_element(ck.v.begin(), ck.v.end());
    auto rises = ck.cross(level, 1);
    double ref = refs[idx][0];
    Toggle out;
    for (auto& w : win) {
        if (w[2] > in.t.back()) fail(dir + ": the run ended before code " + std::to_string(int(w[0])));
        double lo = -1e9, hi = 1e9;
        int n = 0;
        for (size_t i = 0; i < rises.size(); ++i) {
            if (rises[i] < w[1] || rises[i] >= w[2]) continue;
            double v = in.at(rises[i] + T_SAMPLE) - ref;
            if (decision(q, rises, i, level)) hi = std::min(hi, v);
            else lo = std::max(lo, v);
            ++n;
        }
        if (n == 0) fail(dir + ": no decision in the window of code " + std::to_string(int(w[0])));
        if (lo > -1e8 && hi < 1e8) out.v.push_back((lo + hi) / 2);
        else {
            out.v.push_back(lo > -1e8 ? lo : hi);
            ++out.one_sided;
        }
    }
    return out;
}

int zero_code(const std::vector<double>& tg) {
    for (size_t c = 0; c < tg.size(); ++c)
        if (tg[c] > 0) return int(c);
    return 63;
}

// the calibrated trim: the code whose toggle point is nearest zero (offcal keeps the code
// where the decision with in = ref flips, this code or the next); the lower on a tie
int trim_code(const std::vector<double>& tg) {
    int best = 0;
    for (size_t c = 1; c < tg.size(); ++c)
        if (std::fabs(tg[c]) < std::fabs(tg[best])) best = int(c);
    return best;
}

struct Opts {
    std::map<std::string, std::string> kv;
    double num(const std::string& k) const {
        auto it = kv.find(k);
        if (it == kv.end()) fail("option --" + k + " is required");
        char* end = nullptr;
        double d = std::strtod(it->second.c_str(), &end);
        if (end == it->second.c_str() || *end) fail("--" + k + ": not a number");
        return d;
    }
    std::string str(const std::string& k) const {
        auto it = kv.find(k);
        if (it == kv.end()) fail("option --" + k + " is required");
        return it->second;
    }
};

// ---- clock deck: edges traced back through the delay line to the pad edge they descend from
// The delay line (cells/dline.sp): one chain of nodes n1 .. n_last from the line input a,
// unit k on n((k mod LOADED_NODES) + 1), the last node unit-free, then the splitter to y and
// yb. y rises from a's rising edge, yb from a's falling edge through the same nodes.
const int LINE_NODES = 23, LOADED_NODES = 22;

// n_j rises with a's rising edge when j is odd (the input stage and the first driver make
// n1 follow a, each further driver inverts, and y is the last node inverted)
bool rises_with_input(int j) { return j % 2 == 1; }

struct Chain {
    std::vector<const Trace*> nodes;  // n1 .. n_last
    const Trace* input;                // the line input a: ckd (data line) or ckm (monitor)
    const Trace* out;                  // dck, dckb, mck, mckb
    bool input_falling;                // dckb, mckb: from a's falling edge, each node's sense flipped
};

double last_before(const std::vector<double>& xs, double t) {
    auto it = std::lower_bound(xs.begin(), xs.end(), t);
    if (it == xs.begin()) return NAN;
    return *(it - 1);
}

struct Edge {
    double t, tpad;
    int e;
    std::vector<double> node_t;  // time the edge passes n1 .. n_last
};

std::vector<Edge> trace_edges(const Chain& ch, const Trace& pad, double vdd, double vpad, double t_ck0) {
    std::vector<std::vector<double>> rise(LINE_NODES), fall(LINE_NODES);
    for (int k = 0; k < LINE_NODES; ++k) {
        rise[k] = ch.nodes[k]->cross(vdd / 2, 1);
        fall[k] = ch.nodes[k]->cross(vdd / 2, -1);
    }
    auto in_x = ch.input->cross(vdd / 2, ch.input_falling ? -1 : 1);
    auto pad_r = pad.cross(vpad, 1), pad_f = pad.cross(vpad, -1);
    std::vector<Edge> out;
    for (double t : ch.out->cross(vdd / 2, 1)) {
        Edge ed;
        ed.t = t;
        ed.node_t.assign(LINE_NODES, NAN);
        double x = t;
        for (int k = LINE_NODES - 1; k >= 0; --k) {
            bool up = rises_with_input(k + 1) != ch.input_falling;
            x = last_before(up ? rise[k] : fall[k], x);
            ed.node_t[k] = x;
            if (std::isnan(x)) break;
        }
        if (std::isnan(x)) continue;
        x = last_before(in_x, x);
        if (std::isnan(x)) continue;
        if (ch.input_falling) {
            x = last_before(pad_f, x);
            if (std::isnan(x)) continue;
        }
        x = last_before(pad_r, x);  // an edge from a's fall is numbered by the pad rise before it
        if (std::isnan(x)) continue;
        ed.tpad = x;
        ed.e = int(std::lround((x - t_ck0) / PERIOD));
        out.push_back(ed);
    }
    return out;
}

// insertion per code. unit_on[k] is the time unit k's enable starts to rise (negative: on
// from the start; past the run: never). An edge counts for code c when every unit k < c was
// on (RAMP_ON after its enable started) before the edge passed its node and every unit
// k >= c started to switch GUARD or more after the edge had passed its node; edges passing a
// node while its unit switches are left out. RAMP_ON is twice the enable's 20 ps ramp: the
// switch sits on the ground side of the unit's capacitor, so the unit loads its node only
// once the switch has pulled x to vss; at ss_hot an edge 27.7 ps after the enable started
// still saw the unit off (code 54 read 3.7 ps short).
const double RAMP_ON = 40e-12, GUARD = 5e-12;

std::vector<double> insertion(const std::vector<Edge>& edges, const std::vector<double>& unit_on, double t_from) {
    std::vector<double> sum(64, 0.0);
    std::vector<int> n(64, 0);
    for (auto& ed : edges) {
        if (ed.tpad < t_from) continue;
        int code = 0;
        bool ok = true, seen_off = false;
        for (int k = 0; k < 63 && ok; ++k) {
            double tn = ed.node_t[k % LOADED_NODES], s = unit_on[k];
            bool on = tn > s + RAMP_ON, off = tn < s - GUARD;
            if (on && !seen_off) ++code;
            else if (off) seen_off = true;
            else ok = false;
        }
        if (!ok) continue;
        sum[code] += ed.t - ed.tpad;
        ++n[code];
    }
    std::vector<double> ins(64, NAN);
    for (int c = 0; c < 64; ++c)
        if (n[c]) ins[c] = sum[c] / n[c];
    return ins;
}

struct Word {
    double t;
    int e;
    double t_src;
};

// capture edges of a divider output and the sampling-clock edge that caused each: the c4
// rise within 150 ps before the c2 rise, and the traced clock edge within 150 ps before
// that c4 rise; a rise without such a cause gets e = INT_MIN
std::vector<Word> words(const Trace& c2, const Trace& c4, const std::vector<Edge>& src, double vdd) {
    auto c4r = c4.cross(vdd / 2, 1);
    std::vector<Word> out;
    for (double t : c2.cross(vdd / 2, 1)) {
        Word w{t, INT_MIN, NAN};
        double t4 = last_before(c4r, t);
        if (!std::isnan(t4) && t - t4 < 150e-12) {
            const Edge* best = nullptr;
            for (auto& ed : src)
                if (ed.t < t4 && (!best || ed.t > best->t)) best = &ed;
            if (best && t4 - best->t < 150e-12) {
                w.e = best->e;
                w.t_src = best->t;
            }
        }
        out.push_back(w);
    }
    return out;
}

// decisions: the dq bit at each edge's sampling instant (the edge plus the slicer's aperture
// time t_samp), -1 when within 10 ps of a dq edge; edges before t_min (the start) are left out
std::map<int, int> decisions(const std::vector<Edge>& edges, double t_first, const std::string& bits, double tedge,
                             double t_samp, double t_min) {
    std::map<int, int> d;
    const double t_skew = tedge / 2 + 3e-12, guard = 10e-12;
    for (auto& ed : edges) {
        if (ed.t < t_min) continue;
        double ts = ed.t + t_samp;
        double x = (ts - t_first - t_skew) / UI;
        long b = long(std::floor(x));
        double frac = x - b;
        if (b < 0 || b >= long(bits.size())) continue;
        if (frac * UI < guard || (1 - frac) * UI < guard) {
            d[ed.e] = -1;
            continue;
        }
        d[ed.e] = bits[b] - '0';
    }
    return d;
}

// the offset a that makes each word's bits equal the decisions E(e + a + i): no error on at
// least 12 decisions clear of a dq edge, and every other offset with 12 or more wrong on at
// least 2 and a tenth of them (a wrong offset agrees on about half; at ss_cold one agreed on
// 24 of 28). No error is tolerated: with the slicers at their calibrated trims and the
// clocks settled, a compared decision samples its bit 10 ps or more from a dq edge, so one
// wrong decision is a wrong mapping or a deck fault. During the code sweep the sampling instant crosses the eye, so about a third
// of the decisions sit within the guard of a dq edge and are not compared.
int fit_offset(const std::vector<Word>& ws, const std::vector<const Trace*>& outs, const std::map<int, int>& dec,
               double vdd, double t_from, const std::string& name) {
    int best_a = 0;
    long best_n = -1, others_bad = 0, others = 0;
    std::string fits;
    for (int a = -24; a <= 16; ++a) {
        long n = 0, err = 0;
        for (auto& w : ws) {
            if (w.t < t_from || w.e == INT_MIN) continue;
            for (size_t i = 0; i < outs.size(); ++i) {
                auto it = dec.find(w.e + a + int(i));
                if (it == dec.end() || it->second < 0) continue;
                int got = outs[i]->at(w.t) > vdd / 2;
                ++n;
                if (got != it->second) ++err;
            }
        }
        if (n >= 12 && err * 5 < n) fits += " a=" + std::to_string(a) + ":" + std::to_string(err) + "/" + std::to_string(n);
        if (n >= 12 && err == 0 && n > best_n) {
            if (best_n >= 0) ++others;  // an earlier zero-error offset is now an "other"
            best_n = n;
            best_a = a;
        } else if (n >= 12) {
            ++others;
            if (err >= 2 && err * 10 >= n) ++others_bad;
        }
    }
    if (best_n < 12) fail(name + ": no offset makes the demux words equal the dq decisions (within a fifth:" + fits + ")");
    if (others_bad != others) fail(name + ": more than one offset fits the demux words (errors/compared:" + fits + ")");
    std::printf("%s_compared = %ld\n", name.c_str(), best_n);
    return best_a;
}

int cmd_toggle(int argc, char** argv) {
    if (argc < 4) fail("usage: model_params toggle DIR TAG...");
    std::string dir = argv[2];
    std::vector<Trace> cache;
    size_t ntag = argc - 3;
    for (size_t i = 0; i < ntag; ++i) {
        auto tg = toggle_curve(dir, i, ntag, &cache);
        std::printf("toggle_%s = %s\n", argv[3 + i], table(tg.v).c_str());
        std::printf("zero_code_%s = %d\n", argv[3 + i], zero_code(tg.v));
        std::printf("trim_code_%s = %d\n", argv[3 + i], trim_code(tg.v));
        std::printf("one_sided_%s = %d\n", argv[3 + i], tg.one_sided);
    }
    return 0;
}

Opts parse_opts(int argc, char** argv, int first) {
    Opts o;
    for (int i = first; i < argc; i += 2) {
        std::string a = argv[i];
        if (a.rfind("--", 0) != 0 || i + 1 >= argc) fail("bad option " + a);
        o.kv[a.substr(2)] = argv[i + 1];
    }
    return o;
}

// the quiet lane: the run itself up to t_quiet, then its last word period before t_quiet
Trace quiet_of(const Trace& raw, double t_quiet) {
    if (t_quiet - 2 * WORD < raw.t.front() || t_quiet > raw.t.back()) fail("t_quiet outside the pulse run");
    Trace q;
    for (double t = 0; t <= raw.t.back(); t += 0.5e-12) {
        double x = t <= t_quiet ? t : t_quiet - WORD + std::fmod(t - t_quiet, WORD);
        q.t.push_back(t);
        q.v.push_back(raw.at3(x));
    }
    return q;
}

// the word period before t_quiet against the one before it: the quiet lane must repeat
double quiet_repeat_err(const Trace& raw, double t_quiet) {
    double err = 0;
    for (double t = t_quiet - WORD; t < t_quiet; t += 0.5e-12) err = std::max(err, std::fabs(raw.at3(t) - raw.at3(t - WORD)));
    return err;
}

double first_rise_after(const Trace& tr, double level, double t_after, const std::string& name) {
    for (double t : tr.cross(level, 1))
        if (t > t_after) return t;
    fail("no rising crossing of " + name + " after " + std::to_string(t_after));
}

struct Pulse {
    Trace dq, ck, qdq, qck;
    double t_ck0;
};

Pulse read_pulse(const std::string& dir, double vddq, double t_quiet, double t_steady) {
    auto raw = read_wrdata(dir + "/pulse.dat", 2);
    Pulse p{raw[0], raw[1], quiet_of(raw[0], t_quiet), quiet_of(raw[1], t_quiet), 0};
    // dq by its samples; ck by its crossings of vddq/4 and its mean: at 2 ps steps the
    // samples on the clock's edges (13 mV/ps at tt, more at ff) differ by 1 to 4 mV from one
    // period to the next while the crossings repeat within 0.01 ps
    double e_dq = quiet_repeat_err(raw[0], t_quiet), e_ck = quiet_repeat_err(raw[1], t_quiet);
    double e_mean = std::fabs(raw[1].mean(t_quiet - WORD, t_quiet) - raw[1].mean(t_quiet - 2 * WORD, t_quiet - WORD));
    double e_cross = 0;
    for (int dir_ = -1; dir_ <= 1; dir_ += 2) {
        std::vector<double> a, b;
        for (double t : raw[1].cross(vddq / 4, dir_)) {
            if (t >= t_quiet - WORD && t < t_quiet) a.push_back(t);
            if (t >= t_quiet - 2 * WORD && t < t_quiet - WORD) b.push_back(t);
        }
        if (a.size() != b.size() || a.empty()) fail(dir + ": the quiet clock's crossings differ in number between words");
        for (size_t k = 0; k < a.size(); ++k) e_cross = std::max(e_cross, std::fabs(a[k] - b[k] - WORD));
    }
    std::printf("quiet_repeat_dq_mv = %.4f\nquiet_repeat_ck_mv = %.4f\nquiet_repeat_ck_mean_mv = %.4f\n"
                "quiet_repeat_ck_cross_ps = %.4f\n", e_dq * 1e3, e_ck * 1e3, e_mean * 1e3, e_cross * 1e12);
    if (e_dq > 0.5e-3 || e_mean > 0.5e-3 || e_cross > 0.5e-12)
        fail(dir + ": the quiet lane does not repeat by t_quiet (dq 0.5 mV, ck mean 0.5 mV, ck crossings 0.5 ps)");
    if (t_steady + PERIOD > t_quiet) fail("t_steady leaves no quiet clock period before t_quiet");
    p.t_ck0 = first_rise_after(p.qck, vddq / 4, t_steady, "v(ckr)");
    return p;
}

int cmd_quiet(int argc, char** argv) {
    if (argc < 3) fail("usage: model_params quiet PULSE_DIR --vddq V --t-quiet T --t-steady T");
    std::string dir = argv[2];
    Opts o = parse_opts(argc, argv, 3);
    auto p = read_pulse(dir, o.num("vddq"), o.num("t-quiet"), o.num("t-steady"));
    write_dat(dir + "/ck_start.dat", p.qck, 0.0, p.qck.t.back(), 1e-12);
    std::printf("t_ck0 = %.6e\n", p.t_ck0);
    return 0;
}

// dac.txt: "dac CODE VREF_D VREF_M PLOT" for each operating point; a new plot name a
// line shows that each op solved (a failed op leaves the previous plot current)
void read_dac(const std::string& path, std::vector<double>* dref, std::vector<double>* mref) {
    std::ifstream f(path);
    if (!f) fail("cannot open " + path);
    dref->assign(64, NAN);
    mref->assign(64, NAN);
    std::map<std::string, int> plots;
    std::string line;
    while (std::getline(f, line)) {
        std::istringstream is(line);
        std::string tag, plot, sc, sd, sm;
        if (!(is >> tag) || tag != "dac") continue;
        if (!(is >> sc >> sd >> sm >> plot)) fail(path + ": short line: " + line);
        char *e1, *e2, *e3;
        double c = std::strtod(sc.c_str(), &e1), d = std::strtod(sd.c_str(), &e2), m = std::strtod(sm.c_str(), &e3);
        if (*e1 || *e2 || *e3) fail(path + ": not a number: " + line);
        int ci = int(c);
        if (ci != c || ci < 0 || ci > 63) fail(path + ": code out of range: " + line);
        if (plots.count(plot)) fail(path + ": code " + sc + " reuses plot " + plot + " (its op did not solve)");
        plots[plot] = ci;
        (*dref)[ci] = d;
        (*mref)[ci] = m;
    }
    for (int c = 0; c < 64; ++c)
        if (std::isnan((*dref)[c])) fail(path + ": code " + std::to_string(c) + " missing");
}

// the largest fall from one code to the next (0 for a monotonic ladder)
double dac_worst_fall(const std::vector<double>& v) {
    double w = 0;
    for (size_t c = 1; c < v.size(); ++c) w = std::max(w, v[c - 1] - v[c]);
    return w;
}

// the ladder rows: code 0 and 63, the largest |step| between adjacent codes, the steps that
// fall; PREFIX mdac (monitor) or dref (data)
void print_ladder_rows(const char* prefix, const std::vector<double>& v) {
    double step_max = 0;
    int reversals = 0;
    for (size_t c = 1; c < v.size(); ++c) {
        step_max = std::max(step_max, std::fabs(v[c] - v[c - 1]));
        reversals += v[c] < v[c - 1];
    }
    std::printf("%s_low_mv = %.3f\n%s_high_mv = %.3f\n%s_step_max_mv = %.3f\n%s_reversals = %d\n", prefix,
                v.front() * 1e3, prefix, v.back() * 1e3, prefix, step_max * 1e3, prefix, reversals);
}

// both ladders' rows and |dref - mref| at equal code (two instances of one cell, R2)
void print_dac_rows(const std::vector<double>& dref, const std::vector<double>& mref) {
    print_ladder_rows("mdac", mref);
    print_ladder_rows("dref", dref);
    double match = 0;
    for (size_t c = 0; c < dref.size(); ++c) match = std::max(match, std::fabs(dref[c] - mref[c]));
    std::printf("dac_match_max_mv = %.4f\n", match * 1e3);
}

int cmd_dac(int argc, char** argv) {
    if (argc != 3) fail("usage: model_params dac FILE");
    std::vector<double> dref, mref;
    read_dac(argv[2], &dref, &mref);
    std::printf("dref_v = %s\nmref_v = %s\n", table(dref).c_str(), table(mref).c_str());
    print_dac_rows(dref, mref);
    return 0;
}

// The rx level starts from uic: its clock nets settle through a few edges before the pad
// clock arrives, and a divider can rise on them (at tt, ck2g_rx and ck2g_mon rise once at
// ~0.1 ns). Such rises lead the run; from the first traced rise on, each must be traced and
// 4 pad edges after the one before, and at least min_traced of them. prbs_check counts
// every rise, so the first edge is the first traced rise's pad edge less 4 a rise before it.
void first_edges(const std::vector<Word>& ws, const char* name, const std::string& dir, size_t min_traced, int* first,
                 int* lead, double* t_c2) {
    size_t k0 = 0;
    while (k0 < ws.size() && ws[k0].e == INT_MIN) ++k0;
    if (k0 + min_traced > ws.size()) fail(dir + ": too few traced " + name + " rises");
    double s = 0;
    for (size_t k = k0; k < ws.size(); ++k) {
        if (ws[k].e == INT_MIN) {
            char b[160];
            std::snprintf(b, sizeof b, "%s: %s rise %zu at %.4e s does not follow a traced clock edge", dir.c_str(),
                          name, k, ws[k].t);
            fail(b);
        }
        if (k > k0 && ws[k].e - ws[k - 1].e != 4) fail(dir + ": " + name + " skipped or added an edge");
        s += ws[k].t - ws[k].t_src;
    }
    *first = ws[k0].e - 4 * int(k0);
    *lead = int(k0);
    *t_c2 = s / (ws.size() - k0);
}

// edges of dck, dckb, mck, mckb traced to their pad edges. clock.dat: ckr ckd ckm dck dckb
// mck mckb c4d c4m ck2g_rx ck2g_mon; chains.dat: n1 .. n_last of xddly, then of xmdly
const size_t CLOCK_VECTORS = 11, CHAIN_VECTORS = 2 * LINE_NODES;

std::vector<std::vector<Edge>> trace_all(const std::vector<Trace>& ck, const std::vector<Trace>& chains, double vdd,
                                         double vddq, double t_ck0) {
    auto mk = [&](int line, bool falling, int outp) {
        Chain c;
        for (int k = 0; k < LINE_NODES; ++k) c.nodes.push_back(&chains[line * LINE_NODES + k]);
        c.input = &ck[1 + line];
        c.out = &ck[outp];
        c.input_falling = falling;
        return c;
    };
    return {trace_edges(mk(0, false, 3), ck[0], vdd, vddq / 4, t_ck0), trace_edges(mk(0, true, 4), ck[0], vdd, vddq / 4, t_ck0),
            trace_edges(mk(1, false, 5), ck[0], vdd, vddq / 4, t_ck0), trace_edges(mk(1, true, 6), ck[0], vdd, vddq / 4, t_ck0)};
}

// The stray start rises can depend on the delay codes (ss_cold, seed 1: first edge -14 at
// code 0, -13 at code 32). The first edges set only the word boundary's phase, which the
// logic's bit slip absorbs in training, so code 0's are kept and the disagreement printed;
// the bench reads them again from the lane's own start window (`start`).
void first_edge_merge(int lo_rx, int lo_mon, int hi_rx, int hi_mon) {
    std::printf("first_edge_code_dependent = %d\n", lo_rx != hi_rx || lo_mon != hi_mon);
}

// The lines' outputs after t_settle: every period one pulse. A line whose narrower half
// closes loses pulses and then stops (ss_hot, seed 53: dckb's low half shrank from 45 ps
// at code 32 to 20 ps at code 46, was lost at code 49 and stopped at code 53). Returns
// the first lost pulse and the first line that stopped, each with the units on then, and
// the narrowest half-period before them (empty when none), which a failure of the divider
// or insertion checks then names. Prints the narrowest half-period, its line and code.
std::string line_pulses(const std::string& dir, const std::vector<Trace>& ck, const std::vector<double>& unit_on,
                        double vdd, double t_settle) {
    const char* names[] = {"dck", "dckb", "mck", "mckb"};
    auto code_at = [&](double t) {
        int c = 0;
        for (double s : unit_on) c += s < t;
        return c;
    };
    struct Half {
        double t, w;
        int line;
    };
    std::vector<Half> halves;
    double t_lost = 1e9, t_stop = 1e9;
    int lost_line = 0, stop_line = 0;
    for (int i = 0; i < 4; ++i) {
        const Trace& x = ck[3 + i];
        std::vector<double> r, f;
        for (double t : x.cross(vdd / 2, 1))
            if (t > t_settle) r.push_back(t);
        for (double t : x.cross(vdd / 2, -1))
            if (t > t_settle) f.push_back(t);
        for (size_t k = 0; k + 1 < r.size(); ++k) {
            if (r[k + 1] - r[k] > 1.5 * PERIOD && r[k] + PERIOD < t_lost) t_lost = r[k] + PERIOD, lost_line = i;
            auto fk = std::upper_bound(f.begin(), f.end(), r[k]);
            if (fk != f.end() && *fk < r[k + 1]) halves.push_back({r[k], std::min(*fk - r[k], r[k + 1] - *fk), i});
        }
        double t_last = r.empty() ? t_settle : r.back();
        if (x.t.back() - t_last > 1.5 * PERIOD && t_last + PERIOD < t_stop) t_stop = t_last + PERIOD, stop_line = i;
    }
    double t_first = std::min(t_lost, t_stop);
    Half narrowest{0, 1e9, 0};
    for (auto& h : halves)
        if (h.t < t_first && h.w < narrowest.w) narrowest = h;
    std::string deck = dir.substr(dir.rfind('/') + 1);
    std::printf("%s_pulse_min_ps = %.1f\n%s_pulse_min_line = %s\n%s_pulse_min_code = %d\n", deck.c_str(),
                narrowest.w * 1e12, deck.c_str(), names[narrowest.line], deck.c_str(), code_at(narrowest.t));
    if (t_first > 1) return "";
    std::string note = deck + ":";
    char b[160];
    if (t_lost < t_stop) {
        std::snprintf(b, sizeof b, " %s lost a pulse at %.3f ns (code %d);", names[lost_line], t_lost * 1e9, code_at(t_lost));
        note += b;
    }
    if (t_stop < 1) {
        std::snprintf(b, sizeof b, " %s stopped at %.3f ns (code %d);", names[stop_line], t_stop * 1e9, code_at(t_stop));
        note += b;
    }
    std::snprintf(b, sizeof b, " the narrowest half-period before was %.1f ps (%s, code %d)", narrowest.w * 1e12,
                  names[narrowest.line], code_at(narrowest.t));
    return note + b;
}

// one clock deck: the rx level from the lane's start, its delay codes stepped
struct ClockRun {
    std::vector<double> ins[4];  // dck, dckb, mck, mckb
    int first_rx = 0, first_mon = 0, lead_rx = 0, lead_mon = 0;
    double t_c2_rx = 0, t_c2_mon = 0;
    int a_even = 0, a_odd = 0, a_mon = 0;
    double replay_err = 0;
    std::string lines;  // the lines' first lost pulse, if any
};

ClockRun clock_deck(const std::string& dir, bool with_words, double vdd, double vddq, double t_ck0,
                    double t_settle, const double t_ap[3]) {
    ClockRun r;
    auto ck = read_wrdata(dir + "/clock.dat", CLOCK_VECTORS);
    auto chains = read_wrdata(dir + "/chains.dat", CHAIN_VECTORS);
    auto steps = read_table(dir + "/steps.txt", 2);
    if (steps.size() != 63) fail(dir + "/steps.txt: expected 63 units");
    std::vector<double> unit_on(63);
    for (auto& s : steps) {
        int k = int(s[0]);
        if (k < 0 || k > 62) fail(dir + "/steps.txt: unit out of range");
        unit_on[k] = s[1];
    }
    const Trace& pad = ck[0];
    r.lines = line_pulses(dir, ck, unit_on, vdd, t_settle);
    fail_note = r.lines;
    auto e = trace_all(ck, chains, vdd, vddq, t_ck0);
    // insertion, decisions and words from edges after the start's settling only (the deck
    // holds its first code past t_settle). Before it the sampling clocks are still starting:
    // at ss_hot, seed 53, dck stayed high 32 ps at 1.39 ns against 44 ps from 2 ns on, the
    // even slicer did not resolve and its latch kept the decision before
    // (doc/notes/model-clock-deck-trims.md)
    if (t_settle < 1.1e-9) fail("--t-settle is before 1.1 ns, where the rx level is still starting");
    const double t_from = t_settle;
    for (int i = 0; i < 4; ++i) r.ins[i] = insertion(e[i], unit_on, t_settle);
    // replay check: the pad's rising crossings on the lane's grid after t_ck0
    for (double t : pad.cross(vddq / 4, 1))
        if (t > t_ck0 && t < pad.t.back() - PERIOD) {
            double x = (t - t_ck0) / PERIOD;
            r.replay_err = std::max(r.replay_err, std::fabs(x - std::round(x)) * PERIOD);
        }
    if (r.replay_err > 1e-12) fail(dir + ": the pad misses the pulse deck's crossings by more than 1 ps");
    auto wr = words(ck[9], ck[7], e[1], vdd);
    auto wm = words(ck[10], ck[8], e[3], vdd);
    if (wr.size() < 8 || wm.size() < 8) fail(dir + ": too few ck2g_rx / ck2g_mon edges");
    int first[2], lead[2];
    double t_c2[2];
    first_edges(wr, "ck2g_rx", dir, 8, &first[0], &lead[0], &t_c2[0]);
    first_edges(wm, "ck2g_mon", dir, 8, &first[1], &lead[1], &t_c2[1]);
    r.first_rx = first[0];
    r.first_mon = first[1];
    r.lead_rx = lead[0];
    r.lead_mon = lead[1];
    r.t_c2_rx = t_c2[0];
    r.t_c2_mon = t_c2[1];
    if (!with_words) return r;
    // words.dat: rxd0..7 rxm0..3; rxd[2k+1] even decisions, rxd[2k] odd
    auto wd = read_wrdata(dir + "/words.dat", 12);
    std::ifstream fb(dir + "/dq_bits.txt");
    double t_first, ui_dq, tedge;
    std::string bits;
    if (!(fb >> t_first >> ui_dq >> tedge >> bits)) fail("cannot read " + dir + "/dq_bits.txt");
    auto dE = decisions(e[0], t_first, bits, tedge, t_ap[0], t_from);
    auto dO = decisions(e[1], t_first, bits, tedge, t_ap[1], t_from);
    auto dM = decisions(e[2], t_first, bits, tedge, t_ap[2], t_from);
    std::vector<const Trace*> ev, od, mo;
    for (int k = 0; k < 4; ++k) {
        ev.push_back(&wd[2 * k + 1]);
        od.push_back(&wd[2 * k]);
        mo.push_back(&wd[8 + k]);
    }
    r.a_even = fit_offset(wr, ev, dE, vdd, t_from, "a_even");
    r.a_odd = fit_offset(wr, od, dO, vdd, t_from, "a_odd");
    r.a_mon = fit_offset(wm, mo, dM, vdd, t_from, "a_mon");
    return r;
}

// aperture: the toggle shift against the input step's arrival after the slicer's clock
// crossing, one curve a slicer (e, o, m); t_aperture at 50 %, the width from 10 to 90 %,
// w_aperture the widest of the three
struct Aperture {
    double t[3], w[3], w_max;
};

Aperture aperture(const std::string& dir, double vdd) {
    Aperture A{};
    auto ap = read_wrdata(dir + "/aperture.dat", 12);
    auto taus = read_table(dir + "/taus.txt", 6);
    const char* tags[] = {"e", "o", "m"};
    A.w_max = 0;
    for (int i = 0; i < 3; ++i) {
        const Trace &x = ap[4 * i], &ck = ap[4 * i + 1], &in = ap[4 * i + 2];
        auto ckr = ck.cross(vdd / 2, 1);
        std::vector<double> d, xs;
        for (auto& r : taus) {
            double t1 = r[3];
            xs.push_back(x.mean(t1 - 4 * PERIOD, t1));
            // the input step's mid crossing in the window's last period, against ck's rise
            double tck = last_before(ckr, t1 - 10e-12);
            if (std::isnan(tck)) fail(std::string("aperture ") + tags[i] + ": no clock rise in a window");
            double lo = in.at(tck - 50e-12), hi = lo;
            for (double t = tck - 60e-12; t < tck + 70e-12; t += 0.5e-12) {
                lo = std::min(lo, in.at(t));
                hi = std::max(hi, in.at(t));
            }
            double tin = NAN;
            for (double t = tck - 60e-12; t < tck + 70e-12; t += 0.1e-12)
                if (in.at(t) < (lo + hi) / 2 && in.at(t + 0.1e-12) >= (lo + hi) / 2) {
                    tin = t;
                    break;
                }
            if (std::isnan(tin)) fail(std::string("aperture ") + tags[i] + ": no input step found");
            d.push_back(tin - tck);
        }
        double x_early = xs.front(), x_late = xs.back();
        if (std::fabs(x_late - x_early) < 5e-3)
            fail(std::string("aperture ") + tags[i] + ": the step's arrival did not move the toggle");
        // both ends must sit on their plateaus, or the 10 and 90 % points are misplaced
        size_t nx = xs.size();
        if (std::fabs(xs[1] - xs[0]) > 0.1 * std::fabs(x_late - x_early) ||
            std::fabs(xs[nx - 1] - xs[nx - 2]) > 0.1 * std::fabs(x_late - x_early))
            fail(std::string("aperture ") + tags[i] + ": the arrival times do not reach both plateaus");
        auto at_frac = [&](double f) {
            for (size_t k = 1; k < xs.size(); ++k) {
                double fa = (x_late - xs[k - 1]) / (x_late - x_early), fb = (x_late - xs[k]) / (x_late - x_early);
                if ((fa - f) * (fb - f) <= 0 && fa != fb) return d[k - 1] + (f - fa) / (fb - fa) * (d[k] - d[k - 1]);
            }
            fail(std::string("aperture ") + tags[i] + ": no crossing of the sensitivity curve");
        };
        A.t[i] = at_frac(0.5);
        A.w[i] = std::fabs(at_frac(0.1) - at_frac(0.9));
        A.w_max = std::max(A.w_max, A.w[i]);
    }
    return A;
}

int cmd_aperture(int argc, char** argv) {
    if (argc != 5 || std::string(argv[3]) != "--vdd") fail("usage: model_params aperture DIR --vdd V");
    char* end = nullptr;
    double vdd = std::strtod(argv[4], &end);
    if (end == argv[4] || *end) fail("--vdd: not a number");
    auto A = aperture(argv[2], vdd);
    const char* tags[] = {"e", "o", "m"};
    for (int i = 0; i < 3; ++i) std::printf("t_aperture_%s = %.6e\nwidth_%s = %.6e\n", tags[i], A.t[i], tags[i], A.w[i]);
    std::printf("w_aperture = %.6e\n", A.w_max);
    return 0;
}

struct StartEdges {
    int first_rx, first_mon, lead_rx, lead_mon, traced_rx, traced_mon;
};

// first edges of a run without a code sweep: at least two traced rises a divider
StartEdges start_edges(const std::string& dir, const std::vector<Trace>& ck, const std::vector<Trace>& chains, double vdd,
                       double vddq, double t_ck0) {
    auto e = trace_all(ck, chains, vdd, vddq, t_ck0);
    auto wr = words(ck[9], ck[7], e[1], vdd);
    auto wm = words(ck[10], ck[8], e[3], vdd);
    StartEdges r;
    double t_c2;
    first_edges(wr, "ck2g_rx", dir, 2, &r.first_rx, &r.lead_rx, &t_c2);
    first_edges(wm, "ck2g_mon", dir, 2, &r.first_mon, &r.lead_mon, &t_c2);
    r.traced_rx = int(wr.size()) - r.lead_rx;
    r.traced_mon = int(wm.size()) - r.lead_mon;
    return r;
}

// the lane's start window (model_decks.start_window): the rx clock path from the lane's
// start with both lines at one code each, cut a few divider rises after the pad clock's
// arrival; the first edges at those codes, found as in the clock decks
int cmd_start(int argc, char** argv) {
    if (argc < 3) fail("usage: model_params start DIR --vdd V --vddq V --t-ck0 T");
    std::string dir = argv[2];
    Opts o = parse_opts(argc, argv, 3);
    double vdd = o.num("vdd"), vddq = o.num("vddq"), t_ck0 = o.num("t-ck0");
    auto ck = read_wrdata(dir + "/clock.dat", CLOCK_VECTORS);
    auto chains = read_wrdata(dir + "/chains.dat", CHAIN_VECTORS);
    auto se = start_edges(dir, ck, chains, vdd, vddq, t_ck0);
    std::printf("start_rises_rx = %d\nstart_rises_mon = %d\n", se.lead_rx, se.lead_mon);
    std::printf("traced_rises_rx = %d\ntraced_rises_mon = %d\n", se.traced_rx, se.traced_mon);
    std::printf("rx_first_edge = %d\nmon_first_edge = %d\n", se.first_rx, se.first_mon);
    return 0;
}

// two start runs (LO, HI: clock.dat and chains.dat each) through the build's merge of the
// clock decks' first edges; for the tests
int cmd_edges(int argc, char** argv) {
    if (argc < 4) fail("usage: model_params edges LO_DIR HI_DIR --vdd V --vddq V --t-ck0 T");
    Opts o = parse_opts(argc, argv, 4);
    double vdd = o.num("vdd"), vddq = o.num("vddq"), t_ck0 = o.num("t-ck0");
    StartEdges r[2];
    for (int i = 0; i < 2; ++i) {
        std::string dir = argv[2 + i];
        r[i] = start_edges(dir, read_wrdata(dir + "/clock.dat", CLOCK_VECTORS),
                           read_wrdata(dir + "/chains.dat", CHAIN_VECTORS), vdd, vddq, t_ck0);
    }
    std::printf("first_edge_rx_lo = %d\nfirst_edge_rx_hi = %d\nfirst_edge_mon_lo = %d\nfirst_edge_mon_hi = %d\n",
                r[0].first_rx, r[1].first_rx, r[0].first_mon, r[1].first_mon);
    first_edge_merge(r[0].first_rx, r[0].first_mon, r[1].first_rx, r[1].first_mon);
    std::printf("rx_first_edge = %d\nmon_first_edge = %d\n", r[0].first_rx, r[0].first_mon);
    return 0;
}

// The clock decks run each slicer at its calibrated trim (trims.txt: the toggle table's tag
// and the code), so that its decisions are the dq bits: the code must be that table's
// nearest to zero, and its toggle within TRIM_RESIDUAL of the reference (else the trim does
// not reach the slicer's offset)
const double TRIM_RESIDUAL = 3e-3;

void clock_trims(const std::string& dir, const std::map<std::string, std::vector<double>>& tg) {
    auto path = dir + "/trims.txt";
    std::ifstream f(path);
    if (!f) fail("cannot open " + path);
    std::map<std::string, int> got;
    std::string tag, code;
    while (f >> tag >> code) {
        char* end = nullptr;
        long c = std::strtol(code.c_str(), &end, 10);
        if (*end || c < 0 || c > 63) fail(path + ": not a trim code: " + code);
        if (!tg.count(tag)) fail(path + ": no toggle table " + tag);
        got[tag.substr(0, 1)] = int(c);
        const auto& t = tg.at(tag);
        char b[200];
        if (int(c) != trim_code(t)) {
            std::snprintf(b, sizeof b, "%s: slicer %s at trim %ld, its toggle table's code nearest zero is %d", dir.c_str(),
                          tag.c_str(), c, trim_code(t));
            fail(b);
        }
        if (std::fabs(t[c]) > TRIM_RESIDUAL) {
            std::snprintf(b, sizeof b, "%s: slicer %s toggles %.2f mV from its reference at trim %ld: the trim does not "
                          "reach its offset", dir.c_str(), tag.c_str(), t[c] * 1e3, c);
            fail(b);
        }
        std::string deck = dir.substr(dir.rfind('/') + 1);
        std::printf("%s_trim_%s = %ld\n%s_toggle_%s_mv = %.3f\n", deck.c_str(), tag.c_str(), c, deck.c_str(), tag.c_str(),
                    t[c] * 1e3);
    }
    if (got.size() != 3 || !got.count("e") || !got.count("o") || !got.count("m"))
        fail(path + ": expected the even, odd and one monitor trim");
}

int cmd_build(int argc, char** argv) {
    if (argc < 4) fail("usage: model_params build RUN OUT options");
    std::string run = argv[2], out = argv[3];
    Opts o = parse_opts(argc, argv, 4);
    double vdd = o.num("vdd"), vddq = o.num("vddq"), t_word0 = o.num("t-word0"), t_nb0 = o.num("t-nb0");
    double t_quiet = o.num("t-quiet"), t_steady = o.num("t-steady"), t_settle = o.num("t-settle");
    int n_even = int(o.num("n-even")), n_odd = int(o.num("n-odd")), m_aggr = int(o.num("m-aggr"));
    double dcc_step = o.num("dcc-step-ps"), dcc_offset = o.num("dcc-offset-ps");
    if (!(dcc_step > 0 && dcc_step < 5)) fail("--dcc-step-ps is outside 0..5 ps (a larger code makes dckb later)");
    if (!(std::fabs(dcc_offset) < 31.25)) fail("--dcc-offset-ps is beyond a quarter period");
    std::vector<std::pair<std::string, std::string>> P;
    auto put = [&](const std::string& k, const std::string& v) { P.push_back({k, v}); };
    auto putd = [&](const std::string& k, double v) {
        char b[40];
        std::snprintf(b, sizeof b, "%.6e", v);
        put(k, b);
    };
    put("corner", o.str("corner"));
    put("seed", o.str("seed"));
    putd("vdd", vdd);
    putd("vddq", vddq);
    putd("ui", UI);

    // ---- pulse deck: one run, lone 1s after t_quiet, responses against the quiet lane
    auto pr = read_pulse(run + "/pulse", vddq, t_quiet, t_steady);
    double t_ck0 = pr.t_ck0;
    double dq_base = pr.qdq.mean(t_ck0, t_ck0 + 8 * PERIOD);
    Trace ddq, dck;
    for (double t = 0; t <= pr.dq.t.back(); t += 0.5e-12) {
        ddq.t.push_back(t);
        ddq.v.push_back(pr.dq.at3(t) - pr.qdq.at(t));
        dck.t.push_back(t);
        dck.v.push_back(pr.ck.at3(t) - pr.qck.at(t));
    }
    const double span = 1.0e-9, dt = 0.5e-12;
    auto window = [&](double t0, const std::string& name, const Trace& tr) {
        if (t0 < t_quiet) fail(name + " starts before t_quiet");
        if (t0 + span > tr.t.back()) fail("pulse deck too short for " + name);
        write_dat(out + "/" + name, tr, t0, t0 + span, dt);
    };
    double te = t_word0 + n_even * UI, to = t_word0 + n_odd * UI, ta = t_nb0 + m_aggr * UI;
    window(te, "pulse_even.dat", ddq);
    window(to, "pulse_odd.dat", ddq);
    window(te, "pulse_even_ck.dat", dck);
    window(to, "pulse_odd_ck.dat", dck);
    window(ta, "aggr_dq.dat", ddq);
    window(ta, "aggr_ck.dat", dck);
    double pk_e = 0, pk_o = 0, pk_a = 0, tpk_e = 0, pre = 0;
    for (double t = te; t < te + span; t += dt)
        if (ddq.at(t) > pk_e) pk_e = ddq.at(t), tpk_e = t;
    for (double t = to; t < to + span; t += dt) pk_o = std::max(pk_o, ddq.at(t));
    for (double t = ta; t < ta + span; t += dt) pk_a = std::max(pk_a, std::fabs(ddq.at(t)));
    for (double t = t_quiet; t < te; t += dt) pre = std::max(pre, std::fabs(ddq.at(t)));
    if (pk_e < 0.05 || pk_o < 0.05) fail("pulse responses below 50 mV: the lone 1s did not arrive");
    write_dat(out + "/ck_start.dat", pr.qck, 0.0, pr.qck.t.back(), dt);
    write_dat(out + "/ck_period.dat", pr.qck, t_ck0, t_ck0 + PERIOD, 0.25e-12);
    putd("t_word0", t_word0);
    putd("dq_base", dq_base);
    put("n_pulse_even", std::to_string(n_even));
    put("n_pulse_odd", std::to_string(n_odd));
    putd("t_nb0", t_nb0);
    put("m_aggr", std::to_string(m_aggr));
    putd("t_ck0", t_ck0);
    putd("ck_level", vddq / 4);
    std::printf("pulse_peak_even_mv = %.2f\npulse_peak_odd_mv = %.2f\naggr_peak_dq_mv = %.2f\n", pk_e * 1e3,
                pk_o * 1e3, pk_a * 1e3);
    std::printf("pulse_peak_even_time = %.4e\npulse_before_first_mv = %.4f\n", tpk_e, pre * 1e3);

    // ---- dac
    std::vector<double> dref, mref;
    read_dac(run + "/dac/dac.txt", &dref, &mref);
    std::printf("dac_fall_dref_mv = %.4f\ndac_fall_mref_mv = %.4f\n", dac_worst_fall(dref) * 1e3,
                dac_worst_fall(mref) * 1e3);
    print_dac_rows(dref, mref);
    put("dref_v", table(dref));
    put("mref_v", table(mref));

    // ---- toggles
    std::map<std::string, std::vector<double>> tg;
    {
        std::vector<Trace> c1, c2, c3;
        const char* names[] = {"e", "o", "m0", "m1", "m2", "m3"};
        const char* dirs[] = {"toggle_eo", "toggle_eo", "toggle_m01", "toggle_m01", "toggle_m23", "toggle_m23"};
        std::vector<Trace>* caches[] = {&c1, &c1, &c2, &c2, &c3, &c3};
        for (int i = 0; i < 6; ++i) {
            auto t = toggle_curve(run + "/" + dirs[i], i % 2, 2, caches[i]);
            tg[names[i]] = t.v;
            std::printf("toggle_one_sided_%s = %d\n", names[i], t.one_sided);
        }
    }
    for (auto n : {"e", "o", "m0", "m1", "m2", "m3"}) put(std::string("toggle_") + n, table(tg[n]));

    // ---- cal walk: the first code whose decision is 0 with cal high
    {
        const char* tags[] = {"e", "o", "m0", "m1", "m2", "m3"};
        auto cal = read_wrdata(run + "/cal/cal.dat", 12);
        for (int i = 0; i < 6; ++i) {
            auto codes = read_table(run + "/cal/codes_" + tags[i] + ".txt", 3);
            const Trace &q = cal[2 * i], &ck = cal[2 * i + 1];
            auto rises = ck.cross(vdd / 2, 1);
            int flip = -1, prev_q = -1;
            for (auto& r : codes) {
                int qd = -1;
                for (size_t k = 0; k < rises.size(); ++k)
                    if (rises[k] >= r[1] && rises[k] < r[2]) qd = decision(q, rises, k, vdd / 2);
                if (qd < 0) fail(std::string("cal walk of slicer ") + tags[i] + ": no decision at code " +
                                 std::to_string(int(r[0])));
                if (prev_q == 1 && qd == 0) {
                    flip = int(r[0]);
                    break;
                }
                prev_q = qd;
            }
            if (flip < 1) fail(std::string("cal walk of slicer ") + tags[i] + ": no 1 -> 0 flip in the walked codes");
            auto& t = tg[tags[i]];
            double shift = -(t[flip - 1] + t[flip]) / 2;
            putd(std::string("cal_shift_") + tags[i], shift);
            std::printf("cal_flip_code_%s = %d\n", tags[i], flip);
        }
    }

    // ---- aperture
    double t_ap[3];
    {
        auto A = aperture(run + "/aperture", vdd);
        const char* tags[] = {"e", "o", "m"};
        for (int i = 0; i < 3; ++i) {
            t_ap[i] = A.t[i];
            putd(std::string("t_aperture_") + tags[i], A.t[i]);
        }
        putd("w_aperture", A.w_max);
    }

    // ---- duty-cycle loop: the trim's delay a code and the sensor's offset, as given
    putd("dcc_step_ps", dcc_step);
    putd("dcc_offset_ps", dcc_offset);

    // ---- clock decks: codes 0..31 with the demuxes (start state, words), 32..63 without
    for (auto deck : {"clock_lo", "clock_hi"}) clock_trims(run + "/" + deck, tg);
    {
        auto lo = clock_deck(run + "/clock_lo", true, vdd, vddq, t_ck0, t_settle, t_ap);
        auto hi = clock_deck(run + "/clock_hi", false, vdd, vddq, t_ck0, t_settle, t_ap);
        fail_note.clear();
        const char* names[] = {"ins_dck", "ins_dckb", "ins_mck", "ins_mckb"};
        for (int i = 0; i < 4; ++i) {
            std::vector<double> ins(64);
            for (int c = 0; c < 64; ++c) {
                ins[c] = c < 32 ? lo.ins[i][c] : hi.ins[i][c];
                if (std::isnan(ins[c])) {
                    fail_note = c < 32 ? lo.lines : hi.lines;
                    fail(std::string(names[i]) + ": no clean edge at code " + std::to_string(c));
                }
            }
            put(names[i], table(ins));
        }
        std::printf("replay_crossing_err_ps = %.3f\n", 1e12 * std::max(lo.replay_err, hi.replay_err));
        std::printf("first_edge_rx_lo = %d\nfirst_edge_rx_hi = %d\nfirst_edge_mon_lo = %d\nfirst_edge_mon_hi = %d\n",
                    lo.first_rx, hi.first_rx, lo.first_mon, hi.first_mon);
        std::printf("start_rises_rx_lo = %d\nstart_rises_rx_hi = %d\nstart_rises_mon_lo = %d\nstart_rises_mon_hi = %d\n",
                    lo.lead_rx, hi.lead_rx, lo.lead_mon, hi.lead_mon);
        first_edge_merge(lo.first_rx, lo.first_mon, hi.first_rx, hi.first_mon);
        putd("t_c2_rx", lo.t_c2_rx);
        putd("t_c2_mon", lo.t_c2_mon);
        put("rx_phase", std::to_string(((lo.first_rx % 4) + 4) % 4));
        put("mon_phase", std::to_string(((lo.first_mon % 4) + 4) % 4));
        put("rx_first_edge", std::to_string(lo.first_rx));
        put("mon_first_edge", std::to_string(lo.first_mon));
        put("a_even", std::to_string(lo.a_even));
        put("a_odd", std::to_string(lo.a_odd));
        put("a_mon", std::to_string(lo.a_mon));
    }

    FILE* f = std::fopen((out + "/params.txt").c_str(), "w");
    if (!f) fail("cannot write " + out + "/params.txt");
    std::fprintf(f, "# generated by build/bin/model_params from the block decks of benches/model_decks.py\n");
    for (auto& kv : P) std::fprintf(f, "%s = %s\n", kv.first.c_str(), kv.second.c_str());
    std::fclose(f);
    for (auto& kv : P)
        if (kv.second.size() < 40) std::printf("%s = %s\n", kv.first.c_str(), kv.second.c_str());
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) fail("usage: model_params quiet|toggle|dac|aperture|build|start|edges ...");
    std::string cmd = argv[1];
    if (cmd == "quiet") return cmd_quiet(argc, argv);
    if (cmd == "toggle") return cmd_toggle(argc, argv);
    if (cmd == "dac") return cmd_dac(argc, argv);
    if (cmd == "aperture") return cmd_aperture(argc, argv);
    if (cmd == "build") return cmd_build(argc, argv);
    if (cmd == "start") return cmd_start(argc, argv);
    if (cmd == "edges") return cmd_edges(argc, argv);
    fail("unknown command " + cmd);
}

// eye: eye height, width and centre of the DQ pad waveform, referred to the received clock.
//
//   eye [--ui 62.5e-12] [--from T] [--to T] [--bits FILE] [--dump FILE] WRDATA
//
// WRDATA is ngspice `wrdata FILE v(dq) v(ck)`: four columns, time v(dq) time v(ck) (an
// optional first line of vector names, from `set wr_vecnames`, is skipped). The clock is
// centre-aligned: each crossing of its mean over the window, rising or falling, is the
// middle of one bit. The equations are in eye.hpp. --bits names the bit each folded UI
// carries (one 0/1 a line, from the first UI folded); without it each UI is labelled by its
// value at the eye centre, in two passes. --dump writes the folded traces for plot_eye.py.
// Prints eye_height_mv, eye_width_ui, eye_centre_ps, eye_uis as "name = value";
// eye_centre_ps > 0 when the eye's centre comes after the clock's crossing.
// Exits 1 on input it cannot use, 2 on a closed eye (after printing eye_height_mv = 0).
#include "eye.hpp"

#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>

[[noreturn]] static void fail(const std::string& msg) {
    std::fprintf(stderr, "eye: %s\n", msg.c_str());
    std::exit(1);
}

static std::string str(double x) {
    char buf[32];
    std::snprintf(buf, sizeof buf, "%.4g", x);
    return buf;
}

static bool number(const std::string& s, double& x) {
    errno = 0;
    char* end = nullptr;
    x = std::strtod(s.c_str(), &end);
    return !s.empty() && *end == '\0' && errno == 0 && std::isfinite(x);
}

// wrdata of v(dq) and v(ck) from one analysis: time v(dq) time v(ck)
static void read_wrdata(const std::string& path, eye::Wave& dq, eye::Wave& ck) {
    std::ifstream in(path);
    if (!in) fail("cannot open " + path);
    std::string line, tok;
    for (int no = 1; std::getline(in, line); ++no) {
        std::istringstream ss(line);
        std::vector<double> col;
        bool numeric = true;
        while (ss >> tok) {
            double x = 0;
            numeric = numeric && number(tok, x);
            col.push_back(x);
        }
        if (col.empty()) continue;
        if (!numeric && no == 1) continue;  // vector names
        std::string where = path + ":" + std::to_string(no) + ": ";
        if (!numeric || col.size() != 4)
            fail(where + "expected four numbers: time v(dq) time v(ck)");
        if (std::fabs(col[0] - col[2]) > 1e-9 * std::fabs(col[0]) + 1e-21)
            fail(where + "the two time columns differ");
        if (!dq.t.empty() && col[0] < dq.t.back()) fail(where + "time goes backwards");
        dq.t.push_back(col[0]), dq.v.push_back(col[1]);
        ck.t.push_back(col[0]), ck.v.push_back(col[3]);
    }
    if (dq.t.size() < 2) fail(path + ": fewer than two samples");
}

static std::vector<int> read_bits(const std::string& path, size_t need) {
    std::ifstream in(path);
    if (!in) fail("cannot open " + path);
    std::vector<int> bits;
    std::string tok;
    while (in >> tok) {
        if (tok != "0" && tok != "1") fail(path + ": '" + tok + "' is not a bit");
        bits.push_back(tok == "1");
    }
    if (bits.size() < need)
        fail(path + ": " + std::to_string(bits.size()) + " bits for " + std::to_string(need) +
             " folded UIs");
    bits.resize(need);
    return bits;
}

static void dump(const std::string& path, const std::string& source, const eye::Fold& f,
                 const eye::Eye& e, const std::vector<int>& bits) {
    std::ofstream out(path);
    if (!out) fail("cannot write " + path);
    auto key = [&](const char* name, double x) { out << "# " << name << " = " << x << "\n"; };
    size_t b = e.best;
    double ps = 1e12, mv = 1e3;
    out << "# eye dump: one folded UI a line, its bit, then v(dq) in mV at each phase"
           " (nan: nearer another clock crossing)\n# source = " << source << "\n";
    key("ui_ps", f.ui * ps), key("step_ps", f.dt * ps), key("phase0_ps", f.phase[0] * ps);
    key("first_crossing_ps", f.centre[0] * ps);
    key("height_mv", std::max(0.0, e.height) * mv), key("width_ui", e.width / f.ui);
    key("centre_ps", e.centre * ps), key("best_ps", f.phase[b] * ps);
    key("lo1_mv", e.lo1[b] * mv), key("hi0_mv", e.hi0[b] * mv);
    key("threshold_mv", e.threshold * mv);
    key("left_ps", e.open() ? f.phase[e.left] * ps : eye::NaN);
    key("right_ps", e.open() ? f.phase[e.right] * ps : eye::NaN);
    char buf[32];
    for (size_t i = 0; i < f.v.size(); ++i) {
        out << bits[i];
        for (double x : f.v[i]) std::snprintf(buf, sizeof buf, " %.3f", x * mv), out << buf;
        out << "\n";
    }
}

int main(int argc, char** argv) {
    double ui = 62.5e-12, from = -INFINITY, to = INFINITY;
    std::string input, bits_file, dump_file;
    for (int k = 1; k < argc; ++k) {
        std::string a = argv[k];
        auto value = [&]() -> std::string {
            if (k + 1 >= argc) fail(a + " needs a value");
            return argv[++k];
        };
        auto seconds = [&]() {
            std::string s = value();
            double x;
            if (!number(s, x)) fail(a + ": '" + s + "' is not a number of seconds");
            return x;
        };
        if (a == "--ui") ui = seconds();
        else if (a == "--from") from = seconds();
        else if (a == "--to") to = seconds();
        else if (a == "--bits") bits_file = value();
        else if (a == "--dump") dump_file = value();
        else if (a.size() > 1 && a[0] == '-') fail("unknown option " + a);
        else if (input.empty()) input = a;
        else fail("more than one input file");
    }
    if (input.empty())
        fail("usage: eye [--ui 62.5e-12] [--from T] [--to T] [--bits FILE] [--dump FILE] WRDATA");
    if (!(ui > 0)) fail("--ui must be positive");

    eye::Wave dq, ck;
    read_wrdata(input, dq, ck);
    double t0 = std::max(from, dq.t.front()), t1 = std::min(to, dq.t.back());
    if (!(t1 - t0 >= ui)) fail("empty window: less than one UI between --from and --to");

    std::vector<double> c = eye::crossings(ck, eye::mean(ck, t0, t1));
    std::vector<double> inside;
    for (double x : c)
        if (x >= t0 && x <= t1) inside.push_back(x);
    if (inside.size() < 2) fail("the clock does not cross its mean twice in the window");
    for (size_t k = 1; k < inside.size(); ++k)  // one crossing a UI: a wrong --ui or a glitch
        if (std::fabs((inside[k] - inside[k - 1]) / ui - 1) > 0.25)
            fail("clock crossings " + str((inside[k] - inside[k - 1]) * 1e12) + " ps apart at " +
                 str(inside[k] * 1e9) + " ns, but --ui is " + str(ui * 1e12) + " ps");

    eye::Fold f = eye::fold(dq, c, ui, t0, t1);
    if (f.v.empty()) fail("empty window: no whole UI to fold");
    std::vector<int> bits;
    eye::Eye e;
    if (!bits_file.empty()) e = eye::measure(f, bits = read_bits(bits_file, f.v.size()));
    else e = eye::measure_two_pass(f, bits);
    if (std::isnan(e.lo1[e.best]) || std::isnan(e.hi0[e.best]))
        fail("every folded UI carries the same bit");
    if (!dump_file.empty()) dump(dump_file, input, f, e, bits);

    if (!e.open()) {
        std::printf("eye_height_mv = 0\neye_width_ui = 0\neye_uis = %zu\n", f.v.size());
        const char* hint = bits_file.empty() ? "" : " (does --bits start at the first UI folded?)";
        std::fprintf(stderr, "eye: closed eye: lowest 1 - highest 0 = %.2f mV at best%s\n",
                     e.height * 1e3, hint);
        return 2;
    }
    if (e.cut(f.phase.size()))
        std::fprintf(stderr, "eye: warning: the eye reaches the edge of the phase window\n");
    std::printf("eye_height_mv = %.2f\neye_width_ui = %.4f\neye_centre_ps = %.2f\neye_uis = %zu\n",
                e.height * 1e3, e.width / ui, e.centre * 1e12, f.v.size());
}

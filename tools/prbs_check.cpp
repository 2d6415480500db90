// prbs_check: compares the words that the receiver's demultiplexers deliver with the bits
// that were sent, at a known latency, as the RTL would capture them.
//
//   prbs_check WRDATA SENT --latency L [--from T] [--vdd V] [--cols N]
//
// WRDATA is ngspice `wrdata` output of N = 8 data outputs followed by the capture clock:
// columns t rxd0 t rxd1 ... t rxd7 t ck2g (ngspice writes a time column before each
// vector). SENT holds the bits sent, one 0/1 a line, in wire order (txd0 of word 0 first).
// At every rising crossing of ck2g through vdd/2 (the RTL's capture edge), word k is read:
// received bit 8k + j is rxd_j > vdd/2. It is compared with sent bit 8k + j - L. Words
// captured before --from (settling) are not compared. A bit that sits within vdd/4 of
// mid-rail at the capture edge is counted as an error too (the RTL could take either value).
// Prints bits_compared, prbs7_errors, unsettled_bits, words_captured. Exits non-zero
// when the input cannot be read or no bit was compared.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

[[noreturn]] void fail(const std::string& why) {
    std::cerr << "prbs_check: " << why << "\n";
    std::exit(2);
}

struct Trace {
    std::vector<double> t, v;
};

// value of a piecewise-linear trace at time x
double at(const Trace& s, double x) {
    if (x <= s.t.front()) return s.v.front();
    if (x >= s.t.back()) return s.v.back();
    size_t lo = 0, hi = s.t.size() - 1;
    while (hi - lo > 1) {
        size_t mid = (lo + hi) / 2;
        (s.t[mid] <= x ? lo : hi) = mid;
    }
    double f = (x - s.t[lo]) / (s.t[hi] - s.t[lo]);
    return s.v[lo] + f * (s.v[hi] - s.v[lo]);
}

// a whole word as a number, or the run fails (a stray character is never read past)
double number(const std::string& w, const std::string& where) {
    char* end = nullptr;
    double d = std::strtod(w.c_str(), &end);
    if (w.empty() || *end != '\0' || !std::isfinite(d)) fail(where + ": not a number: '" + w + "'");
    return d;
}

long whole(const std::string& w, const std::string& where) {
    double d = number(w, where);
    if (d != std::floor(d)) fail(where + ": not a whole number: '" + w + "'");
    return static_cast<long>(d);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) fail("usage: prbs_check WRDATA SENT --latency L [--from T] [--vdd V] [--cols N]");
    std::string wr = argv[1], sentf = argv[2];
    long latency = -1;
    double from = 0.0, vdd = 0.7;
    int nbits = 8;
    for (int i = 3; i < argc; ++i) {
        std::string a = argv[i];
        if (i + 1 >= argc) fail("option " + a + " needs a value");
        std::string v = argv[++i];
        if (a == "--latency") latency = whole(v, a);
        else if (a == "--from") from = number(v, a);
        else if (a == "--vdd") vdd = number(v, a);
        else if (a == "--cols") nbits = static_cast<int>(whole(v, a));
        else fail("unknown option " + a);
    }
    if (latency < 0) fail("--latency is required (0 or more)");
    if (nbits < 1 || nbits > 64) fail("--cols is 1 to 64");
    if (vdd <= 0) fail("--vdd must be positive");

    // read the sent bits
    std::vector<int> sent;
    {
        std::ifstream f(sentf);
        if (!f) fail("cannot open " + sentf);
        std::string line;
        while (std::getline(f, line)) {
            if (line.empty()) continue;
            if (line != "0" && line != "1") fail("bad line in " + sentf + ": " + line);
            sent.push_back(line[0] - '0');
        }
    }
    if (sent.empty()) fail("no sent bits");

    // read the waveforms: nbits data columns then the clock, each behind its time column
    std::vector<Trace> tr(nbits + 1);
    {
        std::ifstream f(wr);
        if (!f) fail("cannot open " + wr);
        std::string line;
        size_t lineno = 0;
        while (std::getline(f, line)) {
            ++lineno;
            std::istringstream is(line);
            std::vector<double> x;
            std::string w;
            while (is >> w) x.push_back(number(w, wr + ":" + std::to_string(lineno)));
            if (x.empty()) continue;
            if (x.size() != 2 * tr.size())
                fail(wr + ":" + std::to_string(lineno) + ": expected " +
                     std::to_string(2 * tr.size()) + " columns, got " + std::to_string(x.size()));
            for (size_t c = 0; c < tr.size(); ++c) {
                tr[c].t.push_back(x[2 * c]);
                tr[c].v.push_back(x[2 * c + 1]);
            }
        }
    }
    if (tr[0].t.size() < 2) fail("no waveform in " + wr);

    // capture edges: rising crossings of the clock through vdd/2
    const Trace& ck = tr[nbits];
    std::vector<double> edges;
    for (size_t i = 1; i < ck.t.size(); ++i) {
        double a = ck.v[i - 1] - vdd / 2, b = ck.v[i] - vdd / 2;
        if (a < 0 && b >= 0) edges.push_back(ck.t[i - 1] + (ck.t[i] - ck.t[i - 1]) * (-a) / (b - a));
    }

    long compared = 0, errors = 0, unsettled = 0;
    for (size_t k = 0; k < edges.size(); ++k) {
        if (edges[k] < from) continue;
        for (int j = 0; j < nbits; ++j) {
            long idx = static_cast<long>(k) * nbits + j - latency;
            if (idx < 0 || idx >= static_cast<long>(sent.size())) continue;
            double v = at(tr[j], edges[k]);
            int bit = v > vdd / 2;
            bool settled = std::fabs(v - vdd / 2) > vdd / 4;
            ++compared;
            if (!settled) ++unsettled;
            if (bit != sent[idx] || !settled) {
                ++errors;
                if (errors <= 10)
                    std::fprintf(stderr, "prbs_check: word %zu bit %d at %.1f ps: got %d (%.0f mV), sent %d\n",
                                 k, j, edges[k] * 1e12, bit, v * 1e3, sent[idx]);
            }
        }
    }
    std::printf("words_captured = %zu\n", edges.size());
    std::printf("bits_compared = %ld\n", compared);
    std::printf("unsettled_bits = %ld\n", unsettled);
    std::printf("prbs7_errors = %ld\n", errors);
    if (compared == 0) fail("no bit was compared");
    return 0;
}

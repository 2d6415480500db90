// harness: clocking, registers, bring-up, PRBS-31 and bench words, code checks
#include "harness.hpp"

#include <cstdio>
#include <cstdlib>
#include <random>

#include "Verdwin_logic.h"

namespace {

const uint64_t kMask63 = (1ULL << 63) - 1;

bool thermometer(uint64_t x) { return (x & ~kMask63) == 0 && (x & (x + 1)) == 0; }

}  // namespace

namespace bench {

CodeChecks g_checks;

std::string Counts31::text() const {
    char s[200];
    std::snprintf(s, sizeof s, "ERR_EVEN %u, ERR_ODD %u, BITS %u, model %ld errors in %ld bits", err_even, err_odd,
                  bits, direct_errors, direct_bits);
    return s;
}

Harness::Harness(const model::Params& p, uint64_t seed) : link(p, [seed] {
    model::LinkOptions o;
    o.seed = seed;
    return o;
}()) {
    link.on_codes = [this](double, const model::Codes&) { check_codes(); };
}

Harness::~Harness() {
    g_checks.cycles += (long)(link.now() / kCycle);
    if (!link.thermometer_ok() && !flagged_thermometer_) {
        ++g_checks.violations;
        if (g_checks.first.empty()) g_checks.first = "Link saw an enable word that was not a thermometer code";
    }
}

Verdwin_logic& Harness::top() { return link.logic(); }

// after every change of the driven codes (Link calls on_codes after each clk500 edge and
// reset); Link's own flag covers the edges with no change
void Harness::check_codes() {
    Verdwin_logic& t = top();
    uint64_t d = t.ddly_en_o, m = t.mdly_en_o;
    ++g_checks.changes;
    std::string bad;
    if (!thermometer(d)) bad = "ddly enables not a thermometer code";
    else if (!thermometer(m)) bad = "mdly enables not a thermometer code";
    else if (__builtin_popcountll(d ^ prev_ddly_) > 1) bad = "ddly enables changed in more than one bit";
    else if (__builtin_popcountll(m ^ prev_mdly_) > 1) bad = "mdly enables changed in more than one bit";
    else if (t.dref_o > 63 || t.mref_o > 63 || t.trim_e_o > 63 || t.trim_o_o > 63 || t.trim_m_o > 63)
        bad = "a reference or trim code outside 0..63";
    const model::Codes& c = link.driven_codes();
    if (bad.empty() && (c.ddly < 0 || c.ddly > 63 || c.mdly < 0 || c.mdly > 63)) bad = "a delay code outside 0..63";
    if (!link.thermometer_ok() && !flagged_thermometer_) {
        flagged_thermometer_ = true;
        if (bad.empty()) bad = "Link saw an enable word that was not a thermometer code";
    }
    if (!bad.empty()) {
        ++g_checks.violations;
        if (g_checks.first.empty()) {
            char s[120];
            std::snprintf(s, sizeof s, " at %.3f us (ddly %d, mdly %d)", link.now() * 1e6, c.ddly, c.mdly);
            g_checks.first = bad + s;
        }
    }
    prev_ddly_ = d;
    prev_mdly_ = m;
}

void Harness::cycles(long n, const std::function<void(long)>& each) {
    for (long k = 0; k < n; ++k) {
        link.run_cycles(1);
        if (each) each(k);
    }
}

Harness::BringUp Harness::bring_up(uint32_t stop_mask, long poll,
                                   const std::function<bool(const Status&, long)>& poll_hook, long timeout) {
    BringUp r;
    r.timeout = timeout;
    link.reset(8);
    cycles(16);
    if (scan_cfg) write(model::reg::SCAN_CFG, scan_cfg);
    double t0 = link.now();
    write(model::reg::CTRL, kStart | kRun31);
    for (;;) {
        cycles(poll - 2);
        r.status = status();
        r.cycles = (long)((link.now() - t0) / kCycle + 0.5);
        if (r.status.has(stop_mask)) break;
        if (poll_hook && poll_hook(r.status, r.cycles)) break;
        if (r.cycles >= timeout) {
            r.timed_out = true;
            break;
        }
    }
    return r;
}

void Harness::start_prbs31(long settle) {
    write(model::reg::CTRL, kRun31);
    cycles(settle);
    write(model::reg::CTRL, kRun31 | kClear);
    link.count_direct(false);
    link.direct[0] = link.direct[1] = model::Counts();
    link.count_direct(true, link.lane.sent());
}

Counts31 Harness::read_counts31() {
    Counts31 c;
    c.err_even = read(model::reg::ERR_EVEN);
    c.err_odd = read(model::reg::ERR_ODD);
    c.bits = read(model::reg::BITS);
    c.direct_errors = link.direct[0].errors + link.direct[1].errors;
    c.direct_bits = link.direct[0].bits + link.direct[1].bits;
    return c;
}

Counts31 Harness::prbs31(long nbits, const std::function<void(long)>& each) {
    start_prbs31();
    cycles((nbits + 31) / 32 + 16, each);
    Counts31 c = read_counts31();
    link.count_direct(false);
    return c;
}

bool Harness::bench_words(int n, uint64_t seed, int& latency, std::string& why) {
    write(model::reg::CTRL, kRunBench);
    const int lead = 64, total = n + 2 * lead;
    std::mt19937 rng((uint32_t)seed);
    std::vector<uint32_t> tx(total), rx(total);
    for (auto& w : tx) w = rng();
    // tx[k] is sampled at the k-th rising edge below; rx[k] is rx_word_o after it
    for (int k = 0; k < total; ++k) {
        link.tx_word = tx[k];
        cycles(1);
        rx[k] = top().rx_word_o;
    }
    link.tx_word = 0;
    std::vector<int> hits;
    int best = -1, best_count = -1;
    for (int l = 0; l <= lead; ++l) {
        int count = 0;
        for (int i = 0; i < n; ++i) count += rx[lead + i + l] == tx[lead + i];
        if (count == n) hits.push_back(l);
        if (count > best_count) best_count = count, best = l;
    }
    if (hits.size() == 1) {
        latency = hits[0];
        return true;
    }
    char s[200];
    if (hits.empty()) {
        // words taken r bits later in the stream name the alignment error
        int off = -1;
        for (int r = 1; r < 32 && off < 0; ++r)
            for (int l = 0; l <= lead && off < 0; ++l) {
                int count = 0;
                for (int i = 0; i < n; ++i)
                    count += rx[lead + i + l] == ((tx[lead + i] >> r) | (tx[lead + i + 1] << (32 - r)));
                if (count == n) off = r;
            }
        std::snprintf(s, sizeof s, "no latency returns all %d words (best %d of %d at %d cycles%s)", n, best_count, n,
                      best, off > 0 ? (", they come back " + std::to_string(off) + " bits later in the stream").c_str() : "");
    } else {
        std::snprintf(s, sizeof s, "%zu latencies return all %d words", hits.size(), n);
    }
    why = s;
    latency = best;
    return false;
}

std::vector<uint32_t> Harness::read_map() {
    std::vector<uint32_t> m(64);
    for (int ph = 0; ph < 64; ++ph) {
        write(model::reg::MAP_SEL, (uint32_t)ph);
        m[ph] = read(model::reg::MAP_DATA);
    }
    return m;
}

bool Harness::wait_scans(int scans, long limit, const std::function<void(long)>& each) {
    uint32_t s0 = read(model::reg::SCANS) & 0xFFFF;
    long done = 0;
    while (done < limit) {
        cycles(254, each);
        done += 256;
        if ((read(model::reg::SCANS) & 0xFFFF) >= s0 + (uint32_t)scans) return true;
    }
    return false;
}

std::string Harness::codes_text() {
    uint32_t c = read(model::reg::CODES), t = read(model::reg::TRIMS), m = read(model::reg::TRIMS_M);
    uint32_t d = read(model::reg::DCC);
    char s[200];
    std::snprintf(s, sizeof s, "ddly %u dref %u mdly %u mref %u trim_e %u trim_o %u trim_m %u %u %u %u dcc %u", c & 63,
                  (c >> 8) & 63, (c >> 16) & 63, (c >> 24) & 63, t & 63, (t >> 8) & 63, m & 63, (m >> 8) & 63,
                  (m >> 16) & 63, (m >> 24) & 63, d & 63);
    return s;
}

// the codes read back agree with the codes driven, and every driven code lies in 0..63.
// The monitor's codes move while it scans and ddly may take a tracking step between the
// reads, so those are compared by range only, ddly within one code.
bool Harness::codes_in_range(std::string& why) {
    uint32_t c = read(model::reg::CODES), t = read(model::reg::TRIMS);
    const model::Codes& d = link.driven_codes();
    auto in = [](int x) { return x >= 0 && x <= 63; };
    if (!(in(d.ddly) && in(d.mdly) && in(d.dref) && in(d.mref) && in(d.trim_e) && in(d.trim_o) && in(d.trim_m))) {
        why = "a driven code outside 0..63";
        return false;
    }
    if (std::abs((int)(c & 63) - d.ddly) > 1 || (int)((c >> 8) & 63) != d.dref || (int)(t & 63) != d.trim_e ||
        (int)((t >> 8) & 63) != d.trim_o) {
        why = "CODES or TRIMS read back differ from the codes driven";
        return false;
    }
    return true;
}

}  // namespace bench

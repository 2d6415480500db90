// logic_bench: erdwin_logic closed around the link model, a list of named self-checking cases.
//   logic_bench --params DIR [--only NAME,NAME]
// DIR holds one parameter set a corner (DIR/tt ...), or one set from which the corners are
// made in memory. Prints one line a case, `case NAME: pass` or `case NAME: FAIL (why)`,
// then failures, cases and the bench's CPU minutes. Exits 1 when a case could not run (an
// exception), DIR is missing, a corner's table names no circuit commit or an argument is
// bad; a failed case is counted, not an exit status.
#include <algorithm>
#include <cstdarg>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <sys/stat.h>

#include "Verdwin_logic.h"
#include "corners.hpp"
#include "harness.hpp"
#include "verilated.h"

using bench::Harness;
using model::Params;
namespace reg = model::reg;

namespace {

const long kPrbsBits = 200000;     // PRBS-31 bits after each bring-up
const long kStepBits = 100000;     // after each insertion step
const int kWords = 200;            // bench words compared
const double kOffset = 80e-3;      // beyond the trim's reach (+-47 mV)
const int kWordAlignTimeout = 4096;  // seq WordAlignTimeout
const double kDriftRate = 0.1e-12 / 1e-6;  // drift_limit: 0.1 ps a microsecond
const double kDriftNeed = 48.5e-12;        // L2 (38 ps over temperature) plus L6 (10.5 ps supply step)

const char* kCorners[] = {"tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"};

bench::Corners* g_corners = nullptr;

void info(const std::string& name, const char* fmt, ...) __attribute__((format(printf, 2, 3)));
void info(const std::string& name, const char* fmt, ...) {
    char s[600];
    va_list a;
    va_start(a, fmt);
    std::vsnprintf(s, sizeof s, fmt, a);
    va_end(a);
    std::printf("  %s: %s\n", name.c_str(), s);
    std::fflush(stdout);
}

std::string fmt(const char* f, ...) __attribute__((format(printf, 1, 2)));
std::string fmt(const char* f, ...) {
    char s[600];
    va_list a;
    va_start(a, f);
    std::vsnprintf(s, sizeof s, f, a);
    va_end(a);
    return s;
}

std::string fail_names(const bench::Status& s) {
    static const std::pair<uint32_t, const char*> names[] = {
        {bench::kCalFailE, "cal_fail_e"},   {bench::kCalFailO, "cal_fail_o"},   {bench::kCalFailM, "cal_fail_m"},
        {bench::kPlaceFail, "place_fail"},  {bench::kScanFail, "scan_fail"},    {bench::kCentreFail, "centre_fail"},
        {bench::kAlignFail, "align_fail"},  {bench::kMonAlignFail, "mon_align_fail"}, {bench::kDccFail, "dcc_fail"}};
    std::string r;
    for (auto& n : names)
        if (s.has(n.first)) r += (r.empty() ? "" : " ") + std::string(n.second);
    return r.empty() ? "none" : r;
}

std::string bring_up_failure(const Harness::BringUp& b) {
    if (b.timed_out) return fmt("no done or fail bit within %ld cycles (state %d)", b.timeout, b.status.state());
    return fmt("bring-up: status 0x%05x, fail bits %s", b.status.word, fail_names(b.status).c_str());
}

bool corner(const std::string& c, Params& p, std::string& why) { return g_corners->get(c, p, why); }

int field(uint32_t w, int shift) { return (int)((w >> shift) & 63); }

// a case's failures, joined by "; "
struct Failures {
    std::string text;
    void add(const std::string& f) { text += (text.empty() ? "" : "; ") + f; }
};

// open columns of a map and their count
int open_columns(const std::vector<uint32_t>& m) {
    int n = 0;
    for (uint32_t e : m) n += (e >> 16) & (e >> 17) & 1;
    return n;
}

// the map's open runs of phase codes, as "a..b c..d"
std::string map_runs(const std::vector<uint32_t>& m) {
    std::string r;
    int start = -1;
    for (int k = 0; k <= 64; ++k) {
        bool open = k < 64 && ((m[k] >> 16) & (m[k] >> 17) & 1);
        if (open && start < 0) start = k;
        if (!open && start >= 0) {
            r += fmt("%s%d..%d", r.empty() ? "" : " ", start, k - 1);
            start = -1;
        }
    }
    return r.empty() ? "none" : r;
}

// ---- 1. bring-up at each corner
std::string bringup(const std::string& name, const std::string& c, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner(c, p, why)) return why;
    Harness h(p, seed);
    auto b = h.bring_up();
    info(name, "seed %llu, train %.1f us, status 0x%05x, %s, slip %u", (unsigned long long)seed, b.cycles * 2e-3,
         b.status.word, h.codes_text().c_str(), h.read(reg::SLIP) & 31);
    if (!b.ok()) return bring_up_failure(b);
    auto n = h.prbs31(kPrbsBits);
    info(name, "PRBS-31: %s", n.text().c_str());
    if (!n.clean(kPrbsBits)) return "PRBS-31 not clean: " + n.text();
    int latency;
    if (!h.bench_words(kWords, seed, latency, why)) return "bench words: " + why;
    info(name, "%d bench words equal at a latency of %d cycles", kWords, latency);
    return "";
}

// ---- 2. offset beyond the trim's reach, each slicer in turn
std::string offset_beyond_trim(const std::string& name, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner("tt", p, why)) return why;
    const char* slicer_name[] = {"even", "odd", "monitor"};
    const uint32_t cal_bits[] = {bench::kCalFailE, bench::kCalFailO, bench::kCalFailM};
    const uint32_t all_cal = bench::kCalFailE | bench::kCalFailO | bench::kCalFailM;
    std::string failures;
    for (int s = 0; s < 3; ++s) {
        Harness h(p, seed + s);
        h.link.lane.set_slicer_offset(s, kOffset);
        long seen = -1;
        bool silent = false;
        auto b = h.bring_up((bench::kFail & ~all_cal) | bench::kDone, 16, [&](const bench::Status& st, long cyc) {
            if (seen < 0 && (st.word & cal_bits[s]) == cal_bits[s]) seen = cyc;
            if (seen < 0 && st.state() != bench::StCal && st.state() != bench::StIdle && st.state() != bench::StDcc)
                silent = true;
            return silent;
        });
        uint32_t trims = h.read(reg::TRIMS), trims_m = h.read(reg::TRIMS_M);
        std::string codes = h.codes_text();
        std::string err;
        bool in_range = h.codes_in_range(err);
        info(name, "%s slicer +%.0f mV, seed %llu: cal fail bit at cycle %ld; bring-up ends at %ld cycles, status "
                   "0x%05x (fail bits %s), %s", slicer_name[s], kOffset * 1e3, (unsigned long long)(seed + s), seen,
             b.cycles, b.status.word, fail_names(b.status).c_str(), codes.c_str());
        std::string f;
        if (silent) f = "calibration ended with no fail bit";
        else if ((b.status.word & cal_bits[s]) != cal_bits[s]) f = "its fail bit is not set";
        else if (b.status.word & all_cal & ~cal_bits[s]) f = "another slicer's fail bit is set";
        else if (s == 0 && field(trims, 0) != 32) f = fmt("trim_e %d, not 32", field(trims, 0));
        else if (s == 1 && field(trims, 8) != 32) f = fmt("trim_o %d, not 32", field(trims, 8));
        else if (s == 2 && trims_m != 0x20202020u) f = fmt("band trims 0x%08x, not 32 each", trims_m);
        else if (b.timed_out) f = "the sequencer reached neither done nor a fail bit";
        else if (!in_range) f = err;
        if (!f.empty()) failures += (failures.empty() ? "" : "; ") + std::string(slicer_name[s]) + ": " + f;
    }
    return failures;
}

// ---- 3. no training word during word alignment
std::string no_training_word(const std::string& name, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner("tt", p, why)) return why;
    Harness h(p, seed);
    long idle_from = -1;
    auto b = h.bring_up(bench::kDone | bench::kFail, 4, [&](const bench::Status& st, long cyc) {
        if (idle_from < 0 && st.state() == bench::StWordAlign) {
            h.link.lane.set_force_idle(true);
            idle_from = cyc;
        }
        return false;
    });
    std::string err;
    bool in_range = h.codes_in_range(err);
    info(name, "seed %llu, far end idle from cycle %ld (word alignment), status 0x%05x (fail bits %s) at cycle %ld, %s",
         (unsigned long long)seed, idle_from, b.status.word, fail_names(b.status).c_str(), b.cycles,
         h.codes_text().c_str());
    if (idle_from < 0) return bring_up_failure(b) + ", word alignment never reached";
    if (b.timed_out) return bring_up_failure(b);
    if (b.status.has(bench::kDone)) return "done with no training word";
    if (!b.status.has(bench::kAlignFail)) return "fail bits " + fail_names(b.status) + ", not align_fail";
    if (b.cycles - idle_from < kWordAlignTimeout - 16)
        return fmt("align_fail %ld cycles after alignment began, before the %d-cycle time-out", b.cycles - idle_from,
                   kWordAlignTimeout);
    if (!in_range) return err;
    return "";
}

// ---- 4. lane latency 0..31 UI, both start states of the data divider
std::string latency_sweep(const std::string& name, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner("tt", p, why)) return why;
    std::string failures;
    int failed = 0;
    for (int start = 0; start < 2; ++start) {
        std::string slips, lats;
        for (int k = 0; k < 32; ++k) {
            uint64_t s = seed + 2 * k + start;
            Harness h(bench::with_divider_start(bench::with_latency(p, k), start), s);
            auto b = h.bring_up();
            uint32_t slip = h.read(reg::SLIP) & 31;
            std::string f;
            int latency = -1;
            if (!b.ok()) f = bring_up_failure(b);
            else if (!h.bench_words(kWords, s, latency, why)) f = why;
            slips += fmt(" %2u", slip);
            lats += fmt(" %2d", latency);
            if (!f.empty()) {
                ++failed;
                if (failures.size() < 400) failures += fmt("%slatency %d UI, start +%d: ", failures.empty() ? "" : "; ", k, start) + f;
            }
        }
        info(name, "divider start rx_first_edge+%d, latency 0..31 UI: slip%s", start, slips.c_str());
        info(name, "divider start rx_first_edge+%d, word latency (cycles):%s", start, lats.c_str());
    }
    info(name, "seeds %llu..%llu, %d of 64 runs failed", (unsigned long long)seed, (unsigned long long)seed + 63, failed);
    return failures;
}

// ---- 5. clock insertion stepped over one UI
std::string insertion_step(const std::string& name, const std::string& c, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner(c, p, why)) return why;
    std::string failures;
    for (int j = 0; j < 8; ++j) {
        double shift = j * p.ui / 8;
        Harness h(p, seed + j);
        h.link.lane.set_clock_shift(shift);
        auto b = h.bring_up();
        uint32_t scans = h.read(reg::SCANS) & 0xFFFF;
        std::string runs = map_runs(h.read_map());
        std::string f;
        bench::Counts31 n;
        if (!b.ok()) f = bring_up_failure(b);
        else {
            n = h.prbs31(kStepBits);
            if (!n.clean(kStepBits)) f = "PRBS-31 not clean: " + n.text();
        }
        info(name, "shift %d/8 UI (%.1f ps), seed %llu: train %.1f us, %u scans, map %s, %s; %s", j, shift * 1e12,
             (unsigned long long)(seed + j), b.cycles * 2e-3, scans, runs.c_str(),
             h.codes_text().c_str(), b.ok() ? n.text().c_str() : "no PRBS run");
        if (!f.empty()) failures += fmt("%sstep %d/8: ", failures.empty() ? "" : "; ", j) + f;
    }
    return failures;
}

// ---- 6. eye centre across code 63 at the start
std::string eye_at_code_63(const std::string& name, uint64_t seed) {
    const std::string c = "ff_cold";
    Params p;
    std::string why;
    if (!corner(c, p, why)) return why;
    // where the eye's centre is: the trained code with no shift
    int c0;
    {
        Harness h(p, seed);
        auto b = h.bring_up();
        if (!b.ok()) return "reference bring-up with no shift: " + bring_up_failure(b);
        c0 = field(h.read(reg::CODES), 0);
    }
    double s = p.ins_dck[c0] - p.ins_dck[63];
    s -= std::round(s / p.ui) * p.ui;  // the centre one whole number of UI away, nearest to no shift
    Harness h(p, seed + 1);
    h.link.lane.set_clock_shift(s);
    auto b = h.bring_up();
    uint32_t scans = h.read(reg::SCANS) & 0xFFFF;
    int d1 = field(h.read(reg::CODES), 0);
    double inward = (p.ins_dck[63] - p.ins_dck[d1]) / p.ui;
    info(name, "%s, seeds %llu and %llu: trained at code %d with no shift; shift %.2f ps puts that eye's centre "
               "at code 63", c.c_str(), (unsigned long long)seed, (unsigned long long)seed + 1, c0, s * 1e12);
    info(name, "train %.1f us, %u scans in training, status 0x%05x, %s; trained code %.2f UI inward of code 63",
         b.cycles * 2e-3, scans, b.status.word, h.codes_text().c_str(), inward);
    if (!b.ok()) return bring_up_failure(b);
    if (std::fabs(inward - 1) > 0.25) return fmt("trained code %d is %.2f UI inward of code 63, not one UI", d1, inward);
    auto n = h.prbs31(kStepBits);
    info(name, "PRBS-31: %s", n.text().c_str());
    if (!n.clean(kStepBits)) return "PRBS-31 not clean: " + n.text();
    // code_end rises only when a live centre touches a code end (seq): here it stays low
    if (!h.wait_scans(2, 40000)) return "fewer than two live scans in 40000 cycles";
    auto st = h.status();
    info(name, "after two live scans: status 0x%05x, code_end %d, drift %d, %s", st.word, st.has(bench::kCodeEnd),
         st.has(bench::kDrift), h.codes_text().c_str());
    if (st.has(bench::kCodeEnd)) return "code_end set with the centre one UI inside the range";
    if (st.has(bench::kFail)) return "fail bits " + fail_names(st) + " in live scanning";
    return "";
}

// ---- 7. idle traffic during live scanning
std::string idle_traffic(const std::string& name, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner("tt", p, why)) return why;
    Harness h(p, seed);
    auto b = h.bring_up();
    if (!b.ok()) return bring_up_failure(b);
    h.link.tx_word = 0;
    h.write(reg::CTRL, bench::kRunBench);
    if (!h.wait_scans(1, 40000)) return "the scan under way did not end within 40000 cycles of idle";
    uint32_t codes_a = h.read(reg::CODES);
    auto st_a = h.status();
    auto map_a = h.read_map();
    const model::Codes start = h.link.driven_codes();
    long moved = 0;
    bool scanned = h.wait_scans(3, 120000, [&](long) {
        const model::Codes& c = h.link.driven_codes();
        moved += c.ddly != start.ddly || c.dref != start.dref;
    });
    uint32_t codes_b = h.read(reg::CODES);
    auto st_b = h.status();
    auto map_b = h.read_map();
    int changed = 0;
    for (int k = 0; k < 64; ++k) changed += map_a[k] != map_b[k];
    info(name, "seed %llu, bench word 0: codes before 0x%08x after 0x%08x, %ld cycles with ddly or dref moved, "
               "%d map entries changed, drift %d -> %d", (unsigned long long)seed, codes_a, codes_b, moved, changed,
         st_a.has(bench::kDrift), st_b.has(bench::kDrift));
    if (!scanned) return "fewer than three scans in 120000 cycles of idle traffic";
    std::string f;
    if (moved || (codes_a & 0x3F3F) != (codes_b & 0x3F3F)) f = "ddly or dref moved";
    else if (changed) f = fmt("%d map entries changed", changed);
    else if (st_a.has(bench::kDrift) != st_b.has(bench::kDrift)) f = "drift changed";
    else if (st_b.has(bench::kFail)) f = "fail bits " + fail_names(st_b);
    if (!f.empty()) return f;
    auto n = h.prbs31(kPrbsBits);
    info(name, "PRBS-31 after idle: %s", n.text().c_str());
    if (!n.clean(kPrbsBits)) return "PRBS-31 not clean after idle: " + n.text();
    return "";
}

// ---- 8. forced slip of the monitor's word
std::string monitor_slip(const std::string& name, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner("tt", p, why)) return why;
    Harness h(p, seed);
    auto b = h.bring_up();
    if (!b.ok()) return bring_up_failure(b);
    h.start_prbs31();
    if (!h.wait_scans(2, 40000)) return "fewer than two live scans before the slip";
    auto map_a = h.read_map();
    int centre_a = field(h.read(reg::CENTRE), 0);
    h.link.set_params(bench::with_monitor_slip(p, 1));
    long waited = 0;
    bench::Status st;
    while (waited < 60000) {
        h.cycles(254);
        waited += 256;
        st = h.status();
        if (st.has(bench::kMonRealign | bench::kMonAlignFail)) break;
    }
    bool rescanned = h.wait_scans(2, 40000);
    auto map_b = h.read_map();
    int centre_b = field(h.read(reg::CENTRE), 0);
    auto n = h.read_counts31();
    auto st_end = h.status();
    info(name, "seed %llu, a_mon + 1: mon_realign after %ld cycles, status 0x%05x; open columns %d before, %d after "
               "two more scans, centre %d -> %d; %s", (unsigned long long)seed, waited, st_end.word,
         open_columns(map_a), open_columns(map_b), centre_a, centre_b, n.text().c_str());
    if (!st.has(bench::kMonRealign)) return "no mon_realign within 60000 cycles";
    if (st_end.has(bench::kMonAlignFail)) return "mon_align_fail";
    if (!rescanned) return "fewer than two scans after the re-alignment";
    if (std::abs(open_columns(map_a) - open_columns(map_b)) > 2 || std::abs(centre_a - centre_b) > 2)
        return "the map did not recover";
    if (n.err_even || n.err_odd || n.direct_errors) return "data errors: " + n.text();
    return "";
}

// ---- 9. ss_cold to ss_hot and back during PRBS-31
std::string ramp_ss(const std::string& name, uint64_t seed) {
    Params cold, hot;
    std::string why;
    if (!corner("ss_cold", cold, why) || !corner("ss_hot", hot, why)) return why;
    const int steps = 100;
    const long per_step = 5000;  // 10 us a step, 0.4 ps of clock path: 1 ms each way
    Harness h(cold, seed);
    auto b = h.bring_up();
    if (!b.ok()) return bring_up_failure(b);
    int d0 = h.link.driven_codes().ddly, dmin = d0, dmax = d0, d_hot = d0;
    auto watch = [&](long) {
        int d = h.link.driven_codes().ddly;
        dmin = std::min(dmin, d), dmax = std::max(dmax, d);
    };
    h.start_prbs31();
    for (int i = 1; i <= steps; ++i) {
        h.link.set_params(model::blend(cold, hot, (double)i / steps));
        h.cycles(per_step, watch);
    }
    d_hot = h.link.driven_codes().ddly;
    auto st_hot = h.status();
    for (int i = steps - 1; i >= 0; --i) {
        h.link.set_params(model::blend(cold, hot, (double)i / steps));
        h.cycles(per_step, watch);
    }
    int d_end = h.link.driven_codes().ddly;
    auto n = h.read_counts31();
    auto st = h.status();
    double moved = hot.ins_dck[d0] - cold.ins_dck[d0];
    double step_cold = (cold.ins_dck[63] - cold.ins_dck[0]) / 63;
    info(name, "seed %llu, %d steps of %ld cycles each way (%.2f ms of lane time each way)", (unsigned long long)seed,
         steps, per_step, steps * per_step * 2e-6);
    info(name, "clock path at the trained code %d moves %.1f ps cold to hot (%.1f cold codes); ddly %d -> %d at "
               "ss_hot -> %d back at ss_cold, range %d..%d; drift %d at hot, %d at the end",
         d0, moved * 1e12, moved / step_cold, d0, d_hot, d_end, dmin, dmax, st_hot.has(bench::kDrift),
         st.has(bench::kDrift));
    info(name, "%s", n.text().c_str());
    if (st.has(bench::kFail)) return "fail bits " + fail_names(st);
    if (n.err_even || n.err_odd || n.direct_errors || n.direct_bits == 0) return "errors: " + n.text();
    return "";
}

// ---- 10. slow RX supply step, -35 mV as +10.5 ps on the clock path
std::string supply_step(const std::string& name, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner("tt", p, why)) return why;
    const double total = 35 * 0.3e-12;
    const long before = 5000, ramp = 20000, after = 30000;  // 10 us, 40 us, 60 us
    Harness h(p, seed);
    auto b = h.bring_up();
    if (!b.ok()) return bring_up_failure(b);
    int d0 = h.link.driven_codes().ddly;
    h.start_prbs31();
    h.cycles(before);
    h.cycles(ramp, [&](long k) { h.link.lane.set_clock_shift(total * (double)(k + 1) / ramp); });
    h.cycles(after);
    int d1 = h.link.driven_codes().ddly;
    auto n = h.read_counts31();
    auto st = h.status();
    double step = (p.ins_dck[63] - p.ins_dck[0]) / 63;
    info(name, "seed %llu, +%.1f ps over %.0f us: ddly %d -> %d (the shift is %.1f codes), drift %d; %s",
         (unsigned long long)seed, total * 1e12, ramp * 2e-3, d0, d1, total / step, st.has(bench::kDrift),
         n.text().c_str());
    if (st.has(bench::kFail)) return "fail bits " + fail_names(st);
    if (n.err_even || n.err_odd || n.direct_errors || n.direct_bits == 0) return "errors: " + n.text();
    return "";
}

// ---- 11. steady drift until the first error or 2 UI
std::string drift_limit(const std::string& name, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner("tt", p, why)) return why;
    Harness h(p, seed);
    auto b = h.bring_up();
    if (!b.ok()) return bring_up_failure(b);
    int d0 = h.link.driven_codes().ddly, dmin = d0;
    h.start_prbs31();
    const double per_cycle = kDriftRate * bench::kCycle, limit = 2 * p.ui;
    double shift = 0, survived = -1, retrain_ps = -1;
    long k = 0;
    while (survived < 0) {
        double next = shift + per_cycle;
        h.link.lane.set_clock_shift(next);
        h.cycles(1);
        dmin = std::min(dmin, h.link.driven_codes().ddly);
        bool error = h.link.direct[0].errors + h.link.direct[1].errors > 0;
        if (++k % 1024 == 0) error = error || h.read(reg::ERR_EVEN) || h.read(reg::ERR_ODD);
        if (retrain_ps < 0 && k % 64 == 0 && h.status().has(bench::kRetrain)) retrain_ps = shift;
        if (error) survived = shift;
        else if (next >= limit) survived = limit;
        shift = next;
    }
    auto n = h.read_counts31();
    auto st = h.status();
    // past the first error, one UI more at ten times the rate: ddly holds at its end and
    // never walks through the crossing into the next eye
    int d_err = h.link.driven_codes().ddly, dmax_after = d_err;
    for (double s = shift; s < shift + p.ui; s += 10 * per_cycle) {
        h.link.lane.set_clock_shift(s);
        h.cycles(1);
        dmax_after = std::max(dmax_after, h.link.driven_codes().ddly);
    }
    std::printf("drift_survived_ps = %.1f\n", survived * 1e12);
    std::printf("drift_rate_ps_per_us = %.3f\n", kDriftRate * 1e6);
    info(name, "seed %llu, clock path later by %.3f ps a microsecond; ddly %d -> %d (lowest %d), retrain at %.1f ps "
               "of drift, status 0x%05x (code_end %d); %s; one UI more: ddly %d..%d",
         (unsigned long long)seed, kDriftRate * 1e6, d0, d_err, dmin, retrain_ps * 1e12, st.word,
         st.has(bench::kCodeEnd), n.text().c_str(), d_err, dmax_after);
    if (survived < kDriftNeed)
        return fmt("first error after %.1f ps of drift, less than %.1f ps (L2 plus L6)", survived * 1e12,
                   kDriftNeed * 1e12);
    if (retrain_ps < 0 || retrain_ps >= survived) return "no retrain before the first error";
    if (dmax_after > d_err + 1) return fmt("past the first error ddly walked from %d to %d", d_err, dmax_after);
    return "";
}

// ---- 12. trained at one ss corner, ramped to the other, then the RX supply droop
// PRBS-31 throughout, at eight phases of the clock insertion: no error, or retrain first
std::string drift_after(const std::string& name, const std::string& from, const std::string& to, uint64_t seed) {
    Params a, z;
    std::string why;
    if (!corner(from, a, why) || !corner(to, z, why)) return why;
    const int steps = 50;
    const long per_step = 6000;                 // 0.6 ms of lane time for the ramp
    const double droop = 35 * 0.3e-12;          // 35 mV as +10.5 ps on the clock path
    const long droop_ramp = 20000, hold = 30000;
    Failures fail;
    for (int j = 0; j < 8; ++j) {
        double shift = j * a.ui / 8;
        Harness h(a, seed + j);
        h.link.lane.set_clock_shift(shift);
        auto b = h.bring_up();
        std::string runs = map_runs(h.read_map());
        if (!b.ok()) {
            fail.add(fmt("phase %d/8: ", j) + bring_up_failure(b));
            continue;
        }
        int d0 = h.link.driven_codes().ddly;
        double room0 = std::min(a.ins_dck[d0] - a.ins_dck[0], a.ins_dck[63] - a.ins_dck[d0]);
        h.start_prbs31();
        long k = 0, first_error = -1, retrain_at = -1;
        int dmin = d0, dmax = d0;
        auto watch = [&](long) {
            ++k;
            if (first_error < 0 && h.link.direct[0].errors + h.link.direct[1].errors > 0) first_error = k;
            if (retrain_at < 0 && k % 64 == 0 && h.status().has(bench::kRetrain)) retrain_at = k;
            int d = h.link.driven_codes().ddly;
            dmin = std::min(dmin, d), dmax = std::max(dmax, d);
        };
        for (int i = 1; i <= steps; ++i) {
            h.link.set_params(model::blend(a, z, (double)i / steps));
            h.cycles(per_step, watch);
        }
        int d_ramp = h.link.driven_codes().ddly;
        h.cycles(droop_ramp, [&](long m) {
            h.link.lane.set_clock_shift(shift + droop * (double)(m + 1) / droop_ramp);
            watch(m);
        });
        h.cycles(hold, watch);
        auto n = h.read_counts31();
        auto st = h.status();
        if (retrain_at < 0 && st.has(bench::kRetrain)) retrain_at = k;
        bool errors = n.err_even || n.err_odd || n.direct_errors;
        info(name, "phase %d/8 (%.1f ps), seed %llu: trained at %s, map %s, ddly %d (room %.1f ps) -> %d after the "
                   "ramp -> %d after the droop (range %d..%d); retrain %s, first model error %s; status 0x%05x; %s",
             j, shift * 1e12, (unsigned long long)(seed + j), from.c_str(), runs.c_str(), d0, room0 * 1e12, d_ramp,
             h.link.driven_codes().ddly, dmin, dmax,
             retrain_at < 0 ? "never" : fmt("at cycle %ld", retrain_at).c_str(),
             first_error < 0 ? "none" : fmt("at cycle %ld", first_error).c_str(), st.word, n.text().c_str());
        std::string f;
        if (st.has(bench::kFail)) f = "fail bits " + fail_names(st);
        else if (errors && retrain_at < 0) f = "errors with no retrain: " + n.text();
        else if (errors && first_error >= 0 && first_error < retrain_at)
            f = fmt("first error at cycle %ld, retrain only at %ld", first_error, retrain_at);
        else if (errors && first_error < 0) f = "the logic counted errors that the model did not: " + n.text();
        if (!f.empty()) fail.add(fmt("phase %d/8: ", j) + f);
    }
    return fail.text;
}

// ---- 13. scan depth: training and live scanning at 8, 1,024 and 65,535 words a point
// A whole scan at 65,535 words is about 2.6e7 cycles (400 points; half an hour or more of the
// model), so here it runs its first points only; make deep-scan runs it whole (doc/deep_scan.md).
std::string deep_scan(const std::string& name, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner("tt", p, why)) return why;
    Failures fail;
    const double step = (p.ins_dck[63] - p.ins_dck[0]) / 63;
    // 8 and 1,024 words: whole training, then live scans that follow a 3-code shift (under
    // the 6 codes of lag that raise retrain)
    for (uint32_t words : {8u, 1024u}) {
        Harness h(p, seed + words);
        h.scan_cfg = words;
        auto b = h.bring_up(bench::kDone | bench::kFail, 64, {}, 40 * bench::kTimeoutCycles);
        uint32_t scans = h.read(reg::SCANS) & 0xFFFF;
        std::string runs = map_runs(h.read_map());
        info(name, "%u words: train %.1f us (%ld cycles), %u scan(s), map %s, status 0x%05x, %s", words,
             b.cycles * 2e-3, b.cycles, scans, runs.c_str(), b.status.word, h.codes_text().c_str());
        if (!b.ok()) {
            fail.add(fmt("%u words, training: ", words) + bring_up_failure(b));
            continue;
        }
        int d0 = h.link.driven_codes().ddly;
        h.start_prbs31();
        h.link.lane.set_clock_shift(3 * step);  // the eye 3 codes earlier on the data line
        long limit = 8L * b.cycles + 200000;
        uint32_t s0 = h.read(reg::SCANS) & 0xFFFF;
        long waited = 0;
        while (waited < limit && h.link.driven_codes().ddly != d0 - 3) {
            h.cycles(1022);
            waited += 1024;
        }
        uint32_t s1 = h.read(reg::SCANS) & 0xFFFF;
        auto n = h.read_counts31();
        auto st = h.status();
        info(name, "%u words, live: clock 3 codes later, ddly %d -> %d after %u scan(s) (%ld cycles), status 0x%05x; "
                   "%s", words, d0, h.link.driven_codes().ddly, s1 - s0, waited, st.word, n.text().c_str());
        if (st.has(bench::kFail)) fail.add(fmt("%u words, live: fail bits ", words) + fail_names(st));
        else if (h.link.driven_codes().ddly != d0 - 3)
            fail.add(fmt("%u words, live: ddly %d did not follow to %d within %ld cycles", words,
                     h.link.driven_codes().ddly, d0 - 3, limit));
        else if (n.err_even || n.err_odd || n.direct_errors) fail.add(fmt("%u words, live: errors ", words) + n.text());
    }
    // 65,535 words: the first points of a training scan and of a live scan, past the old
    // fixed time-out of 131,072 cycles; a point takes 65,535 words and its settling
    const long deep_cycles = 6 * 65536 + 20000;
    {
        Harness h(p, seed + 65535);
        h.scan_cfg = 65535;
        long scan_start = -1;
        auto b = h.bring_up(bench::kDone | bench::kFail, 256, [&](const bench::Status& st, long cyc) {
            if (scan_start < 0 && st.state() == bench::StScan) scan_start = cyc;
            return scan_start >= 0 && cyc - scan_start >= deep_cycles;
        }, 40 * bench::kTimeoutCycles);
        auto m = h.read_map();
        int written = 0;
        for (uint32_t e : m) written += (e >> 17) & 1;
        info(name, "65535 words, training: %ld cycles into the scan, state %d, status 0x%05x, %d column(s) written",
             scan_start < 0 ? 0 : b.cycles - scan_start, b.status.state(), b.status.word, written);
        if (scan_start < 0) fail.add("65535 words, training: the scan never began: " + bring_up_failure(b));
        else if (b.status.has(bench::kFail) || b.status.state() != bench::StScan)
            fail.add(fmt("65535 words, training: left the scan after %ld cycles, status 0x%05x", b.cycles - scan_start,
                     b.status.word));
        else if (written < 1) fail.add("65535 words, training: no column written");
    }
    {
        Harness h(p, seed + 65536);
        auto b = h.bring_up();
        if (!b.ok()) fail.add("65535 words, live: training at 8 words: " + bring_up_failure(b));
        else {
            h.start_prbs31();
            h.wait_scans(1, 100000);
            h.write(reg::SCAN_CFG, (8u << 24) | 65535u);
            h.wait_scans(1, 100000);  // the scan under way ends at 8 words
            uint32_t s0 = h.read(reg::SCANS) & 0xFFFF;
            h.cycles(deep_cycles);
            auto n = h.read_counts31();
            auto st = h.status();
            uint32_t s1 = h.read(reg::SCANS) & 0xFFFF;
            info(name, "65535 words, live: %ld cycles into the scan, %u scan(s) ended, state %d, status 0x%05x; %s",
                 deep_cycles, s1 - s0, st.state(), st.word, n.text().c_str());
            if (st.has(bench::kFail)) fail.add("65535 words, live: fail bits " + fail_names(st));
            else if (s1 != s0) fail.add("65535 words, live: a scan ended early");
            else if (n.err_even || n.err_odd || n.direct_errors) fail.add("65535 words, live: errors " + n.text());
        }
    }
    // a live scan whose monitor clock stops: the point times out, the map keeps its columns,
    // tracking goes on; stopped for StaleScans scans in a row, retrain rises
    {
        Harness h(p, seed + 7);
        auto b = h.bring_up();
        if (!b.ok()) fail.add("monitor stop: " + bring_up_failure(b));
        else {
            h.start_prbs31();
            h.wait_scans(2, 100000);
            auto map_a = h.read_map();
            int d0 = h.link.driven_codes().ddly;
            h.link.hold_monitor_clock = true;
            h.cycles(6000);
            h.link.hold_monitor_clock = false;
            auto st = h.status();
            auto map_b = h.read_map();
            int kept = 0, open_a = 0;
            for (int c = 0; c < 64; ++c) {
                bool oa = (map_a[c] >> 16) & 1;
                open_a += oa;
                kept += oa && map_b[c] == map_a[c];
            }
            h.link.lane.set_clock_shift(3 * step);
            bool tracked = false;
            for (int w = 0; w < 60 && !tracked; ++w) {
                h.cycles(1022);
                tracked = std::abs(h.link.driven_codes().ddly - (d0 - 3)) <= 1;
            }
            auto st_b = h.status();
            info(name, "monitor clock stopped 12 us in a live scan: status 0x%05x, %d of %d open columns kept; then "
                       "clock 3 codes later: ddly %d -> %d, status 0x%05x", st.word, kept, open_a, d0,
                 h.link.driven_codes().ddly, st_b.word);
            if (!st.has(bench::kScanFail)) fail.add("monitor stop: no scan_fail");
            else if (kept < open_a - 2) fail.add(fmt("monitor stop: %d of %d open columns kept", kept, open_a));
            else if (!tracked) fail.add("monitor stop: tracking did not go on");
        }
    }
    // stopped for good: retrain after StaleScans time-outs in a row
    {
        Harness h(p, seed + 8);
        auto b = h.bring_up();
        if (!b.ok()) fail.add("monitor stopped for good: " + bring_up_failure(b));
        else {
            h.start_prbs31();
            h.wait_scans(2, 100000);
            auto st = h.status();
            h.link.hold_monitor_clock = true;
            long waited = 0;
            while (waited < 200000 && !h.status().has(bench::kRetrain)) {
                h.cycles(1022);
                waited += 1024;
            }
            auto st_b = h.status();
            info(name, "monitor clock stopped for good: status 0x%05x before, 0x%05x %ld cycles after", st.word,
                 st_b.word, waited);
            if (st.has(bench::kRetrain)) fail.add("monitor stopped for good: retrain already set before the stop");
            else if (!st_b.has(bench::kRetrain)) fail.add("monitor stopped for good: no retrain in 200000 cycles");
        }
    }
    return fail.text;
}

// ---- a whole scan at 65,535 words, in training and live (make deep-scan, not in CI: about
// 2.6e7 cycles a scan)
std::string deep_scan_whole(const std::string& name, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner("tt", p, why)) return why;
    Harness h(p, seed);
    h.scan_cfg = (8u << 24) | 65535u;
    const long limit = 200000000;
    auto b = h.bring_up(bench::kDone | bench::kFail, 4096, {}, limit);
    uint32_t scans = h.read(reg::SCANS) & 0xFFFF;
    std::string runs = map_runs(h.read_map());
    info(name, "65535 words, tt, seed %llu: train %.1f ms (%ld cycles), %u scan(s), map %s, status 0x%05x, %s",
         (unsigned long long)seed, b.cycles * 2e-6, b.cycles, scans, runs.c_str(), b.status.word,
         h.codes_text().c_str());
    std::printf("deep_scan_train_cycles = %ld\n", b.cycles);
    if (!b.ok()) return bring_up_failure(b);
    h.start_prbs31();
    double t0 = h.link.now();
    bool scanned = h.wait_scans(1, limit);  // the live scan under way
    double t1 = h.link.now();
    bool scanned2 = scanned && h.wait_scans(1, limit);  // one whole live scan
    double t2 = h.link.now();
    auto n = h.read_counts31();
    auto st = h.status();
    info(name, "live: first scan ended after %.1f ms, a whole scan took %.1f ms, status 0x%05x, map %s; %s",
         (t1 - t0) * 1e3, (t2 - t1) * 1e3, st.word, map_runs(h.read_map()).c_str(), n.text().c_str());
    std::printf("deep_scan_live_cycles = %.0f\n", (t2 - t1) / bench::kCycle);
    if (!scanned2) return "no whole live scan within the limit";
    if (st.has(bench::kFail)) return "fail bits " + fail_names(st);
    if (n.err_even || n.err_odd || n.direct_errors) return "errors: " + n.text();
    return "";
}

// ---- 14. dead lane: dref at 0 and 63, each slicer forced to 0 or 1; the counters see it
std::string dead_lane(const std::string& name, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner("tt", p, why)) return why;
    Failures fail;
    const long nbits = 102464;
    for (int dref : {0, 63}) {
        Harness h(p, seed + dref);
        auto b = h.bring_up();
        if (!b.ok()) {
            fail.add(fmt("dref %d: ", dref) + bring_up_failure(b));
            continue;
        }
        // live off, then the codes from CODES while the sequencer is idle
        h.write(reg::CTRL, bench::kTxPrbs31 | bench::kChkPrbs31);
        h.cycles(20000);
        if (h.status().state() != bench::StDone) {
            fail.add(fmt("dref %d: the sequencer is not idle after live mode ends", dref));
            continue;
        }
        uint32_t c = h.read(reg::CODES);
        h.write(reg::CTRL, bench::kTxPrbs31 | bench::kChkPrbs31 | (1u << 7));
        h.write(reg::CODES, (c & ~0x3F00u) | ((uint32_t)dref << 8));
        h.cycles(256);
        h.write(reg::CTRL, bench::kTxPrbs31 | bench::kChkPrbs31 | (1u << 7) | bench::kClear);
        h.link.count_direct(false);
        h.link.direct[0] = h.link.direct[1] = model::Counts();
        h.link.count_direct(true, h.link.lane.sent());
        h.cycles(nbits / 32 + 16);
        auto n = h.read_counts31();
        info(name, "dref %d (override), seed %llu: %s", dref, (unsigned long long)(seed + dref), n.text().c_str());
        if (n.err_even == 0 || n.err_odd == 0) fail.add(fmt("dref %d: ", dref) + n.text());
    }
    const char* slicer_name[] = {"even", "odd"};
    for (int s = 0; s < 2; ++s)
        for (double v : {1.0, -1.0}) {
            Harness h(p, seed + 10 + s);
            auto b = h.bring_up();
            if (!b.ok()) {
                fail.add(fmt("%s slicer: ", slicer_name[s]) + bring_up_failure(b));
                continue;
            }
            h.link.lane.set_slicer_offset(s, v);  // its toggle point 1 V up (always 0) or down (always 1)
            auto n = h.prbs31(nbits);
            uint32_t own = s == 0 ? n.err_even : n.err_odd, other = s == 0 ? n.err_odd : n.err_even;
            info(name, "%s slicer forced to %d: %s", slicer_name[s], v > 0 ? 0 : 1, n.text().c_str());
            if (own == 0 || other != 0)
                fail.add(fmt("%s slicer forced to %d: ", slicer_name[s], v > 0 ? 0 : 1) + n.text());
        }
    return fail.text;
}

// ---- 15. traffic whose bit pairs are equal (no transition between each even bit and the
// bit before it) and idle traffic: the map and ddly hold; held for StaleScans scans, retrain
std::string paired_traffic(const std::string& name, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner("tt", p, why)) return why;
    Failures fail;
    for (uint32_t word : {0xCCCCCCCCu, 0x0F0F0F0Fu, 0x00FF00FFu}) {
        Harness h(p, seed);
        auto b = h.bring_up();
        if (!b.ok()) {
            fail.add(fmt("0x%08x: ", word) + bring_up_failure(b));
            continue;
        }
        h.start_prbs31();
        h.wait_scans(1, 100000);
        h.link.tx_word = word;
        h.write(reg::CTRL, bench::kRunBench);
        long waited = 0, retrain_at = -1;
        // the scan under way mixes both kinds of traffic: the map is compared after it
        while (!h.wait_scans(1, 1024)) waited += 1024;
        auto map_a = h.read_map();
        int d0 = h.link.driven_codes().ddly, dmin = d0, dmax = d0;
        uint32_t s0 = h.read(reg::SCANS) & 0xFFFF, s1 = s0;
        while (waited < 400000 && retrain_at < 0) {
            h.cycles(1022, [&](long) {
                int d = h.link.driven_codes().ddly;
                dmin = std::min(dmin, d), dmax = std::max(dmax, d);
            });
            waited += 1024;
            if (h.status().has(bench::kRetrain)) retrain_at = waited;
            s1 = h.read(reg::SCANS) & 0xFFFF;
        }
        auto map_b = h.read_map();
        int changed = 0;
        for (int c = 0; c < 64; ++c) changed += map_a[c] != map_b[c];
        auto n = h.prbs31(kPrbsBits);
        info(name, "bench word 0x%08x for %u scans: ddly %d (range %d..%d), %d map entries changed, retrain %s; "
                   "PRBS-31 after: %s", word, s1 - s0, d0, dmin, dmax, changed,
             retrain_at < 0 ? "never" : fmt("after %ld cycles", retrain_at).c_str(), n.text().c_str());
        if (dmax - dmin > 0) fail.add(fmt("0x%08x: ddly moved %d..%d", word, dmin, dmax));
        else if (changed) fail.add(fmt("0x%08x: %d map entries changed", word, changed));
        else if (retrain_at < 0) fail.add(fmt("0x%08x: no retrain after %u scans", word, s1 - s0));
        else if (!n.clean(kPrbsBits)) fail.add(fmt("0x%08x: PRBS-31 after: ", word) + n.text());
    }
    return fail.text;
}

// ---- 16. drift faster than tracking: retrain (the centre 6 codes from ddly) before an error
std::string fast_drift(const std::string& name, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner("tt", p, why)) return why;
    Harness h(p, seed);
    auto b = h.bring_up();
    if (!b.ok()) return bring_up_failure(b);
    int d0 = h.link.driven_codes().ddly;
    h.start_prbs31();
    const double rate = 0.4e-12 / 1e-6;  // 0.4 ps a microsecond, four times drift_limit's: about 5 codes a scan
    long k = 0, first_error = -1, retrain_at = -1;
    double shift = 0;
    while (k < 200000 && first_error < 0) {
        shift += rate * bench::kCycle;
        h.link.lane.set_clock_shift(shift);
        h.cycles(1);
        ++k;
        if (h.link.direct[0].errors + h.link.direct[1].errors > 0) first_error = k;
        if (retrain_at < 0 && k % 64 == 0 && h.status().has(bench::kRetrain)) retrain_at = k;
    }
    info(name, "seed %llu, clock later by 0.4 ps a microsecond: ddly %d -> %d; retrain %s (%.1f ps), first model "
               "error %s (%.1f ps)", (unsigned long long)seed, d0, h.link.driven_codes().ddly,
         retrain_at < 0 ? "never" : fmt("at cycle %ld", retrain_at).c_str(), retrain_at * rate * bench::kCycle * 1e12,
         first_error < 0 ? "none" : fmt("at cycle %ld", first_error).c_str(), first_error * rate * bench::kCycle * 1e12);
    if (retrain_at < 0) return "no retrain";
    if (first_error >= 0 && first_error < retrain_at) return "an error before retrain";
    return "";
}

// ---- 17. duty-cycle loop: the walk from code 16 at the trained ddly settles on the code
// nearest the sensor's crossing, one case below 16 and one above. A first bring-up finds the
// trained ddly (centring runs at code 16, so the sensor's offset does not move it); the
// second places the crossing 0.3 code from a code there.
struct DccWalk {
    int code = -1, ddly = -1;      // at dcc_done
    long start = -1, end = -1;     // cycles: state 13 first seen, dcc_done first seen
    uint32_t at_walk = 0;
    bench::Harness::BringUp b;
};

DccWalk dcc_walk(const Params& p, uint64_t seed, model::DccComparator comparator, uint32_t stop_mask) {
    DccWalk w;
    Harness h(p, seed);
    h.link.lane.set_dcc_comparator(comparator);
    w.b = h.bring_up(stop_mask, 16, [&](const bench::Status& st, long k) {
        if (w.start < 0 && st.state() == bench::StDcc) w.start = k;
        if (w.code < 0 && st.has(bench::kDccDone)) {
            w.code = (int)(h.read(reg::DCC) & 31);
            w.ddly = (int)(h.read(reg::CODES) & 63);
            w.end = k;
            w.at_walk = st.word;
        }
        return false;
    });
    return w;
}

std::string dcc_settles(const std::string& name, uint64_t seed) {
    Params base;
    std::string why;
    if (!corner("tt", base, why)) return why;
    DccWalk first = dcc_walk(base, seed, model::DccComparator::Model, bench::kDone | bench::kFail);
    if (first.ddly < 0) return "no dcc_done in the first bring-up: " + bring_up_failure(first.b);
    Failures fail;
    for (double crossing : {10.3, 21.7}) {
        Params p = base;
        double s = p.ins_dckb[first.ddly] - p.ins_dck[first.ddly];
        p.dcc_offset = p.ui - s - (crossing - 16) * p.dcc_step;
        int want = (int)std::lround(crossing);
        DccWalk w = dcc_walk(p, seed, model::DccComparator::Model, bench::kDone | bench::kFail);
        info(name, "crossing at code %.1f at ddly %d (sensor offset %.2f ps), seed %llu: walk at ddly %d ended at "
                   "code %d, status 0x%05x; bring-up status 0x%05x", crossing, first.ddly, p.dcc_offset * 1e12,
             (unsigned long long)seed, w.ddly, w.code, w.at_walk, w.b.status.word);
        std::string c = fmt("crossing %.1f: ", crossing);
        if (w.code < 0) fail.add(c + "no dcc_done");
        else if (w.ddly != first.ddly) fail.add(c + fmt("walk at ddly %d, not the trained %d", w.ddly, first.ddly));
        else if (w.at_walk & bench::kDccFail) fail.add(c + "dcc_fail");
        else if (w.code != want) fail.add(c + fmt("walk kept code %d, not %d", w.code, want));
        if (!w.b.ok()) fail.add(c + bring_up_failure(w.b));
    }
    return fail.text;
}

// ---- 18. duty-cycle comparator stuck at 1 and at 0: the walk pushes past the range end, sets
// dcc_fail and restores code 16, and bring-up goes on to done. The walk to 0 is the longest,
// 17 steps' decisions of 92 cycles; the bound adds two polls.
const long kDccWalkMax = 17 * 92 + 2 * 16;
std::string dcc_stuck(const std::string& name, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner("tt", p, why)) return why;
    Failures fail;
    for (int stuck : {1, 0}) {
        Harness h(p, seed + stuck);
        h.link.lane.set_dcc_comparator(stuck ? model::DccComparator::StuckHigh : model::DccComparator::StuckLow);
        int walked = -1, lo = 31, hi = 0;
        long start = -1, end = -1;
        auto b = h.bring_up(bench::kDone | (bench::kFail & ~bench::kDccFail), 16, [&](const bench::Status& st, long k) {
            int c = h.link.driven_codes().dcc;
            lo = std::min(lo, c), hi = std::max(hi, c);
            if (start < 0 && st.state() == bench::StDcc) start = k;
            if (walked < 0 && st.has(bench::kDccDone)) {
                walked = (int)(h.read(reg::DCC) & 31);
                end = k;
            }
            return false;
        });
        int reached = stuck ? 31 : 0;
        h.cycles(20000);  // operation: the code holds
        bench::Status st = h.status();
        int held = (int)(h.read(reg::DCC) & 31);
        long walk_cycles = (start < 0 || end < 0) ? -1 : end - start;
        info(name, "comparator stuck at %d, seed %llu: walk over cycles %ld..%ld (%ld), codes polled %d..%d, code at "
                   "dcc_done %d, bring-up status 0x%05x (fail bits %s) at %ld cycles; 20,000 cycles later code %d, "
                   "status 0x%05x", stuck, (unsigned long long)(seed + stuck), start, end, walk_cycles, lo, hi,
             walked, b.status.word, fail_names(b.status).c_str(), b.cycles, held, st.word);
        std::string c = fmt("stuck at %d: ", stuck);
        if (walked != 16) fail.add(c + fmt("code %d at dcc_done, not the restored 16", walked));
        if ((stuck ? hi : lo) != reached) fail.add(c + fmt("walk did not reach code %d", reached));
        if (walk_cycles < 0 || walk_cycles > kDccWalkMax)
            fail.add(c + fmt("walk took %ld cycles, bound %ld", walk_cycles, kDccWalkMax));
        if (!b.status.has(bench::kDccFail)) fail.add(c + "no dcc_fail");
        if (b.timed_out || !b.status.has(bench::kDone)) fail.add(c + "bring-up did not go on to done: " + bring_up_failure(b));
        else if (b.status.word & bench::kFail & ~bench::kDccFail) fail.add(c + "fail bits " + fail_names(b.status));
        if (held != 16) fail.add(c + fmt("code %d in operation, not 16", held));
        if (!st.has(bench::kDccFail)) fail.add(c + "dcc_fail cleared in operation");
    }
    return fail.text;
}

// ---- 19. ddly moves in centring: the odd line's spacing puts the sensor's crossing at code
// 26 at ddly 0 and at code 10.3 at the trained ddly, falling in a line between and held
// beyond; the loop keeps 10, the code for the trained ddly
std::string dcc_trained_ddly(const std::string& name, uint64_t seed) {
    Params base;
    std::string why;
    if (!corner("tt", base, why)) return why;
    DccWalk first = dcc_walk(base, seed, model::DccComparator::Model, bench::kDone | bench::kFail);
    if (first.ddly < 1) return fmt("trained ddly %d: no room for a move from 0", first.ddly);
    Params p = base;
    for (int d = 0; d < 64; ++d) {
        double crossing = d < first.ddly ? 26 - (26 - 10.3) * d / first.ddly : 10.3;
        p.ins_dckb[d] = p.ins_dck[d] + p.ui - p.dcc_offset - (crossing - 16) * p.dcc_step;
    }
    DccWalk w = dcc_walk(p, seed, model::DccComparator::Model, bench::kDone | bench::kFail);
    info(name, "crossing at code 26 at ddly 0 and 10.3 at the trained ddly %d, seed %llu: walk at ddly %d ended at "
               "code %d, status 0x%05x; bring-up status 0x%05x", first.ddly, (unsigned long long)seed, w.ddly, w.code,
         w.at_walk, w.b.status.word);
    if (w.code < 0) return "no dcc_done: " + bring_up_failure(w.b);
    if (w.ddly != first.ddly) return fmt("walk at ddly %d, not the trained %d", w.ddly, first.ddly);
    if (w.at_walk & bench::kDccFail) return "dcc_fail";
    if (w.code != 10) return fmt("walk kept code %d, not 10", w.code);
    if (!w.b.ok()) return bring_up_failure(w.b);
    return "";
}

// ---- 20. the code holds in operation: a comparator stuck at 1 through live scanning on
// PRBS-31 moves no code, and the strobe stays low
std::string dcc_holds(const std::string& name, uint64_t seed) {
    Params p;
    std::string why;
    if (!corner("tt", p, why)) return why;
    Harness h(p, seed);
    auto b = h.bring_up();
    if (!b.ok()) return bring_up_failure(b);
    int c0 = (int)(h.read(reg::DCC) & 31), lo = c0, hi = c0;
    h.link.lane.set_dcc_comparator(model::DccComparator::StuckHigh);
    long strobes = 0;
    bool strobe = false;
    h.start_prbs31();
    h.cycles(80000, [&](long) {
        int c = h.link.driven_codes().dcc;
        lo = std::min(lo, c), hi = std::max(hi, c);
        bool s = h.top().dcc_ck_o;
        if (s && !strobe) ++strobes;
        strobe = s;
    });
    auto n = h.read_counts31();
    info(name, "seed %llu: code %d after bring-up; comparator stuck at 1 over 80,000 cycles of live scanning: codes "
               "%d..%d, %ld strobes; PRBS-31 %s", (unsigned long long)seed, c0, lo, hi, strobes, n.text().c_str());
    if (lo != c0 || hi != c0) return fmt("code moved %d..%d in operation", lo, hi);
    if (strobes != 0) return fmt("%ld strobes in operation", strobes);
    if (h.status().has(bench::kDccFail)) return "dcc_fail";
    return "";
}

struct Case {
    std::string name;
    uint64_t seed;
    std::function<std::string(const std::string&, uint64_t)> run;
};

}  // namespace

int main(int argc, char** argv) {
    std::string dir;
    std::set<std::string> only;
    bool deep = false;  // the whole 65,535-word scan alone (make deep-scan)
    for (int k = 1; k < argc; ++k) {
        std::string a = argv[k];
        if (a == "--params" && k + 1 < argc) dir = argv[++k];
        else if (a == "--deep") deep = true;
        else if (a == "--only" && k + 1 < argc) {
            std::stringstream s(argv[++k]);
            std::string n;
            while (std::getline(s, n, ',')) only.insert(n);
        } else {
            std::fprintf(stderr, "usage: logic_bench --params DIR [--only NAME,NAME | --deep]\n");
            return 1;
        }
    }
    if (dir.empty()) {
        std::fprintf(stderr, "logic_bench: --params DIR is required\n");
        return 1;
    }
    // RTL assertions ($error) are counted, not fatal, so every case runs to its end
    Verilated::defaultContextp()->errorLimit(1 << 30);
    struct stat st;
    if (stat(dir.c_str(), &st) != 0 || !S_ISDIR(st.st_mode)) {
        std::fprintf(stderr, "logic_bench: no parameter folder %s\n", dir.c_str());
        return 1;
    }
    bench::Corners corners(dir);
    g_corners = &corners;
    std::printf("params = %s (%s)\n", dir.c_str(),
                corners.synthetic() ? "one set: five corners made from it in memory, synthetic, not measured"
                                    : "one folder a corner");
    // the corner tables' source as an info line, not `name = value`: signoff judges those as figures
    if (!corners.synthetic()) {
        std::vector<std::pair<std::string, std::string>> commits;
        for (const char* c : kCorners) {
            std::string commit, why;
            if (!corners.tables_commit(c, commit, why)) {
                std::fprintf(stderr, "logic_bench: corner %s: %s\n", c, why.c_str());
                return 1;
            }
            commits.push_back({c, commit});
        }
        bool same = std::all_of(commits.begin(), commits.end(),
                                [&](const auto& x) { return x.second == commits[0].second; });
        if (same) std::printf("info: corner tables from circuits of commit %s\n", commits[0].second.c_str());
        else
            for (const auto& x : commits)
                std::printf("info: corner table %s from circuits of commit %s\n", x.first.c_str(), x.second.c_str());
    }

    std::vector<Case> cases;
    uint64_t seed = 101;
    if (deep) {
        cases.push_back({"deep_scan_whole", 1351, deep_scan_whole});
    } else {
        for (const char* c : kCorners)
            cases.push_back({std::string("bringup_") + c, seed++,
                             [c](const std::string& n, uint64_t s) { return bringup(n, c, s); }});
        cases.push_back({"offset_beyond_trim", 201, offset_beyond_trim});
        cases.push_back({"no_training_word", 301, no_training_word});
        cases.push_back({"latency_sweep", 401, latency_sweep});
        cases.push_back({"insertion_step_ss", 501,
                         [](const std::string& n, uint64_t s) { return insertion_step(n, "ss_hot", s); }});
        cases.push_back({"insertion_step_ff", 511,
                         [](const std::string& n, uint64_t s) { return insertion_step(n, "ff_cold", s); }});
        cases.push_back({"eye_at_code_63", 601, eye_at_code_63});
        cases.push_back({"idle_traffic", 701, idle_traffic});
        cases.push_back({"monitor_slip", 801, monitor_slip});
        cases.push_back({"ramp_ss", 901, ramp_ss});
        cases.push_back({"supply_step", 1001, supply_step});
        cases.push_back({"drift_limit", 1101, drift_limit});
        cases.push_back({"heat_after_cold", 1201,
                         [](const std::string& n, uint64_t s) { return drift_after(n, "ss_cold", "ss_hot", s); }});
        cases.push_back({"cool_after_hot", 1211,
                         [](const std::string& n, uint64_t s) { return drift_after(n, "ss_hot", "ss_cold", s); }});
        cases.push_back({"deep_scan", 1301, deep_scan});
        cases.push_back({"dead_lane", 1401, dead_lane});
        cases.push_back({"paired_traffic", 1501, paired_traffic});
        cases.push_back({"fast_drift", 1601, fast_drift});
        cases.push_back({"dcc_settles", 1701, dcc_settles});
        cases.push_back({"dcc_stuck", 1801, dcc_stuck});
        cases.push_back({"dcc_trained_ddly", 1901, dcc_trained_ddly});
        cases.push_back({"dcc_holds", 2001, dcc_holds});
    }

    int failures = 0, ran = 0, crashed = 0;
    std::clock_t cpu0 = std::clock();
    auto report = [&](const std::string& name, const std::string& why) {
        ++ran;
        if (why.empty()) std::printf("case %s: pass\n", name.c_str());
        else {
            ++failures;
            std::printf("case %s: FAIL (%s)\n", name.c_str(), why.c_str());
        }
        std::fflush(stdout);
    };
    for (const Case& c : cases) {
        if (!only.empty() && !only.count(c.name)) continue;
        std::clock_t t0 = std::clock();
        std::string why;
        try {
            why = c.run(c.name, c.seed);
        } catch (const std::exception& e) {
            ++crashed;
            why = std::string("could not run: ") + e.what();
        }
        info(c.name, "cpu %.1f s", (double)(std::clock() - t0) / CLOCKS_PER_SEC);
        report(c.name, why);
    }

    // ---- 21. every code change of every case
    const auto& g = bench::g_checks;
    std::printf("therm_checks = %ld\n", g.changes);
    std::printf("therm_violations = %ld\n", g.violations);
    info("therm_and_range", "%ld code changes checked over %ld clk500 cycles", g.changes, g.cycles);
    if (g.violations) report("therm_and_range", fmt("%ld violations, first: %s", g.violations, g.first.c_str()));
    else if (g.changes == 0) report("therm_and_range", "no code change was checked");
    else report("therm_and_range", "");
    // the RTL's own assertions, compiled in with --assert
    int asserts = Verilated::defaultContextp()->errorCount();
    std::printf("rtl_assertion_errors = %d\n", asserts);
    report("rtl_assertions", asserts ? fmt("%d assertion errors", asserts) : g.cycles == 0 ? "no cycle ran" : "");

    double cpu = (double)(std::clock() - cpu0) / CLOCKS_PER_SEC;
    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", ran);
    std::printf("cpu_min_bench = %.2f\n", cpu / 60);
    if (crashed) std::fprintf(stderr, "logic_bench: %d case(s) could not run\n", crashed);
    return crashed ? 1 : 0;
}

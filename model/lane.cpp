// lane: pad waveforms by superposition, pad-clock edges, clock path, slicers
#include "lane.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace model {

namespace {

const double kStep = 0.1e-12;      // response grid
const double kRefTau = 4e-9;       // ladder settling, first order
const size_t kRing = 1 << 16;      // bits kept for the sums
const double kLaunch = 30e-12;     // ck2g_tx rise to the word's launch

// v at t, held at the ends
double held(const Samples& s, double t) {
    if (t <= s.t.front()) return s.v.front();
    if (t >= s.t.back()) return s.v.back();
    size_t k = std::upper_bound(s.t.begin(), s.t.end(), t) - s.t.begin();
    return s.v[k - 1] + (s.v[k] - s.v[k - 1]) * (t - s.t[k - 1]) / (s.t[k] - s.t[k - 1]);
}

}  // namespace

std::vector<int> prbs7(uint32_t seed, long n) {
    std::vector<int> out(n);
    uint32_t s = seed & 0x7F;
    for (long k = 0; k < n; ++k) {
        uint32_t b = ((s >> 6) ^ (s >> 5)) & 1;
        out[k] = (s >> 6) & 1;
        s = ((s << 1) | b) & 0x7F;
    }
    return out;
}

Lane::Lane(const Params& p, uint64_t seed, double sv, double st)
    : sigma_v(sv), sigma_t(st), p_(p), rng_(seed), ring_(kRing, 0), neighbour_bits_(prbs7(0x2A, 127)) {
    build();
    dref_.from = dref_.target = p_.dref_v[codes_.dref];
    mref_.from = mref_.target = p_.mref_v[codes_.mref];
}

void Lane::set_params(const Params& p) {
    p_ = p;
    build();
    dref_.target = p_.dref_v[codes_.dref];
    mref_.target = p_.mref_v[codes_.mref];
}

void Lane::build() {
    double peak = 0;
    for (double v : p_.pulse_even.v) peak = std::max(peak, std::fabs(v));
    if (!(peak > 0)) throw std::runtime_error(p_.dir + "/pulse_even.dat: the pulse is zero");
    double floor = 2e-4 * peak;  // quiet ends cut below 0.02 % of the pulse's peak
    double ui = p_.ui, w = p_.w_aperture;
    inv_ui_ = 1 / ui;
    // Nothing of a bit reaches the pads before its slot at the serializer's input (the
    // neighbours': before their source edge), so the responses start no earlier; this
    // also keeps a bit from being read before the logic has sent it.
    double from_e = p_.t_word0 + p_.n_pulse_even * ui - kLaunch, from_o = p_.t_word0 + p_.n_pulse_odd * ui - kLaunch;
    double from_a = p_.t_nb0 + p_.m_aggr * ui;
    even_ = resample(p_.pulse_even, from_e, -p_.n_pulse_even * ui, kStep, floor);
    odd_ = resample(p_.pulse_odd, from_o, -p_.n_pulse_odd * ui, kStep, floor);
    even_clock_ = resample(p_.pulse_even_ck, from_e, -p_.n_pulse_even * ui, kStep, floor);
    odd_clock_ = resample(p_.pulse_odd_ck, from_o, -p_.n_pulse_odd * ui, kStep, floor);
    aggressor_ = resample(p_.aggr_dq, from_a, -p_.m_aggr * ui, kStep, floor);
    aggressor_clock_ = resample(p_.aggr_ck, from_a, -p_.m_aggr * ui, kStep, floor);
    even_aperture_ = box(even_, w);
    odd_aperture_ = box(odd_, w);
    aggressor_aperture_ = box(aggressor_, w);
    neighbours_period_ = tabulate(aggressor_);
    neighbours_aperture_period_ = tabulate(aggressor_aperture_);
    neighbours_clock_period_ = tabulate(aggressor_clock_);
    // one clock period from t_ck0, on the response grid. The quiet pad clock repeats by the
    // word, not by the period: one period on it sits up to 0.6 mV off (ss_hot, seeds 9 and
    // 12), so that difference is taken out linearly along the period and the table meets
    // itself where it wraps, at the rising crossing. Closed by its last segment alone, the
    // table rose steeply or fell there and the crossing search found no edge
    // (doc/notes/model-pad-edge-wrap.md).
    double period = 2 * ui;
    int n = (int)std::lround(period / kStep);
    clock_period_.t0 = 0;
    clock_period_.dt = period / n;
    clock_period_.v.resize(n + 1);
    double drift = held(p_.ck_period, p_.t_ck0 + period) - held(p_.ck_period, p_.t_ck0);
    for (int k = 0; k <= n; ++k)
        clock_period_.v[k] = held(p_.ck_period, p_.t_ck0 + k * clock_period_.dt) - drift * k / n;
    clock_period_.finish();
    // the victim's responses on v(ckr) at the quiet crossings' grid: t_ck0 - k ui
    clock_value_.clear(), clock_slope_.clear();
    long k0 = std::min(floor_long((p_.t_ck0 - even_clock_.t_end()) * inv_ui_),
                       floor_long((p_.t_ck0 - odd_clock_.t_end()) * inv_ui_));
    long k1 = std::max(floor_long((p_.t_ck0 - even_clock_.t0) * inv_ui_),
                       floor_long((p_.t_ck0 - odd_clock_.t0) * inv_ui_)) + 1;
    clock_first_bit_ = k0;
    for (long k = k0; k <= k1; ++k) {
        double v, s;
        ((k & 1) ? odd_clock_ : even_clock_).at(p_.t_ck0 - k * ui, v, s);
        clock_value_.push_back(v), clock_slope_.push_back(s);
    }
    // a bit's eye centre, where decisions are matched to bits: midway between the even
    // pulse's half-peak crossings (the peak itself sits late on a pulse with a slow tail)
    size_t best = std::max_element(even_.v.begin(), even_.v.end()) - even_.v.begin();
    size_t rise = best, fall = best;
    while (rise > 0 && even_.v[rise] > 0.5 * even_.v[best]) --rise;
    while (fall + 1 < even_.v.size() && even_.v[fall] > 0.5 * even_.v[best]) ++fall;
    t_peak_ = even_.t0 + 0.5 * (double)(rise + fall) * even_.dt;
}

void Lane::send(int b) {
    ring_[sent_ & (kRing - 1)] = idle_ ? 0 : (b != 0);
    ++sent_;
}

int Lane::bit(long n) const {
    if (n < 0) return prehistory_[((n % 8) + 8) % 8];
    if (n >= sent_)
        throw std::runtime_error("lane: bit " + std::to_string(n) + " is needed before it is sent (" +
                                 std::to_string(sent_) + " sent): a response in the params begins too early");
    if (n < sent_ - (long)kRing) throw std::runtime_error("lane: bit " + std::to_string(n) + " has left the ring");
    return ring_[n & (kRing - 1)];
}

long Lane::last_bit_needed(double t) const {
    double t0 = std::min({even_.t0, odd_.t0, even_clock_.t0, odd_clock_.t0});
    return (long)std::floor((t - t0) / p_.ui);
}

// sum over the victim's bits that are 1, each parity with its own response
double Lane::sum(const Response& even, const Response& odd, double t) const {
    double v = 0, ui = p_.ui;
    for (int par = 0; par < 2; ++par) {
        const Response& r = par ? odd : even;
        if (r.v.empty()) continue;
        long lo = -floor_long((r.t_end() - t) * inv_ui_), hi = floor_long((t - r.t0) * inv_ui_);
        if ((lo & 1) != par) ++lo;
        if (lo < 0 || hi >= sent_ || lo < sent_ - (long)kRing) {
            for (long n = lo; n <= hi; n += 2)
                if (bit(n)) v += r.at(t - n * ui);
            continue;
        }
        for (long n = lo; n <= hi; n += 2)
            if (ring_[n & (kRing - 1)]) v += r.at(t - n * ui);
    }
    return v;
}

void Lane::sum_slope(const Response& even, const Response& odd, double t, double& v, double& s) const {
    v = s = 0;
    double ui = p_.ui;
    for (int par = 0; par < 2; ++par) {
        const Response& r = par ? odd : even;
        if (r.v.empty()) continue;
        long lo = -floor_long((r.t_end() - t) * inv_ui_), hi = floor_long((t - r.t0) * inv_ui_);
        if ((lo & 1) != par) ++lo;
        bool fast = !(lo < 0 || hi >= sent_ || lo < sent_ - (long)kRing);
        for (long n = lo; n <= hi; n += 2)
            if (fast ? ring_[n & (kRing - 1)] : bit(n)) {
                double a, b;
                r.at(t - n * ui, a, b);
                v += a, s += b;
            }
    }
}

Response Lane::tabulate(const Response& r) const {
    Response n;
    long points = 127 * 625;
    n.t0 = 0;
    n.dt = 127 * p_.ui / (double)points;
    n.v.resize(points + 1);
    long span = (long)std::ceil((r.t_end() - r.t0) / p_.ui) + 2;
    for (long k = 0; k <= points; ++k) {
        double t = n.dt * (double)(k % points), v = 0;
        long hi = (long)std::floor((t - r.t0) / p_.ui);
        for (long m = hi - span; m <= hi; ++m)
            if (neighbour_bits_[((m % 127) + 127) % 127]) v += r.at(t - m * p_.ui);
        n.v[k] = v;
    }
    n.finish();
    return n;
}

double Lane::neighbours(const Response& r, const Response& period, double t) const {
    double ui = p_.ui;
    if (t - r.t_end() >= 0) return period.periodic(t);
    double v = 0;
    long lo = (long)std::ceil((t - r.t_end()) / ui), hi = (long)std::floor((t - r.t0) / ui);
    for (long m = lo; m <= hi; ++m)
        if (neighbour(m)) v += r.at(t - m * ui);
    return v;
}

void Lane::neighbours_slope(const Response& r, const Response& period, double t, double& v, double& s) const {
    double ui = p_.ui;
    if (t - r.t_end() >= 0) {
        period.periodic(t, v, s);
        return;
    }
    v = s = 0;
    long lo = (long)std::ceil((t - r.t_end()) / ui), hi = (long)std::floor((t - r.t0) / ui);
    for (long m = lo; m <= hi; ++m)
        if (neighbour(m)) {
            double a, b;
            r.at(t - m * ui, a, b);
            v += a, s += b;
        }
}

double Lane::v_dq(double t) const {
    return p_.dq_base + sum(even_, odd_, t) + neighbours(aggressor_, neighbours_period_, t);
}

double Lane::v_dq_aperture(double t) const {
    return p_.dq_base + sum(even_aperture_, odd_aperture_, t) +
           neighbours(aggressor_aperture_, neighbours_aperture_period_, t);
}

double Lane::v_ck(double t) const {
    return clock_period_.periodic(t - p_.t_ck0) + sum(even_clock_, odd_clock_, t) +
           neighbours(aggressor_clock_, neighbours_clock_period_, t);
}

// The victim's share on v(ckr) is taken as value and slope at the quiet crossing (it
// moves the edge by a fraction of a ps, so its curvature does not matter); the
// neighbours' share is read from its period table at each Newton step.
double Lane::pad_edge(long e) const {
    double t0 = nominal_edge(e);
    double v1 = 0, s1 = 0, v2, s2;
    long first = 2 * e + clock_first_bit_, end = first + (long)clock_value_.size();
    if (first >= 0 && end <= sent_ && first >= sent_ - (long)kRing) {
        for (size_t k = 0; k < clock_value_.size(); ++k)
            if (ring_[(first + (long)k) & (kRing - 1)]) v1 += clock_value_[k], s1 += clock_slope_[k];
    } else {
        sum_slope(even_clock_, odd_clock_, t0, v1, s1);
    }
    auto f = [&](double t, double& v, double& s) {
        clock_period_.periodic(t - p_.t_ck0, v, s);
        neighbours_slope(aggressor_clock_, neighbours_clock_period_, t, v2, s2);
        v += v1 + v2 + s1 * (t - t0);
        s += s1 + s2;
    };
    double t = rising_crossing(f, p_.ck_level, t0, p_.ui / 2, 1e-16);
    if (std::isnan(t))
        throw std::runtime_error("lane: pad clock edge " + std::to_string(e) +
                                 " has no rising crossing of ck_level within half a UI");
    return t;
}

Edge Lane::edge(long e) {
    Edge ed;
    ed.e = e;
    ed.pad = pad_edge(e);
    double base = ed.pad + shift_;
    ed.dck = base + p_.ins_dck[codes_.ddly] + sigma_t * rng_.normal();
    ed.dckb = base + p_.ins_dckb[codes_.ddly] + dcc_shift() + sigma_t * rng_.normal();
    ed.mck = base + p_.ins_mck[codes_.mdly] + sigma_t * rng_.normal();
    ed.mckb = base + p_.ins_mckb[codes_.mdly] + sigma_t * rng_.normal();
    return ed;
}

void Lane::set_codes(const Codes& c, double t) {
    auto clamp = [](int x) { return std::min(63, std::max(0, x)); };
    Codes n = c;
    n.ddly = clamp(n.ddly), n.mdly = clamp(n.mdly), n.dref = clamp(n.dref), n.mref = clamp(n.mref);
    n.trim_e = clamp(n.trim_e), n.trim_o = clamp(n.trim_o), n.trim_m = clamp(n.trim_m);
    n.dcc = std::min(31, std::max(0, n.dcc));
    if (n.dref != codes_.dref) dref_ = Lag{dref_.at(t, kRefTau), p_.dref_v[n.dref], t};
    if (n.mref != codes_.mref) mref_ = Lag{mref_.at(t, kRefTau), p_.mref_v[n.mref], t};
    codes_ = n;
}

double Lane::even_odd_spacing() const { return p_.ins_dckb[codes_.ddly] - p_.ins_dck[codes_.ddly] + dcc_shift(); }

// The sensor averages many periods, so its decision sees the mean spacing, not the edges'
// jitter; the comparator's noise is the model's sigma_v, one draw a decision.
int Lane::dcc_up() {
    switch (dcc_comparator_) {
        case DccComparator::StuckHigh: return 1;
        case DccComparator::StuckLow: return 0;
        case DccComparator::Alternate: return dcc_last_ = !dcc_last_;
        case DccComparator::Model: break;
    }
    double v = p_.vdd * (even_odd_spacing() + p_.dcc_offset) / (2 * p_.ui) + sigma_v * rng_.normal();
    return v < p_.vdd / 2;
}

double Lane::reference(int slicer, double t) const {
    return slicer == MONITOR ? mref_.at(t, kRefTau) : dref_.at(t, kRefTau);
}

double Lane::toggle(int slicer) const {
    if (slicer == EVEN) return p_.toggle_e[codes_.trim_e] + offset_[EVEN];
    if (slicer == ODD) return p_.toggle_o[codes_.trim_o] + offset_[ODD];
    return p_.toggle_m[codes_.mref / 16][codes_.trim_m] + offset_[MONITOR];
}

Decision Lane::decide(int slicer, const Edge& ed) {
    Decision d;
    d.e = ed.e;
    bool cal;
    double shift;
    if (slicer == EVEN) d.t = ed.dck + p_.t_aperture_e, cal = codes_.cal_e, shift = p_.cal_shift_e;
    else if (slicer == ODD) d.t = ed.dckb + p_.t_aperture_o, cal = codes_.cal_o, shift = p_.cal_shift_o;
    else d.t = ed.mck + p_.t_aperture_m, cal = codes_.cal_m, shift = p_.cal_shift_m[codes_.mref / 16];
    d.bit = nearest_bit(d.t);
    double tog = toggle(slicer);
    if (cal) {
        d.threshold = tog + shift;
        d.margin = -d.threshold;
    } else {
        d.threshold = reference(slicer, d.t) + tog;
        d.margin = v_dq_aperture(d.t) - d.threshold;
    }
    d.q = d.margin + sigma_v * rng_.normal() > 0;
    return d;
}

}  // namespace model

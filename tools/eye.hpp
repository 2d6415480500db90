// eye.hpp: the eye of a data waveform, referred to a centre-aligned clock.
// Plain functions shared by tools/eye.cpp (ngspice wrdata) and the C++ link model.
//
//   threshold   L_ck  = mean of ck(t) over the window [t0, t1] (time-weighted)
//   crossings   c_i   : ck(c_i) = L_ck, rising and falling, each the middle of one bit
//   phase grid  phi_j = -UI/2 + j*dt, dt = UI/N ~ 0.25 ps, j = 0 .. N-1
//   fold        v_ij  = dq(c_i + phi_j), linear between the simulator's time steps,
//                       NaN where c_i + phi_j lies nearer another crossing
//   envelope    lo1_j = min over bits of 1 of v_ij,  hi0_j = max over bits of 0 of v_ij
//   height      H     = max_j (lo1_j - hi0_j) at j = best
//   threshold   V     = (lo1_best + hi0_best) / 2
//   width       W     = dt * (contiguous j around best with lo1_j > V > hi0_j)
//   centre            = middle of that range, relative to the clock crossing
// Units: seconds and volts.
#pragma once
#include <algorithm>
#include <cmath>
#include <limits>
#include <vector>

namespace eye {

const double NaN = std::numeric_limits<double>::quiet_NaN();

struct Wave {  // samples at irregular, non-decreasing times
    std::vector<double> t, v;
};

// v(t), linear between samples, held at the ends
inline double at(const Wave& w, double t) {
    if (t <= w.t.front()) return w.v.front();
    if (t >= w.t.back()) return w.v.back();
    size_t k = std::upper_bound(w.t.begin(), w.t.end(), t) - w.t.begin();  // t[k-1] <= t < t[k]
    double a = w.t[k - 1], b = w.t[k];
    return b > a ? w.v[k - 1] + (w.v[k] - w.v[k - 1]) * (t - a) / (b - a) : w.v[k];
}

// (1 / (t1 - t0)) * integral of v over [t0, t1], trapezoids on the samples
inline double mean(const Wave& w, double t0, double t1) {
    double area = 0;
    for (size_t k = 0; k + 1 < w.t.size(); ++k) {
        double a = std::max(w.t[k], t0), b = std::min(w.t[k + 1], t1);
        if (b > a) area += 0.5 * (at(w, a) + at(w, b)) * (b - a);
    }
    return area / (t1 - t0);
}

// times where v crosses level, rising or falling, linear between samples
inline std::vector<double> crossings(const Wave& w, double level) {
    std::vector<double> c;
    for (size_t k = 0; k + 1 < w.t.size(); ++k) {
        bool above0 = w.v[k] >= level, above1 = w.v[k + 1] >= level;
        if (above0 != above1)
            c.push_back(w.t[k] + (level - w.v[k]) / (w.v[k + 1] - w.v[k]) * (w.t[k + 1] - w.t[k]));
    }
    return c;
}

struct Fold {
    double ui = 0, dt = 0;                 // unit interval, phase step
    std::vector<double> phase;             // phi_j
    std::vector<double> centre;            // c_i of each folded UI
    std::vector<std::vector<double>> v;    // v[i][j] = dq(c_i + phi_j), NaN when not nearest
};

// one trace per crossing whose whole UI lies inside [t0, t1]
inline Fold fold(const Wave& dq, const std::vector<double>& c, double ui, double t0, double t1,
                 double step = 0.25e-12) {
    Fold f;
    f.ui = ui;
    int n = std::max(1, (int)std::lround(ui / step));
    f.dt = ui / n;
    for (int j = 0; j < n; ++j) f.phase.push_back(-ui / 2 + j * f.dt);
    for (size_t i = 0; i < c.size(); ++i) {
        if (c[i] - ui / 2 < t0 || c[i] + ui / 2 > t1) continue;
        double lo = i > 0 ? (c[i - 1] - c[i]) / 2 : -ui;               // nearer c[i] than c[i-1]
        double hi = i + 1 < c.size() ? (c[i + 1] - c[i]) / 2 : ui;     // nearer c[i] than c[i+1]
        std::vector<double> trace;
        for (double p : f.phase) trace.push_back(p >= lo && p < hi ? at(dq, c[i] + p) : NaN);
        f.centre.push_back(c[i]);
        f.v.push_back(trace);
    }
    return f;
}

struct Eye {
    std::vector<double> lo1, hi0;  // envelopes per phase (NaN where a class has no sample)
    int best = 0, left = 0, right = -1;  // best phase index, open range [left, right]
    double height = -INFINITY;     // lo1 - hi0 at best
    double threshold = NaN;        // V, midway at best
    double width = 0, centre = NaN;  // seconds, relative to the clock crossing
    bool open() const { return height > 0; }
    bool cut(size_t n) const { return open() && (left == 0 || right + 1 == (int)n); }
};

// the eye of the traces, each UI labelled 0 or 1 by bits[i]
inline Eye measure(const Fold& f, const std::vector<int>& bits) {
    size_t n = f.phase.size();
    Eye e;
    e.lo1.assign(n, NaN);
    e.hi0.assign(n, NaN);
    for (size_t i = 0; i < f.v.size(); ++i)
        for (size_t j = 0; j < n; ++j) {
            double x = f.v[i][j];
            if (std::isnan(x)) continue;
            double& env = bits[i] ? e.lo1[j] : e.hi0[j];
            if (std::isnan(env) || (bits[i] ? x < env : x > env)) env = x;
        }
    for (size_t j = 0; j < n; ++j) {
        double h = e.lo1[j] - e.hi0[j];
        if (!std::isnan(h) && h > e.height) { e.height = h; e.best = (int)j; }
    }
    if (!e.open()) return e;
    e.threshold = 0.5 * (e.lo1[e.best] + e.hi0[e.best]);
    auto is_open = [&](int j) { return e.lo1[j] > e.threshold && e.hi0[j] < e.threshold; };
    e.left = e.right = e.best;
    while (e.left > 0 && is_open(e.left - 1)) --e.left;
    while (e.right + 1 < (int)n && is_open(e.right + 1)) ++e.right;
    e.width = (e.right - e.left + 1) * f.dt;
    e.centre = 0.5 * (f.phase[e.left] + f.phase[e.right]);
    return e;
}

// label each UI by its value at phase index j: 1 above level (a NaN keeps the old label)
inline void classify(const Fold& f, int j, double level, std::vector<int>& bits) {
    bits.resize(f.v.size(), 0);
    for (size_t i = 0; i < f.v.size(); ++i)
        if (!std::isnan(f.v[i][j])) bits[i] = f.v[i][j] > level;
}

// no known bits: label at the clock crossing (phase 0) against the middle of the values
// there, measure, then label again at the best phase against that eye's threshold
inline Eye measure_two_pass(const Fold& f, std::vector<int>& bits) {
    int j0 = (int)f.phase.size() / 2;
    double lo = INFINITY, hi = -INFINITY;
    for (const auto& tr : f.v) lo = std::min(lo, tr[j0]), hi = std::max(hi, tr[j0]);
    classify(f, j0, 0.5 * (lo + hi), bits);
    Eye first = measure(f, bits);
    if (std::isnan(first.lo1[first.best]) || std::isnan(first.hi0[first.best])) return first;
    classify(f, first.best, 0.5 * (first.lo1[first.best] + first.hi0[first.best]), bits);
    return measure(f, bits);
}

}  // namespace eye

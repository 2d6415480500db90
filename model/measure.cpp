// measure: bathtub, scan width, latency
#include "measure.hpp"

#include <algorithm>
#include <cmath>

namespace model {

double q_tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

Bathtub::Bathtub(double reach, double step) {
    int n = (int)std::lround(reach / step);
    for (int j = -n; j <= n; ++j) phase.push_back(j * step);
    sum.assign(phase.size(), 0.0);
}

void Bathtub::add(const std::vector<double>& margin, const std::vector<double>& slope, double sigma_v,
                  double sigma_t) {
    for (size_t j = 0; j < phase.size(); ++j) {
        double s = std::sqrt(sigma_v * sigma_v + slope[j] * slope[j] * sigma_t * sigma_t);
        sum[j] += s > 0 ? q_tail(margin[j] / s) : (margin[j] > 0 ? 0.0 : 1.0);
    }
    ++samples;
}

bool Bathtub::walls(double target, double& left, double& right) const {
    size_t c = phase.size() / 2;  // phi = 0
    left = right = 0;
    if (!(ber(c) <= target)) return false;
    size_t l = c, r = c;
    while (l > 0 && ber(l - 1) <= target) --l;
    while (r + 1 < phase.size() && ber(r + 1) <= target) ++r;
    // wall between an open and a closed point, on log10 BER
    auto wall = [&](size_t in, size_t out) {
        double a = std::log10(std::max(ber(in), 1e-300)), b = std::log10(std::max(ber(out), 1e-300));
        double lt = std::log10(target), f = b > a ? (lt - a) / (b - a) : 0.5;
        return phase[in] + f * (phase[out] - phase[in]);
    };
    left = l > 0 ? wall(l, l - 1) : phase[l];
    right = r + 1 < phase.size() ? wall(r, r + 1) : phase[r];
    return true;
}

double Bathtub::opening(double target) const {
    double l, r;
    return walls(target, l, r) ? r - l : 0.0;
}

double Bathtub::margin(double target) const {
    double l, r;
    return walls(target, l, r) ? 2 * std::min(r, -l) : 0.0;
}

double worse(double a, double b) { return std::min(a, b); }

double scan_width(const std::vector<int>& open, int centre, const std::array<double, 64>& ins) {
    if (centre < 0 || centre >= (int)open.size() || !open[centre]) return 0;
    int l = centre, r = centre;
    while (l > 0 && open[l - 1]) --l;
    while (r + 1 < (int)open.size() && open[r + 1]) ++r;
    return ins[r] - ins[l] + (ins[63] - ins[0]) / 63.0;
}

Alignment align(const std::vector<int>& received, const std::vector<int>& sent, long from, int max_latency) {
    std::vector<long> err(max_latency + 1, -1), n(max_latency + 1, 0);
    for (int L = 0; L <= max_latency; ++L) {
        long e = 0, m = 0;
        for (long i = std::max(from, (long)L); i < (long)received.size() && i - L < (long)sent.size(); ++i, ++m)
            e += received[i] != sent[i - L];
        if (m > 0) err[L] = e, n[L] = m;
    }
    Alignment best;
    for (int L = 0; L <= max_latency; ++L)
        if (err[L] >= 0 && (best.latency < 0 || err[L] < best.errors))
            best = Alignment{L, err[L], n[L], false};
    if (best.latency < 0) return best;
    best.unique = std::count(err.begin(), err.end(), best.errors) == 1;
    return best;
}

}  // namespace model

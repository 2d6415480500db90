// wave: resampling and aperture averaging of responses
#include "wave.hpp"

#include <algorithm>
#include <stdexcept>

namespace model {

Response resample(const Samples& s, double t_from, double shift, double dt, double floor) {
    size_t first = 0, last = s.v.size() - 1;
    while (first < last && s.t[first] < t_from) ++first;
    while (first < last && std::fabs(s.v[first]) < floor) ++first;
    while (last > first && std::fabs(s.v[last]) < floor) --last;
    if (first > 0 && s.t[first - 1] >= t_from) --first;  // keep the last quiet point on each side
    if (last + 1 < s.v.size()) ++last;
    Response r;
    r.dt = dt;
    r.t0 = s.t[first] + shift;
    size_t n = (size_t)std::ceil((s.t[last] - s.t[first]) / dt) + 1;
    r.v.resize(n);
    size_t k = first;
    for (size_t i = 0; i < n; ++i) {
        double t = s.t[first] + dt * (double)i;
        while (k + 1 < last && s.t[k + 1] <= t) ++k;
        double a = s.t[k], b = s.t[k + 1];
        double x = std::min(1.0, std::max(0.0, (t - a) / (b - a)));
        r.v[i] = s.v[k] + (s.v[k + 1] - s.v[k]) * x;
    }
    r.finish();
    return r;
}

Response box(const Response& r, double w) {
    int half = (int)std::lround(w / (2 * r.dt));
    if (half <= 0) return r;
    Response b;
    b.dt = r.dt;
    b.t0 = r.t0 - half * r.dt;
    size_t n = r.v.size() + 2 * half;
    std::vector<double> c(n + 1, 0.0);  // running sum of r, padded with zeros
    for (size_t i = 0; i < n; ++i) {
        long j = (long)i - half;
        c[i + 1] = c[i] + (j >= 0 && j < (long)r.v.size() ? r.v[j] : 0.0);
    }
    b.v.resize(n);
    for (size_t i = 0; i < n; ++i) {
        long lo = std::max(0L, (long)i - half), hi = std::min((long)n - 1, (long)i + half);
        b.v[i] = (c[hi + 1] - c[lo]) / (2 * half + 1);
    }
    b.finish();
    return b;
}

}  // namespace model

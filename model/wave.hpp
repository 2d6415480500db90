// wave: a response on a uniform time grid, zero outside it, as the superposition reads it.
#pragma once
#include <algorithm>
#include <cmath>
#include <vector>

#include "params.hpp"

namespace model {

// floor for the sums' index arithmetic, without a library call
inline long floor_long(double x) {
    long i = (long)x;
    return (double)i > x ? i - 1 : i;
}

struct Response {
    double t0 = 0, dt = 0.1e-12;  // first point, step
    std::vector<double> v;
    double rate = 1e13;           // 1 / dt, set by finish()
    double last = 0;              // points - 1

    void finish() {
        rate = 1 / dt;
        last = v.empty() ? 0 : (double)(v.size() - 1);
    }

    double t_end() const { return t0 + dt * (double)(v.size() - 1); }

    // linear between points, zero outside
    double at(double t) const {
        double x = (t - t0) * rate;
        if (!(x >= 0) || x >= last) return 0;
        size_t i = (size_t)x;
        double f = x - (double)i;
        return v[i] + (v[i + 1] - v[i]) * f;
    }

    // one period tabulated from t0 = 0, first and last points equal: t taken modulo it
    double periodic(double t) const {
        double x = t * rate;
        x -= last * (double)floor_long(x / last);
        size_t i = std::min((size_t)x, v.size() - 2);
        return v[i] + (v[i + 1] - v[i]) * (x - (double)i);
    }
    void periodic(double t, double& value, double& slope) const {
        double x = t * rate;
        x -= last * (double)floor_long(x / last);
        size_t i = std::min((size_t)x, v.size() - 2);
        slope = (v[i + 1] - v[i]) * rate;
        value = v[i] + (v[i + 1] - v[i]) * (x - (double)i);
    }

    // value and slope
    void at(double t, double& value, double& slope) const {
        double x = (t - t0) * rate;
        if (!(x >= 0) || x >= last) {
            value = slope = 0;
            return;
        }
        size_t i = (size_t)x;
        double f = x - (double)i;
        slope = (v[i + 1] - v[i]) * rate;
        value = v[i] + (v[i + 1] - v[i]) * f;
    }
};

// samples from t_from on, moved by shift (seconds, added to time) and taken every dt; the
// ends where |v| stays below floor are cut off (they would only widen the sum)
Response resample(const Samples& s, double t_from, double shift, double dt, double floor);

// the mean over a window of width w centred on each point (the slicer's aperture)
Response box(const Response& r, double w);

// a crossing of level near guess, rising: Newton on value and slope from f(t, value,
// slope) until a step is below tolerance; returns NaN when it leaves guess +- reach or the slope is not positive
template <class F>
double rising_crossing(F f, double level, double guess, double reach, double tolerance) {
    double t = guess;
    for (int it = 0; it < 20; ++it) {
        double v, s;
        f(t, v, s);
        if (!(s > 0)) return NAN;
        double step = (level - v) / s;
        t += step;
        if (std::fabs(t - guess) > reach) return NAN;
        if (std::fabs(step) < tolerance) return t;
    }
    return NAN;
}

}  // namespace model

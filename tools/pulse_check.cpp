// pulse_check: the channel's transient pulse response against an FFT of its S21.
//
//   pulse_check S21_FILE PULSE_FILE
//
// S21_FILE   wrdata of benches/chan_ac.sp: f, Re S21, Im S21 (further columns ignored),
//            a linear sweep with 2 V behind 50 ohm, so the column is S21 itself.
// PULSE_FILE wrdata of benches/chan_pulse.sp: t, v(src), t, v(rx2), on a uniform grid;
//            v(src) is the open-circuit source behind 50 ohm, so the incident wave is v(src)/2.
//
// The predicted response is y = IFFT( S21(f) * FFT(v(src)) / 2 ), with S21 interpolated
// linearly onto the FFT's bins (zero above the sweep's last point, its value at the first
// point below it, imaginary part zero at DC), the record zero-padded to a power of two at
// least four times its length so the circular convolution does not wrap.
// Prints:
//   pulse_peak_mv       peak of the simulated pulse at the RX end (mV)
//   pulse_fft_peak_mv   peak of the FFT prediction (mV)
//   pulse_fft_diff_pct  largest |simulated - predicted| over the record, in % of the peak
#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

using cd = std::complex<double>;

// every row as long as the first, every word a number; anything else fails the run
static std::vector<std::vector<double>> read_columns(const char *path) {
    std::ifstream in(path);
    std::vector<std::vector<double>> rows;
    if (!in) {
        std::fprintf(stderr, "pulse_check: cannot open %s\n", path);
        std::exit(1);
    }
    std::string line, w;
    for (size_t lineno = 1; std::getline(in, line); ++lineno) {
        std::istringstream ss(line);
        std::vector<double> r;
        while (ss >> w) {
            char *end = nullptr;
            const double v = std::strtod(w.c_str(), &end);
            if (*end != '\0' || !std::isfinite(v)) {
                std::fprintf(stderr, "pulse_check: %s:%zu: not a number: '%s'\n", path, lineno, w.c_str());
                std::exit(1);
            }
            r.push_back(v);
        }
        if (r.empty()) continue;
        if (!rows.empty() && r.size() != rows[0].size()) {
            std::fprintf(stderr, "pulse_check: %s:%zu: %zu columns, the first row has %zu\n", path, lineno,
                         r.size(), rows[0].size());
            std::exit(1);
        }
        rows.push_back(r);
    }
    return rows;
}

// in-place radix-2 FFT; inverse when inv is true (scaled by 1/n)
static void fft(std::vector<cd> &a, bool inv) {
    const size_t n = a.size();
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(a[i], a[j]);
    }
    for (size_t len = 2; len <= n; len <<= 1) {
        const double ang = 2 * M_PI / double(len) * (inv ? 1 : -1);
        const cd wl(std::cos(ang), std::sin(ang));
        for (size_t i = 0; i < n; i += len) {
            cd w(1);
            for (size_t k = 0; k < len / 2; ++k) {
                const cd u = a[i + k], v = a[i + k + len / 2] * w;
                a[i + k] = u + v;
                a[i + k + len / 2] = u - v;
                w *= wl;
            }
        }
    }
    if (inv)
        for (auto &x : a) x /= double(n);
}

// S21 at frequency f by linear interpolation of the sweep
static cd s21_at(const std::vector<double> &f, const std::vector<cd> &s, double x) {
    if (x == 0) return cd(s.front().real(), 0);
    if (x <= f.front()) return s.front();
    if (x > f.back()) return cd(0, 0);
    const size_t k = std::upper_bound(f.begin(), f.end(), x) - f.begin();
    const double w = (x - f[k - 1]) / (f[k] - f[k - 1]);
    return s[k - 1] * (1 - w) + s[k] * w;
}

int main(int argc, char **argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: pulse_check S21_FILE PULSE_FILE\n");
        return 2;
    }
    const auto srows = read_columns(argv[1]);
    const auto prows = read_columns(argv[2]);
    if (srows.size() < 2 || prows.size() < 2 || srows[0].size() < 3 || prows[0].size() < 4) {
        std::fprintf(stderr, "pulse_check: cannot read %s or %s\n", argv[1], argv[2]);
        return 1;
    }
    std::vector<double> f;
    std::vector<cd> s;
    for (const auto &r : srows) {
        f.push_back(r[0]);
        s.emplace_back(r[1], r[2]);
    }
    const size_t m = prows.size();
    const double dt = prows[1][0] - prows[0][0];
    std::vector<double> vin(m), vout(m);
    for (size_t i = 0; i < m; ++i) {
        if (std::fabs(prows[i][0] - prows[0][0] - i * dt) > 1e-3 * dt) {
            std::fprintf(stderr, "pulse_check: %s is not on a uniform grid (linearize it)\n", argv[2]);
            return 1;
        }
        vin[i] = prows[i][1];
        vout[i] = prows[i][3];
    }
    size_t n = 1;
    while (n < 4 * m) n <<= 1;
    std::vector<cd> x(n, cd(0));
    for (size_t i = 0; i < m; ++i) x[i] = vin[i] / 2;  // incident wave
    fft(x, false);
    const double df = 1.0 / (double(n) * dt);
    for (size_t k = 0; k <= n / 2; ++k) {
        const cd h = s21_at(f, s, k * df);
        x[k] *= h;
        if (k > 0 && k < n / 2) x[n - k] = std::conj(x[k]);
    }
    x[n / 2] = cd(x[n / 2].real(), 0);
    fft(x, true);

    double peak = 0, peak_fft = 0, diff = 0;
    for (size_t i = 0; i < m; ++i) {
        peak = std::max(peak, vout[i]);
        peak_fft = std::max(peak_fft, x[i].real());
        diff = std::max(diff, std::fabs(vout[i] - x[i].real()));
    }
    if (peak <= 0) {
        std::fprintf(stderr, "pulse_check: no pulse at the RX end\n");
        return 1;
    }
    std::printf("pulse_peak_mv = %.3f\n", peak * 1e3);
    std::printf("pulse_fft_peak_mv = %.3f\n", peak_fft * 1e3);
    std::printf("pulse_fft_diff_pct = %.3f\n", 100 * diff / peak);
    return 0;
}

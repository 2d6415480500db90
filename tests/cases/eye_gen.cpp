// eye_gen: a self-made test input for tools/eye: an NRZ DQ waveform with known rise time,
// ISI and edge jitter, and a centre-aligned clock, written as ngspice wrdata
// (time v(dq) time v(ck)) at irregular time steps. It prints the eye that its construction
// implies, as "expect_NAME = value", for the window [--from, --to] that eye is given.
//
//   bits      b_k = PRBS-7 (x^7 + x^6 + 1), x_k = amp * b_k
//   levels    L_k = low + (1 - alpha) x_k + alpha x_(k-1)        (one post-cursor of ISI)
//   edges     boundary k at T_k = k UI + j_k, j_k uniform in [-jitter/2, jitter/2] (seeded);
//             dq ramps linearly from L_(k-1) to L_k over [T_k - rise/2, T_k + rise/2]
//   clock     crossings of its mid-level at c_k = k UI + UI/2 + skew +- ck_dcd/2 (bit
//             centres; + on rising edges), edges linear over ck_rise, low to low + ck_amp,
//             rising first. The eye tool's threshold is the clock's mean, which sits
//             ck_amp * ck_dcd / (2 UI) below mid-level, so it sees each crossing
//             ck_dcd * ck_rise / (2 UI) earlier (rising) or later (falling) than c_k.
//   expected  height = (1 - 2 alpha) amp (lowest 1 - highest 0 where every bit is flat);
//             threshold V = low + amp/2; opening = latest V crossing at a bit's start and
//             closing = earliest at its end, each relative to that bit's clock crossing and
//             inside the phases nearer it than its neighbours', over the folded bits;
//             width = closing - opening; centre = their middle.
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

struct Pt { double t, v; };

static double pwl(const std::vector<Pt>& p, double t) {  // linear between vertices
    if (t <= p.front().t) return p.front().v;
    if (t >= p.back().t) return p.back().v;
    auto k = std::upper_bound(p.begin(), p.end(), t, [](double x, const Pt& q) { return x < q.t; });
    const Pt &a = k[-1], &b = k[0];
    return b.t > a.t ? a.v + (b.v - a.v) * (t - a.t) / (b.t - a.t) : b.v;
}

int main(int argc, char** argv) {
    double ui = 62.5e-12, amp = 0.18, low = 0.01, alpha = 0.2, rise = 30e-12, jitter = 0;
    double skew = 0, ck_dcd = 0, ck_amp = 0.18, ck_rise = 20e-12, from = 1e-9, to = 1e99;
    int nbits = 300;
    unsigned seed = 1;
    std::string out = "eye_gen.txt", bits_out;
    for (int k = 1; k + 1 < argc; k += 2) {
        std::string a = argv[k];
        double x = std::atof(argv[k + 1]);
        if (a == "--ui") ui = x;
        else if (a == "--amp") amp = x;
        else if (a == "--low") low = x;
        else if (a == "--alpha") alpha = x;
        else if (a == "--rise") rise = x;
        else if (a == "--jitter") jitter = x;
        else if (a == "--skew") skew = x;
        else if (a == "--ck-dcd") ck_dcd = x;
        else if (a == "--ck-amp") ck_amp = x;
        else if (a == "--ck-rise") ck_rise = x;
        else if (a == "--from") from = x;
        else if (a == "--to") to = x;
        else if (a == "--nbits") nbits = (int)x;
        else if (a == "--seed") seed = (unsigned)x;
        else if (a == "--out") out = argv[k + 1];
        else if (a == "--bits-out") bits_out = argv[k + 1];
        else { std::fprintf(stderr, "eye_gen: unknown option %s\n", a.c_str()); return 1; }
    }
    if (rise + jitter >= ui) {
        std::fprintf(stderr, "eye_gen: rise + jitter must be < UI\n");
        return 1;
    }

    uint64_t rng = seed * 2654435761u + 1;  // 64-bit LCG (Knuth's MMIX constants)
    auto uniform = [&]() {
        rng = rng * 6364136223846793005ull + 1442695040888963407ull;
        return (rng >> 11) * (1.0 / 9007199254740992.0);
    };
    std::vector<int> b(nbits);
    unsigned lfsr = 0x7f;
    for (int k = 0; k < nbits; ++k) {
        b[k] = lfsr & 1;
        unsigned fb = ((lfsr >> 6) ^ (lfsr >> 5)) & 1;
        lfsr = ((lfsr << 1) | fb) & 0x7f;
    }
    std::vector<double> L(nbits), T(nbits + 1);
    for (int k = 0; k < nbits; ++k)
        L[k] = low + (1 - alpha) * amp * b[k] + alpha * amp * (k ? b[k - 1] : 0);
    for (int k = 0; k <= nbits; ++k) T[k] = k * ui + (k ? (uniform() - 0.5) * jitter : 0);
    auto centre = [&](int k) { return k * ui + ui / 2 + skew + (k % 2 ? -ck_dcd : ck_dcd) / 2; };

    std::vector<Pt> dq{{0, L[0]}}, ck{{0, low}};
    for (int k = 1; k < nbits; ++k) {
        dq.push_back({T[k] - rise / 2, L[k - 1]});
        dq.push_back({T[k] + rise / 2, L[k]});
    }
    for (int k = 0; k < nbits; ++k) {
        double c = centre(k), lo = low, hi = low + ck_amp;
        if (k % 2) std::swap(lo, hi);  // even k rising, odd k falling
        ck.push_back({c - ck_rise / 2, lo});
        ck.push_back({c + ck_rise / 2, hi});
    }
    double end = nbits * ui;

    // sample times: every vertex, and irregular steps of 0.2 to 3 ps between them
    std::vector<double> ts;
    for (const Pt& p : dq) ts.push_back(p.t);
    for (const Pt& p : ck) ts.push_back(p.t);
    for (double t = 0; t < end; t += 0.2e-12 + 2.8e-12 * uniform()) ts.push_back(t);
    ts.push_back(end);
    std::sort(ts.begin(), ts.end());
    auto outside = [&](double t) { return t < 0 || t > end; };
    ts.erase(std::remove_if(ts.begin(), ts.end(), outside), ts.end());
    ts.erase(std::unique(ts.begin(), ts.end()), ts.end());
    FILE* f = std::fopen(out.c_str(), "w");
    if (!f) { std::perror(out.c_str()); return 1; }
    for (double t : ts)
        std::fprintf(f, " %.12e  %.12e  %.12e  %.12e\n", t, pwl(dq, t), t, pwl(ck, t));
    std::fclose(f);

    // the eye this construction implies over the bits that eye folds
    to = std::min(to, end);
    double V = low + amp / 2, open = -ui / 2, close = ui / 2, lo1 = 1e99, hi0 = -1e99;
    auto crossing = [&](int k) {  // time dq crosses V at boundary k (b[k-1] != b[k])
        return T[k] - rise / 2 + rise * (V - L[k - 1]) / (L[k] - L[k - 1]);
    };
    auto seen = [&](int k) {  // c_k where the clock crosses its mean
        return centre(k) + (k % 2 ? 1 : -1) * ck_dcd * ck_rise / (2 * ui);
    };
    FILE* fb = bits_out.empty() ? nullptr : std::fopen(bits_out.c_str(), "w");
    int folded = 0;
    for (int k = 0; k < nbits; ++k) {
        double c = seen(k);
        if (c - ui / 2 < from || c + ui / 2 > to) continue;
        open = std::max(open, (seen(k - 1) - c) / 2);  // nearer c than its neighbours
        close = std::min(close, (seen(k + 1) - c) / 2);
        ++folded;
        if (fb) std::fprintf(fb, "%d\n", b[k]);
        if (b[k]) lo1 = std::min(lo1, L[k]); else hi0 = std::max(hi0, L[k]);
        if (k > 0 && b[k - 1] != b[k]) open = std::max(open, crossing(k) - c);
        if (k + 1 < nbits && b[k + 1] != b[k]) close = std::min(close, crossing(k + 1) - c);
    }
    if (fb) std::fclose(fb);
    std::printf("expect_eye_height_mv = %.2f\n", (lo1 - hi0) * 1e3);
    std::printf("expect_eye_width_ui = %.4f\n", (close - open) / ui);
    std::printf("expect_eye_centre_ps = %.2f\n", (open + close) / 2 * 1e12);
    std::printf("expect_eye_uis = %d\n", folded);
}

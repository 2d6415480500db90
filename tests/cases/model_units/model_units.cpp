// model_units: known answers for the link model's equations and measurements.
//   model_units SYNTHETIC_DIR   runs every case, prints "ok NAME" or "FAIL NAME: why"
//   model_units --read DIR      reads a params folder: exit 0, or 1 with the reader's message
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "lane.hpp"
#include "measure.hpp"
#include "params.hpp"
#include "rng.hpp"
#include "wave.hpp"

using namespace model;

namespace {

int passed = 0, failed = 0;

void check(const std::string& name, bool ok, const std::string& why) {
    if (ok) ++passed, std::printf("ok   %s\n", name.c_str());
    else ++failed, std::printf("FAIL %s: %s\n", name.c_str(), why.c_str());
}

std::string num(double x) {
    char b[32];
    std::snprintf(b, sizeof b, "%.6g", x);
    return b;
}

const double UI = 62.5e-12;

// a step with a 20 ps linear rise, amplitude a, from t0
double ramp(double t, double t0, double a) { return a * std::min(1.0, std::max(0.0, (t - t0) / 20e-12)); }

Samples sampled(double t0, double t1, double step, double (*f)(double)) {
    Samples s;
    for (double t = t0; t <= t1 + 1e-18; t += step) s.t.push_back(t), s.v.push_back(f(t));
    return s;
}

// victim pulse of bit 10 (even) and 11 (odd): two shifted copies of one 190 mV step
double pulse_even(double t) { return ramp(t, 10 * UI, 0.19) - ramp(t, 11 * UI, 0.19); }
double pulse_odd(double t) { return ramp(t, 11 * UI, 0.19) - ramp(t, 12 * UI, 0.19); }
double zero(double) { return 0; }
double quiet_clock(double t) { return 0.1 + 0.09 * std::sin(2 * M_PI * t / (2 * UI)); }  // rising through 0.1 at 0

Params synthetic() {
    Params p;
    p.corner = "units";
    p.vdd = 0.7, p.vddq = 0.4, p.ui = UI;
    p.dq_base = 0.002;
    p.n_pulse_even = 10, p.n_pulse_odd = 11;
    p.pulse_even = sampled(0, 30 * UI, 0.5e-12, pulse_even);
    p.pulse_odd = sampled(0, 30 * UI, 0.5e-12, pulse_odd);
    p.pulse_even_ck = p.pulse_odd_ck = p.aggr_dq = p.aggr_ck = sampled(0, 30 * UI, 1e-12, zero);
    p.t_ck0 = 0, p.ck_level = 0.1;
    p.ck_period = sampled(0, 2 * UI, 0.25e-12, quiet_clock);
    for (int c = 0; c < 64; ++c) {
        p.ins_dck[c] = 200e-12 + 1.7e-12 * c;
        p.ins_dckb[c] = p.ins_dck[c] + UI;
        p.ins_mck[c] = p.ins_dck[c], p.ins_mckb[c] = p.ins_dckb[c];
        p.dref_v[c] = p.mref_v[c] = 2e-3 + 3.5e-3 * c;
        p.toggle_e[c] = p.toggle_o[c] = (c - 31.5) * 1.5e-3;
        for (int b = 0; b < 4; ++b) p.toggle_m[b][c] = (c - 31.5) * 1.5e-3;
    }
    return p;
}

void superposition() {
    Params p = synthetic();
    Lane lane(p, 1, 0, 0);
    // bits 0..99: a lone 1 at 20, a run of ones 40..79
    for (int n = 0; n < 100; ++n) lane.send(n == 20 || (n >= 40 && n < 80));
    double t = 20 * UI + 40e-12;  // inside bit 20's pulse, after its rise
    double want = 0.002 + pulse_even(t - 10 * UI);
    check("superposition_lone_bit", std::fabs(lane.v_dq(t) - want) < 1e-6,
          num(lane.v_dq(t)) + " V, expected " + num(want));
    // a run of ones telescopes to the step: dq_base + 190 mV in its middle
    t = 60 * UI + 30e-12;
    check("superposition_run_is_step", std::fabs(lane.v_dq(t) - 0.192) < 1e-6, num(lane.v_dq(t)) + " V, expected 0.192");
    // after the run, back to dq_base
    t = 90 * UI;
    check("superposition_back_to_base", std::fabs(lane.v_dq(t) - 0.002) < 1e-6, num(lane.v_dq(t)) + " V");
}

void crossings() {
    auto line = [](double t, double& v, double& s) { v = 3e9 * (t - 41e-12), s = 3e9; };
    double t = rising_crossing(line, 0.0, 30e-12, 20e-12, 1e-18);
    check("crossing_line", std::fabs(t - 41e-12) < 1e-17, num(t));
    auto falling = [](double t, double& v, double& s) { v = -3e9 * t, s = -3e9; };
    check("crossing_falling_refused", std::isnan(rising_crossing(falling, 0.0, 1e-12, 20e-12, 1e-18)), "not NaN");
    Params p = synthetic();
    Lane lane(p, 1, 0, 0);
    for (int n = 0; n < 200; ++n) lane.send(n % 3 == 0);
    double e = lane.pad_edge(40);
    check("pad_edge_quiet", std::fabs(e - 80 * UI) < 1e-15, num(e) + ", expected " + num(80 * UI));
    // the quiet clock one period on 1 mV above and 0.6 mV below its start (ss_hot, seeds 12
    // and 9: 0.58 and 0.61 mV on a slower clock): the table must meet itself at the wrap,
    // with the slope it has on either side, and a quiet lane's edge must fall on its
    // nominal time
    for (double drift : {1e-3, -0.6e-3}) {
        Params q = synthetic();
        for (size_t k = 0; k < q.ck_period.t.size(); ++k) q.ck_period.v[k] += drift * q.ck_period.t[k] / (2 * UI);
        Lane wrap(q, 1, 0, 0);
        for (int n = 0; n < 200; ++n) wrap.send(n % 3 == 0);
        std::string tag = drift > 0 ? "above" : "below";
        double t0 = wrap.nominal_edge(40), d = 0.2e-12;
        double before = (wrap.v_ck(t0) - wrap.v_ck(t0 - d)) / d, after = (wrap.v_ck(t0 + d) - wrap.v_ck(t0)) / d;
        check("clock_wrap_slope_" + tag, std::fabs(before / after - 1) < 0.01,
              "slope " + num(before) + " V/s before the wrap, " + num(after) + " after");
        double x = NAN;
        try {
            x = wrap.pad_edge(40);
        } catch (const std::exception& ex) {
            check("clock_wrap_edge_" + tag, false, ex.what());
            continue;
        }
        check("clock_wrap_edge_" + tag, std::fabs(x - 80 * UI) < 1e-15, num(x) + ", expected " + num(80 * UI));
    }
}

// with bounce and crosstalk on the clock (the synthetic folder), the edge from the tabulated
// responses against a bisection on v_ck itself
void bounce_crossing(const std::string& dir) {
    Params p = read_params(dir);
    Lane lane(p, 1, 0, 0);
    std::vector<int> bits = prbs7(0x7F, 4000);
    for (int b : bits) lane.send(b);
    double worst = 0, moved = 0;
    for (long e = 200; e < 900; e += 7) {
        double lo = lane.nominal_edge(e) - 10e-12, hi = lane.nominal_edge(e) + 10e-12;
        for (int k = 0; k < 80; ++k) {
            double mid = 0.5 * (lo + hi);
            (lane.v_ck(mid) < p.ck_level ? lo : hi) = mid;
        }
        worst = std::max(worst, std::fabs(lane.pad_edge(e) - lo));
        moved = std::max(moved, std::fabs(lo - lane.nominal_edge(e)));
    }
    check("pad_edge_bounce", worst < 1e-16 && moved > 0.05e-12,
          "largest difference " + num(worst) + " s, largest move " + num(moved) + " s");
}

void aperture() {
    Response r;
    r.t0 = 0, r.dt = 0.1e-12;
    for (int k = 0; k < 2000; ++k) r.v.push_back(k < 1000 ? k * 1e-3 : 1.0);
    r.finish();
    Response b = box(r, 10e-12);
    // a ramp keeps its value under a centred box; the corner is rounded by w/8 of the slope
    check("box_ramp", std::fabs(b.at(50e-12) - r.at(50e-12)) < 1e-9, num(b.at(50e-12)));
    check("box_corner", std::fabs(b.at(100e-12) - (1.0 - 0.125 * 10e-12 * 1e10)) < 2e-3, num(b.at(100e-12)));
}

void slicer() {
    Params p = synthetic();
    Lane lane(p, 7, 0, 0);
    for (int n = 0; n < 300; ++n) lane.send(1);
    Codes c;
    c.trim_e = 32;  // toggle +0.75 mV
    c.dref = 28;
    lane.set_codes(c, -1);
    Edge ed;
    ed.dck = 100 * UI;
    Decision d = lane.decide(EVEN, ed);
    double want = 0.192 - 0.100 - 0.00075;
    check("slicer_margin", std::fabs(d.margin - want) < 1e-6, num(d.margin) + ", expected " + num(want));
    c.cal_e = true;
    lane.set_codes(c, 0);
    d = lane.decide(EVEN, ed);
    check("slicer_cal", std::fabs(d.margin + 0.00075) < 1e-9 && d.q == 0, num(d.margin));
    // reference lag: 4 ns first order from the code change
    c.cal_e = false;
    c.dref = 0;
    lane.set_codes(c, 10e-9);
    double r = lane.reference(EVEN, 14e-9), want_r = 0.002 + (0.100 - 0.002) * std::exp(-1.0);
    check("reference_lag", std::fabs(r - want_r) < 1e-9, num(r) + ", expected " + num(want_r));
    lane.set_slicer_offset(EVEN, 50e-3);
    check("offset_hook", std::fabs(lane.toggle(EVEN) - 0.05075) < 1e-12, num(lane.toggle(EVEN)));
}

void bathtubs() {
    // BER 1e-12 at 7.034 sigma; one sample: margin 20 mV - 1 mV/ps |phi - 3 ps|, sigma_v 1 mV
    check("q_tail", std::fabs(q_tail(7.034484) / 1e-12 - 1) < 1e-3, num(q_tail(7.034484)));
    Bathtub b(30e-12, 0.5e-12);
    std::vector<double> m, s(b.phase.size(), 0.0);
    for (double ph : b.phase) m.push_back(20e-3 - 1e9 * std::fabs(ph - 3e-12));
    b.add(m, s, 1e-3, 0);
    double half = (20 - 7.034484) * 1e-12;  // ps from 3 ps to each wall
    check("bathtub_opening", std::fabs(b.opening(1e-12) - 2 * half) < 0.05e-12, num(b.opening(1e-12)));
    double want = 2 * (half - 3e-12);
    check("bathtub_margin_off_centre", std::fabs(b.margin(1e-12) - want) < 0.05e-12,
          num(b.margin(1e-12)) + ", expected " + num(want));
    Bathtub c(30e-12, 0.5e-12);
    for (auto& x : m) x -= 15e-3;  // phi = 0 fails
    c.add(m, s, 1e-3, 0);
    check("bathtub_closed", c.margin(1e-12) == 0 && c.opening(1e-12) == 0, num(c.margin(1e-12)));
    check("worse_both_orders", worse(b.margin(1e-12), c.margin(1e-12)) == 0 && worse(c.margin(1e-12), b.margin(1e-12)) == 0,
          "not the smaller");
    check("worse_both_orders_open", worse(1, 2) == 1 && worse(2, 1) == 1, "not the smaller");
    // timing jitter: slope 1 mV/ps and sigma_t 1 ps add a 1 mV sigma in quadrature
    Bathtub j(1e-12, 1e-12);
    j.add({10e-3, 10e-3, 10e-3}, {1e9, 1e9, 1e9}, 1e-3, 1e-12);
    double want_j = q_tail(10 / std::sqrt(2.0));
    check("bathtub_jitter", std::fabs(j.ber(1) / want_j - 1) < 1e-9, num(j.ber(1)) + ", expected " + num(want_j));
}

void scans() {
    std::array<double, 64> ins;
    for (int c = 0; c < 64; ++c) ins[c] = 200e-12 + 1.7e-12 * c;
    std::vector<int> open(64, 0);
    for (int c = 10; c <= 20; ++c) open[c] = 1;
    open[40] = 1;
    double w = scan_width(open, 15, ins);
    check("scan_width", std::fabs(w - 11 * 1.7e-12) < 1e-15, num(w));
    check("scan_width_closed_centre", scan_width(open, 30, ins) == 0, "not 0");
    check("scan_width_lone_code", std::fabs(scan_width(open, 40, ins) - 1.7e-12) < 1e-15, num(scan_width(open, 40, ins)));
}

void alignment() {
    std::vector<int> sent = prbs7(0x7F, 600), rx(600, 0);
    for (int i = 7; i < 600; ++i) rx[i] = sent[i - 7];
    rx[300] ^= 1, rx[400] ^= 1;
    Alignment a = align(rx, sent, 50, 126);
    check("align_latency", a.latency == 7 && a.errors == 2 && a.unique,
          "L " + std::to_string(a.latency) + ", errors " + std::to_string(a.errors));
    std::vector<int> noise(600);
    Rng r(3);
    for (auto& x : noise) x = r.uniform() < 0.5;
    Alignment b = align(noise, sent, 50, 126);
    check("align_random_is_poor", b.errors * 4 > b.compared, std::to_string(b.errors) + " of " + std::to_string(b.compared));
    // lane.py's PRBS-7 of seed 0x7F starts with seven ones
    check("prbs7_start", sent[0] == 1 && sent[6] == 1 && sent[7] == 0, "first bits differ");
}

void randoms() {
    Rng a(42), b(42);
    bool same = true;
    double s = 0, s2 = 0;
    const int n = 200000;
    for (int k = 0; k < n; ++k) {
        double x = a.normal();
        same = same && x == b.normal();
        s += x, s2 += x * x;
    }
    double mean = s / n, sd = std::sqrt(s2 / n - mean * mean);
    check("rng_repeatable", same, "two generators of one seed differ");
    check("rng_normal", std::fabs(mean) < 0.01 && std::fabs(sd - 1) < 0.01, "mean " + num(mean) + ", sd " + num(sd));
}

void blends() {
    Params a = synthetic(), b = synthetic();
    for (int c = 0; c < 64; ++c) b.ins_dck[c] += 30e-12;
    // b's pulse written for bit 12 instead of 10: the blend must move it back
    b.n_pulse_even = 12;
    for (auto& t : b.pulse_even.t) t += 2 * UI;
    Params h = blend(a, b, 0.5);
    check("blend_table", std::fabs(h.ins_dck[5] - a.ins_dck[5] - 15e-12) < 1e-18, num(h.ins_dck[5]));
    double t = 10 * UI + 40e-12, va = 0, vh = 0;
    for (size_t k = 0; k < a.pulse_even.t.size(); ++k)
        if (std::fabs(a.pulse_even.t[k] - t) < 1e-16) va = a.pulse_even.v[k], vh = h.pulse_even.v[k];
    check("blend_moves_pulse_index", va != 0 && std::fabs(va - vh) < 1e-9, num(va) + " against " + num(vh));
}

}  // namespace

int main(int argc, char** argv) {
    if (argc == 3 && std::string(argv[1]) == "--read") {
        try {
            read_params(argv[2]);
        } catch (const std::exception& e) {
            std::fprintf(stderr, "%s\n", e.what());
            return 1;
        }
        return 0;
    }
    try {
        superposition();
        crossings();
        if (argc == 2) bounce_crossing(argv[1]);
        else check("pad_edge_bounce", false, "no params folder given");
        aperture();
        slicer();
        bathtubs();
        scans();
        alignment();
        randoms();
        blends();
    } catch (const std::exception& e) {
        check("no_exception", false, e.what());
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}

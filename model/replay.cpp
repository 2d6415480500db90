// replay: benches/lane.py's words and neighbours, the lane's window and comparison.
// The words are PRBS-7 of seed 0x7F launched at t_word0 + 8 ui w, the neighbours PRBS-7
// of seed 0x2A at t_nb0 + m ui; bits before word 0 repeat word 0 and bits after the last
// word repeat the last (the bench's PWL sources hold their ends). prbs_check counts
// ck2g_rx rises from t = 0, so word k is the one from pad edge rx_first_edge + 4k.
#include "replay.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "../tools/eye.hpp"
#include "args.hpp"
#include "lane.hpp"
#include "measure.hpp"
#include "params.hpp"

namespace model {

namespace {

const double kSettle = 4.0e-9;  // lane.py T_SETTLE
const double kLaunch = 30e-12;  // lane.py T_LAUNCH

}  // namespace

int lane_command(int argc, char** argv) {
    Args a(argc, argv, 2, {"params", "ddly", "dref", "mdly", "mref", "trim-e", "trim-o", "trim-m", "dcc", "words", "out"});
    Params p = read_params(a.text("params"));
    Codes c;
    c.ddly = (int)a.required_integer("ddly");
    c.dref = (int)a.required_integer("dref");
    c.mdly = (int)a.required_integer("mdly");
    c.mref = (int)a.required_integer("mref");
    c.trim_e = (int)a.required_integer("trim-e");
    c.trim_o = (int)a.required_integer("trim-o");
    c.trim_m = (int)a.required_integer("trim-m");
    c.dcc = (int)a.required_integer("dcc");
    for (int x : {c.ddly, c.dref, c.mdly, c.mref, c.trim_e, c.trim_o, c.trim_m})
        if (x < 0 || x > 63) throw std::runtime_error("codes are 0..63");
    if (c.dcc < 0 || c.dcc > 31) throw std::runtime_error("--dcc is 0..31");
    long words = a.integer("words", 76);
    if (words < 8) throw std::runtime_error("--words must be at least 8");
    std::string out = a.text("out", ".");

    double ui = p.ui, t_c2 = p.t_word0 - kLaunch;
    double t_stop = t_c2 + (words + 2) * 8 * ui, t_eye_end = t_c2 + words * 8 * ui;
    Lane lane(p, 1, 0.0, 0.0);
    lane.set_codes(c, -1e-6);
    std::vector<int> sent = prbs7(0x7F, 8 * words);
    lane.set_prehistory({sent[0], sent[1], sent[2], sent[3], sent[4], sent[5], sent[6], sent[7]});
    for (int b : sent) lane.send(b);
    for (long w = 0; lane.sent() <= lane.last_bit_needed(t_stop + 2e-9) + 8; ++w)
        for (int j = 0; j < 8; ++j) lane.send(sent[8 * (words - 1) + j]);

    // pad waveforms, as ngspice's wrdata of v(dqr) v(ckr)
    eye::Wave dq, ck;
    std::string path = out + "/model_eye.dat";
    FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw std::runtime_error("cannot write " + path);
    long n = (long)std::floor(t_stop / 0.5e-12);
    for (long k = 0; k <= n; ++k) {
        double t = k * 0.5e-12, vd = lane.v_dq(t), vc = lane.v_ck(t);
        std::fprintf(f, " %.6e %.6e %.6e %.6e\n", t, vd, t, vc);
        dq.t.push_back(t), dq.v.push_back(vd), ck.t.push_back(t), ck.v.push_back(vc);
    }
    if (std::fclose(f)) throw std::runtime_error("cannot write " + path);

    // decisions of the two data slicers at every edge in the window
    long e0 = p.rx_first_edge + std::min(0, std::min(p.a_even, p.a_odd)) - 1;
    long e1 = (long)std::ceil((t_stop - p.t_ck0) / (2 * ui)) + 8;
    std::vector<Edge> edges;
    std::vector<int> even, odd;
    for (long e = e0; e <= e1; ++e) {
        edges.push_back(lane.edge(e));
        even.push_back(lane.decide(EVEN, edges.back()).q);
        odd.push_back(lane.decide(ODD, edges.back()).q);
    }
    auto at = [&](const std::vector<int>& v, long e) {
        if (e < e0 || e > e1) throw std::runtime_error("lane: an alignment reaches outside the edges simulated");
        return v[e - e0];
    };

    // words at the ck2g_rx rises, compared from the first rise after settling
    std::vector<int> received;
    long from = -1;
    for (long k = 0;; ++k) {
        long e = p.rx_first_edge + 4 * k;
        if (e + 3 > e1) break;
        double rise = edges[e - e0].dckb + p.t_c2_rx;
        if (rise > t_stop) break;
        if (from < 0 && rise >= kSettle) from = 8 * k;
        for (int j = 0; j < 4; ++j) {
            received.push_back(at(odd, e + p.a_odd + j));
            received.push_back(at(even, e + p.a_even + j));
        }
    }
    if (from < 0) throw std::runtime_error("lane: no word after the settling time");
    Alignment al = align(received, sent, from, 126);

    // even slicer's clock against the pad clock's crossing, modulo one UI, near 5 ns
    long e5 = (long)std::lround((5e-9 - p.t_ck0) / (2 * ui));
    double s = std::fmod(edges[e5 - e0].dck - edges[e5 - e0].pad, ui);
    if (s < 0) s += ui;
    if (s >= ui / 2) s -= ui;

    // eye at the pad, as the lane bench measures it
    std::vector<double> cr = eye::crossings(ck, eye::mean(ck, kSettle, t_eye_end));
    eye::Fold fold = eye::fold(dq, cr, ui, kSettle, t_eye_end);
    std::vector<int> labels;
    eye::Eye ey = eye::measure_two_pass(fold, labels);

    std::printf("model_corner = %s\n", p.corner.c_str());
    std::printf("model_latency_bits = %d\n", al.latency);
    std::printf("model_lane_errors = %ld\n", al.errors);
    std::printf("model_lane_bits_compared = %ld\n", al.compared);
    std::printf("model_dck_vs_pad_clock_ps = %.2f\n", s * 1e12);
    std::printf("model_even_odd_skew_ps = %.2f\n", (lane.even_odd_spacing() - ui) * 1e12);
    std::printf("model_eye_height_mv = %.2f\n", ey.open() ? ey.height * 1e3 : 0.0);
    std::printf("model_eye_width_ui = %.4f\n", ey.open() ? ey.width / ui : 0.0);
    std::printf("model_eye_centre_ps = %.2f\n", ey.open() ? ey.centre * 1e12 : 0.0);
    if (!al.unique || al.errors * 4 > al.compared) {
        std::fprintf(stderr, "erdwin_model lane: the decisions do not follow the sent bits at one latency "
                             "(best %d: %ld errors in %ld)\n", al.latency, al.errors, al.compared);
        return 1;
    }
    return 0;
}

}  // namespace model

// corners: real sets by folder, or synthetic variants of one set
#include "corners.hpp"

#include <sys/stat.h>

#include <stdexcept>

namespace bench {

namespace {

bool is_file(const std::string& path) {
    struct stat s;
    return stat(path.c_str(), &s) == 0 && S_ISREG(s.st_mode);
}

// Synthetic variants, not measured: the clock path's insertion per code moved by `shift`
// and its slope scaled by `step` (ss slower, ff faster, hot slower than cold), the
// victim's pulse scaled by `gain`. ff_cold keeps a 105 ps span and ss_hot a 3.0 ps step,
// the delay line's targets in the architecture; ss_cold to ss_hot moves the clock path
// about 37 ps at code 26 (L2: 30 to 38 ps).
struct Variant {
    const char* corner;
    double shift, step, gain;
};
const Variant kVariants[] = {
    {"tt", 0, 1.00, 1.00},
    {"ss_hot", 75e-12, 1.75, 0.85},
    {"ss_cold", 45e-12, 1.60, 0.85},
    {"ff_hot", -10e-12, 1.00, 1.08},
    {"ff_cold", -30e-12, 0.98, 1.08},
};

void scale_table(model::Codes64& t, double shift, double step) {
    double base = t[0];
    for (double& v : t) v = base + shift + (v - base) * step;
}

void scale_wave(model::Samples& s, double gain) {
    for (double& v : s.v) v *= gain;
}

void move_wave(model::Samples& s, double dt) {
    for (double& t : s.t) t += dt;
}

}  // namespace

Corners::Corners(const std::string& dir) : dir_(dir), synthetic_(is_file(dir + "/params.txt")) {}

bool Corners::get(const std::string& corner, model::Params& p, std::string& why) const {
    try {
        if (!synthetic_) {
            std::string d = dir_ + "/" + corner;
            if (!is_file(d + "/params.txt")) {
                why = "no parameter set " + d + "/params.txt";
                return false;
            }
            p = model::read_params(d);
            return true;
        }
        const Variant* v = nullptr;
        for (const Variant& x : kVariants)
            if (corner == x.corner) v = &x;
        if (!v) {
            why = "no synthetic variant named " + corner;
            return false;
        }
        p = model::read_params(dir_);
        p.corner = std::string("synthetic_") + corner;
        scale_table(p.ins_dck, v->shift, v->step);
        scale_table(p.ins_dckb, v->shift, v->step);
        scale_table(p.ins_mck, v->shift, v->step);
        scale_table(p.ins_mckb, v->shift, v->step);
        scale_wave(p.pulse_even, v->gain);
        scale_wave(p.pulse_odd, v->gain);
        scale_wave(p.pulse_even_ck, v->gain);
        scale_wave(p.pulse_odd_ck, v->gain);
        return true;
    } catch (const std::exception& e) {
        why = e.what();
        return false;
    }
}

model::Params with_latency(const model::Params& p, int k) {
    model::Params r = p;
    double dt = k * p.ui;
    r.t_word0 += dt;
    move_wave(r.pulse_even, dt);
    move_wave(r.pulse_odd, dt);
    move_wave(r.pulse_even_ck, dt);
    move_wave(r.pulse_odd_ck, dt);
    return r;
}

model::Params with_divider_start(const model::Params& p, int extra_edges) {
    model::Params r = p;
    r.rx_first_edge += extra_edges;
    r.rx_phase = ((r.rx_phase + extra_edges) % 4 + 4) % 4;
    return r;
}

model::Params with_monitor_slip(const model::Params& p, int slip) {
    model::Params r = p;
    r.a_mon += slip;
    return r;
}

}  // namespace bench

// corners: real sets by folder, or synthetic variants of one set
#include "corners.hpp"

#include <sys/stat.h>

#include <cctype>
#include <fstream>
#include <stdexcept>
#include <vector>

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

const std::string kTableFrom = "measured tables from ";   // make_params.py's first line
const std::string kCircuits = "# circuits: commit ";       // make model-corners' second line

// the leading comment lines of a file; false when it can't be opened
bool head_comments(const std::string& path, std::vector<std::string>& lines) {
    std::ifstream f(path);
    if (!f) return false;
    std::string line;
    while (std::getline(f, line) && !line.empty() && line[0] == '#') lines.push_back(line);
    return true;
}

// the hash after "# circuits: commit ", 7 to 40 hex digits; empty when absent or garbled
std::string circuits_commit(const std::vector<std::string>& lines) {
    for (const std::string& l : lines) {
        if (l.compare(0, kCircuits.size(), kCircuits) != 0) continue;
        std::string h = l.substr(kCircuits.size());
        h = h.substr(0, h.find(' '));
        bool hex = h.size() >= 7 && h.size() <= 40;
        for (char c : h) hex = hex && std::isxdigit(static_cast<unsigned char>(c));
        return hex ? h : "";
    }
    return "";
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

bool Corners::tables_commit(const std::string& corner, std::string& commit, std::string& why) const {
    if (synthetic_) {
        why = "one synthetic set, no corner table";
        return false;
    }
    std::string params = dir_ + "/" + corner + "/params.txt";
    std::vector<std::string> head;
    if (!head_comments(params, head)) {
        why = "no parameter set " + params;
        return false;
    }
    // a corner table itself, or a folder that make_params.py wrote from one; the table's
    // path is as make_params.py was given it, from the top of the tree
    std::string table = params;
    for (const std::string& l : head) {
        size_t k = l.find(kTableFrom);
        if (k != std::string::npos) table = l.substr(k + kTableFrom.size());
    }
    if (table != params) {
        head.clear();
        if (!head_comments(table, head)) {
            why = params + " names the corner table " + table + ", which can't be read";
            return false;
        }
    }
    commit = circuits_commit(head);
    if (commit.empty()) {
        why = table + " has no '" + kCircuits + "HASH' line; remake it with make model-corners";
        return false;
    }
    return true;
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

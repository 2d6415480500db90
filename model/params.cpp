// params: reader and blend of the block figures
#include "params.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {

[[noreturn]] void fail(const std::string& why) { throw std::runtime_error(why); }

bool number(const std::string& s, double& x) {
    errno = 0;
    char* end = nullptr;
    x = std::strtod(s.c_str(), &end);
    return !s.empty() && *end == '\0' && errno == 0 && std::isfinite(x);
}

struct Entry {
    int line;
    std::vector<std::string> words;
};

class Text {
public:
    explicit Text(const std::string& path) : path_(path) {
        std::ifstream in(path);
        if (!in) fail("cannot open " + path);
        std::string line;
        for (int no = 1; std::getline(in, line); ++no) {
            auto hash = line.find('#');
            if (hash != std::string::npos) line.resize(hash);
            if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
            auto eq = line.find('=');
            if (eq == std::string::npos) fail(where(no) + "no '=' in line");
            std::istringstream name_in(line.substr(0, eq)), value_in(line.substr(eq + 1));
            std::string name, extra, w;
            name_in >> name >> extra;
            if (name.empty() || !extra.empty()) fail(where(no) + "bad name before '='");
            Entry e{no, {}};
            while (value_in >> w) e.words.push_back(w);
            if (e.words.empty()) fail(where(no) + name + " has no value");
            if (!entries_.emplace(name, e).second) fail(where(no) + name + " given twice");
        }
    }

    const Entry& get(const std::string& name) const {
        auto it = entries_.find(name);
        if (it == entries_.end()) fail(path_ + ": " + name + " is missing");
        return it->second;
    }

    std::string word(const std::string& name) const {
        const Entry& e = get(name);
        if (e.words.size() != 1) fail(where(e.line) + name + " needs one value");
        return e.words[0];
    }

    double real(const std::string& name) const {
        const Entry& e = get(name);
        double x;
        if (e.words.size() != 1 || !number(e.words[0], x))
            fail(where(e.line) + name + " is not one number");
        return x;
    }

    int integer(const std::string& name) const {
        double x = real(name);
        if (x != std::floor(x) || std::fabs(x) > 1e9) fail(path_ + ": " + name + " is not an integer");
        return (int)x;
    }

    Codes64 table(const std::string& name) const {
        const Entry& e = get(name);
        if (e.words.size() != 64)
            fail(where(e.line) + name + " has " + std::to_string(e.words.size()) + " values, not 64");
        Codes64 c;
        for (int k = 0; k < 64; ++k)
            if (!number(e.words[k], c[k]))
                fail(where(e.line) + name + " code " + std::to_string(k) + " is not a number");
        return c;
    }

private:
    std::string where(int no) const { return path_ + ":" + std::to_string(no) + ": "; }
    std::string path_;
    std::map<std::string, Entry> entries_;
};

Samples read_dat(const std::string& path) {
    std::ifstream in(path);
    if (!in) fail("cannot open " + path);
    Samples s;
    std::string line, w;
    for (int no = 1; std::getline(in, line); ++no) {
        auto hash = line.find('#');
        if (hash != std::string::npos) line.resize(hash);
        std::istringstream is(line);
        std::vector<double> col;
        while (is >> w) {
            double x;
            if (!number(w, x)) fail(path + ":" + std::to_string(no) + ": '" + w + "' is not a number");
            col.push_back(x);
        }
        if (col.empty()) continue;
        if (col.size() != 2) fail(path + ":" + std::to_string(no) + ": expected two columns: time volts");
        if (!s.t.empty() && col[0] <= s.t.back()) fail(path + ":" + std::to_string(no) + ": time does not increase");
        s.t.push_back(col[0]);
        s.v.push_back(col[1]);
    }
    if (s.t.size() < 2) fail(path + ": fewer than two samples");
    return s;
}

// linear, zero outside
double at(const Samples& s, double t) {
    if (t < s.t.front() || t > s.t.back()) return 0;
    size_t k = std::upper_bound(s.t.begin(), s.t.end(), t) - s.t.begin();
    if (k >= s.t.size()) return s.v.back();
    double a = s.t[k - 1], b = s.t[k];
    return s.v[k - 1] + (s.v[k] - s.v[k - 1]) * (t - a) / (b - a);
}

// a's time points, b taken dt later on its own axis
Samples mix(const Samples& a, const Samples& b, double dt, double f) {
    Samples r = a;
    for (size_t k = 0; k < a.t.size(); ++k) r.v[k] = (1 - f) * a.v[k] + f * at(b, a.t[k] + dt);
    return r;
}

Codes64 mix(const Codes64& a, const Codes64& b, double f) {
    Codes64 r;
    for (int k = 0; k < 64; ++k) r[k] = (1 - f) * a[k] + f * b[k];
    return r;
}

double mix(double a, double b, double f) { return (1 - f) * a + f * b; }

}  // namespace

Params read_params(const std::string& dir) {
    Text p(dir + "/params.txt");
    Params r;
    r.dir = dir;
    r.corner = p.word("corner");
    r.seed = p.integer("seed");
    r.vdd = p.real("vdd");
    r.vddq = p.real("vddq");
    r.ui = p.real("ui");
    r.t_word0 = p.real("t_word0");
    r.dq_base = p.real("dq_base");
    r.n_pulse_even = p.integer("n_pulse_even");
    r.n_pulse_odd = p.integer("n_pulse_odd");
    r.t_nb0 = p.real("t_nb0");
    r.m_aggr = p.integer("m_aggr");
    r.t_ck0 = p.real("t_ck0");
    r.ck_level = p.real("ck_level");
    r.ins_dck = p.table("ins_dck");
    r.ins_dckb = p.table("ins_dckb");
    r.ins_mck = p.table("ins_mck");
    r.ins_mckb = p.table("ins_mckb");
    r.rx_first_edge = p.integer("rx_first_edge");
    r.mon_first_edge = p.integer("mon_first_edge");
    r.rx_phase = p.integer("rx_phase");
    r.mon_phase = p.integer("mon_phase");
    r.t_c2_rx = p.real("t_c2_rx");
    r.t_c2_mon = p.real("t_c2_mon");
    r.a_even = p.integer("a_even");
    r.a_odd = p.integer("a_odd");
    r.a_mon = p.integer("a_mon");
    r.dref_v = p.table("dref_v");
    r.mref_v = p.table("mref_v");
    r.toggle_e = p.table("toggle_e");
    r.toggle_o = p.table("toggle_o");
    for (int b = 0; b < 4; ++b) {
        r.toggle_m[b] = p.table("toggle_m" + std::to_string(b));
        r.cal_shift_m[b] = p.real("cal_shift_m" + std::to_string(b));
    }
    r.cal_shift_e = p.real("cal_shift_e");
    r.cal_shift_o = p.real("cal_shift_o");
    r.t_aperture_e = p.real("t_aperture_e");
    r.t_aperture_o = p.real("t_aperture_o");
    r.t_aperture_m = p.real("t_aperture_m");
    r.w_aperture = p.real("w_aperture");
    r.dcc_step = p.real("dcc_step_ps") * 1e-12;
    r.dcc_offset = p.real("dcc_offset_ps") * 1e-12;
    r.pulse_even = read_dat(dir + "/pulse_even.dat");
    r.pulse_odd = read_dat(dir + "/pulse_odd.dat");
    r.pulse_even_ck = read_dat(dir + "/pulse_even_ck.dat");
    r.pulse_odd_ck = read_dat(dir + "/pulse_odd_ck.dat");
    r.aggr_dq = read_dat(dir + "/aggr_dq.dat");
    r.aggr_ck = read_dat(dir + "/aggr_ck.dat");
    r.ck_period = read_dat(dir + "/ck_period.dat");

    // figures the model cannot use
    std::string f = dir + "/params.txt: ";
    if (!(r.ui > 50e-12 && r.ui < 75e-12)) fail(f + "ui is not near 62.5 ps");
    if (!(r.vddq > 0 && r.vdd > 0)) fail(f + "vdd and vddq must be positive");
    if (r.n_pulse_even % 2 != 0 || r.n_pulse_odd % 2 != 1) fail(f + "n_pulse_even must be even and n_pulse_odd odd");
    if (r.rx_phase < 0 || r.rx_phase > 3 || r.mon_phase < 0 || r.mon_phase > 3)
        fail(f + "rx_phase and mon_phase are 0..3");
    if (((r.rx_first_edge - r.rx_phase) % 4 + 4) % 4 != 0) fail(f + "rx_first_edge and rx_phase disagree (mod 4)");
    if (((r.mon_first_edge - r.mon_phase) % 4 + 4) % 4 != 0) fail(f + "mon_first_edge and mon_phase disagree (mod 4)");
    if (!(r.w_aperture >= 0 && r.w_aperture < r.ui)) fail(f + "w_aperture is outside 0..ui");
    if (!(r.dcc_step > 0 && r.dcc_step < 5e-12)) fail(f + "dcc_step_ps is outside 0..5 ps (a larger code makes dckb later)");
    if (!(std::fabs(r.dcc_offset) < r.ui / 2)) fail(f + "dcc_offset_ps is beyond a quarter period");
    double span = r.ck_period.t.back() - r.ck_period.t.front();
    if (std::fabs(span - 2 * r.ui) > 0.05 * r.ui) fail(dir + "/ck_period.dat: does not span one clock period (2 ui)");
    return r;
}

Params blend(const Params& a, const Params& b, double f) {
    Params r = a;
    if (f == 0) return r;
    double period = 2 * a.ui;
    // b's edge numbering moved to a's: whole periods only
    double dck0 = std::round((b.t_ck0 - a.t_ck0) / period) * period;
    r.corner = a.corner + "+" + b.corner;
    r.vdd = mix(a.vdd, b.vdd, f);
    r.vddq = mix(a.vddq, b.vddq, f);
    r.t_word0 = mix(a.t_word0, b.t_word0, f);
    r.dq_base = mix(a.dq_base, b.dq_base, f);
    r.pulse_even = mix(a.pulse_even, b.pulse_even, (b.n_pulse_even - a.n_pulse_even) * a.ui, f);
    r.pulse_odd = mix(a.pulse_odd, b.pulse_odd, (b.n_pulse_odd - a.n_pulse_odd) * a.ui, f);
    r.pulse_even_ck = mix(a.pulse_even_ck, b.pulse_even_ck, (b.n_pulse_even - a.n_pulse_even) * a.ui, f);
    r.pulse_odd_ck = mix(a.pulse_odd_ck, b.pulse_odd_ck, (b.n_pulse_odd - a.n_pulse_odd) * a.ui, f);
    r.aggr_dq = mix(a.aggr_dq, b.aggr_dq, (b.m_aggr - a.m_aggr) * a.ui, f);
    r.aggr_ck = mix(a.aggr_ck, b.aggr_ck, (b.m_aggr - a.m_aggr) * a.ui, f);
    r.t_ck0 = mix(a.t_ck0, b.t_ck0 - dck0, f);
    r.ck_level = mix(a.ck_level, b.ck_level, f);
    r.ck_period = mix(a.ck_period, b.ck_period, b.t_ck0 - a.t_ck0, f);
    r.ins_dck = mix(a.ins_dck, b.ins_dck, f);
    r.ins_dckb = mix(a.ins_dckb, b.ins_dckb, f);
    r.ins_mck = mix(a.ins_mck, b.ins_mck, f);
    r.ins_mckb = mix(a.ins_mckb, b.ins_mckb, f);
    r.t_c2_rx = mix(a.t_c2_rx, b.t_c2_rx, f);
    r.t_c2_mon = mix(a.t_c2_mon, b.t_c2_mon, f);
    r.dref_v = mix(a.dref_v, b.dref_v, f);
    r.mref_v = mix(a.mref_v, b.mref_v, f);
    r.toggle_e = mix(a.toggle_e, b.toggle_e, f);
    r.toggle_o = mix(a.toggle_o, b.toggle_o, f);
    for (int k = 0; k < 4; ++k) {
        r.toggle_m[k] = mix(a.toggle_m[k], b.toggle_m[k], f);
        r.cal_shift_m[k] = mix(a.cal_shift_m[k], b.cal_shift_m[k], f);
    }
    r.cal_shift_e = mix(a.cal_shift_e, b.cal_shift_e, f);
    r.cal_shift_o = mix(a.cal_shift_o, b.cal_shift_o, f);
    r.t_aperture_e = mix(a.t_aperture_e, b.t_aperture_e, f);
    r.t_aperture_o = mix(a.t_aperture_o, b.t_aperture_o, f);
    r.t_aperture_m = mix(a.t_aperture_m, b.t_aperture_m, f);
    r.w_aperture = mix(a.w_aperture, b.w_aperture, f);
    r.dcc_step = mix(a.dcc_step, b.dcc_step, f);
    r.dcc_offset = mix(a.dcc_offset, b.dcc_offset, f);
    return r;
}

}  // namespace model

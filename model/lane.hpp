// lane: the analog side of the lane, bit by bit.
//
//   v_dq(t) = dq_base + sum_n b_n P_par(n)(t - n ui) + sum_m a_m A_dq(t - m ui)
//   v_ck(t) = C(t - t_ck0 mod 2 ui) + sum_n b_n Pck_par(n)(t - n ui) + sum_m a_m A_ck(t - m ui)
//   pad edge e: v_ck(t) = ck_level rising, near t_ck0 + 2 ui e
//   dck(e) = pad(e) + ins_dck[ddly] + shift + sigma_t N    (dckb, mck, mckb alike)
//   dckb(e) also moves (dcc - 16) dcc_step: the duty-cycle trim on the yb path, 31 equal units
//   up = vdd (spacing + dcc_offset) / 2 ui + sigma_v N < vdd / 2,
//        spacing = ins_dckb[ddly] - ins_dck[ddly] + (dcc - 16) dcc_step
//   (the sensor's phase latch is high for the spacing, RC-averaged: vdd a period)
//   q = v_dq(t_clk + t_aperture) averaged over w_aperture - ref(t) - toggle[trim] - offset + sigma_v N > 0
//   q = -(toggle[trim] + cal_shift + offset) + sigma_v N > 0     while cal is high
//   ref(t) = first-order lag of 4 ns toward the ladder's voltage at the code
// P are the pulse responses moved to bit 0 (P(t) = pulse(t + n_pulse ui)), A the
// neighbours' at bit 0, b_n the victim's bits, a_m the neighbours' bits.
#pragma once
#include <array>
#include <cstdint>
#include <vector>

#include "params.hpp"
#include "rng.hpp"
#include "wave.hpp"

namespace model {

enum Slicer { EVEN = 0, ODD = 1, MONITOR = 2 };

struct Codes {  // as the logic drives them
    int ddly = 0, mdly = 0, dref = 28, mref = 28;
    int trim_e = 32, trim_o = 32, trim_m = 32;
    int dcc = 16;
    bool cal_e = false, cal_o = false, cal_m = false;
    bool operator==(const Codes& o) const {
        return ddly == o.ddly && mdly == o.mdly && dref == o.dref && mref == o.mref && trim_e == o.trim_e &&
               trim_o == o.trim_o && trim_m == o.trim_m && dcc == o.dcc && cal_e == o.cal_e && cal_o == o.cal_o &&
               cal_m == o.cal_m;
    }
    bool operator!=(const Codes& o) const { return !(*this == o); }
};

struct Edge {  // one pad-clock rising edge and the clock edges that descend from it
    long e = 0;
    double pad = 0, dck = 0, dckb = 0, mck = 0, mckb = 0;
};

struct Decision {
    long e = 0;
    int q = 0;
    double t = 0;          // sampling instant
    double margin = 0;     // v - threshold without noise (cal: the shorted input's)
    double threshold = 0;  // ref + toggle + offset at t
    long bit = 0;          // wire bit nearest the sampling instant
};

// the duty-cycle sensor's comparator: the model's, or a fault held by a bench
enum class DccComparator { Model, StuckHigh, StuckLow, Alternate };

// PRBS-7, x^7 + x^6 + 1, Fibonacci form, first bit out first (as the lane bench's)
std::vector<int> prbs7(uint32_t seed, long n);

class Lane {
public:
    Lane(const Params& p, uint64_t seed, double sigma_v, double sigma_t);

    // parameters, changed during a run by a ramp (the bits, codes and state stay)
    void set_params(const Params& p);
    const Params& params() const { return p_; }

    // victim bits, sent in order from bit 0; bits before 0 repeat the prehistory word
    void send(int bit);
    long sent() const { return sent_; }
    int bit(long n) const;
    void set_prehistory(const std::array<int, 8>& word) { prehistory_ = word; }
    // neighbours: one PRBS-7 of seed 0x2A, bit m on all seven, held at bit 0 before m = 0
    int neighbour(long m) const { return neighbour_bits_[m < 0 ? 0 : m % 127]; }

    // hooks for benches
    void set_codes(const Codes& c, double t);
    const Codes& codes() const { return codes_; }
    void set_slicer_offset(int slicer, double volts) { offset_[slicer] = volts; }
    void set_clock_shift(double seconds) { shift_ = seconds; }
    double clock_shift() const { return shift_; }
    void set_force_idle(bool idle) { idle_ = idle; }  // bits sent from now on are 0
    void set_dcc_comparator(DccComparator c) { dcc_comparator_ = c; }
    bool force_idle() const { return idle_; }
    double sigma_v, sigma_t;

    // the equations
    double v_dq(double t) const;
    double v_dq_aperture(double t) const;
    double v_ck(double t) const;
    double nominal_edge(long e) const { return p_.t_ck0 + 2 * p_.ui * (double)e; }
    double pad_edge(long e) const;
    Edge edge(long e);                         // current codes, jitter and shift
    Decision decide(int slicer, const Edge& ed);
    double dcc_shift() const { return (codes_.dcc - 16) * p_.dcc_step; }  // dckb's trim
    double even_odd_spacing() const;  // dck rise to dckb rise, mean, at the live codes
    int dcc_up();                     // one comparator decision
    double reference(int slicer, double t) const;
    double toggle(int slicer) const;           // at the current trim, with the offset hook
    long nearest_bit(double t) const { return std::lround((t - t_peak_) / p_.ui); }
    long last_bit_needed(double t) const;      // v_dq(t), v_ck(t) read no later bit

private:
    struct Lag {  // first-order reference settling
        double from = 0, target = 0, since = -1;
        double at(double t, double tau) const {
            double x = (t - since) / tau;
            return x > 40 ? target : target + (from - target) * std::exp(-std::max(0.0, x));
        }
    };
    double sum(const Response& even, const Response& odd, double t) const;
    void sum_slope(const Response& even, const Response& odd, double t, double& v, double& s) const;
    // the neighbours' sum is periodic in 127 ui once every bit in it is from m >= 0:
    // taken from one period tabulated, summed directly before that
    double neighbours(const Response& r, const Response& period, double t) const;
    void neighbours_slope(const Response& r, const Response& period, double t, double& v, double& s) const;
    Response tabulate(const Response& r) const;
    void build();

    Params p_;
    Rng rng_;
    Response even_, odd_, even_aperture_, odd_aperture_;   // victim on the data pad, by parity
    Response even_clock_, odd_clock_;                      // victim on the clock pad
    Response aggressor_, aggressor_aperture_, aggressor_clock_;  // seven neighbours, one bit
    Response clock_period_;                                // quiet pad clock, one period
    Response neighbours_period_, neighbours_aperture_period_, neighbours_clock_period_;  // sums, one PRBS-7 period
    // the victim's share on v(ckr) at a quiet crossing, bit 2e + k of edge e: the crossings
    // sit on one grid, so the responses are read there once
    long clock_first_bit_ = 0;
    std::vector<double> clock_value_, clock_slope_;
    double t_peak_ = 0, inv_ui_ = 0;  // bit 0's eye centre
    std::vector<uint8_t> ring_;  // sent bits, the last ring_.size()
    long sent_ = 0;
    std::array<int, 8> prehistory_{};
    std::vector<int> neighbour_bits_;
    Codes codes_;
    Lag dref_, mref_;
    std::array<double, 3> offset_{};
    double shift_ = 0;
    bool idle_ = false;
    DccComparator dcc_comparator_ = DccComparator::Model;
    int dcc_last_ = 0;
};

}  // namespace model

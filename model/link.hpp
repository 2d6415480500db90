// link: the lane around the Verilated erdwin_logic, clocked event by event in time order.
//
//   pad edge e       at t_ck0 + 2 ui e - ui/2: solve its crossing, draw its clock edges
//   slicer samples   at dck + t_aperture_e, dckb + t_aperture_o, mck + t_aperture_m
//   ck2g_rx rise     at dckb(e) + t_c2_rx, e = rx_first_edge + 4k:
//                    rxd[2j+1] = E(e + a_even + j), rxd[2j] = O(e + a_odd + j)
//   ck2g_mon rise    at mckb(e) + t_c2_mon, e = mon_first_edge + 4k: rxm[j] = M(e + a_mon + j)
//   ck2g_tx rise     at t_word0 - 30 ps + 8 ui w: txd_o after it is word w on the wire
//   clk500           2 ns from a fixed phase; the codes act from the edge that sets them
//   dcc_ck rise      the duty-cycle comparator decides and holds dcc_up_i until the next rise
// The ck2g clocks fall 250 ps after they rise.
#pragma once
#include <cstddef>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <vector>

#include "erdwin_regs.h"
#include "lane.hpp"
#include "measure.hpp"
#include "params.hpp"

class Verdwin_logic;

namespace model {

// register offsets, from the header that PeakRDL generates from rtl/erdwin.rdl
namespace reg {
const uint32_t CTRL = offsetof(erdwin_regs_t, CTRL), STATUS = offsetof(erdwin_regs_t, STATUS),
               CODES = offsetof(erdwin_regs_t, CODES), TRIMS = offsetof(erdwin_regs_t, TRIMS),
               TRIMS_M = offsetof(erdwin_regs_t, TRIMS_M), SLIP = offsetof(erdwin_regs_t, SLIP),
               ERR_EVEN = offsetof(erdwin_regs_t, ERR_EVEN), ERR_ODD = offsetof(erdwin_regs_t, ERR_ODD),
               BITS = offsetof(erdwin_regs_t, BITS), SCAN_CFG = offsetof(erdwin_regs_t, SCAN_CFG),
               MAP_SEL = offsetof(erdwin_regs_t, MAP_SEL), MAP_DATA = offsetof(erdwin_regs_t, MAP_DATA),
               SCANS = offsetof(erdwin_regs_t, SCANS), CENTRE = offsetof(erdwin_regs_t, CENTRE),
               DCC = offsetof(erdwin_regs_t, DCC);
}

struct LinkOptions {
    uint64_t seed = 1;
    double sigma_v = 1e-3, sigma_t = 0.5e-12;
    double clk500_phase = 0.3137e-9;  // first clk500 rise; arbitrary, fixed
};

struct Counts {
    long bits = 0, errors = 0;
};

class Link {
public:
    Link(const Params& p, const LinkOptions& o);
    ~Link();
    Lane lane;

    // time
    double now() const { return now_; }
    void run_until(double t);
    void run_cycles(long n);  // clk500 rising edges

    // reset (rst_ni low for n clk500 cycles) and the register bus
    void reset(long cycles = 8);
    void write_reg(uint32_t addr, uint32_t value);
    uint32_t read_reg(uint32_t addr);
    uint32_t tx_word = 0;  // tx_word_i
    bool hold_monitor_clock = false;  // bench hook: ck2g_mon stays low, its edges are skipped

    // the Verilated logic itself, for a bench that reads its other ports (rx_word_o, enables)
    Verdwin_logic& logic() { return *top_; }

    // hooks for benches (the rest are on lane)
    void set_params(const Params& p) { lane.set_params(p); }
    Codes driven_codes() const { return lane.codes(); }
    bool thermometer_ok() const { return thermometer_ok_; }
    std::function<void(double, const Codes&)> on_codes;  // each change of the logic's codes

    // the model's own comparison of decisions with bits sent, data slicers, bits from first_bit
    void count_direct(bool on, long first_bit = 0);
    Counts direct[2];

    // eye statistics: every n-th data decision, margins over phase from its instant
    void collect_bathtub(Bathtub* even, Bathtub* odd, int every);
    void flush_bathtub();

private:
    struct Pending {
        int slicer;
        double t, threshold;
        long bit;
    };
    void pad_event();
    void sample_event(int slicer);
    void rx_event(), mon_event(), tx_event(), clk500_event();
    void read_codes();
    int decision(int slicer, long e) const;
    const Edge& edge_of(long e) const { return edges_[e & (kRing - 1)]; }
    bool have_edge(long e) const { return e < next_pad_; }
    void bathtub_sample(const Pending& s);

    std::unique_ptr<Verdwin_logic> top_;
    double now_ = 0;
    static const long kRing = 1024;   // edges and decisions kept, by edge number
    std::vector<Edge> edges_;
    long next_pad_ = 0, first_edge_ = 0;
    std::vector<uint8_t> decisions_[3];
    long next_sample_[3] = {0, 0, 0};
    long rx_k_ = 0, mon_k_ = 0, tx_w_ = 0, clk_n_ = 0;
    bool rx_high_ = false, mon_high_ = false, tx_high_ = false, clk_high_ = false, dcc_ck_ = false;
    double rx_fall_ = 0, mon_fall_ = 0;
    double clk_phase_;
    long rises_ = 0;
    bool counting_ = false;
    long count_from_ = 0;
    Bathtub* bathtub_[2] = {nullptr, nullptr};
    int bathtub_every_ = 0;
    long bathtub_count_[2] = {0, 0};
    std::deque<Pending> pending_;
    bool thermometer_ok_ = true;
};

}  // namespace model

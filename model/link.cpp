// link: event loop of the lane and the Verilated logic
#include "link.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

#include "Verdwin_logic.h"
#include "verilated.h"

namespace model {

namespace {

const double kHalf2g = 250e-12;  // ck2g high time
const double kHalf500 = 1e-9;    // clk500 half period
const double kLaunch = 30e-12;   // ck2g_tx rise to the word's launch
const double kStatsLag = 3e-9;   // eye statistics taken once the bits after them are sent

int popcount63(uint64_t x) { return __builtin_popcountll(x & ((1ULL << 63) - 1)); }

bool thermometer(uint64_t x) {
    x &= (1ULL << 63) - 1;
    return (x & (x + 1)) == 0;  // ones from bit 0 up, then zeros
}

}  // namespace

Link::Link(const Params& p, const LinkOptions& o)
    : lane(p, o.seed, o.sigma_v, o.sigma_t), top_(new Verdwin_logic), clk_phase_(o.clk500_phase) {
    next_pad_ = (long)std::ceil(-p.t_ck0 / (2 * p.ui));
    first_edge_ = next_pad_;
    edges_.resize(kRing);
    for (int s = 0; s < 3; ++s) next_sample_[s] = next_pad_, decisions_[s].assign(kRing, 0);
    top_->rst_ni = 0;
    top_->clk500_i = top_->ck2g_tx_i = top_->ck2g_rx_i = top_->ck2g_mon_i = 0;
    top_->reg_we_i = top_->reg_re_i = 0;
    top_->dcc_up_i = 0;
    top_->eval();
    read_codes();
}

Link::~Link() { top_->final(); }

int Link::decision(int s, long e) const {
    if (e < first_edge_) return 0;  // before the run: the latch's start state
    if (e >= next_sample_[s])
        throw std::runtime_error("link: a divider captures the decision of edge " + std::to_string(e) +
                                 " before it is made (a_even, a_odd or a_mon)");
    if (e < next_sample_[s] - kRing / 2)
        throw std::runtime_error("link: decision of edge " + std::to_string(e) + " has left the ring");
    return decisions_[s][e & (kRing - 1)];
}

void Link::run_until(double t) {
    const Params& p = lane.params();
    for (;;) {
        double best = INFINITY;
        int which = -1;
        auto take = [&](double x, int w) {
            if (x < best) best = x, which = w;
        };
        take(lane.nominal_edge(next_pad_) - p.ui / 2, 0);
        if (have_edge(next_sample_[EVEN])) take(edge_of(next_sample_[EVEN]).dck + p.t_aperture_e, 1);
        if (have_edge(next_sample_[ODD])) take(edge_of(next_sample_[ODD]).dckb + p.t_aperture_o, 2);
        if (have_edge(next_sample_[MONITOR])) take(edge_of(next_sample_[MONITOR]).mck + p.t_aperture_m, 3);
        long er = p.rx_first_edge + 4 * rx_k_, em = p.mon_first_edge + 4 * mon_k_;
        if (rx_high_) take(rx_fall_, 4);
        else if (have_edge(er)) take(edge_of(er).dckb + p.t_c2_rx, 4);
        if (mon_high_) take(mon_fall_, 5);
        else if (have_edge(em)) take(edge_of(em).mckb + p.t_c2_mon, 5);
        double tx = p.t_word0 - kLaunch + 8 * p.ui * (double)tx_w_ + (tx_high_ ? kHalf2g : 0);
        take(tx, 6);
        take(clk_phase_ + kHalf500 * (double)clk_n_, 7);
        if (best > t) {
            now_ = t;
            return;
        }
        now_ = best;
        switch (which) {
            case 0: pad_event(); break;
            case 1: sample_event(EVEN); break;
            case 2: sample_event(ODD); break;
            case 3: sample_event(MONITOR); break;
            case 4: rx_event(); break;
            case 5: mon_event(); break;
            case 6: tx_event(); break;
            case 7: clk500_event(); break;
        }
    }
}

void Link::run_cycles(long n) {
    long target = rises_ + n;
    while (rises_ < target) run_until(clk_phase_ + kHalf500 * (double)clk_n_);
}

void Link::pad_event() {
    if (next_pad_ - std::min({next_sample_[0], next_sample_[1], next_sample_[2]}) > kRing / 2)
        throw std::runtime_error("link: the slicers fall behind the pad clock by half the ring");
    edges_[next_pad_ & (kRing - 1)] = lane.edge(next_pad_);
    ++next_pad_;
    while (!pending_.empty() && pending_.front().t + kStatsLag < now_) {
        bathtub_sample(pending_.front());
        pending_.pop_front();
    }
}

void Link::sample_event(int s) {
    const Edge& ed = edge_of(next_sample_[s]);
    Decision d = lane.decide(s, ed);
    decisions_[s][next_sample_[s] & (kRing - 1)] = d.q;
    ++next_sample_[s];
    if (s == MONITOR) return;
    bool cal = s == EVEN ? lane.codes().cal_e : lane.codes().cal_o;
    if (counting_ && !cal && d.bit >= count_from_ && d.bit < lane.sent()) {
        ++direct[s].bits;
        direct[s].errors += d.q != lane.bit(d.bit);
    }
    if (bathtub_[s] && !cal && d.bit >= count_from_ && ++bathtub_count_[s] % bathtub_every_ == 0)
        pending_.push_back(Pending{s, d.t, d.threshold, d.bit});
}

void Link::rx_event() {
    const Params& p = lane.params();
    if (rx_high_) {
        top_->ck2g_rx_i = 0;
        top_->eval();
        rx_high_ = false;
        return;
    }
    long e = p.rx_first_edge + 4 * rx_k_++;
    uint32_t w = 0;
    for (int j = 0; j < 4; ++j) {
        w |= (uint32_t)decision(ODD, e + p.a_odd + j) << (2 * j);
        w |= (uint32_t)decision(EVEN, e + p.a_even + j) << (2 * j + 1);
    }
    top_->rxd_i = w;
    top_->ck2g_rx_i = 1;
    top_->eval();
    rx_high_ = true;
    rx_fall_ = now_ + kHalf2g;
}

void Link::mon_event() {
    const Params& p = lane.params();
    if (mon_high_) {
        top_->ck2g_mon_i = 0;
        top_->eval();
        mon_high_ = false;
        return;
    }
    long e = p.mon_first_edge + 4 * mon_k_++;
    if (hold_monitor_clock) return;
    uint32_t w = 0;
    for (int j = 0; j < 4; ++j) w |= (uint32_t)decision(MONITOR, e + p.a_mon + j) << j;
    top_->rxm_i = w;
    top_->ck2g_mon_i = 1;
    top_->eval();
    mon_high_ = true;
    mon_fall_ = now_ + kHalf2g;
}

void Link::tx_event() {
    if (tx_high_) {
        top_->ck2g_tx_i = 0;
        top_->eval();
        tx_high_ = false;
        ++tx_w_;
        return;
    }
    top_->ck2g_tx_i = 1;
    top_->eval();
    tx_high_ = true;
    uint32_t w = top_->txd_o;
    for (int j = 0; j < 8; ++j) lane.send((w >> j) & 1);
}

void Link::clk500_event() {
    bool rise = clk_n_ % 2 == 0;
    ++clk_n_;
    top_->tx_word_i = tx_word;
    top_->clk500_i = rise;
    top_->eval();
    if (rise) ++rises_;
    read_codes();
    if (top_->dcc_ck_o && !dcc_ck_) {
        top_->dcc_up_i = lane.dcc_up();
        top_->eval();
    }
    dcc_ck_ = top_->dcc_ck_o;
}

void Link::read_codes() {
    Codes c;
    uint64_t d = top_->ddly_en_o, m = top_->mdly_en_o;
    if (!thermometer(d) || !thermometer(m)) thermometer_ok_ = false;
    c.ddly = popcount63(d);  // equal unit cells: the delay follows the count of loaded cells
    c.mdly = popcount63(m);
    c.dref = top_->dref_o;
    c.mref = top_->mref_o;
    c.trim_e = top_->trim_e_o;
    c.trim_o = top_->trim_o_o;
    c.trim_m = top_->trim_m_o;
    c.dcc = top_->dcc_o;
    c.cal_e = top_->cal_e_o;
    c.cal_o = top_->cal_o_o;
    c.cal_m = top_->cal_m_o;
    if (c != lane.codes()) {
        lane.set_codes(c, now_);
        if (on_codes) on_codes(now_, lane.codes());
    }
}

void Link::reset(long cycles) {
    top_->rst_ni = 0;
    top_->eval();
    read_codes();
    run_cycles(cycles);
    top_->rst_ni = 1;
    top_->eval();
    read_codes();
}

void Link::write_reg(uint32_t addr, uint32_t value) {
    top_->reg_addr_i = addr;
    top_->reg_wdata_i = value;
    top_->reg_we_i = 1;
    top_->reg_re_i = 0;
    run_cycles(1);
    top_->reg_we_i = 0;
}

uint32_t Link::read_reg(uint32_t addr) {
    top_->reg_addr_i = addr;
    top_->reg_we_i = 0;
    top_->reg_re_i = 1;
    run_cycles(1);
    top_->reg_re_i = 0;
    for (int k = 0; k < 4; ++k) {
        if (top_->reg_rvalid_o) return top_->reg_rdata_o;
        run_cycles(1);
    }
    throw std::runtime_error("link: no reg_rvalid_o within four cycles of a read of " + std::to_string(addr));
}

void Link::count_direct(bool on, long first_bit) {
    counting_ = on;
    count_from_ = first_bit;
}

void Link::collect_bathtub(Bathtub* even, Bathtub* odd, int every) {
    bathtub_[EVEN] = even;
    bathtub_[ODD] = odd;
    bathtub_every_ = std::max(1, every);
}

void Link::flush_bathtub() {
    run_until(now_ + kStatsLag + 1e-9);
    while (!pending_.empty()) {
        bathtub_sample(pending_.front());
        pending_.pop_front();
    }
}

void Link::bathtub_sample(const Pending& s) {
    Bathtub* b = bathtub_[s.slicer];
    if (!b) return;
    size_t n = b->phase.size();
    std::vector<double> v(n), margin(n), slope(n);
    for (size_t j = 0; j < n; ++j) v[j] = lane.v_dq_aperture(s.t + b->phase[j]);
    int bit = lane.bit(s.bit);
    double step = b->phase[1] - b->phase[0];
    for (size_t j = 0; j < n; ++j) {
        margin[j] = bit ? v[j] - s.threshold : s.threshold - v[j];
        size_t a = j > 0 ? j - 1 : j, c = j + 1 < n ? j + 1 : j;
        slope[j] = (v[c] - v[a]) / (step * (double)(c - a));
    }
    b->add(margin, slope, lane.sigma_v, lane.sigma_t);
}

}  // namespace model

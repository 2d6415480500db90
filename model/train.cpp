// train: reset, CTRL.start, wait for STATUS.done or a fail bit, then PRBS-31 on both ends
// with live scanning; the logic's counts beside the model's own comparison, the scanned
// map and the bathtubs.
#include "train.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <stdexcept>
#include <string>

#include "args.hpp"
#include "link.hpp"
#include "measure.hpp"
#include "params.hpp"

namespace model {

namespace {

// CTRL and STATUS fields, from the generated register header
const uint32_t kStart = ERDWIN_REGS__CTRL__START_bm, kTrack = ERDWIN_REGS__CTRL__TRACK_EN_bm,
               kLive = ERDWIN_REGS__CTRL__LIVE_EN_bm, kTxPrbs31 = 2u << ERDWIN_REGS__CTRL__TX_MODE_bp,
               kChkPrbs31 = ERDWIN_REGS__CTRL__CHK_MODE_bm, kClear = ERDWIN_REGS__CTRL__CLEAR_COUNTS_bm,
               kDccEn = ERDWIN_REGS__CTRL__DCC_EN_bm;
const uint32_t kDone = ERDWIN_REGS__STATUS__DONE_bm,
               kFail = ERDWIN_REGS__STATUS__CAL_FAIL_E_bm | ERDWIN_REGS__STATUS__CAL_FAIL_O_bm |
                       ERDWIN_REGS__STATUS__CAL_FAIL_M_bm | ERDWIN_REGS__STATUS__PLACE_FAIL_bm |
                       ERDWIN_REGS__STATUS__SCAN_FAIL_bm | ERDWIN_REGS__STATUS__CENTRE_FAIL_bm |
                       ERDWIN_REGS__STATUS__ALIGN_FAIL_bm | ERDWIN_REGS__STATUS__MON_ALIGN_FAIL_bm |
                       ERDWIN_REGS__STATUS__DCC_FAIL_bm;

FILE* open_out(const std::string& dir, const std::string& name) {
    std::string path = dir + "/" + name;
    FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw std::runtime_error("cannot write " + path);
    return f;
}

}  // namespace

int train_command(int argc, char** argv) {
    Args a(argc, argv, 2, {"params", "bits", "seed", "noise-mv", "jitter-ps", "out", "timeout-cycles", "params-b",
                           "blend", "shift-ps", "bathtub-every"});
    Params p = read_params(a.text("params"));
    if (a.has("params-b")) p = blend(p, read_params(a.text("params-b")), a.real("blend", 0));
    else if (a.has("blend")) throw std::runtime_error("--blend needs --params-b");
    LinkOptions o;
    o.seed = (uint64_t)a.integer("seed", 1);
    o.sigma_v = a.real("noise-mv", 1.0) * 1e-3;
    o.sigma_t = a.real("jitter-ps", 0.5) * 1e-12;
    double nbits = a.real("bits", 1e6);
    long timeout = a.integer("timeout-cycles", 150000);
    std::string out = a.text("out", ".");
    if (!(nbits >= 1000)) throw std::runtime_error("--bits must be at least 1000");
    std::clock_t cpu0 = std::clock();

    Link link(p, o);
    link.lane.set_clock_shift(a.real("shift-ps", 0) * 1e-12);
    int state = 0;
    FILE* trace = open_out(out, "training.csv");
    std::fprintf(trace, "# training trace: codes driven by the logic, corner %s, seed %llu\n", p.corner.c_str(),
                 (unsigned long long)o.seed);
    std::fprintf(trace, "time_us,state,ddly,dref,mdly,mref,trim_e,trim_o,trim_m,cal_e,cal_o,cal_m,dcc\n");
    bool up = false;
    int dcc_held = -1, dcc_changes = 0;  // the loop's code after bring-up, and its changes since
    link.on_codes = [&](double t, const Codes& c) {
        if (up && c.dcc != dcc_held) ++dcc_changes, dcc_held = c.dcc;
        std::fprintf(trace, "%.4f,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d\n", t * 1e6, state, c.ddly, c.dref, c.mdly,
                     c.mref, c.trim_e, c.trim_o, c.trim_m, c.cal_e, c.cal_o, c.cal_m, c.dcc);
    };

    // bring-up
    link.reset(8);
    link.run_cycles(16);
    double t_start = link.now();
    link.write_reg(reg::CTRL, kStart | kDccEn | kTrack | kLive | kTxPrbs31 | kChkPrbs31);
    uint32_t status = 0;
    long cycles = 0;
    while (cycles < timeout) {
        link.run_cycles(62);
        status = link.read_reg(reg::STATUS);
        cycles += 64;
        state = status & 0xF;
        if (status & (kDone | kFail)) break;
    }
    double t_done = link.now();
    bool ok = (status & kDone) && !(status & kFail);
    if (cycles >= timeout)
        std::fprintf(stderr, "erdwin_model train: no done or fail bit within %ld clk500 cycles\n", timeout);
    uint32_t codes = link.read_reg(reg::CODES), trims = link.read_reg(reg::TRIMS);
    uint32_t trims_m = link.read_reg(reg::TRIMS_M), slip = link.read_reg(reg::SLIP);
    // the loop walked at the trained ddly and holds its code from here
    uint32_t dcc = link.read_reg(reg::DCC) & ERDWIN_REGS__DCC__CODE_bm;
    int trained_ddly = link.driven_codes().ddly;
    double skew = link.lane.even_odd_spacing() - p.ui;
    double skew_open = p.ins_dckb[trained_ddly] - p.ins_dck[trained_ddly] - p.ui;
    // the same dcc code at the data code where the spacing is furthest from one UI
    int worst_ddly = 0;
    double skew_worst = 0;
    for (int d = 0; d < 64; ++d) {
        double s = p.ins_dckb[d] - p.ins_dck[d] + ((int)dcc - 16) * p.dcc_step - p.ui;
        if (std::fabs(s) > std::fabs(skew_worst)) skew_worst = s, worst_ddly = d;
    }
    dcc_held = (int)dcc;
    up = true;

    // PRBS-31 under live scanning
    link.write_reg(reg::CTRL, kDccEn | kTrack | kLive | kTxPrbs31 | kChkPrbs31);
    link.run_cycles(256);
    link.write_reg(reg::CTRL, kDccEn | kTrack | kLive | kTxPrbs31 | kChkPrbs31 | kClear);
    link.count_direct(true, link.lane.sent());
    Bathtub even(40e-12, 1e-12), odd(40e-12, 1e-12);
    link.collect_bathtub(&even, &odd, (int)a.integer("bathtub-every", 128));
    link.run_until(link.now() + nbits * p.ui);
    uint32_t err_e = link.read_reg(reg::ERR_EVEN), err_o = link.read_reg(reg::ERR_ODD);
    uint32_t bits = link.read_reg(reg::BITS);
    link.count_direct(false);
    link.flush_bathtub();
    uint32_t status_end = link.read_reg(reg::STATUS);
    uint32_t dcc_end = link.read_reg(reg::DCC) & ERDWIN_REGS__DCC__CODE_bm;

    // the scanned map
    std::vector<int> open(64, 0);
    FILE* scan = open_out(out, "scan.csv");
    std::fprintf(scan, "# eye map read through MAP_SEL/MAP_DATA after the PRBS-31 run, corner %s\n", p.corner.c_str());
    std::fprintf(scan, "phase,ins_mck_ps,lo,hi,open,valid\n");
    for (int ph = 0; ph < 64; ++ph) {
        link.write_reg(reg::MAP_SEL, ph);
        uint32_t m = link.read_reg(reg::MAP_DATA);
        open[ph] = (m >> 16) & 1;
        std::fprintf(scan, "%d,%.2f,%u,%u,%u,%u\n", ph, p.ins_mck[ph] * 1e12, m & 0x3F, (m >> 8) & 0x3F, (m >> 16) & 1,
                     (m >> 17) & 1);
    }
    std::fclose(scan);
    uint32_t centre = link.read_reg(reg::CENTRE);
    double width = scan_width(open, centre & 0x3F, p.ins_mck);

    // bathtubs
    FILE* tub = open_out(out, "bathtub.csv");
    std::fprintf(tub, "# BER against phase from each data slicer's trained instant: sigma_v %.3g mV, sigma_t %.3g ps, "
                      "Gaussian tails, %ld and %ld sampled bits\n", o.sigma_v * 1e3, o.sigma_t * 1e12, even.samples,
                 odd.samples);
    std::fprintf(tub, "phase_ps,ber_even,ber_odd\n");
    for (size_t j = 0; j < even.phase.size(); ++j)
        std::fprintf(tub, "%.2f,%.4e,%.4e\n", even.phase[j] * 1e12, std::max(even.ber(j), 1e-300),
                     std::max(odd.ber(j), 1e-300));
    std::fclose(tub);
    std::fclose(trace);
    double cpu = (double)(std::clock() - cpu0) / CLOCKS_PER_SEC;

    const Counts& de = link.direct[EVEN];
    const Counts& dd = link.direct[ODD];
    std::printf("model_corner = %s\n", p.corner.c_str());
    std::printf("model_seed = %llu\n", (unsigned long long)o.seed);
    std::printf("model_train_ok = %d\n", ok ? 1 : 0);
    std::printf("model_ddly = %u\nmodel_dref = %u\nmodel_mdly = %u\nmodel_mref = %u\n", codes & 0x3F,
                (codes >> 8) & 0x3F, (codes >> 16) & 0x3F, (codes >> 24) & 0x3F);
    std::printf("model_trim_e = %u\nmodel_trim_o = %u\n", trims & 0x3F, (trims >> 8) & 0x3F);
    for (int b = 0; b < 4; ++b) std::printf("model_trim_m%d = %u\n", b, (trims_m >> (8 * b)) & 0x3F);
    std::printf("model_slip = %u\n", slip & 0x1F);
    // skew: dck-rise to dckb-rise less one UI; residual at the trained ddly and model_dcc,
    // open at code 16, worst at model_dcc over the data codes (informative)
    std::printf("model_dcc = %u\n", dcc);
    std::printf("model_dcc_end = %u\n", dcc_end);
    std::printf("model_dcc_changes_live = %d\n", dcc_changes);
    std::printf("model_dcc_fail = %d\n", (status_end & ERDWIN_REGS__STATUS__DCC_FAIL_bm) ? 1 : 0);
    std::printf("model_dcc_skew_ps = %.2f\n", skew * 1e12);
    std::printf("model_dcc_skew_open_ps = %.2f\n", skew_open * 1e12);
    std::printf("model_dcc_skew_worst_ps = %.2f\n", skew_worst * 1e12);
    std::printf("model_dcc_worst_ddly = %d\n", worst_ddly);
    std::printf("model_status = 0x%05x\n", status);
    std::printf("model_status_end = 0x%05x\n", status_end);
    std::printf("model_train_us = %.3f\n", (t_done - t_start) * 1e6);
    // the trained centre's room: how far the data clock can drift either way before ddly
    // reaches a code end (the delay line's insertion at this corner)
    int c = (int)(codes & 0x3F);
    double room_early = p.ins_dck[c] - p.ins_dck[0], room_late = p.ins_dck[63] - p.ins_dck[c];
    std::printf("centre_room_ps = %.1f\n", std::min(room_early, room_late) * 1e12);
    std::printf("centre_room_early_ps = %.1f\ncentre_room_late_ps = %.1f\n", room_early * 1e12, room_late * 1e12);
    // the row's figure is the worse of the logic's counters and the model's own comparison:
    // a logic that failed to train can leave its checkers idle and read 0
    unsigned long long logic_errors = (unsigned long long)err_e + err_o;
    unsigned long long direct_errors = (unsigned long long)(de.errors + dd.errors);
    std::printf("model_prbs31_errors = %llu\n", std::max(logic_errors, direct_errors));
    std::printf("model_prbs31_errors_logic = %llu\n", logic_errors);
    std::printf("model_prbs31_errors_even = %u\nmodel_prbs31_errors_odd = %u\n", err_e, err_o);
    std::printf("model_prbs31_bits = %u\n", bits);
    std::printf("model_direct_errors = %ld\n", de.errors + dd.errors);
    std::printf("model_direct_bits = %ld\n", de.bits + dd.bits);
    std::printf("model_scan_width_ui = %.4f\n", width / p.ui);
    std::printf("model_bathtub_open_even_ui = %.4f\nmodel_bathtub_open_odd_ui = %.4f\n", even.opening(1e-12) / p.ui,
                odd.opening(1e-12) / p.ui);
    std::printf("model_margin_1e12_even_ui = %.4f\n", even.margin(1e-12) / p.ui);
    std::printf("model_margin_1e12_odd_ui = %.4f\n", odd.margin(1e-12) / p.ui);
    std::printf("model_margin_1e12_ui = %.4f\n", worse(even.margin(1e-12), odd.margin(1e-12)) / p.ui);
    std::printf("model_bathtub_samples = %ld\n", std::min(even.samples, odd.samples));
    std::printf("model_noise_mv = %.3f\n", o.sigma_v * 1e3);
    std::printf("model_jitter_ps = %.3f\n", o.sigma_t * 1e12);
    std::printf("model_bits_simulated = %.0f\n", link.now() / p.ui);
    std::printf("model_cpu_s = %.2f\n", cpu);
    std::printf("model_bits_per_s = %.0f\n", link.now() / p.ui / cpu);
    if (!link.thermometer_ok())
        std::fprintf(stderr, "erdwin_model train: a delay-line enable word was not a thermometer code\n");
    if (bits == 0) {
        std::fprintf(stderr, "erdwin_model train: the logic counted no bits\n");
        return 1;
    }
    return cycles >= timeout ? 1 : 0;  // a time-out is never a pass; a fail bit is a figure
}

}  // namespace model

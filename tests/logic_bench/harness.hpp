// harness: one Link around the Verilated erdwin_logic for one case, clocked a clk500 cycle
// at a time, with the register helpers, bring-up as `erdwin_model train` drives it, and the
// code checks made on every change of the logic's codes.
#pragma once
#include <cstdint>
#include <functional>
#include <string>
#include <vector>

#include "link.hpp"
#include "params.hpp"

class Verdwin_logic;

namespace bench {

// CTRL fields
const uint32_t kStart = 1u << 0, kTrack = 1u << 1, kLive = 1u << 2, kChkPrbs31 = 1u << 6, kClear = 1u << 8,
               kDccEn = 1u << 9;
const uint32_t kTxBench = 0u << 4, kTxPrbs31 = 2u << 4;
const uint32_t kRun31 = kDccEn | kTrack | kLive | kTxPrbs31 | kChkPrbs31;    // live scanning on PRBS-31
const uint32_t kRunBench = kDccEn | kTrack | kLive | kTxBench | kChkPrbs31;  // live scanning on the bench word

// STATUS fields
const uint32_t kDone = 1u << 4, kCalFailE = 1u << 5, kCalFailO = 1u << 6, kCalFailM = 0xFu << 7,
               kPlaceFail = 1u << 11, kScanFail = 1u << 12, kCentreFail = 1u << 13, kAlignFail = 1u << 14,
               kDrift = 1u << 15, kCodeEnd = 1u << 16, kMonRealign = 1u << 17, kMonAlignFail = 1u << 18,
               kRetrain = 1u << 19, kDccFail = 1u << 20, kDccDone = 1u << 21;
// cal, place, scan, centre, align, monitor align, duty-cycle loop
const uint32_t kFail = (0x3FFu << 5) | kMonAlignFail | kDccFail;

// STATUS.state
enum State { StIdle = 0, StCal = 1, StPlace = 2, StMonAlign = 3, StScan = 4, StCentre = 5,  // 6 unused
             StSetCodes = 7, StWordAlign = 8, StLiveScan = 9, StLiveTrack = 10, StDone = 11, StFail = 12,
             StDcc = 13 };

const long kTimeoutCycles = 150000;  // bring-up limit, as the model allows (300 us)
const double kCycle = 2e-9;          // clk500

// checks of the delay-line enables and codes over every case (check therm_and_range)
struct CodeChecks {
    long changes = 0;      // code changes seen, each checked
    long cycles = 0;       // clk500 cycles run over all cases
    long violations = 0;
    std::string first;     // the first violation, for the report
};
extern CodeChecks g_checks;

struct Status {
    uint32_t word = 0;
    int state() const { return (int)(word & 0xF); }
    bool has(uint32_t bits) const { return (word & bits) != 0; }
};

struct Counts31 {  // PRBS-31 run: the logic's counters and the model's own comparison
    uint32_t err_even = 0, err_odd = 0, bits = 0;
    long direct_errors = 0, direct_bits = 0;
    bool clean(long nbits) const {
        return err_even == 0 && err_odd == 0 && direct_errors == 0 && bits >= (uint32_t)nbits &&
               direct_bits >= nbits - 64;
    }
    std::string text() const;
};

class Harness {
public:
    Harness(const model::Params& p, uint64_t seed);
    ~Harness();
    model::Link link;
    Verdwin_logic& top();

    // n clk500 cycles, one at a time; each(k) after the k-th rising edge
    void cycles(long n, const std::function<void(long)>& each = {});
    uint32_t read(uint32_t addr) { return link.read_reg(addr); }
    void write(uint32_t addr, uint32_t value) { link.write_reg(addr, value); }
    Status status() { return Status{read(model::reg::STATUS)}; }

    // reset, CTRL.start, STATUS every `poll` cycles until a bit of stop_mask, poll_hook
    // returning true, or the time-out; cycles from the start write
    struct BringUp {
        Status status;
        long cycles = 0;
        bool timed_out = false;
        long timeout = kTimeoutCycles;
        bool ok() const { return status.has(kDone) && !status.has(kFail) && !timed_out; }
    };
    BringUp bring_up(uint32_t stop_mask = kDone | kFail, long poll = 64,
                     const std::function<bool(const Status&, long)>& poll_hook = {},
                     long timeout = kTimeoutCycles);
    uint32_t scan_cfg = 0;  // SCAN_CFG written after reset, before the start; 0 leaves the reset value

    // PRBS-31 from the present state: CTRL, settle, clear, n bits (each(k) per cycle)
    void start_prbs31(long settle = 256);
    Counts31 read_counts31();
    Counts31 prbs31(long nbits, const std::function<void(long)>& each = {});

    // n random words in bench-word mode: equal at exactly one latency (cycles)
    bool bench_words(int n, uint64_t seed, int& latency, std::string& why);

    // the map, MAP_DATA for phases 0..63
    std::vector<uint32_t> read_map();
    // wait for `scans` more completed scans (SCANS), at most `limit` cycles
    bool wait_scans(int scans, long limit, const std::function<void(long)>& each = {});

    std::string codes_text();
    bool codes_in_range(std::string& why);

private:
    void check_codes();
    uint64_t prev_ddly_ = 0, prev_mdly_ = 0;
    bool flagged_thermometer_ = false;
};

}  // namespace bench

// params: one corner's block figures, as the block decks write them (cell ports and timing
// contract, Model parameters). Times are on the lane's axis, in seconds; voltages in volts.
#pragma once
#include <array>
#include <string>
#include <vector>

namespace model {

using Codes64 = std::array<double, 64>;

struct Samples {  // one .dat file: time, volts
    std::vector<double> t, v;
};

struct Params {
    std::string dir, corner;
    int seed = 0;
    double vdd = 0, vddq = 0, ui = 0;
    double t_word0 = 0, dq_base = 0;
    int n_pulse_even = 0, n_pulse_odd = 0;
    Samples pulse_even, pulse_odd, pulse_even_ck, pulse_odd_ck;
    double t_nb0 = 0;
    int m_aggr = 0;
    Samples aggr_dq, aggr_ck;
    double t_ck0 = 0, ck_level = 0;
    Samples ck_period;
    Codes64 ins_dck{}, ins_dckb{}, ins_mck{}, ins_mckb{};
    int rx_first_edge = 0, mon_first_edge = 0, rx_phase = 0, mon_phase = 0;
    double t_c2_rx = 0, t_c2_mon = 0;
    int a_even = 0, a_odd = 0, a_mon = 0;
    Codes64 dref_v{}, mref_v{};
    Codes64 toggle_e{}, toggle_o{};
    std::array<Codes64, 4> toggle_m{};
    double cal_shift_e = 0, cal_shift_o = 0;
    std::array<double, 4> cal_shift_m{};
    double t_aperture_e = 0, t_aperture_o = 0, t_aperture_m = 0, w_aperture = 0;
    double dcc_step = 0, dcc_offset = 0;  // duty-cycle trim's delay a code, sensor's offset
};

// reads DIR/params.txt and the .dat files beside it; throws std::runtime_error naming
// the file, line and name on anything missing, repeated or unreadable
Params read_params(const std::string& dir);

// (1 - f) a + f b, for a ramp between two corners. Integers (start states, alignments,
// pulse indices) are a's: the dividers do not restart during a ramp. b's waveforms are
// moved to a's bit and edge numbering, then taken on a's time points.
Params blend(const Params& a, const Params& b, double f);

}  // namespace model

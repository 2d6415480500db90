// measure: the model's figures from its decisions and samples.
//
//   bathtub   BER(phi) = mean over sampled bits of Q(m(phi) / sqrt(sigma_v^2 + (s(phi) sigma_t)^2)),
//             m the sample's margin toward its bit's side at phase phi from the slicer's
//             instant, s the waveform's slope there; Gaussian tails
//   opening   the phase run around phi = 0 with BER <= target, walls by interpolation
//             of log10 BER; empty when phi = 0 itself is above the target
//   margin    2 min(right wall, -left wall): the opening as the trained instant sees it,
//             so a sampler off the eye's centre loses twice its offset
//   scan      width of the run of open monitor phase codes through the centre, as
//             ins_mck[right] - ins_mck[left] + one mean code step
//   latency   L with received bit i = sent bit i - L over the words compared
#pragma once
#include <array>
#include <cstddef>
#include <vector>

namespace model {

double q_tail(double x);  // P(N(0,1) > x)

struct Bathtub {
    std::vector<double> phase;  // seconds from the slicer's instant
    std::vector<double> sum;    // sum of error probabilities
    long samples = 0;

    Bathtub(double reach, double step);
    // one sampled bit: margin[j] toward its side (volts, positive = right), slope[j] (V/s)
    void add(const std::vector<double>& margin, const std::vector<double>& slope, double sigma_v, double sigma_t);
    double ber(size_t j) const { return samples ? sum[j] / (double)samples : 1.0; }
    bool walls(double target, double& left, double& right) const;  // seconds; false when phi = 0 fails
    double opening(double target) const;                          // right - left
    double margin(double target) const;                           // 2 min(right, -left)
};

double worse(double margin_a, double margin_b);  // the smaller

// the run of open codes that contains centre; 0 when centre is not open
double scan_width(const std::vector<int>& open, int centre, const std::array<double, 64>& ins);

struct Alignment {
    int latency = -1;
    long errors = 0, compared = 0;
    bool unique = false;  // no other latency as good
};

// received[i] against sent[i - L] for i in [from, received.size()), L in 0..max_latency
Alignment align(const std::vector<int>& received, const std::vector<int>& sent, long from, int max_latency);

}  // namespace model

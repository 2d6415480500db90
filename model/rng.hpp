// rng: the model's one random source, normal draws by the polar form of Box-Muller on
// mt19937_64.
// Written out so that a seed gives the same numbers with any standard library.
#pragma once
#include <cmath>
#include <cstdint>
#include <random>

namespace model {

class Rng {
public:
    explicit Rng(uint64_t seed) : engine_(seed) {}

    // uniform in (0, 1): 53 random bits, never 0
    double uniform() { return ((engine_() >> 11) + 0.5) * (1.0 / 9007199254740992.0); }

    // standard normal, two at a time: a point in the unit disc, scaled
    double normal() {
        if (have_spare_) {
            have_spare_ = false;
            return spare_;
        }
        double x, y, s;
        do {
            x = 2.0 * uniform() - 1.0;
            y = 2.0 * uniform() - 1.0;
            s = x * x + y * y;
        } while (s >= 1.0 || s == 0.0);
        double f = std::sqrt(-2.0 * std::log(s) / s);
        spare_ = y * f;
        have_spare_ = true;
        return x * f;
    }

private:
    std::mt19937_64 engine_;
    bool have_spare_ = false;
    double spare_ = 0;
};

}  // namespace model

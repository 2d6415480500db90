// args: "--name value" options of the model's commands; anything unknown or unreadable fails
#pragma once
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <stdexcept>
#include <string>

namespace model {

class Args {
public:
    Args(int argc, char** argv, int first, const std::set<std::string>& known) {
        for (int k = first; k < argc; ++k) {
            std::string a = argv[k];
            if (a.rfind("--", 0) != 0 || !known.count(a.substr(2))) throw std::runtime_error("unknown option " + a);
            if (k + 1 >= argc) throw std::runtime_error(a + " needs a value");
            values_[a.substr(2)] = argv[++k];
        }
    }
    bool has(const std::string& n) const { return values_.count(n) != 0; }
    std::string text(const std::string& n, const std::string& fallback = "") const {
        auto it = values_.find(n);
        if (it != values_.end()) return it->second;
        if (fallback.empty()) throw std::runtime_error("--" + n + " is required");
        return fallback;
    }
    double real(const std::string& n, double fallback) const {
        if (!has(n)) return fallback;
        std::string s = values_.at(n);
        errno = 0;
        char* end = nullptr;
        double x = std::strtod(s.c_str(), &end);
        if (s.empty() || *end || errno || !std::isfinite(x))
            throw std::runtime_error("--" + n + ": '" + s + "' is not a number");
        return x;
    }
    long integer(const std::string& n, long fallback) const {
        double x = real(n, (double)fallback);
        if (x != std::floor(x)) throw std::runtime_error("--" + n + " must be an integer");
        return (long)x;
    }
    long required_integer(const std::string& n) const {
        if (!has(n)) throw std::runtime_error("--" + n + " is required");
        return integer(n, 0);
    }

private:
    std::map<std::string, std::string> values_;
};

}  // namespace model

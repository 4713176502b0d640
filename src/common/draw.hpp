// Seeded uniform draws shared by the playback and the probe
#pragma once

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <random>

namespace zoset {

// Deterministic uniform draw in (0, 1), the same on every libstdc++
struct Draw {
    std::mt19937 engine;
    explicit Draw(unsigned seed) : engine(seed) {}
    double operator()() { return (static_cast<double>(engine()) + 0.5) / 4294967296.0; }
    double log_between(double low, double high) { return std::clamp(low * std::pow(high / low, (*this)()), low, high); }
    double between(double low, double high) { return std::clamp(low + (*this)() * (high - low), low, high); }
    std::size_t index(std::size_t count)
    {
        return std::min<std::size_t>(count - 1, static_cast<std::size_t>((*this)() * count));
    }
};

}  // namespace zoset

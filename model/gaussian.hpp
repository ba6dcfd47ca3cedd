// Seeded Gaussian draws: ziggurat on a 64-bit xorshift generator
#pragma once

#include <array>
#include <cmath>
#include <cstdint>

namespace gyre::model {

class Gaussian {
public:
    explicit Gaussian(uint64_t seed) {
        // Spread the seed, so that nearby seeds give unrelated streams and zero is never the state
        uint64_t z = seed + 0x9e3779b97f4a7c15ull;
        z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
        z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
        state_ = (z ^ (z >> 31)) | 1u;

        // Layers of 128 equal areas under exp(-x^2/2), Marsaglia and Tsang
        const double m = 2147483648.0;
        double d = tail_start;
        double t = d;
        const double q = layer_area / std::exp(-0.5 * d * d);
        bound_[0] = static_cast<uint32_t>(d / q * m);
        bound_[1] = 0;
        width_[0] = q / m;
        width_[127] = d / m;
        height_[0] = 1.0;
        height_[127] = std::exp(-0.5 * d * d);
        for (int i = 126; i >= 1; --i) {
            d = std::sqrt(-2.0 * std::log(layer_area / d + std::exp(-0.5 * d * d)));
            bound_[i + 1] = static_cast<uint32_t>(d / t * m);
            t = d;
            height_[i] = std::exp(-0.5 * d * d);
            width_[i] = d / m;
        }
    }

    // One draw of unit sigma
    double operator()() {
        for (;;) {
            const uint64_t bits = next();
            const auto signed_height = static_cast<int32_t>(bits >> 32);
            const int layer = static_cast<int>(bits & 127u);
            const double x = signed_height * width_[layer];
            if (magnitude(signed_height) < bound_[layer])
                return x;

            // Base layer: sample the tail beyond the last layer's edge
            if (layer == 0) {
                double tail, y;
                do {
                    tail = -std::log(uniform()) / tail_start;
                    y = -std::log(uniform());
                } while (y + y < tail * tail);
                return signed_height > 0 ? tail_start + tail : -tail_start - tail;
            }

            // Wedge between the layer's rectangle and the curve
            if (height_[layer] + uniform() * (height_[layer - 1] - height_[layer]) < std::exp(-0.5 * x * x))
                return x;
        }
    }

private:
    static constexpr double tail_start = 3.442619855899;
    static constexpr double layer_area = 9.91256303526217e-3;

    static uint32_t magnitude(int32_t value) {
        return static_cast<uint32_t>(value < 0 ? -static_cast<int64_t>(value) : value);
    }

    uint64_t next() {
        state_ ^= state_ >> 12;
        state_ ^= state_ << 25;
        state_ ^= state_ >> 27;
        return state_ * 0x2545f4914f6cdd1dull;
    }

    // Open interval (0, 1)
    double uniform() { return (static_cast<double>(next() >> 11) + 0.5) * 0x1.0p-53; }

    uint64_t state_;
    std::array<uint32_t, 128> bound_{};
    std::array<double, 128> width_{};
    std::array<double, 128> height_{};
};

}  // namespace gyre::model

// PRBS generators and the duobinary precoder
#pragma once

#include <cstdint>
#include <stdexcept>
#include <vector>

namespace gyre {

// Fibonacci LFSR for x^order + x^tap + 1
class Prbs {
public:
    Prbs(int order, int tap, uint32_t seed) : order_(order), tap_(tap), state_(seed) {
        if (order < 2 || order > 31 || tap < 1 || tap >= order)
            throw std::invalid_argument("prbs: bad polynomial");
        state_ &= mask();
        if (state_ == 0)
            throw std::invalid_argument("prbs: seed must be non-zero");
    }

    int next() {
        const uint32_t bit = ((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1u;
        state_ = ((state_ << 1) | bit) & mask();
        return static_cast<int>(bit);
    }

    std::vector<int> take(size_t count) {
        std::vector<int> bits(count);
        for (auto& b : bits)
            b = next();
        return bits;
    }

    uint32_t period() const { return (1u << order_) - 1u; }

private:
    uint32_t mask() const { return (1u << order_) - 1u; }

    int order_;
    int tap_;
    uint32_t state_;
};

inline Prbs prbs7(uint32_t seed = 0x7f) { return Prbs(7, 6, seed); }
inline Prbs prbs15(uint32_t seed = 0x7fff) { return Prbs(15, 14, seed); }

// Precode p(k) = b(k) xor p(k-1), starting from p(-1) = initial
inline std::vector<int> precode(const std::vector<int>& bits, int initial = 0) {
    std::vector<int> out(bits.size());
    int previous = initial;
    for (size_t k = 0; k < bits.size(); ++k) {
        previous = (bits[k] ^ previous) & 1;
        out[k] = previous;
    }
    return out;
}

// Duobinary symbol y(k) = p(k) + p(k-1) as -1, 0, +1 (levels -H, 0, +H)
inline std::vector<int> duobinary(const std::vector<int>& precoded, int initial = 0) {
    std::vector<int> out(precoded.size());
    int previous = initial;
    for (size_t k = 0; k < precoded.size(); ++k) {
        out[k] = precoded[k] + previous - 1;
        previous = precoded[k];
    }
    return out;
}

}  // namespace gyre

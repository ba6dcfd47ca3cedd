// Free-running PRBS7 checker on the decoded bits
#pragma once

#include <cstdint>

#include "prbs.hpp"

namespace gyre::model {

class Checker {
public:
    // Seed from the next seven bits, then count
    void restart() {
        seeded_ = 0;
        state_ = 0;
        errors_ = 0;
        bits_ = 0;
    }

    // Paused, the reference keeps running but nothing is counted
    void pause(bool paused) { paused_ = paused; }

    void take(uint8_t word) {
        for (int i = 0; i < 8; ++i) {
            const int bit = (word >> i) & 1;
            if (seeded_ < 7) {
                state_ = (state_ << 1) | static_cast<uint32_t>(bit);
                if (++seeded_ == 7)
                    prbs_ = gyre::Prbs(7, 6, state_ ? state_ : 1u);
                continue;
            }
            const bool wrong = prbs_.next() != bit;
            if (paused_)
                continue;
            errors_ += static_cast<uint64_t>(wrong);
            ++bits_;
        }
    }

    uint64_t errors() const { return errors_; }
    uint64_t bits() const { return bits_; }

private:
    int seeded_ = 0;
    uint32_t state_ = 0;
    gyre::Prbs prbs_ = gyre::prbs7();
    uint64_t errors_ = 0;
    uint64_t bits_ = 0;
    bool paused_ = false;
};

}  // namespace gyre::model

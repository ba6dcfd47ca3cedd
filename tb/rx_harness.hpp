// rx_top with a simple three-level source and ideal slicers
#pragma once

#include "Vrx_top.h"
#include "prbs.hpp"

#include <cstdint>
#include <cstdlib>
#include <random>

namespace logic_test {

// Register addresses
enum : uint8_t {
    REG_CONTROL = 0x00,
    REG_STATUS = 0x01,
    REG_CTLE = 0x02,
    REG_TIMEOUTS = 0x03,
    REG_CAL = 0x04,
    REG_LEVEL = 0x05,
    REG_LEVEL_INIT = 0x06,
    REG_MM = 0x07,
    REG_PI_INIT = 0x08,
    REG_MM_LOCK = 0x09,
    REG_SCAN = 0x0a,
    REG_SCAN_STATUS = 0x0b,
    REG_SCAN_CELLS = 0x0c,
    REG_PRBS_ERRORS = 0x10,
    REG_PRBS_BITS = 0x11,
    REG_RULE_VIOLATIONS = 0x12,
    REG_LEVELS = 0x13,
    REG_TRIMS_EVEN = 0x14,
    REG_TRIMS_ODD = 0x15,
    REG_PHASE = 0x16,
    REG_FREQ = 0x17,
};

enum : int { STATE_RESET, STATE_CAL, STATE_LOCK, STATE_CHECK, STATE_RUN, STATE_FAIL };

// Pin formats read back, written here apart from the RTL on purpose
inline int trim_from_pins(unsigned pins) {
    const int magnitude = static_cast<int>(pins & 31u);
    return (pins & 32u) ? -magnitude : magnitude;
}

inline int e_from_pins(unsigned pins) {
    return (pins & 64u) ? static_cast<int>(pins) - 128 : static_cast<int>(pins);
}

inline int pi_from_gray(unsigned gray) {
    unsigned binary = 0;
    for (int bit = 5; bit >= 0; --bit)
        binary |= ((((binary >> (bit + 1)) & 1u) ^ ((gray >> bit) & 1u)) << bit);
    return static_cast<int>(binary);
}

inline int signed_field(uint32_t value, int shift, int width) {
    const int raw = static_cast<int>((value >> shift) & ((1u << width) - 1u));
    return raw >= (1 << (width - 1)) ? raw - (1 << width) : raw;
}

class RxBench {
public:
    enum class Traffic { Prbs7, Random };

    Vrx_top top;
    Traffic traffic = Traffic::Prbs7;
    double level_codes = 40.0;          // H in DAC codes
    double noise_codes = 1.0;           // Gaussian sigma at the slicers
    double common_offset_codes = 0.0;   // CTLE output offset in normal mode
    double offsets[8] = {};             // slicer offsets in trim codes, even_hi even_lo even_err odd_hi odd_lo odd_err,
                                        // then even_zero odd_zero
    long cycles = 0;                    // clk500 cycles
    int largest_pi_step = 0;

    RxBench() : rng_(12345), prbs_(gyre::prbs7()) {
        top.clk2g = 0;
        top.reg_write = 0;
        top.reg_addr = 0;
        top.reg_wdata = 0;
        top.data_in = top.hi_in = top.err_in = top.zero_in = 0;

        // Reset from the first evaluation, with no falling edge on rst_n
        top.rst_n = 0;
        top.eval();
        for (int i = 0; i < 8; ++i)
            step2g();
        top.rst_n = 1;
        top.eval();

        // First register write no earlier than two clk500 cycles after release
        for (int i = 0; i < 8; ++i)
            step2g();
        last_pi_ = pi_from_gray(top.pi_gray);
    }

    int state() const { return top.state; }
    int pi_code() const { return pi_from_gray(top.pi_gray); }

    // One clk500 cycle
    void cycle() {
        const long start = cycles;
        for (int i = 0; i < 8 && cycles == start; ++i)
            step2g();
    }

    void run(long count) {
        for (long i = 0; i < count; ++i)
            cycle();
    }

    // Run until the state is reached or the count runs out
    bool run_until(int wanted, long limit) {
        for (long i = 0; i < limit; ++i) {
            if (state() == wanted)
                return true;
            cycle();
        }
        return state() == wanted;
    }

    void write(uint8_t address, uint32_t value) {
        top.reg_write = 1;
        top.reg_addr = address;
        top.reg_wdata = value;
        cycle();
        top.reg_write = 0;
    }

    uint32_t read(uint8_t address) {
        top.reg_addr = address;
        cycle();
        cycle();
        return top.reg_rdata;
    }

private:
    // Eight UIs at 2 GHz from the current codes, then one clk2g period
    void step2g() {
        unsigned data = 0, hi = 0, err = 0, zero = 0;
        for (int ui = 0; ui < 8; ++ui) {
            const int slicer = (ui & 1) ? 3 : 0;
            const double v = top.ctle_cal ? 0.0 : symbol() * level_codes + common_offset_codes;
            const double d = top.d_code;
            const double e = e_from_pins(top.e_code);
            const unsigned trims[6] = {top.trim_even_hi, top.trim_even_lo, top.trim_even_err,
                                       top.trim_odd_hi, top.trim_odd_lo, top.trim_odd_err};
            const bool upper = v + noise() + offsets[slicer] > d + trim_from_pins(trims[slicer]);
            const bool lower = v + noise() + offsets[slicer + 1] > -d + trim_from_pins(trims[slicer + 1]);
            const bool error = v + noise() + offsets[slicer + 2] > e + trim_from_pins(trims[slicer + 2]);
            const unsigned zero_trim = (ui & 1) ? top.trim_odd_zero : top.trim_even_zero;
            const bool at_zero = v + noise() + offsets[6 + (ui & 1)] > trim_from_pins(zero_trim);
            data |= static_cast<unsigned>(upper ^ lower) << ui;
            hi |= static_cast<unsigned>(upper) << ui;
            err |= static_cast<unsigned>(error) << ui;
            zero |= static_cast<unsigned>(at_zero) << ui;
        }
        top.data_in = static_cast<uint8_t>(data);
        top.hi_in = static_cast<uint8_t>(hi);
        top.err_in = static_cast<uint8_t>(err);
        top.zero_in = static_cast<uint8_t>(zero);

        const bool clk500_before = top.clk500;
        top.clk2g = 1;
        top.eval();
        top.clk2g = 0;
        top.eval();
        if (!clk500_before && top.clk500) {
            ++cycles;
            const int pi = pi_code();
            int step = std::abs(pi - last_pi_);
            if (step > 32)
                step = 64 - step;
            if (step > largest_pi_step)
                largest_pi_step = step;
            last_pi_ = pi;
        }
    }

    // Duobinary symbol of precoded PRBS7 or random bits
    int symbol() {
        const int bit = traffic == Traffic::Prbs7 ? prbs_.next() : static_cast<int>(rng_() & 1u);
        const int precoded = bit ^ precoded_;
        const int level = precoded + precoded_ - 1;
        precoded_ = precoded;
        return level;
    }

    double noise() { return noise_codes * gauss_(rng_); }

    std::mt19937_64 rng_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    gyre::Prbs prbs_;
    int precoded_ = 0;
    int last_pi_ = 0;
};

}  // namespace logic_test

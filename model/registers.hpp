// Register map of rx_top, as rtl/registers.md gives it
#pragma once

#include <cstdint>

namespace gyre::model::reg {

constexpr uint8_t control = 0x00;
constexpr uint8_t status = 0x01;
constexpr uint8_t ctle = 0x02;
constexpr uint8_t timeouts = 0x03;
constexpr uint8_t cal = 0x04;
constexpr uint8_t level = 0x05;
constexpr uint8_t level_init = 0x06;
constexpr uint8_t mm = 0x07;
constexpr uint8_t pi_init = 0x08;
constexpr uint8_t mm_lock = 0x09;
constexpr uint8_t scan = 0x0a;
constexpr uint8_t scan_status = 0x0b;
constexpr uint8_t scan_cells = 0x0c;
constexpr uint8_t prbs_errors = 0x10;
constexpr uint8_t prbs_bits = 0x11;
constexpr uint8_t rule_violations = 0x12;
constexpr uint8_t levels = 0x13;
constexpr uint8_t trims_even = 0x14;
constexpr uint8_t trims_odd = 0x15;
constexpr uint8_t phase = 0x16;
constexpr uint8_t freq = 0x17;

// CONTROL bits
constexpr uint32_t run = 1u << 0;
constexpr uint32_t check_rules = 1u << 1;
constexpr uint32_t clear_counts = 1u << 2;

// SCAN_STATUS bits
constexpr uint32_t scan_busy = 1u << 0;
constexpr uint32_t scan_ready = 1u << 1;

// Signed field of width bits at shift
inline int signed_field(uint32_t value, int shift, int width) {
    const uint32_t mask = (1u << width) - 1u;
    const uint32_t bits = (value >> shift) & mask;
    return bits & (1u << (width - 1)) ? static_cast<int>(bits) - static_cast<int>(mask + 1u) : static_cast<int>(bits);
}

inline int unsigned_field(uint32_t value, int shift, int width) {
    return static_cast<int>((value >> shift) & ((1u << width) - 1u));
}

// PHASE register in PI codes, 2^-20 code a step
inline double phase_codes(uint32_t value) {
    return unsigned_field(value, 0, 26) / 1048576.0;
}

}  // namespace gyre::model::reg

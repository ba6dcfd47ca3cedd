// Register fields and the pin bits that the analog blocks take
#include "codes.hpp"

#include <stdexcept>

namespace gyre::model {

const std::array<Field, bus_count> fields{{
    {"pi", 6, Format::gray, 0, 63},
    {"d", 6, Format::binary, 0, 63},
    {"e", 7, Format::twos_complement, -64, 63},
    {"trim_even_hi", 6, Format::sign_magnitude, -31, 31},
    {"trim_even_lo", 6, Format::sign_magnitude, -31, 31},
    {"trim_even_err", 6, Format::sign_magnitude, -31, 31},
    {"trim_odd_hi", 6, Format::sign_magnitude, -31, 31},
    {"trim_odd_lo", 6, Format::sign_magnitude, -31, 31},
    {"trim_odd_err", 6, Format::sign_magnitude, -31, 31},
    {"ctle", 2, Format::binary, 0, 3},
    {"trim_even_zero", 6, Format::sign_magnitude, -31, 31},
    {"trim_odd_zero", 6, Format::sign_magnitude, -31, 31},
}};

uint32_t to_pins(const Field& field, int value) {
    if (value < field.lowest || value > field.highest)
        throw std::out_of_range(std::string(field.name) + " value " + std::to_string(value) + " outside " +
                                std::to_string(field.lowest) + " to " + std::to_string(field.highest));
    const uint32_t mask = (1u << field.width) - 1u;
    const auto bits = static_cast<uint32_t>(value);
    switch (field.format) {
    case Format::binary:
        return bits;
    case Format::gray:
        return bits ^ (bits >> 1);
    case Format::sign_magnitude:
        return value < 0 ? (1u << (field.width - 1)) | static_cast<uint32_t>(-value) : bits;
    case Format::twos_complement:
        return bits & mask;
    }
    throw std::logic_error("unknown pin format");
}

int from_pins(const Field& field, uint32_t pins) {
    const uint32_t mask = (1u << field.width) - 1u;
    if (pins > mask)
        throw std::out_of_range(std::string(field.name) + " pins " + std::to_string(pins) + " wider than " +
                                std::to_string(field.width) + " bits");
    const uint32_t sign = 1u << (field.width - 1);
    switch (field.format) {
    case Format::binary:
        return static_cast<int>(pins);
    case Format::gray: {
        uint32_t bits = pins;
        for (uint32_t shift = pins >> 1; shift != 0; shift >>= 1)
            bits ^= shift;
        return static_cast<int>(bits);
    }
    case Format::sign_magnitude: {
        const int magnitude = static_cast<int>(pins & (sign - 1u));
        return pins & sign ? -magnitude : magnitude;
    }
    case Format::twos_complement:
        return pins & sign ? static_cast<int>(pins) - static_cast<int>(mask + 1u) : static_cast<int>(pins);
    }
    throw std::logic_error("unknown pin format");
}

Codes pins_of(const Codes& registers) {
    Codes pins;
    for (int bus = 0; bus < bus_count; ++bus)
        pins.value[bus] = static_cast<int>(to_pins(fields[bus], registers.value[bus]));
    pins.cal = registers.cal;
    return pins;
}

Codes registers_of(const Codes& pins) {
    Codes registers;
    for (int bus = 0; bus < bus_count; ++bus)
        registers.value[bus] = from_pins(fields[bus], static_cast<uint32_t>(pins.value[bus]));
    registers.cal = pins.cal;
    return registers;
}

std::string bit_string(const Field& field, uint32_t pins) {
    std::string text;
    for (int bit = field.width - 1; bit >= 0; --bit)
        text += (pins >> bit) & 1u ? '1' : '0';
    return text;
}

}  // namespace gyre::model

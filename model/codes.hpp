// Register fields and the pin bits that the analog blocks take
#pragma once

#include <array>
#include <cstdint>
#include <string>

namespace gyre::model {

enum class Format { binary, gray, sign_magnitude, twos_complement };

struct Field {
    const char* name;
    int width;
    Format format;
    int lowest;
    int highest;
};

// Every coded pin bus, in the order of Codes below
enum Bus {
    pi,
    d,
    e,
    trim_even_hi,
    trim_even_lo,
    trim_even_err,
    trim_odd_hi,
    trim_odd_lo,
    trim_odd_err,
    ctle,
    trim_even_zero,
    trim_odd_zero
};
constexpr int bus_count = 12;
extern const std::array<Field, bus_count> fields;

// Register value to pin bits and back; each throws on a value outside the field
uint32_t to_pins(const Field& field, int value);
int from_pins(const Field& field, uint32_t pins);

// One value a bus, either as register fields or as pin bits
struct Codes {
    std::array<int, bus_count> value{};
    bool cal = false;

    int& operator[](Bus bus) { return value[bus]; }
    int operator[](Bus bus) const { return value[bus]; }
};

Codes pins_of(const Codes& registers);
Codes registers_of(const Codes& pins);

// Pin bits as a string of 0 and 1, most significant first
std::string bit_string(const Field& field, uint32_t pins);

}  // namespace gyre::model

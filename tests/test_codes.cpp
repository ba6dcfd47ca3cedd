// Register fields to pin bits
#include <string>

#include "codes.hpp"
#include "test_registry.hpp"

using gyre::test::check;
using gyre::test::throws;
namespace model = gyre::model;

namespace {

// Pin pattern, written by hand, and the register value it carries
void expect(model::Bus bus, int value, const std::string& pins) {
    const model::Field& field = model::fields[bus];
    const uint32_t got = model::to_pins(field, value);
    check(model::bit_string(field, got) == pins, std::string(field.name) + " " + std::to_string(value) + " gave " +
                                                     model::bit_string(field, got) + ", want " + pins);
    check(model::from_pins(field, std::stoul(pins, nullptr, 2)) == value,
          std::string(field.name) + " pins " + pins + " did not read back as " + std::to_string(value));
}

}  // namespace

TEST_CASE("codes: PI code in Gray at the pins") {
    expect(model::Bus::pi, 0, "000000");
    expect(model::Bus::pi, 21, "011111");
    expect(model::Bus::pi, 31, "010000");
    expect(model::Bus::pi, 32, "110000");
    expect(model::Bus::pi, 63, "100000");
}

TEST_CASE("codes: trims in sign and magnitude") {
    for (int bus = model::Bus::trim_even_hi; bus <= model::Bus::trim_odd_err; ++bus) {
        const auto trim = static_cast<model::Bus>(bus);
        expect(trim, -3, "100011");
        expect(trim, 0, "000000");
        expect(trim, 1, "000001");
        expect(trim, -31, "111111");
        expect(trim, 31, "011111");
    }
    check(model::from_pins(model::fields[model::Bus::trim_odd_lo], 0x20) == 0, "negative zero trim reads as 0");
}

TEST_CASE("codes: E in two's complement, D and CTLE unsigned") {
    expect(model::Bus::e, -1, "1111111");
    expect(model::Bus::e, -64, "1000000");
    expect(model::Bus::e, 63, "0111111");
    expect(model::Bus::e, 0, "0000000");
    expect(model::Bus::d, 0, "000000");
    expect(model::Bus::d, 63, "111111");
    expect(model::Bus::ctle, 0, "00");
    expect(model::Bus::ctle, 3, "11");
}

TEST_CASE("codes: every value survives the round trip") {
    for (const auto& field : model::fields)
        for (int value = field.lowest; value <= field.highest; ++value)
            check(model::from_pins(field, model::to_pins(field, value)) == value,
                  std::string(field.name) + " " + std::to_string(value) + " did not survive");
}

TEST_CASE("codes: values outside a field are refused") {
    throws([] { model::to_pins(model::fields[model::Bus::pi], 64); }, "PI 64");
    throws([] { model::to_pins(model::fields[model::Bus::trim_even_hi], -32); }, "trim -32");
    throws([] { model::to_pins(model::fields[model::Bus::e], 64); }, "E 64");
    throws([] { model::to_pins(model::fields[model::Bus::e], -65); }, "E -65");
    throws([] { model::to_pins(model::fields[model::Bus::d], -1); }, "D -1");
    throws([] { model::from_pins(model::fields[model::Bus::e], 128); }, "E pins 128");
}

TEST_CASE("codes: whole code sets convert both ways") {
    model::Codes registers;
    registers[model::Bus::pi] = 21;
    registers[model::Bus::e] = -1;
    registers[model::Bus::trim_odd_err] = -3;
    registers[model::Bus::d] = 40;
    const model::Codes pins = model::pins_of(registers);
    check(pins[model::Bus::pi] == 31 && pins[model::Bus::e] == 127 && pins[model::Bus::trim_odd_err] == 35 &&
              pins[model::Bus::d] == 40,
          "pin values of a whole code set");
    check(model::registers_of(pins).value == registers.value, "whole code set round trip");
}

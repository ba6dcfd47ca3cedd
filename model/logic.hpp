// The receive logic as the link model sees it
#pragma once

#include <cstdint>
#include <memory>

#include "codes.hpp"
#include "link.hpp"

namespace gyre::model {

// Sequencer states at the state pins
enum State { reset_state, cal_state, lock_state, check_state, run_state, fail_state };
const char* state_name(int state);

class Logic {
public:
    virtual ~Logic() = default;

    virtual void hold_reset(bool asserted) = 0;

    // One clk2g cycle taking one word
    virtual void cycle(const Word& word) = 0;

    // Codes at the pins, as pin bits
    virtual Codes pins() const = 0;
    virtual int state() const = 0;
    virtual bool clk500() const = 0;

    virtual void drive_port(bool write, uint8_t address, uint32_t data) = 0;
    virtual uint32_t read_data() const = 0;
};

// rx_top through Verilator; throws when the build holds no rtl
std::unique_ptr<Logic> make_verilated_logic();
bool verilated_logic_built();

// Fixed codes from the caller, for runs without the logic; it has no registers
class FixedLogic : public Logic {
public:
    explicit FixedLogic(const Codes& registers) : pins_(pins_of(registers)) {}

    void set(const Codes& registers) { pins_ = pins_of(registers); }

    void hold_reset(bool) override {}
    void cycle(const Word&) override { divider_ = (divider_ + 1) & 3; }
    Codes pins() const override { return pins_; }
    int state() const override { return run_state; }
    bool clk500() const override { return divider_ < 2; }
    void drive_port(bool, uint8_t, uint32_t) override {}
    uint32_t read_data() const override { return 0; }

private:
    Codes pins_;
    int divider_ = 0;
};

}  // namespace gyre::model

// rx_top through Verilator
#include <memory>

#include "Vrx_top.h"
#include "logic.hpp"
#include "verilated.h"

namespace gyre::model {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vrx_top>(context_.get())) {
        top_->clk2g = 0;
        top_->rst_n = 1;
        top_->reg_write = 0;
        top_->reg_addr = 0;
        top_->reg_wdata = 0;
        top_->data_in = 0;
        top_->hi_in = 0;
        top_->err_in = 0;
        top_->eval();
    }

    ~VerilatedLogic() override { top_->final(); }

    void hold_reset(bool asserted) override {
        top_->rst_n = asserted ? 0 : 1;
        top_->eval();
    }

    // Inputs change while clk2g is low and are taken on its rising edge
    void cycle(const Word& word) override {
        top_->data_in = word.data;
        top_->hi_in = word.hi;
        top_->err_in = word.err;
        top_->zero_in = word.zero;
        top_->clk2g = 1;
        top_->eval();
        top_->clk2g = 0;
        top_->eval();
    }

    Codes pins() const override {
        Codes pins;
        pins[Bus::pi] = top_->pi_gray;
        pins[Bus::d] = top_->d_code;
        pins[Bus::e] = top_->e_code;
        pins[Bus::trim_even_hi] = top_->trim_even_hi;
        pins[Bus::trim_even_lo] = top_->trim_even_lo;
        pins[Bus::trim_even_err] = top_->trim_even_err;
        pins[Bus::trim_odd_hi] = top_->trim_odd_hi;
        pins[Bus::trim_odd_lo] = top_->trim_odd_lo;
        pins[Bus::trim_odd_err] = top_->trim_odd_err;
        pins[Bus::ctle] = top_->ctle_pk;
        pins[Bus::trim_even_zero] = top_->trim_even_zero;
        pins[Bus::trim_odd_zero] = top_->trim_odd_zero;
        pins.cal = top_->ctle_cal;
        return pins;
    }

    int state() const override { return top_->state; }
    bool clk500() const override { return top_->clk500; }

    void drive_port(bool write, uint8_t address, uint32_t data) override {
        top_->reg_write = write ? 1 : 0;
        top_->reg_addr = address;
        top_->reg_wdata = data;
    }

    uint32_t read_data() const override { return top_->reg_rdata; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_top> top_;
};

}  // namespace

bool verilated_logic_built() { return true; }

std::unique_ptr<Logic> make_verilated_logic() { return std::make_unique<VerilatedLogic>(); }

}  // namespace gyre::model

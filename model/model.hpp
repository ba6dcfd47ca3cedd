// Link model with the logic in the loop
#pragma once

#include <cstdint>
#include <memory>

#include "checker.hpp"
#include "link.hpp"
#include "logic.hpp"

namespace gyre::model {

class Model {
public:
    Model(const Params& params, const LinkOptions& options, Pattern pattern, std::unique_ptr<Logic> logic);

    // Reset pulse of some clk2g cycles, with the link running
    void reset(int cycles = 16);

    // Register port, clk500 domain
    void write(uint8_t address, uint32_t value);
    uint32_t read(uint8_t address);

    // Words of 8 UI; the codes that the logic drives after a word act from the next word on
    void run_words(uint64_t words);
    void run_ui(uint64_t ui) { run_words((ui + 7) / 8); }

    // Run until the state pins show one of the two states, at most this many clk500 cycles
    int run_until(int first, int second, uint64_t cycles);

    int state() const { return logic_->state(); }
    Codes pins() const { return logic_->pins(); }
    Codes codes() const { return registers_of(logic_->pins()); }
    uint64_t words() const { return words_; }

    Link& link() { return link_; }
    Logic& logic() { return *logic_; }
    Checker& checker() { return checker_; }

private:
    void step();
    void wait_edges(int edges);

    Link link_;
    std::unique_ptr<Logic> logic_;
    Checker checker_;
    uint64_t words_ = 0;
};

}  // namespace gyre::model

// Link model with the logic in the loop
#include "model.hpp"

#include <stdexcept>

namespace gyre::model {

const char* state_name(int state) {
    static const char* names[] = {"RESET", "CAL", "LOCK", "CHECK", "RUN", "FAIL"};
    return state >= 0 && state < 6 ? names[state] : "unknown";
}

Model::Model(const Params& params, const LinkOptions& options, Pattern pattern, std::unique_ptr<Logic> logic)
    : link_(params, options, std::move(pattern)), logic_(std::move(logic)) {
    if (!logic_)
        throw std::invalid_argument("model: no logic given");
    logic_->drive_port(false, 0, 0);
    link_.apply(logic_->pins());
}

void Model::step() {
    const Word word = link_.next_word();
    checker_.take(word.data);
    logic_->cycle(word);
    link_.apply(logic_->pins());
    ++words_;
}

void Model::run_words(uint64_t words) {
    for (uint64_t w = 0; w < words; ++w)
        step();
}

// Verilator starts every flip-flop at zero, so the logic's synchronised reset must rise before it can fall
void Model::reset(int cycles) {
    logic_->hold_reset(false);
    run_words(8);
    logic_->hold_reset(true);
    run_words(static_cast<uint64_t>(cycles));
    logic_->hold_reset(false);
    run_words(8);
}

// Step until clk500 has risen this many times
void Model::wait_edges(int edges) {
    for (int seen = 0, guard = 0; seen < edges; ++guard) {
        if (guard > 16 * edges)
            throw std::runtime_error("model: clk500 does not toggle");
        const bool before = logic_->clk500();
        step();
        if (!before && logic_->clk500())
            ++seen;
    }
}

void Model::write(uint8_t address, uint32_t value) {
    logic_->drive_port(true, address, value);
    wait_edges(1);
    logic_->drive_port(false, address, 0);
    wait_edges(1);
}

uint32_t Model::read(uint8_t address) {
    logic_->drive_port(false, address, 0);
    wait_edges(2);
    return logic_->read_data();
}

int Model::run_until(int first, int second, uint64_t cycles) {
    for (uint64_t c = 0; c < cycles; ++c) {
        const int now = logic_->state();
        if (now == first || now == second)
            return now;
        run_words(4);
    }
    return logic_->state();
}

}  // namespace gyre::model

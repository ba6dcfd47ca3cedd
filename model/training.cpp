// Training sequences on the model
#include "training.hpp"

#include <cmath>
#include <stdexcept>

#include "registers.hpp"

namespace gyre::model {

namespace {

// Pins, status and the level loops' register as they stand
void read_loops(Model& model, Lock& lock) {
    lock.pins = model.pins();
    const uint32_t status = model.read(reg::status);
    lock.cause = reg::unsigned_field(status, 4, 4);
    lock.retried = (status >> 9) & 1u;
    const uint32_t levels = model.read(reg::levels);
    lock.e_plus = reg::signed_field(levels, 0, 7);
    lock.e_minus = reg::signed_field(levels, 8, 7);
    lock.d = reg::unsigned_field(levels, 16, 6);
    lock.common_trim = reg::signed_field(levels, 24, 6);
    lock.freq_codes = reg::signed_field(model.read(reg::freq), 0, 20) / 1048576.0;
}

}  // namespace

Lock train(Model& model, int ctle_code, uint64_t max_cycles, const std::vector<Write>& writes) {
    // Start from reset with the registers and the CTLE code written
    model.reset();
    for (const Write& write : writes)
        model.write(write.address, write.value);
    model.write(reg::ctle, static_cast<uint32_t>(ctle_code));
    const uint64_t start = model.words();
    model.write(reg::control, reg::run);

    // Wait for the sequencer to stop
    model.run_until(run_state, fail_state, max_cycles);
    Lock lock;
    lock.cycles = (model.words() - start) / 4;
    lock.state = model.state();
    lock.locked = lock.state == run_state;
    read_loops(model, lock);
    return lock;
}

Lock settle(Model& model, const Lock& lock, uint64_t cycles) {
    model.run_words(4 * cycles);
    Lock settled = lock;
    settled.cycles = lock.cycles + cycles;
    settled.state = model.state();
    settled.locked = settled.state == run_state;
    read_loops(model, settled);
    return settled;
}


std::vector<Write> parse_writes(const std::string& text) {
    std::vector<Write> writes;
    size_t start = 0;
    while (start < text.size()) {
        size_t end = text.find(',', start);
        if (end == std::string::npos)
            end = text.size();
        const std::string item = text.substr(start, end - start);
        const size_t equals = item.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == item.size())
            throw std::invalid_argument("register write '" + item + "' is not ADDRESS=VALUE");
        size_t used = 0;
        const unsigned long address = std::stoul(item.substr(0, equals), &used, 0);
        if (used != equals || address > 0xff)
            throw std::invalid_argument("bad register address in '" + item + "'");
        const std::string value_text = item.substr(equals + 1);
        const unsigned long value = std::stoul(value_text, &used, 0);
        if (used != value_text.size() || value > 0xffffffffUL)
            throw std::invalid_argument("bad register value in '" + item + "'");
        writes.push_back({static_cast<uint8_t>(address), static_cast<uint32_t>(value)});
        start = end + 1;
    }
    if (writes.empty() || text.back() == ',')
        throw std::invalid_argument("empty register write list");
    return writes;
}

Count check(Model& model, uint64_t bits, const std::function<void()>& middle) {
    model.write(reg::control, reg::run | reg::clear_counts);
    model.checker().restart();
    model.link().estimate().clear();

    // Even phase against the far end's symbols, unwrapped, so that a slip shows as a step of a UI
    const Params& params = model.link().params();
    const double period = 2.0 * params.ui_ps;
    auto phase_now = [&] {
        return model.link().sampling_ps() - static_cast<double>(model.link().periods()) * period +
               params.slicer_aperture_ps[0];
    };
    double low = phase_now();
    double high = low;
    double sum = 0.0;
    uint64_t reads = 0;

    // Run in slices until the logic's checker has counted enough bits
    Count count;
    const uint64_t slice = middle ? std::min<uint64_t>(1u << 20, std::max<uint64_t>(bits / 2, 256)) : 1u << 20;
    bool middle_done = !middle;
    uint64_t target = bits;
    for (int guard = 0; count.bits < target && guard < 64; ++guard) {
        // Bits that the logic counts inside middle's span lengthen the run, so that those outside it reach bits
        if (!middle_done && count.bits >= bits / 2) {
            middle();
            middle_done = true;
            const uint64_t inside = model.read(reg::prbs_bits) - count.bits;
            target += inside;
            count.middle_bits = inside;
        }
        const uint64_t left = target - count.bits;
        const uint64_t words = (std::max<uint64_t>(std::min(left, slice), 256) + 7) / 8;
        for (uint64_t done = 0; done < words; done += 64) {
            model.run_words(std::min<uint64_t>(64, words - done));
            const double phase = phase_now();
            low = std::min(low, phase);
            high = std::max(high, phase);
            sum += phase;
            ++reads;
        }
        count.bits = model.read(reg::prbs_bits);
    }
    const double mean = std::fmod(sum / static_cast<double>(std::max<uint64_t>(reads, 1)), params.ui_ps);
    count.phase_ps = mean < 0.0 ? mean + params.ui_ps : mean;
    count.wander_ps = high - low;
    count.errors = model.read(reg::prbs_errors);
    count.rule_violations = model.read(reg::rule_violations);
    count.reference_errors = model.checker().errors();
    count.reference_bits = model.checker().bits();
    count.stayed = model.state() == run_state;
    const auto& estimate = model.link().estimate();
    count.ber_log10 = estimate.log10_sum() - std::log10(std::max<double>(1.0, estimate.decisions() / 2.0));
    return count;
}

double average_phase(Model& model, int reads) {
    double first = 0.0;
    double sum = 0.0;
    for (int i = 0; i < reads; ++i) {
        const double phase = reg::phase_codes(model.read(reg::phase));
        if (i == 0)
            first = phase;
        sum += std::remainder(phase - first, 64.0);
    }
    const double mean = std::fmod(first + sum / reads, 64.0);
    return mean < 0.0 ? mean + 64.0 : mean;
}

LanePattern LanePattern::generated(size_t bits, size_t settle) {
    LanePattern lane;
    auto& symbols = lane.symbols;
    symbols.ui = 62.5e-12;
    symbols.first_edge = 62.5e-12;
    symbols.settle = settle;
    symbols.bit = gyre::prbs7(0x22).take(bits);
    symbols.precoded = gyre::precode(symbols.bit);
    symbols.level = gyre::duobinary(symbols.precoded);
    return lane;
}

Pattern LanePattern::pattern() const {
    Pattern pattern(0x22, neighbour_seeds);
    pattern.lead_with(symbols.bit, symbols.precoded);
    return pattern;
}

std::array<std::vector<int>, neighbour_count> LanePattern::neighbour_bits() const {
    std::array<std::vector<int>, neighbour_count> bits;
    if (!quiet_neighbours)
        for (int n = 0; n < neighbour_count; ++n)
            bits[n] = gyre::prbs15(neighbour_seeds[n]).take(symbols.count());
    return bits;
}

gyre::Eye model_eye(const Params& params, int ctle_code, const LanePattern& lane) {
    const auto& symbols = lane.symbols;
    if (std::fabs(symbols.ui * 1e12 - params.ui_ps) > 1e-6)
        throw std::runtime_error("the pattern's UI of " + std::to_string(symbols.ui * 1e12) +
                                 " ps differs from the parameters' " + std::to_string(params.ui_ps) + " ps");
    const Trace trace = slicer_waveform(params, ctle_code, symbols.precoded, lane.neighbour_bits(),
                                        symbols.first_edge * 1e12, 0.25);
    gyre::EyeSearch search;
    search.from_ui = symbols.settle;
    search.to_ui = symbols.count() - 16;
    return gyre::measure_eye(trace, symbols.ui, symbols.first_edge, symbols.level, search);
}

}  // namespace gyre::model

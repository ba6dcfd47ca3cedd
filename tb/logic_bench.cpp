// Logic bench: rx_top's loops closed around the link model

#include <algorithm>
#include <cstdlib>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include "cli.hpp"
#include "model.hpp"
#include "registers.hpp"
#include "scan.hpp"
#include "training.hpp"

namespace model = gyre::model;

namespace {

constexpr uint64_t train_cycles = 200000;
constexpr uint64_t checked_bits = 200000;

// Logic that passes everything to an inner logic, for the wrappers below to intercept
class PassLogic : public model::Logic {
public:
    explicit PassLogic(std::unique_ptr<model::Logic> inner) : inner_(std::move(inner)) {}

    void hold_reset(bool asserted) override { inner_->hold_reset(asserted); }
    void cycle(const model::Word& word) override { inner_->cycle(word); }
    model::Codes pins() const override { return inner_->pins(); }
    int state() const override { return inner_->state(); }
    bool clk500() const override { return inner_->clk500(); }
    void drive_port(bool write, uint8_t address, uint32_t data) override { inner_->drive_port(write, address, data); }
    uint32_t read_data() const override { return inner_->read_data(); }

protected:
    std::unique_ptr<model::Logic> inner_;
};

// Logic that flips chosen data bits on their way in, for a planted error burst
class BurstLogic : public PassLogic {
public:
    using PassLogic::PassLogic;

    void plant(uint64_t word, uint8_t mask) { flips_.push_back({cycles_ + word, mask}); }

    void cycle(const model::Word& word) override {
        model::Word taken = word;
        for (const auto& flip : flips_)
            if (flip.word == cycles_)
                taken.data ^= flip.mask;
        ++cycles_;
        inner_->cycle(taken);
    }

private:
    struct Flip {
        uint64_t word;
        uint8_t mask;
    };

    std::vector<Flip> flips_;
    uint64_t cycles_ = 0;
};

// Logic that keeps the largest step of the PI code from one clk500 edge to the next
class PiWatch : public PassLogic {
public:
    using PassLogic::PassLogic;

    void watch() {
        largest_ = 0;
        steps_ = 0;
        last_ = code();
    }
    int largest() const { return largest_; }
    uint64_t steps() const { return steps_; }

    void cycle(const model::Word& word) override {
        const bool before = inner_->clk500();
        inner_->cycle(word);
        if (before || !inner_->clk500())
            return;
        const int now = code();
        int step = std::abs(now - last_);
        step = std::min(step, 64 - step);
        largest_ = std::max(largest_, step);
        steps_ += step != 0;
        last_ = now;
    }

private:
    int code() const { return model::registers_of(inner_->pins())[model::Bus::pi]; }

    int largest_ = 0;
    int last_ = 0;
    uint64_t steps_ = 0;
};

struct Bench {
    model::Params params;
    model::LinkOptions link;
    int cases = 0;
    int failures = 0;
    std::vector<std::string> misses;

    void result(const std::string& name, bool pass, const std::string& detail) {
        ++cases;
        if (!pass) {
            ++failures;
            misses.push_back(name);
        }
        std::printf("case %-24s %s  %s\n", name.c_str(), pass ? "pass" : "MISS", detail.c_str());
        std::fflush(stdout);
    }
};

std::string format(const char* pattern, double a = 0, double b = 0, double c = 0, double d = 0, double e = 0) {
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d, e);
    return text;
}

// Reset, write the registers that a case sets, start training and wait for RUN or FAIL
int start(model::Model& run, const std::vector<std::pair<uint8_t, uint32_t>>& writes, uint64_t cycles) {
    run.reset();
    for (const auto& [address, value] : writes)
        run.write(address, value);
    run.write(model::reg::control, model::reg::run);
    return run.run_until(model::run_state, model::fail_state, cycles);
}

int pi_code(const model::Model& run) { return run.codes()[model::Bus::pi]; }

// Lock from every eighth PI code; cases on other pulses than the bench's carry their corner in the name
void lock_cases(Bench& bench, const model::Params& params, const std::string& label, double ppm) {
    for (int code = 0; code < 64; code += 8) {
        model::LinkOptions link = bench.link;
        link.ppm = ppm;
        model::Model run(params, link, model::Pattern(0x22, {0x1234, 0x4321}), model::make_verilated_logic());
        const int state = start(run, {{model::reg::pi_init, static_cast<uint32_t>(code)}}, train_cycles);
        model::Count count;
        if (state == model::run_state)
            count = model::check(run, checked_bits);
        const uint32_t status = run.read(model::reg::status);
        const bool pass = state == model::run_state && count.stayed && count.errors == 0 && count.bits >= checked_bits;
        bench.result(label + format(ppm > 0 ? "lock_plus_%02.0f" : "lock_minus_%02.0f", code), pass,
                     format("state %.0f, cause %.0f, %.0f errors in %.0f bits, PI %.0f", state,
                            model::reg::unsigned_field(status, 4, 4), static_cast<double>(count.errors),
                            static_cast<double>(count.bits), pi_code(run)));
    }
}

void calibration_cannot_succeed(Bench& bench) {
    // odd_lo offset beyond the trim's reach
    model::Params params = bench.params;
    const double reach = std::max(params.trim_mv[4][31], -params.trim_mv[4][63]);
    params.slicer_offset_mv[4] = -(reach + 20.0);
    model::Model run(params, bench.link, model::Pattern(0x22, {0x1234, 0x4321}), model::make_verilated_logic());
    const int state = start(run, {}, train_cycles);
    const int cause = model::reg::unsigned_field(run.read(model::reg::status), 4, 4);
    bench.result("cal_cannot_succeed", state == model::fail_state && cause == 8 + 4,
                 format("odd_lo offset %.1f mV against a trim reach of %.1f mV: state %.0f, cause %.0f (12 names odd_lo)",
                        params.slicer_offset_mv[4], reach, state, cause));
}

void ctle_offset(Bench& bench, double offset_mv) {
    model::Params params = bench.params;
    params.ctle_offset_mv = offset_mv;
    model::Model run(params, bench.link, model::Pattern(0x22, {0x1234, 0x4321}), model::make_verilated_logic());
    const int state = start(run, {}, train_cycles);
    model::Count count;
    if (state == model::run_state)
        count = model::check(run, checked_bits);
    const uint32_t levels = run.read(model::reg::levels);
    const int e_plus = model::reg::signed_field(levels, 0, 7);
    const int e_minus = model::reg::signed_field(levels, 8, 7);
    const int common = model::reg::signed_field(levels, 24, 6);

    // The levels' midpoint must be within half a DAC code of zero, the trims having taken the offset
    const double midpoint_mv = (params.dac_e_mv[e_plus & 127] + params.dac_e_mv[e_minus & 127]) / 2.0;
    const bool pass = state == model::run_state && count.errors == 0 && count.stayed &&
                      std::abs(e_plus + e_minus) <= 1 && (offset_mv > 0 ? common > 0 : common < 0);
    bench.result(offset_mv > 0 ? "ctle_offset_plus_3sigma" : "ctle_offset_minus_3sigma", pass,
                 format("CTLE offset %+.1f mV: E+ %.0f, E- %.0f, midpoint %+.1f mV, common trim %+.0f", offset_mv, e_plus,
                        e_minus, midpoint_mv, common));
}

void e_at_lock(Bench& bench) {
    model::LinkOptions link = bench.link;
    link.ppm = 200.0;
    model::Model run(bench.params, link, model::Pattern(0x22, {0x1234, 0x4321}), model::make_verilated_logic());
    const int state = start(run, {}, train_cycles);

    // Read both levels every 100 cycles over 20000 cycles in RUN
    int plus_low = 64, plus_high = -65, minus_low = 64, minus_high = -65;
    for (int read = 0; read < 200 && state == model::run_state; ++read) {
        run.run_words(400);
        const uint32_t levels = run.read(model::reg::levels);
        const int e_plus = model::reg::signed_field(levels, 0, 7);
        const int e_minus = model::reg::signed_field(levels, 8, 7);
        plus_low = std::min(plus_low, e_plus);
        plus_high = std::max(plus_high, e_plus);
        minus_low = std::min(minus_low, e_minus);
        minus_high = std::max(minus_high, e_minus);
    }
    const bool pass = state == model::run_state && plus_high - plus_low <= 1 && minus_high - minus_low <= 1;
    bench.result("e_peak_to_peak", pass,
                 format("+200 ppm, E+ %.0f to %.0f, E- %.0f to %.0f over 20000 cycles in RUN", plus_low, plus_high,
                        minus_low, minus_high));
}

void timeout_and_retry(Bench& bench) {
    // LOCK time-out of 1024 cycles, shorter than the levels take to settle
    model::Model run(bench.params, bench.link, model::Pattern(0x22, {0x1234, 0x4321}), model::make_verilated_logic());
    run.reset();
    run.write(model::reg::timeouts, 0x00040120u);
    run.write(model::reg::pi_init, 8);
    run.write(model::reg::control, model::reg::run);

    // Follow the PI code cycle by cycle until FAIL
    int largest_step = 0, longest_walk = 0, walk = 0, walk_start = pi_code(run);
    int previous = pi_code(run);
    for (uint64_t cycle = 0; cycle < 20000 && run.state() != model::fail_state; ++cycle) {
        run.run_words(4);
        const int code = pi_code(run);
        int step = std::abs(code - previous);
        step = std::min(step, 64 - step);
        largest_step = std::max(largest_step, step);
        if (code == ((previous + 1) & 63)) {
            if (walk == 0)
                walk_start = previous;
            longest_walk = std::max(longest_walk, ++walk);
        } else {
            walk = 0;
        }
        previous = code;
    }
    const uint32_t status = run.read(model::reg::status);
    const int cause = model::reg::unsigned_field(status, 4, 4);
    const bool pass = run.state() == model::fail_state && cause == 2 && ((status >> 9) & 1u) && longest_walk >= 16 &&
                      largest_step <= 1;
    bench.result("lock_timeout_retry", pass,
                 format("state %.0f, cause %.0f (2 is LOCK), retried %.0f, ", run.state(), cause, (status >> 9) & 1u) +
                     format("walk of %.0f codes from %.0f, largest step %.0f code a cycle", longest_walk, walk_start,
                            largest_step));
}

void planted_burst(Bench& bench) {
    auto burst = std::make_unique<BurstLogic>(model::make_verilated_logic());
    BurstLogic* logic = burst.get();
    model::Model run(bench.params, bench.link, model::Pattern(0x22, {0x1234, 0x4321}), std::move(burst));
    const int state = start(run, {}, train_cycles);
    if (state != model::run_state) {
        bench.result("planted_burst", false, format("training ended in state %.0f", state));
        return;
    }

    // Clear the counts, then flip 4, 2 and 1 data bits in three 2 GHz words
    run.write(model::reg::control, model::reg::run | model::reg::clear_counts);
    const uint8_t masks[3] = {0x3c, 0x03, 0x80};
    int planted = 0;
    for (int i = 0; i < 3; ++i) {
        logic->plant(1000 + i, masks[i]);
        planted += __builtin_popcount(masks[i]);
    }
    run.run_words(40000);
    const uint32_t errors = run.read(model::reg::prbs_errors);
    const uint32_t bits = run.read(model::reg::prbs_bits);
    bench.result("planted_burst", errors == static_cast<uint32_t>(planted) && run.state() == model::run_state,
                 format("planted %.0f, counted %.0f errors in %.0f bits", planted, errors, bits));
}

// Eye scan with a reader that waits 100 us (50,000 clk500 cycles) before each row
void scan_slow_reader(Bench& bench) {
    model::LinkOptions link = bench.link;
    link.ppm = 200.0;
    model::Model run(bench.params, link, model::Pattern(0x22, {0x1234, 0x4321}), model::make_verilated_logic());
    const int state = start(run, {}, train_cycles);
    if (state != model::run_state) {
        bench.result("scan_slow_reader", false, format("training ended in state %.0f", state));
        return;
    }

    run.write(model::reg::control, model::reg::run | model::reg::clear_counts);
    model::ScanSettings settings;
    settings.checker = true;
    settings.reader_delay = 50000;
    settings.max_cycles = 4000000;
    const model::ScanRun scan = model::run_scan(run, settings);
    const uint32_t scan_errors = run.read(model::reg::prbs_errors);

    // The checker ran free through the scan, so a slip would show here
    const model::Count count = model::check(run, checked_bits);
    const bool pass = scan.complete && scan_errors == 0 && count.stayed && count.errors == 0 &&
                      count.bits >= checked_bits;
    bench.result("scan_slow_reader", pass,
                 format("+200 ppm, %.0f rows in %.0f cycles, %.0f errors counted during the scan, ", scan.rows,
                        static_cast<double>(scan.cycles), scan_errors) +
                     format("%.0f errors in %.0f bits after it", static_cast<double>(count.errors),
                            static_cast<double>(count.bits)));
}

// Eye scan on PRBS15 traffic: training checks the duobinary rule, the scan runs without the checker or rule terms
void scan_other_traffic(Bench& bench) {
    model::LinkOptions link = bench.link;
    link.ppm = -200.0;
    model::Pattern pattern(0x22, {0x1234, 0x4321});
    pattern.victim_prbs15(0x2f1d);
    model::Model run(bench.params, link, pattern, model::make_verilated_logic());
    run.reset();
    run.write(model::reg::control, model::reg::run | model::reg::check_rules);
    const int state = run.run_until(model::run_state, model::fail_state, train_cycles);
    if (state != model::run_state) {
        bench.result("scan_prbs15_traffic", false, format("training ended in state %.0f", state));
        return;
    }

    model::ScanSettings settings;
    settings.rules = false;
    settings.checker = false;
    settings.base_code = model::centred_base(model::reg::signed_field(run.read(model::reg::levels), 0, 7));
    const model::ScanRun scan = model::run_scan(run, settings);
    run.write(model::reg::control, model::reg::run | model::reg::check_rules | model::reg::clear_counts);
    run.run_words(4 * 20000);
    const uint32_t violations = run.read(model::reg::rule_violations);
    double width = -1.0;
    if (scan.complete)
        width = gyre::scan_width(scan.map).width_ui;
    const bool pass = scan.complete && width > 0.0 && width < 1.0 && run.state() == model::run_state && violations == 0;
    bench.result("scan_prbs15_traffic", pass,
                 format("-200 ppm, %.0f rows, eye %.3f UI wide, %.0f rule violations in 20000 cycles after it",
                        scan.rows, width, violations));
}

// The PI code at the pins during a scan at +200 ppm, where the loop's code moves about every fifth cycle
void scan_code_steps(Bench& bench) {
    model::LinkOptions link = bench.link;
    link.ppm = 200.0;
    auto watch = std::make_unique<PiWatch>(model::make_verilated_logic());
    PiWatch* logic = watch.get();
    model::Model run(bench.params, link, model::Pattern(0x22, {0x1234, 0x4321}), std::move(watch));
    const int state = start(run, {}, train_cycles);
    if (state != model::run_state) {
        bench.result("scan_code_steps", false, format("training ended in state %.0f", state));
        return;
    }

    model::ScanSettings settings;
    settings.checker = true;
    logic->watch();
    const model::ScanRun scan = model::run_scan(run, settings);
    const bool pass = scan.complete && logic->largest() <= 1;
    bench.result("scan_code_steps", pass,
                 format("+200 ppm, %.0f rows in %.0f cycles, %.0f code steps, largest %.0f code a cycle", scan.rows,
                        static_cast<double>(scan.cycles), static_cast<double>(logic->steps()), logic->largest()));
}

}  // namespace

int main(int argc, char** argv) {
    return gyre::run_tool("logic_bench", [&] {
        const gyre::Options options(argc, argv, {"params", "lock-params", "noise-mv", "jitter-ps", "seed"}, {});
        Bench bench;
        bench.params = model::Params::read(options.text("params"));
        bench.link.noise_mv = options.number("noise-mv", bench.link.noise_mv);
        bench.link.jitter_ps = options.number("jitter-ps", bench.link.jitter_ps);
        bench.link.seed = static_cast<uint64_t>(options.number("seed", static_cast<double>(bench.link.seed)));
        gyre::progress("logic_bench", "params " + options.text("params") + ", corner " + bench.params.corner);

        lock_cases(bench, bench.params, "", 200.0);
        lock_cases(bench, bench.params, "", -200.0);

        // Lock cases on characterised pulses
        if (options.has("lock-params"))
            for (const std::string& path : options.list("lock-params")) {
                const auto params = model::Params::read(path);
                gyre::progress("logic_bench", "lock cases on " + path + ", corner " + params.corner);
                lock_cases(bench, params, params.corner + "_", 200.0);
                lock_cases(bench, params, params.corner + "_", -200.0);
            }
        calibration_cannot_succeed(bench);
        ctle_offset(bench, 9.0);
        ctle_offset(bench, -9.0);
        e_at_lock(bench);
        timeout_and_retry(bench);
        planted_burst(bench);
        scan_slow_reader(bench);
        scan_other_traffic(bench);
        scan_code_steps(bench);

        for (const auto& name : bench.misses)
            std::printf("miss: %s\n", name.c_str());
        gyre::print_figure("noise_mv", bench.link.noise_mv);
        gyre::print_figure("jitter_ps", bench.link.jitter_ps);
        gyre::print_figure("failures", bench.failures);
        gyre::print_figure("cases", bench.cases);
    });
}

// Training at +-200 ppm and on the lane's own stimulus, long PRBS7 runs and the model's eye
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "cli.hpp"
#include "eye_scan.hpp"
#include "registers.hpp"
#include "scan.hpp"
#include "training.hpp"

namespace model = gyre::model;

namespace {

const char* tool = "model";

void print_codes(const std::string& prefix, const model::Lock& lock) {
    const model::Codes codes = model::registers_of(lock.pins);
    gyre::print_figure(prefix + "locked", lock.locked ? 1 : 0);
    gyre::print_figure(prefix + "state", lock.state);
    gyre::print_figure(prefix + "fail_cause", lock.cause);
    gyre::print_figure(prefix + "retried", lock.retried ? 1 : 0);
    gyre::print_figure(prefix + "training_cycles", static_cast<double>(lock.cycles));
    for (int bus = 0; bus < model::bus_count; ++bus)
        gyre::print_figure(prefix + model::fields[bus].name + "_code", codes.value[bus]);
    gyre::print_figure(prefix + "e_plus_code", lock.e_plus);
    gyre::print_figure(prefix + "e_minus_code", lock.e_minus);
    gyre::print_figure(prefix + "common_trim_code", lock.common_trim);
    gyre::print_figure(prefix + "freq_ppm", lock.freq_codes * (125.0 / 64) / 2000.0 * 1e6);
}

struct OffsetResult {
    double ber_log10 = 0.0;    // estimate, 0 without lock
    double applied_ppm = 0.0;  // from the link's phase ramp over the whole run
    int trim_largest = 0;      // largest trim code after training, in either direction
};

// Largest trained trim code over every slicer and the common trim
int largest_trim(const model::Lock& lock) {
    const model::Codes codes = model::registers_of(lock.pins);
    int largest = std::abs(lock.common_trim);
    for (int bus : {model::trim_even_hi, model::trim_even_lo, model::trim_even_err, model::trim_odd_hi,
                    model::trim_odd_lo, model::trim_odd_err, model::trim_even_zero, model::trim_odd_zero})
        largest = std::max(largest, std::abs(codes.value[bus]));
    return largest;
}

// Eye scan held in the middle of a long run
struct ScanOutcome {
    bool run = true;
    bool checker = true;
    bool rules = false;
    bool complete = false;
    double width_ui = 0.0;
    std::string map_path;  // where the map goes, none when empty
};

// One training at an offset, then the long run
OffsetResult offset_run(const model::Params& params, const model::LinkOptions& base, const model::LanePattern& lane,
                        int ctle_code, double ppm, uint64_t bits, uint64_t max_cycles, const std::string& name,
                        const std::vector<model::Write>& writes, ScanOutcome& scan) {
    model::LinkOptions options = base;
    options.ppm = ppm;
    options.estimate_errors = true;
    model::Model run(params, options, model::Pattern(0x22, lane.neighbour_seeds), model::make_verilated_logic());
    const model::PhaseRamp whole(run.link());
    gyre::progress(tool, "training from RESET at " + std::to_string(ppm) + " ppm");
    const model::Lock lock = model::train(run, ctle_code, max_cycles, writes);
    gyre::progress(tool, std::string("stopped in ") + model::state_name(lock.state) + " after " +
                             std::to_string(lock.cycles) + " clk500 cycles");
    print_codes(name + "_", lock);
    OffsetResult result;
    result.trim_largest = largest_trim(lock);

    // Without lock no error count is printed, so that its row cannot pass
    if (!lock.locked) {
        gyre::print_figure(name + "_bits", 0);
        result.applied_ppm = whole.applied_ppm(run.link());
        gyre::print_figure(name + "_applied_ppm", result.applied_ppm);
        return result;
    }

    // The scan maps the upper eye when the far end runs fast and the lower one when it runs slow. On PRBS7 the
    // checker's bits are the reference and the rule term stays off, so that the map is the eye at the error
    // slicer labelled by the symbols sent, as the model's own eye is.
    model::ScanRun scan_run;
    model::ScanSettings settings;
    settings.checker = scan.checker;
    settings.rules = scan.rules;
    auto middle = [&] {
        const uint32_t levels = run.read(model::reg::levels);
        settings.base_code = model::centred_base(model::reg::signed_field(levels, ppm > 0 ? 0 : 8, 7));
        gyre::progress(tool, "eye scan from E = " + std::to_string(settings.base_code) + " in the middle of the run");
        scan_run = model::run_scan(run, settings);
        gyre::progress(tool, "eye scan read " + std::to_string(scan_run.rows) + " rows in " +
                                 std::to_string(scan_run.cycles) + " clk500 cycles");
    };

    gyre::progress(tool, "checking " + std::to_string(bits) + " bits at " + std::to_string(ppm) + " ppm");
    const model::PhaseRamp checked(run.link());
    const model::Count count = scan.run ? model::check(run, bits, middle) : model::check(run, bits);
    gyre::print_figure(name + "_errors", static_cast<double>(count.errors));
    gyre::print_figure(name + "_bits", static_cast<double>(count.bits));
    gyre::print_figure(name + "_rule_violations", static_cast<double>(count.rule_violations));
    gyre::print_figure(name + "_stayed_in_run", count.stayed ? 1 : 0);
    gyre::print_figure(name + "_reference_errors", static_cast<double>(count.reference_errors));
    gyre::print_figure(name + "_reference_bits", static_cast<double>(count.reference_bits));

    // Estimated rate beside the counted one, over the same bits
    const auto& estimate = run.link().estimate();
    gyre::print_figure(name + "_ber_log10", count.ber_log10);
    gyre::print_figure(name + "_estimate_bits", static_cast<double>(estimate.decisions() / 2));
    gyre::print_figure(name + "_wrong_decisions", static_cast<double>(estimate.wrong()));
    if (count.errors > 0 && count.bits > 0)
        gyre::print_figure(name + "_counted_ber_log10",
                           std::log10(static_cast<double>(count.errors) / static_cast<double>(count.bits)));
    else
        gyre::progress(tool, "no error counted in " + std::to_string(count.bits) + " bits, so no counted rate");

    // Offset that the link applied, and the one that the interpolator followed while the bits were counted
    result.applied_ppm = whole.applied_ppm(run.link());
    gyre::print_figure(name + "_applied_ppm", result.applied_ppm);
    gyre::print_figure(name + "_tracked_ppm", checked.tracked_ppm(run.link()));
    gyre::print_figure(name + "_phase_ps", count.phase_ps);
    gyre::print_figure(name + "_wander_codes", count.wander_ps / (2.0 * params.ui_ps / 64.0));
    print_codes(name + "_end_", model::Lock{count.stayed, run.state(), 0, false, 0, run.pins(), 0, 0, 0, 0, 0.0});
    result.ber_log10 = count.ber_log10;

    // Scan map and its width
    if (!scan.run)
        return result;
    gyre::print_figure(name + "_scan_rows", scan_run.rows);
    gyre::print_figure(name + "_scan_span_bits", static_cast<double>(count.middle_bits));
    gyre::print_figure(name + "_scan_cycles", static_cast<double>(scan_run.cycles));
    gyre::print_figure(name + "_scan_base_code", settings.base_code);
    scan.complete = scan_run.complete;
    if (scan_run.complete) {
        const gyre::ScanWidth width = gyre::scan_width(scan_run.map);
        scan.width_ui = width.width_ui;
        gyre::print_figure(name + "_scan_width_ui", width.width_ui);
        gyre::print_figure(name + "_scan_centre_column", width.centre_column);
        gyre::print_figure(name + "_scan_centre_code", settings.base_code + width.centre_row);
        if (!scan.map_path.empty())
            gyre::write_scan_map(scan_run.map, scan.map_path);
    }
    return result;
}

// Training at 0 ppm on the lane's symbols and time base; the codes go to the lane as pin bits
void lane_run(const model::Params& params, const model::LinkOptions& base, const model::LanePattern& lane,
              int ctle_code, uint64_t max_cycles, int reads, uint64_t settle_cycles,
              const std::vector<model::Write>& writes) {
    model::LinkOptions options = base;
    options.ppm = 0.0;
    options.launch_ps = lane.symbols.first_edge * 1e12;
    options.quiet_neighbours = lane.quiet_neighbours;
    model::Model run(params, options, lane.pattern(), model::make_verilated_logic());
    gyre::progress(tool, "training at 0 ppm on the lane's stimulus");
    const model::Lock lock = model::train(run, ctle_code, max_cycles, writes);
    gyre::progress(tool, std::string("stopped in ") + model::state_name(lock.state));
    print_codes("lane_", lock);
    if (!lock.locked)
        return;

    // Let the loops settle in RUN, average the phase register, then take the other codes as they stand.
    // CHECK can pass with the phase still near the acquisition point, which the zero-level vote then leaves.
    run.run_words(4 * settle_cycles);
    const double phase = model::average_phase(run, reads);
    const int pi_code = static_cast<int>(std::lround(phase)) % 64;
    const uint32_t levels = run.read(model::reg::levels);
    const int e_plus = model::reg::signed_field(levels, 0, 7);
    const int e_minus = model::reg::signed_field(levels, 8, 7);
    model::Codes registers = model::registers_of(run.pins());
    registers[model::Bus::pi] = pi_code;
    registers[model::Bus::e] = e_plus;
    const model::Codes pins = model::pins_of(registers);
    gyre::print_figure("lane_phase_codes", phase);
    gyre::print_figure("lane_phase_reads", reads);
    for (int bus = 0; bus < model::bus_count; ++bus) {
        gyre::print_figure(std::string("lane_") + model::fields[bus].name + "_value", registers.value[bus]);
        gyre::print_figure(std::string("lane_") + model::fields[bus].name + "_pins", pins.value[bus]);
    }
    model::Codes minus = registers;
    minus[model::Bus::e] = e_minus;
    gyre::print_figure("lane_e_minus_pins", model::pins_of(minus)[model::Bus::e]);
}

}  // namespace

int main(int argc, char** argv) {
    return gyre::run_tool(tool, [&] {
        const gyre::Options options(argc, argv,
                                    {"params", "ctle", "noise-mv", "jitter-ps", "seed", "bits", "ppm",
                                     "lane-symbols", "neighbour-seeds", "max-cycles", "phase-reads", "registers", "settle-cycles",
                                     "scan-maps"},
                                    {"no-offset-runs", "no-lane", "quiet-neighbours", "straight-pi", "scan-no-checker", "scan-rules", "no-scan"});
        auto params = model::Params::read(options.text("params"));

        // Interpolator curve replaced by its best straight line of slope 2 UI over 64 codes, for the share of its bends
        if (options.has("straight-pi")) {
            const double step = 2.0 * params.ui_ps / 64.0;
            double unwrapped = params.pi_phase_ps[0];
            double offset = 0.0;
            for (int code = 0; code < 64; ++code) {
                if (code > 0)
                    unwrapped += std::remainder(params.pi_phase_ps[code] - params.pi_phase_ps[code - 1], 2.0 * params.ui_ps);
                offset += (unwrapped - step * code) / 64.0;
            }
            for (int code = 0; code < 64; ++code)
                params.pi_phase_ps[code] = offset + step * code;
            gyre::print_figure("straight_pi_offset_ps", offset);
        }
        model::LinkOptions link;
        link.noise_mv = options.number("noise-mv", link.noise_mv);
        link.jitter_ps = options.number("jitter-ps", link.jitter_ps);
        link.seed = static_cast<uint64_t>(options.count("seed", static_cast<long>(link.seed)));
        const auto bits = static_cast<uint64_t>(options.count("bits", 10000000));
        const double ppm = options.number("ppm", 200.0);
        const auto max_cycles = static_cast<uint64_t>(options.count("max-cycles", 400000));
        const int reads = static_cast<int>(options.count("phase-reads", 256));
        const auto settle_cycles = static_cast<uint64_t>(options.count("settle-cycles", 20000));
        const auto writes = options.has("registers") ? model::parse_writes(options.text("registers"))
                                                     : std::vector<model::Write>{};

        // The lane's own stimulus, or PRBS7 as the lane would send it
        model::LanePattern lane = model::LanePattern::generated(400, 40);
        if (options.has("lane-symbols"))
            lane.symbols = gyre::Symbols::read(options.text("lane-symbols"));
        if (options.has("neighbour-seeds")) {
            const auto seeds = options.list("neighbour-seeds");
            if (seeds.size() != model::neighbour_count)
                throw std::invalid_argument("--neighbour-seeds takes two seeds");
            for (int n = 0; n < model::neighbour_count; ++n)
                lane.neighbour_seeds[n] = static_cast<uint32_t>(std::stoul(seeds[n], nullptr, 0));
        }
        lane.quiet_neighbours = options.has("quiet-neighbours");
        link.quiet_neighbours = lane.quiet_neighbours;

        // Print what the runs assume
        gyre::print_figure("noise_mv", link.noise_mv);
        gyre::print_figure("jitter_ps", link.jitter_ps);
        std::printf("seed = %llu\n", static_cast<unsigned long long>(link.seed));

        // Long-run eye of every CTLE code by peak distortion, with the neighbours switching and quiet
        std::vector<model::PeakEye> switching, quiet;
        for (int code = 0; code < model::ctle_codes; ++code) {
            switching.push_back(model::peak_eye(params, code, true));
            quiet.push_back(model::peak_eye(params, code, false));
            const gyre::Eye short_eye = model::model_eye(params, code, lane);
            gyre::progress(tool, "CTLE code " + std::to_string(code) + ": long-run eye " +
                                     std::to_string(switching.back().height_mv) + " mV, " +
                                     std::to_string(switching.back().width_ps / params.ui_ps) + " UI; quiet " +
                                     std::to_string(quiet.back().height_mv) + " mV; eye on the lane's " +
                                     std::to_string(lane.symbols.count()) + " bits " +
                                     std::to_string(short_eye.height * 1e3) + " mV, " +
                                     std::to_string(short_eye.width / lane.symbols.ui) + " UI");
            gyre::print_figure("long_eye_ctle" + std::to_string(code) + "_height_mv", switching.back().height_mv);
        }

        // CTLE code from the option, else the one with the highest long-run eye
        int ctle_code = model::best_code(lane.quiet_neighbours ? quiet : switching);
        if (options.has("ctle"))
            ctle_code = static_cast<int>(options.count("ctle"));
        if (ctle_code < 0 || ctle_code >= model::ctle_codes)
            throw std::invalid_argument("--ctle must be 0 to 3");
        gyre::print_figure("ctle_code", ctle_code);

        // Long-run eye at that code, and the height that the neighbours take
        const model::PeakEye& chosen = switching[static_cast<size_t>(ctle_code)];
        const model::PeakEye& alone = quiet[static_cast<size_t>(ctle_code)];
        gyre::print_figure("long_eye_height_mv", chosen.height_mv);
        gyre::print_figure("long_eye_width_ui", chosen.width_ps / params.ui_ps);
        gyre::print_figure("long_eye_latency_ui", gyre::latency_of(chosen.centre_ps, params.ui_ps));
        gyre::print_figure("long_eye_phase_ps", gyre::phase_of(chosen.centre_ps, params.ui_ps));
        gyre::print_figure("long_eye_quiet_height_mv", alone.height_mv);
        gyre::print_figure("long_eye_quiet_width_ui", alone.width_ps / params.ui_ps);
        if (alone.height_mv > 0.0)
            gyre::print_figure("xtalk_height_loss_pct", (1.0 - chosen.height_mv / alone.height_mv) * 100.0);
        else
            gyre::progress(tool, "the quiet long-run eye is closed, so no crosstalk loss is printed");

        // Model eye on the lane's patterns and codes, noise and jitter off
        const gyre::Eye eye = model::model_eye(params, ctle_code, lane);
        const double ui = lane.symbols.ui;
        gyre::print_figure("model_eye_height_mv", eye.height * 1e3);
        gyre::print_figure("model_eye_width_ui", eye.width / ui);
        gyre::print_figure("model_eye_width_ps", eye.width * 1e12);
        gyre::print_figure("model_upper_width_ui", eye.upper.width / ui);
        gyre::print_figure("model_lower_width_ui", eye.lower.width / ui);
        gyre::print_figure("model_latency_ui", gyre::latency_of(eye.centre, ui));
        gyre::print_figure("model_phase_ps", gyre::phase_of(eye.centre, ui) * 1e12);

        // The error-rate estimate is the worse run's, and only when both locked. The offset figure is the smaller
        // of the two that the link applied, signed so that a run that drifts the wrong way reads negative.
        if (!options.has("no-offset-runs")) {
            gyre::progress(tool, "far end offset asked: " + std::to_string(ppm) + " ppm");
            ScanOutcome upper, lower;
            upper.checker = lower.checker = !options.has("scan-no-checker");
            upper.rules = lower.rules = options.has("scan-rules");
            upper.run = lower.run = !options.has("no-scan");
            if (options.has("scan-maps")) {
                upper.map_path = options.text("scan-maps") + "_upper.map";
                lower.map_path = options.text("scan-maps") + "_lower.map";
            }
            const auto plus =
                offset_run(params, link, lane, ctle_code, +ppm, bits, max_cycles, "ppm_plus", writes, upper);
            const auto minus =
                offset_run(params, link, lane, ctle_code, -ppm, bits, max_cycles, "ppm_minus", writes, lower);
            gyre::print_figure("freq_offset_ppm", std::min(plus.applied_ppm, -minus.applied_ppm));
            gyre::print_figure("trim_largest_code", std::max(plus.trim_largest, minus.trim_largest));
            if (plus.ber_log10 < 0.0 && minus.ber_log10 < 0.0)
                gyre::print_figure("ber_exponent", -std::max(plus.ber_log10, minus.ber_log10));

            // Scan width, the narrower eye, against the model's own eye
            if (upper.complete && lower.complete) {
                const double width = gyre::worse_width(upper.width_ui, lower.width_ui);
                gyre::print_figure("eyescan_width_ui", width);
                gyre::print_figure("eyescan_width_error_pct", gyre::width_error_pct(width, eye.width / ui));
            } else {
                gyre::progress(tool, "an eye scan did not complete, so no scan width is printed");
            }
        }
        if (!options.has("no-lane"))
            lane_run(params, link, lane, ctle_code, max_cycles, reads, settle_cycles, writes);
    });
}

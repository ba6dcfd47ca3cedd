// Link model: parameter file, superposition, clock and slicers
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "gaussian.hpp"
#include "link.hpp"
#include "model.hpp"
#include "params.hpp"
#include "prbs.hpp"
#include "test_registry.hpp"
#include "training.hpp"

using gyre::test::check;
using gyre::test::near;
namespace model = gyre::model;
namespace fs = std::filesystem;

namespace {

const double ui = 62.5;
const double step = 2.5;
const int points = 50 * 25;

std::string repeat(const std::string& value, int count) {
    std::string text;
    for (int i = 0; i < count; ++i)
        text += (i ? " " : "") + value;
    return text;
}

// Pulse at a constant level over each listed UI, zero after
std::string taps(const std::vector<double>& level) {
    std::ostringstream text;
    for (int i = 0; i < points; ++i) {
        const size_t cursor = static_cast<size_t>(i / 25);
        text << (i ? " " : "") << (cursor < level.size() ? level[cursor] : 0.0);
    }
    return text.str();
}

// A valid parameter set of flat curves and two-tap pulses, as key and values
std::map<std::string, std::string> flat_params() {
    std::map<std::string, std::string> keys{
        {"corner", "test"},
        {"vdd_v", "0.7"},
        {"ui_ps", "62.5"},
        {"pulse_step_ps", "2.5"},
        {"ctle_offset_mv", "1.5"},
        {"ctle_cal_offset_mv", "-2"},
        {"slicer_offset_mv", repeat("0", 6)},
        {"slicer_sensitivity_mv", repeat("0", 6)},
        {"slicer_aperture_ps", repeat("0", 6)},
        {"dac_d_mv", repeat("0", 64)},
        {"dac_e_mv", repeat("0", 128)},
        {"dac_e_tau_ns", "1.2"},
        {"ck180_delay_ps", "0"},
        {"clock_i_phase_ps", "0"},
    };
    for (int code = 0; code < 4; ++code) {
        const std::string suffix = "_ctle" + std::to_string(code) + "_mv";
        const double gain = code == 1 ? 2.0 : 1.0;
        keys["pulse_victim" + suffix] = taps({100 * gain, 50 * gain});
        keys["pulse_neighbour1" + suffix] = taps({-20});
        keys["pulse_neighbour2" + suffix] = taps({0, 10});
    }
    for (const char* name : model::slicer_names) {
        std::string trims;
        for (int pins = 0; pins < 64; ++pins)
            trims += (pins ? " " : "") + std::to_string((pins & 32 ? -1.5 : 1.5) * (pins & 31));
        keys[std::string("trim_") + name + "_mv"] = trims;
    }
    std::string phases;
    for (int code = 0; code < 64; ++code)
        phases += (code ? " " : "") + std::to_string(code * 125.0 / 64);
    keys["pi_phase_ps"] = phases;
    return keys;
}

std::string text_of(const std::map<std::string, std::string>& keys) {
    std::string text = "# test parameters\n";
    for (const auto& [key, value] : keys)
        text += key + " = " + value + "\n";
    return text;
}

std::string error_of(const std::map<std::string, std::string>& keys) {
    try {
        model::Params::parse(text_of(keys), "test.params");
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

void has(const std::string& message, const std::string& part) {
    check(message.find(part) != std::string::npos, "message '" + message + "' lacks '" + part + "'");
}

fs::path cases() { return fs::read_symlink("/proc/self/exe").parent_path() / "../../tests/cases"; }

model::LinkOptions quiet_options() {
    model::LinkOptions options;
    options.noise_mv = 0.0;
    options.jitter_ps = 0.0;
    return options;
}

}  // namespace

TEST_CASE("params: a whole file reads") {
    const auto params = model::Params::parse(text_of(flat_params()), "test.params");
    check(params.corner == "test", "corner");
    near(params.pulse_victim[1][30], 100.0, 1e-12, "victim pulse at code 1, second UI");
    near(params.trim_mv[model::odd_err][35], -4.5, 1e-12, "trim at pins 100011");
    const auto synthetic = model::Params::read((cases() / "synthetic.params").string());
    check(synthetic.corner == "synthetic", "synthetic case file");
}

TEST_CASE("params: a missing key is named") {
    auto keys = flat_params();
    keys.erase("dac_e_tau_ns");
    has(error_of(keys), "missing key 'dac_e_tau_ns'");
    has(error_of({}), "no parameters");
    try {
        model::Params::read("/nonexistent/model.params");
        check(false, "a missing file was read");
    } catch (const std::runtime_error& error) {
        has(error.what(), "cannot open");
    }
}

TEST_CASE("params: a wrong count is named") {
    auto keys = flat_params();
    keys["dac_d_mv"] = repeat("4", 63);
    has(error_of(keys), "'dac_d_mv' has 63 values, expected 64");
    keys = flat_params();
    keys["pulse_neighbour2_ctle3_mv"] = repeat("1", 100);
    has(error_of(keys), "'pulse_neighbour2_ctle3_mv' has 100 values, expected at least 1200");
}

TEST_CASE("params: a garbled value is named") {
    auto keys = flat_params();
    keys["slicer_offset_mv"] = "4 -6 x2 -3 5 -1";
    has(error_of(keys), "value 3 of 'slicer_offset_mv' ('x2') is not a number");
    keys = flat_params();
    keys["ui_ps"] = "62.5ps";
    has(error_of(keys), "'ui_ps'");
    has(error_of(keys), "is not a number");
}

TEST_CASE("params: a key given twice or a line without '=' is refused") {
    auto message = std::string();
    try {
        model::Params::parse("corner = a\ncorner = b\n", "twice.params");
    } catch (const std::exception& error) {
        message = error.what();
    }
    has(message, "twice.params:2: key 'corner' given twice");
    try {
        model::Params::parse("corner a\n", "bare.params");
    } catch (const std::exception& error) {
        message = error.what();
    }
    has(message, "bare.params:1: expected 'key = values'");
}

TEST_CASE("link: two-tap pulses superpose as computed by hand") {
    const auto params = model::Params::parse(text_of(flat_params()), "test.params");
    model::Link link(params, quiet_options(), model::Pattern(0x22, {0x1234, 0x4321}));

    // Symbols as the far end sends them
    const size_t count = 400;
    const auto victim = gyre::precode(gyre::prbs7(0x22).take(count));
    const auto first = gyre::prbs15(0x1234).take(count);
    const auto second = gyre::prbs15(0x4321).take(count);

    // Mid-UI and off-grid instants, at both CTLE codes
    for (int code : {0, 1}) {
        model::Codes pins;
        pins[model::Bus::ctle] = code;
        link.apply(pins);
        const double gain = code == 1 ? 2.0 : 1.0;
        for (size_t k = 130; k < count; k += 7) {
            const double want = 1.5 + gain * (100.0 * (2 * victim[k] - 1) + 50.0 * (2 * victim[k - 1] - 1)) -
                                20.0 * (2 * first[k] - 1) + 10.0 * (2 * second[k - 1] - 1);
            near(link.input_mv(k * ui + 31.25), want, 1e-4, "mid-UI sample of UI " + std::to_string(k));
            near(link.input_mv(k * ui + 20.1), want, 1e-4, "off-grid sample of UI " + std::to_string(k));
        }
    }
}

TEST_CASE("link: tabulated superposition matches the direct sum") {
    const auto params = model::Params::read((cases() / "synthetic.params").string());
    model::Link link(params, quiet_options(), model::Pattern(0x22, {0x1234, 0x4321}));
    const size_t count = 400;
    const auto victim = gyre::precode(gyre::prbs7(0x22).take(count));
    const std::array<std::vector<int>, 2> neighbours{gyre::prbs15(0x1234).take(count),
                                                     gyre::prbs15(0x4321).take(count)};
    for (int code = 0; code < 4; ++code) {
        model::Codes pins;
        pins[model::Bus::ctle] = code;
        link.apply(pins);
        const auto trace = model::slicer_waveform(params, code, victim, neighbours, 0.0, 0.25);

        // Both sides interpolate the 5 ps pulse samples on their own grids, so they differ near each sample
        // by up to a quarter of the grid times the slope's change there.
        for (double t = 140 * ui + 0.37; t < 300 * ui; t += 13.1)
            near(link.input_mv(t), trace.at(t * 1e-12) * 1e3, 0.2, "sample at " + std::to_string(t) + " ps");
    }
}

TEST_CASE("link: +-200 ppm ramps the sampling phase by 0.4 ps a 500 MHz cycle") {
    const auto params = model::Params::parse(text_of(flat_params()), "test.params");
    for (double ppm : {200.0, -200.0}) {
        auto options = quiet_options();
        options.ppm = ppm;
        model::Link link(params, options, model::Pattern(0x22, {0x1234, 0x4321}));
        const double start = link.sampling_ps();
        const int cycles = 1000;
        for (int word = 0; word < 4 * cycles; ++word)
            link.next_word();
        const double drift = link.sampling_ps() - start - cycles * 16 * 125.0;
        near(drift, ppm > 0 ? 400.0 : -400.0, 1e-6, "phase after 1000 cycles at " + std::to_string(ppm) + " ppm");
    }
}

TEST_CASE("link: the interpolator's phase follows the code through the wrap") {
    const auto params = model::Params::parse(text_of(flat_params()), "test.params");
    model::Link link(params, quiet_options(), model::Pattern(0x22, {0x1234, 0x4321}));
    const double start = link.sampling_ps();
    model::Codes registers;
    for (int code : {63, 62, 63, 0, 1}) {
        registers[model::Bus::pi] = code;
        link.apply(model::pins_of(registers));
    }
    near(link.sampling_ps() - start, 125.0 / 64, 1e-9, "phase after 0, 63, 62, 63, 0, 1");
}

TEST_CASE("link: slicers keep their decision inside the sensitivity, trims raise the threshold") {
    auto keys = flat_params();
    for (int code = 0; code < 4; ++code) {
        const std::string suffix = "_ctle" + std::to_string(code) + "_mv";
        keys["pulse_victim" + suffix] = repeat("0", points);
        keys["pulse_neighbour1" + suffix] = repeat("0", points);
        keys["pulse_neighbour2" + suffix] = repeat("0", points);
    }
    keys["slicer_sensitivity_mv"] = repeat("0.5", 6);
    keys["ctle_offset_mv"] = "0.3";
    const auto small = model::Params::parse(text_of(keys), "test.params");
    model::Link held(small, quiet_options(), model::Pattern(0x22, {0x1234, 0x4321}));
    check(held.next_word().hi == 0x00, "0.3 mV inside a 0.5 mV sensitivity keeps the reset decision");

    keys["ctle_offset_mv"] = "3";
    const auto large = model::Params::parse(text_of(keys), "test.params");
    model::Link link(large, quiet_options(), model::Pattern(0x22, {0x1234, 0x4321}));
    check(link.next_word().hi == 0xff, "3 mV above a zero threshold reads 1");
    model::Codes registers;
    registers[model::Bus::trim_even_hi] = 3;
    link.apply(model::pins_of(registers));
    check(link.next_word().hi == 0xaa, "trim +3 (4.5 mV) lifts the even upper slicer above 3 mV");
    registers[model::Bus::trim_even_hi] = -3;
    registers[model::Bus::d] = 1;
    link.apply(model::pins_of(registers));
    const model::Word word = link.next_word();
    check(word.hi == 0xff && word.data == 0x00, "lower slicers stay at 1 with D at 0 mV");
}

TEST_CASE("link: E follows its DAC's first-order step") {
    auto keys = flat_params();
    std::string levels;
    for (int pins = 0; pins < 128; ++pins)
        levels += (pins ? " " : "") + std::to_string(4.0 * (pins & 64 ? pins - 128 : pins));
    keys["dac_e_mv"] = levels;
    const auto params = model::Params::parse(text_of(keys), "test.params");
    model::Link link(params, quiet_options(), model::Pattern(0x22, {0x1234, 0x4321}));
    model::Codes registers;
    registers[model::Bus::e] = 40;
    link.apply(model::pins_of(registers));
    const int words = 3;
    for (int w = 0; w < words; ++w)
        link.next_word();
    near(link.error_threshold_mv(), 160.0 * (1 - std::exp(-words * 8 * ui / 1200.0)), 1e-9, "E after 3 words");
}

TEST_CASE("model: fixed codes and the reference checker count no errors on a clean link") {
    const auto params = model::Params::read((cases() / "synthetic.params").string());
    model::Codes registers;
    registers[model::Bus::ctle] = 2;
    registers[model::Bus::d] = 20;
    registers[model::Bus::pi] = 16;
    model::Model run(params, quiet_options(), model::Pattern(0x22, {0x1234, 0x4321}),
                     std::make_unique<model::FixedLogic>(registers));
    run.run_words(64);
    run.checker().restart();
    run.run_ui(20000);
    check(run.checker().bits() > 19000, "checker counted the bits");
    check(run.checker().errors() == 0, std::to_string(run.checker().errors()) + " errors with fixed codes");
}

TEST_CASE("pattern: a lead of the lane's symbols continues as the same PRBS7") {
    const auto bits = gyre::prbs7(0x22).take(300);
    const auto precoded = gyre::precode(bits);
    model::Pattern pattern(0x7f, {0x1234, 0x4321});
    pattern.lead_with(std::vector<int>(bits.begin(), bits.begin() + 208),
                      std::vector<int>(precoded.begin(), precoded.begin() + 208));
    for (size_t k = 0; k < bits.size(); ++k)
        check(static_cast<int>(pattern.next() & 1u) == precoded[k], "victim symbol " + std::to_string(k));

    auto broken = std::vector<int>(bits.begin(), bits.begin() + 50);
    broken[30] ^= 1;
    gyre::test::throws([&] { pattern.lead_with(broken, gyre::precode(broken)); }, "a lead that is not PRBS7");
}

TEST_CASE("model tool: a missing or garbled parameter file stops it with the reason") {
    const fs::path tool = fs::read_symlink("/proc/self/exe").parent_path() / "model";
    check(fs::exists(tool), tool.string() + " is not built");
    auto run = [&](const std::string& params) {
        const std::string command = tool.string() + " --params " + params + " --no-offset-runs --no-lane 2>&1";
        FILE* pipe = popen(command.c_str(), "r");
        check(pipe != nullptr, "cannot start the model tool");
        std::string output;
        char buffer[512];
        while (std::fgets(buffer, sizeof buffer, pipe))
            output += buffer;
        const int status = pclose(pipe);
        check(status != 0, "the model tool passed on " + params);
        return output;
    };
    has(run("/nonexistent/model.params"), "cannot open the parameter file");

    auto keys = flat_params();
    keys["dac_e_mv"] = repeat("4", 100) + " four" + repeat(" 4", 27);
    const fs::path garbled = fs::temp_directory_path() / "gyre_model_garbled.params";
    std::ofstream(garbled) << text_of(keys);
    has(run(garbled.string()), "value 101 of 'dac_e_mv' ('four') is not a number");
    fs::remove(garbled);
}

// Victim and neighbour pulses at every CTLE code, one level a UI
std::map<std::string, std::string> pulse_params(const std::vector<double>& victim, const std::vector<double>& first,
                                                const std::vector<double>& second) {
    auto keys = flat_params();
    for (int code = 0; code < 4; ++code) {
        const std::string suffix = "_ctle" + std::to_string(code) + "_mv";
        keys["pulse_victim" + suffix] = taps(victim);
        keys["pulse_neighbour1" + suffix] = taps(first);
        keys["pulse_neighbour2" + suffix] = taps(second);
    }
    return keys;
}

TEST_CASE("long-run eye: peak distortion of pulses computed by hand") {
    // Cursors 100, 100, -30 after a UI of delay, neighbours -20 and +10: 200 - 2 x 30 - 2 x (20 + 10) = 80 mV.
    // Each eye closes where the 2.5 ps ramps between samples cross zero: 61.538 ps (opening 520 f - 320 on the
    // first ramp) and 123.0 ps (80 - 400 f on the second), and 61.25 and 123.375 ps with the neighbours quiet.
    const auto params = model::Params::parse(text_of(pulse_params({0, 100, 100, -30}, {0, -20}, {0, 0, 10})), "t");
    const auto eye = model::peak_eye(params, 0, true);
    near(eye.height_mv, 80.0, 1e-9, "height, neighbours switching");
    near(eye.width_ps, 123.0 - (60.0 + 2.5 * 320.0 / 520.0), 1e-6, "width, neighbours switching");
    near(eye.centre_ps, 0.5 * (123.0 + 60.0 + 2.5 * 320.0 / 520.0), 1e-6, "centre, neighbours switching");
    near(model::peak_opening_mv(params, 0, true, 92.0), 80.0, 1e-9, "opening inside the eye");
    const auto quiet = model::peak_eye(params, 0, false);
    near(quiet.height_mv, 140.0, 1e-9, "height, neighbours quiet");
    near(quiet.width_ps, 123.375 - 61.25, 1e-6, "width, neighbours quiet");

    // The neighbours swapped give the same eye
    const auto swapped = model::Params::parse(text_of(pulse_params({0, 100, 100, -30}, {0, 0, 10}, {0, -20})), "t");
    near(model::peak_eye(swapped, 0, true).height_mv, 80.0, 1e-9, "height, neighbours swapped");
    near(model::peak_eye(swapped, 0, true).width_ps, eye.width_ps, 1e-9, "width, neighbours swapped");

    // The smaller main cursor sets the opening in either order: 2 x 60 - 2 x 30 = 60 mV inside the UI
    for (const auto& victim : {std::vector<double>{0, 60, 100, -30}, std::vector<double>{0, 100, 60, -30}}) {
        const auto unequal = model::Params::parse(text_of(pulse_params(victim, {0}, {0})), "t");
        near(model::peak_opening_mv(unequal, 0, false, 92.0), 60.0, 1e-9, "opening with unequal main cursors");
    }
}

TEST_CASE("long-run eye: never above the eye that a long pattern shows") {
    const auto params = model::Params::read((cases() / "synthetic.params").string());
    auto lane = model::LanePattern::generated(2000, 40);
    for (int code : {1, 2}) {
        const auto peak = model::peak_eye(params, code, true);
        const auto measured = model::model_eye(params, code, lane);
        check(peak.height_mv <= measured.height * 1e3 + 1e-6,
              "peak distortion " + std::to_string(peak.height_mv) + " mV above the 2000-bit eye " +
                  std::to_string(measured.height * 1e3) + " mV at code " + std::to_string(code));
        check(peak.height_mv > 0.5 * measured.height * 1e3, "peak distortion far below the 2000-bit eye");
    }
}

TEST_CASE("long-run eye: the highest eye picks the code, in either order") {
    auto eyes = [](const std::vector<double>& heights) {
        std::vector<model::PeakEye> list;
        for (double height : heights)
            list.push_back({height, 10.0, 30.0});
        return list;
    };
    check(model::best_code(eyes({5, 3, 1, -2})) == 0, "highest first");
    check(model::best_code(eyes({-2, 1, 3, 5})) == 3, "highest last");
    check(model::best_code(eyes({-9, -3, -7, -4})) == 1, "every eye closed");
    check(model::best_code(eyes({1, 5, 3, 5})) == 1, "a tie goes to the lower code");
    gyre::test::throws([] { model::best_code({}); }, "no eyes");
}

TEST_CASE("long-run eye: a missing or garbled pulse fails") {
    auto keys = pulse_params({0, 100, 100}, {0}, {0});
    keys.erase("pulse_neighbour2_ctle2_mv");
    has(error_of(keys), "missing key 'pulse_neighbour2_ctle2_mv'");
    keys = pulse_params({0, 100, 100}, {0}, {0});
    keys["pulse_victim_ctle3_mv"].replace(0, 1, "0..1");
    has(error_of(keys), "value 1 of 'pulse_victim_ctle3_mv' ('0..1') is not a number");

    auto params = model::Params::parse(text_of(pulse_params({0, 100, 100}, {0}, {0})), "t");
    params.pulse_neighbour[1][3].clear();
    gyre::test::throws([&] { model::peak_eye(params, 3, true); }, "an empty neighbour pulse");
    near(model::peak_eye(params, 3, false).height_mv, 200.0, 1e-9, "the quiet eye needs no neighbour pulse");
    params.pulse_victim[0][40] = std::nan("");
    gyre::test::throws([&] { model::peak_eye(params, 0, false); }, "a victim pulse that is not a number");
    gyre::test::throws([&] { model::peak_eye(params, 4, false); }, "CTLE code 4");
}

TEST_CASE("model tool: prints the long-run eye and fails on a garbled pulse") {
    const fs::path tool = fs::read_symlink("/proc/self/exe").parent_path() / "model";
    check(fs::exists(tool), tool.string() + " is not built");
    auto run = [&](const std::string& params, int& status) {
        const std::string command = tool.string() + " --params " + params + " --no-offset-runs --no-lane 2>&1";
        FILE* pipe = popen(command.c_str(), "r");
        check(pipe != nullptr, "cannot start the model tool");
        std::string output;
        char buffer[512];
        while (std::fgets(buffer, sizeof buffer, pipe))
            output += buffer;
        status = pclose(pipe);
        return output;
    };

    // Figures of the code that the long-run eye picks
    int status = 0;
    const std::string output = run((cases() / "synthetic.params").string(), status);
    check(status == 0, "the model tool failed on the synthetic parameters: " + output);
    for (const char* name : {"long_eye_height_mv = ", "long_eye_width_ui = ", "long_eye_quiet_height_mv = ",
                             "xtalk_height_loss_pct = ", "ctle_code = "})
        has(output, name);

    // A pulse value that is not a number stops it
    auto keys = pulse_params({0, 100, 100}, {0}, {0});
    keys["pulse_neighbour1_ctle0_mv"] += " 1e";
    const fs::path garbled = fs::temp_directory_path() / "gyre_model_garbled_pulse.params";
    std::ofstream(garbled) << text_of(keys);
    const std::string refused = run(garbled.string(), status);
    fs::remove(garbled);
    check(status != 0, "the model tool passed on a garbled pulse");
    has(refused, "of 'pulse_neighbour1_ctle0_mv' ('1e') is not a number");
}

TEST_CASE("error estimate: Gaussian tails summed in the log domain") {
    model::ErrorEstimate estimate;
    estimate.add(3.0);
    near(estimate.log10_sum(), std::log10(1.349898e-3), 1e-5, "one decision 3 sigmas from its threshold");
    estimate.add(3.0);
    near(estimate.log10_sum(), std::log10(2 * 1.349898e-3), 1e-5, "two such decisions");
    estimate.add(20.0);
    near(estimate.log10_sum(), std::log10(2 * 1.349898e-3), 1e-5, "a far decision adds nothing visible");

    // The asymptote takes over from erfc at 30 sigmas without a visible step
    model::ErrorEstimate below, above;
    below.add(29.999);
    above.add(30.001);
    near(above.log10_sum() - below.log10_sum(), -30.0 * 0.002 / std::log(10.0), 2e-3, "tail across 30 sigmas");
    check(above.decisions() == 1, "decisions counted");
}

TEST_CASE("error estimate: a wrong decision counts one, whatever its margin") {
    model::ErrorEstimate estimate;
    estimate.add_wrong();
    near(estimate.log10_sum(), 0.0, 1e-12, "one wrong decision");
    estimate.add(3.0);
    estimate.add_wrong();
    near(estimate.log10_sum(), std::log10(2.0 + 1.349898e-3), 1e-6, "two wrong and one 3 sigmas out");
    estimate.add_noiseless();
    check(estimate.decisions() == 4 && estimate.wrong() == 2, "decisions and wrong ones counted");
}

TEST_CASE("error estimate: decisions wrong before noise are counted, as the data bits show") {
    // A third cursor of -150 mV against thresholds of +-100 mV puts some samples on the wrong side: level +1 after
    // a +1 reads 50 mV, level 0 reads +-150 mV and level -1 after a -1 reads -50 mV. Every right sample is at least
    // 50 sigmas from its threshold, so the estimate is the count of wrong ones.
    auto keys = pulse_params({0, 100, 100, -150}, {0}, {0});
    keys["dac_d_mv"] = repeat("100", 64);
    keys["ctle_offset_mv"] = "0";
    keys["clock_i_phase_ps"] = "31.25";
    const auto params = model::Params::parse(text_of(keys), "test.params");
    auto options = quiet_options();
    options.noise_mv = 1.0;
    options.estimate_errors = true;
    model::Link link(params, options, model::Pattern(0x22, {0x1234, 0x4321}));

    // Symbol k - 1 is decided at UI k, mid-UI, and each word holds UIs 8w + 128 onwards
    const int words = 500;
    const auto bits = gyre::prbs7(0x22).take(8 * words + 200);
    const auto precoded = gyre::precode(bits);
    auto symbol = [&](long k) { return k < 0 ? -1 : 2 * precoded[static_cast<size_t>(k)] - 1; };
    uint64_t wrong = 0;
    uint64_t bit_errors = 0;
    for (int w = 0; w < words; ++w) {
        const model::Word word = link.next_word();
        for (int i = 0; i < 8; ++i) {
            const long k = 128 + 8L * w + i;
            const int level = (symbol(k - 1) + symbol(k - 2)) / 2;
            const double v = 100.0 * symbol(k - 1) + 100.0 * symbol(k - 2) - 150.0 * symbol(k - 3);
            wrong += static_cast<uint64_t>((v > 100.0) != (level > 0)) + ((v > -100.0) != (level >= 0));
            bit_errors += static_cast<uint64_t>(((word.data >> i) & 1) != bits[static_cast<size_t>(k - 1)]);
        }
    }
    const auto& estimate = link.estimate();
    check(wrong > 400, "the pattern holds wrong decisions, " + std::to_string(wrong));
    check(estimate.wrong() == wrong, std::to_string(estimate.wrong()) + " wrong decisions, " +
                                         std::to_string(wrong) + " by hand");
    check(bit_errors == wrong, std::to_string(bit_errors) + " data bits wrong, " + std::to_string(wrong) + " by hand");
    check(estimate.decisions() == 2u * 8u * words, "two data decisions a UI");
    near(estimate.log10_sum(), std::log10(static_cast<double>(wrong)), 1e-9, "estimated error count");
}

TEST_CASE("phase ramp: the offset that the link applies, with the interpolator's steps taken out") {
    const auto params = model::Params::parse(text_of(flat_params()), "test.params");
    for (double ppm : {137.5, -200.0, 0.0}) {
        auto options = quiet_options();
        options.ppm = ppm;
        model::Link link(params, options, model::Pattern(0x22, {0x1234, 0x4321}));
        gyre::test::throws([&] { model::PhaseRamp(link).applied_ppm(link); }, "no clock period run");
        const model::PhaseRamp ramp(link);

        // Step the interpolator 10 codes on in the middle of 4000 clk500 cycles
        model::Codes registers;
        for (int word = 0; word < 16000; ++word) {
            if (word % 1000 == 0 && word >= 6000 && word < 16000) {
                registers[model::Bus::pi] = (word - 5000) / 1000;
                link.apply(model::pins_of(registers));
            }
            link.next_word();
        }
        near(ramp.applied_ppm(link), ppm, 1e-6, "offset applied at " + std::to_string(ppm) + " ppm");
        near(ramp.tracked_ppm(link), -10 * (125.0 / 64) / (16000 * 4 * 125.0) * 1e6, 1e-9,
             "10 codes followed in 4000 cycles");
    }
}

TEST_CASE("gaussian: unit sigma, zero mean and the tails of a normal") {
    model::Gaussian draw(0x67797265);
    const int count = 2000000;
    double sum = 0.0, squares = 0.0;
    int beyond_two = 0, beyond_four = 0;
    for (int i = 0; i < count; ++i) {
        const double x = draw();
        sum += x;
        squares += x * x;
        beyond_two += std::fabs(x) > 2.0;
        beyond_four += std::fabs(x) > 4.0;
    }
    near(sum / count, 0.0, 0.003, "mean");
    near(std::sqrt(squares / count), 1.0, 0.002, "sigma");
    near(static_cast<double>(beyond_two) / count, 0.0455003, 0.0006, "share beyond 2 sigmas");
    near(static_cast<double>(beyond_four) / count, 6.3342e-5, 2.5e-5, "share beyond 4 sigmas");

    // The same seed gives the same stream
    model::Gaussian first(7), second(7);
    for (int i = 0; i < 1000; ++i)
        check(first() == second(), "repeatable stream");
}

TEST_CASE("training: register writes parse and reject bad text") {
    const auto writes = model::parse_writes("0x07=0x00f02083,9=216");
    check(writes.size() == 2, "two writes");
    check(writes[0].address == 0x07 && writes[0].value == 0x00f02083u, "first write");
    check(writes[1].address == 0x09 && writes[1].value == 216u, "second write");
    gyre::test::throws([] { model::parse_writes("0x07"); }, "no value");
    gyre::test::throws([] { model::parse_writes("0x107=1"); }, "address above 0xff");
    gyre::test::throws([] { model::parse_writes("7=0x1x"); }, "trailing text in a value");
    gyre::test::throws([] { model::parse_writes("7=1,"); }, "trailing comma");
}

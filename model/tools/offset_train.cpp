// Training on one drawn die: the measured slicers and CTLE on a clean duobinary pulse
#include <array>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cli.hpp"
#include "codes.hpp"
#include "offset.hpp"
#include "params.hpp"
#include "text.hpp"
#include "training.hpp"

namespace model = gyre::model;

namespace {

const char* tool = "offset_train";

// Items the offset bench does not measure. The clean pulse and linear interpolator leave the level loops
// nothing but the offsets to take up; sensitivity and E's time constant only pace the training.
const double pulse_step_ps = 5.0;
const int pulse_points = 640;
const double pulse_centre_ps = 300.0;
const double rolloff = 0.5;
const double sensitivity_mv = 0.5;
const double e_tau_ns = 3.0;

double raised_cosine(double t_ps, double ui_ps) {
    const double x = t_ps / ui_ps;
    if (std::fabs(x) > 12.0)
        return 0.0;
    const double sinc = x == 0.0 ? 1.0 : std::sin(M_PI * x) / (M_PI * x);
    const double denominator = 1.0 - (2.0 * rolloff * x) * (2.0 * rolloff * x);
    if (std::fabs(denominator) < 1e-9)
        return sinc * M_PI / 4.0;
    return sinc * std::cos(M_PI * rolloff * x) / denominator;
}

std::string joined(const std::vector<double>& values) {
    std::string text;
    char word[32];
    for (double v : values) {
        std::snprintf(word, sizeof word, " %.4f", v);
        text += word;
    }
    return text;
}

// Plan and trip lines keyed by slicer and label
struct Measured {
    std::map<std::string, std::map<std::string, double>> trip;
    std::map<std::string, std::map<std::string, double>> threshold;
};

Measured read_measured(const std::string& plan_path, const std::string& trips_path) {
    Measured measured;
    std::istringstream plan(gyre::read_text(plan_path));
    std::string line;
    while (std::getline(plan, line)) {
        const auto words = gyre::split(line);
        double refp = 0.0, refn = 0.0;
        if (words.empty())
            continue;
        if (words.size() != 8 || !gyre::parse_number(words[3], refp) || !gyre::parse_number(words[4], refn))
            throw std::runtime_error(plan_path + ": unreadable plan line '" + line + "'");
        measured.threshold[words[1]][words[2]] = refp - refn;
    }
    std::istringstream trips(gyre::read_text(trips_path));
    while (std::getline(trips, line)) {
        const auto words = gyre::split(line);
        double value = 0.0;
        if (words.empty())
            continue;
        // An undecided trip point only sets up the model; the check stage measures the trained slicers anew
        if (words.size() != 6 || !gyre::parse_number(words[3], value) ||
            (words[5] != "found" && words[5] != "undecided"))
            throw std::runtime_error(trips_path + ": unreadable trip line '" + line + "'");
        measured.trip[words[1]][words[2]] = value;
    }
    return measured;
}

double find(const std::map<std::string, std::map<std::string, double>>& table, const std::string& instance,
            const std::string& label) {
    const auto slicer = table.find(instance);
    if (slicer != table.end()) {
        const auto found = slicer->second.find(label);
        if (found != slicer->second.end())
            return found->second;
    }
    throw std::runtime_error("no " + label + " for " + instance);
}

}  // namespace

int main(int argc, char** argv) {
    return gyre::run_tool(tool, [&] {
        const gyre::Options options(argc, argv,
                                    {"plan", "trips", "dac", "ctle-mv", "ctle-cal-mv", "seed", "level", "base-level",
                                     "corner", "vdd", "params", "max-cycles", "settle-cycles"},
                                    {});
        const long seed = options.count("seed");
        const long level = options.count("level");
        const long base_level = options.count("base-level");
        const auto measured = read_measured(options.text("plan"), options.text("trips"));

        // Threshold DAC at the corner, differential mV by pin code
        std::vector<double> dac_d, dac_e;
        {
            std::istringstream stream(gyre::read_text(options.text("dac")));
            std::string line;
            while (std::getline(stream, line)) {
                const auto words = gyre::split(line);
                if (words.empty())
                    continue;
                std::array<double, 5> v{};
                for (size_t i = 0; i < 5; ++i)
                    if (words.size() != 5 || !gyre::parse_number(words[i], v[i]))
                        throw std::runtime_error(options.text("dac") + ": unreadable line '" + line + "'");
                if (static_cast<size_t>(v[0]) != dac_e.size())
                    throw std::runtime_error(options.text("dac") + ": codes out of order");
                if (v[0] < 64)
                    dac_d.push_back((v[1] - v[2]) * 1e3);
                dac_e.push_back((v[3] - v[4]) * 1e3);
            }
            if (dac_d.size() != 64 || dac_e.size() != 128)
                throw std::runtime_error(options.text("dac") + ": not 128 codes");
        }

        // Threshold gain of each error slicer, from its trip points at E+ and E- of the base level
        const std::string base_label = "t0_h" + std::to_string(base_level);
        const auto name_of = [&](int s) { return "s" + std::to_string(seed) + "_" + model::slicer_names[s]; };
        std::array<double, model::slicer_count> gain{}, intercept{};
        double die_gain = 0.0;
        int error_slicers = 0;
        for (int s = 2; s < model::slicer_count; s += 3) {
            const std::string plus = base_label + "_plus", minus = base_label + "_minus";
            const double trip_plus = find(measured.trip, name_of(s), plus);
            const double trip_minus = find(measured.trip, name_of(s), minus);
            const double threshold_plus = find(measured.threshold, name_of(s), plus);
            const double threshold_minus = find(measured.threshold, name_of(s), minus);
            const auto line = gyre::offset::threshold_line(threshold_plus, trip_plus, threshold_minus, trip_minus);
            gain[s] = line.gain;
            intercept[s] = line.intercept;
            die_gain += gain[s];
            ++error_slicers;
        }
        die_gain /= error_slicers;
        if (!(die_gain > 0.5 && die_gain < 1.5))
            throw std::runtime_error("threshold gain " + std::to_string(die_gain) + " of die " + std::to_string(seed) +
                                     " is out of reach");

        // The model takes one offset a slicer, so scale both DACs by the die's threshold gain and keep each
        // slicer's intercept. An error slicer's own gain then leaves it (gain - die gain) * E off at E+ and the
        // opposite at E-, and a data slicer is assumed to share the die's gain.
        std::array<double, model::slicer_count> offsets{};
        std::array<std::vector<double>, model::slicer_count> trims;
        for (int s = 0; s < model::slicer_count; ++s) {
            const bool is_error = s % 3 == 2;
            const std::string zero = is_error ? base_label + "_plus" : base_label;
            const double trip = find(measured.trip, name_of(s), zero);
            offsets[s] = (is_error ? intercept[s] : trip - die_gain * find(measured.threshold, name_of(s), zero)) * 1e3;
            const auto trips = gyre::offset::searched_trims(trip, measured.trip.at(name_of(s)));
            for (double v : gyre::offset::trim_curve(trips))
                trims[s].push_back(v * 1e3);
        }
        char gains[160];
        std::snprintf(gains, sizeof gains, "die %ld: threshold gain %.4f (even_err %.4f, odd_err %.4f)", seed, die_gain,
                      gain[2], gain[5]);
        gyre::progress(tool, gains);
        for (double& v : dac_d)
            v *= die_gain;
        for (double& v : dac_e)
            v *= die_gain;

        // Duobinary pulse of outer level H: two raised cosines one UI apart, each of height H/2
        const double ui_ps = 62.5;
        std::vector<double> victim, quiet(pulse_points, 0.0);
        for (int i = 0; i < pulse_points; ++i) {
            const double t = i * pulse_step_ps - pulse_centre_ps;
            victim.push_back(level / 2.0 * (raised_cosine(t, ui_ps) + raised_cosine(t - ui_ps, ui_ps)));
        }

        // Parameter file in the model's format
        std::ostringstream text;
        text << "# Drawn die " << seed << " at an outer level of " << level << " mV, written by build/bin/offset_train\n";
        text << "corner = " << options.text("corner") << "\nvdd_v = " << options.number("vdd") << "\nui_ps = " << ui_ps
             << "\npulse_step_ps = " << pulse_step_ps << "\n";
        for (int code = 0; code < model::ctle_codes; ++code) {
            text << "pulse_victim_ctle" << code << "_mv =" << joined(victim) << "\n";
            text << "pulse_neighbour1_ctle" << code << "_mv =" << joined(quiet) << "\n";
            text << "pulse_neighbour2_ctle" << code << "_mv =" << joined(quiet) << "\n";
        }
        text << "ctle_offset_mv = " << options.number("ctle-mv") << "\n";
        text << "ctle_cal_offset_mv = " << options.number("ctle-cal-mv") << "\n";
        text << "slicer_offset_mv =" << joined({offsets.begin(), offsets.end()}) << "\n";
        text << "slicer_sensitivity_mv =" << joined(std::vector<double>(model::slicer_count, sensitivity_mv)) << "\n";
        text << "slicer_aperture_ps =" << joined(std::vector<double>(model::slicer_count, 0.0)) << "\n";
        for (int s = 0; s < model::slicer_count; ++s)
            text << "trim_" << model::slicer_names[s] << "_mv =" << joined(trims[s]) << "\n";
        text << "dac_d_mv =" << joined(dac_d) << "\ndac_e_mv =" << joined(dac_e) << "\n";
        text << "dac_e_tau_ns = " << e_tau_ns << "\n";
        std::vector<double> phase;
        for (int code = 0; code < 64; ++code)
            phase.push_back(code * 2.0 * ui_ps / 64);
        text << "pi_phase_ps =" << joined(phase) << "\nck180_delay_ps = 0\nclock_i_phase_ps = 0\n";
        gyre::write_text(options.text("params"), text.str());

        // Train from RESET at 0 ppm on PRBS7 and report the codes at the pins
        const auto params = model::Params::read(options.text("params"));
        model::LinkOptions link;
        model::Model run(params, link, model::Pattern(0x22, {0x1234, 0x4321}), model::make_verilated_logic());
        const model::Lock trained = model::train(run, 0, static_cast<uint64_t>(options.count("max-cycles", 400000)));
        // The codes are taken as they stand after the loops have settled in RUN, where the slicers work
        const model::Lock lock = trained.locked
            ? model::settle(run, trained, static_cast<uint64_t>(options.count("settle-cycles", 40000)))
            : trained;
        gyre::progress(tool, "seed " + std::to_string(seed) + " at " + std::to_string(level) + " mV: " +
                                 model::state_name(trained.state) + " after " + std::to_string(trained.cycles) +
                                 " cycles, E+ " + std::to_string(trained.e_plus) + " there and " +
                                 std::to_string(lock.e_plus) + " after settling, " + model::state_name(lock.state));
        // A training that ends in FAIL is a result of the die, not an error of the tool
        if (!lock.locked) {
            std::printf("failed %ld %ld %d %d\n", seed, level, lock.state, lock.cause);
            return;
        }
        model::Codes registers = model::registers_of(lock.pins);
        registers[model::Bus::e] = lock.e_plus;
        const int e_plus = model::pins_of(registers)[model::Bus::e];
        registers[model::Bus::e] = lock.e_minus;
        const int e_minus = model::pins_of(registers)[model::Bus::e];
        std::printf("%ld %ld %d %d %d", seed, level, lock.pins[model::Bus::d], e_plus, e_minus);
        for (int s = 0; s < model::slicer_count; ++s)
            std::printf(" %d", lock.pins.value[model::Bus::trim_even_hi + s]);
        std::printf("\n");
    });
}

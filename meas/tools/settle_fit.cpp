// Slicer sensitivity from decision time against overdrive
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "cli.hpp"
#include "text.hpp"

int main(int argc, char** argv) {
    return gyre::run_tool("settle_fit", [&] {
        if (argc < 2)
            throw std::invalid_argument("give a step: deck or fit");
        const std::string step = argv[1];
        const gyre::Options options(argc - 1, argv + 1,
                                    {"names", "centers", "overdrives", "cm", "first-edge", "out", "wave", "vdd",
                                     "limit"},
                                    {});
        const auto names = options.list("names");
        const auto center_words = options.list("centers");
        if (names.size() != center_words.size())
            throw std::invalid_argument("give one centre for each name");
        std::vector<double> centers;
        for (const auto& word : center_words) {
            double value = 0;
            if (!gyre::parse_number(word, value))
                throw std::invalid_argument("centre '" + word + "' is not a number");
            centers.push_back(value);
        }
        std::vector<double> overdrives;
        for (const auto& word : options.list("overdrives")) {
            double value = 0;
            if (!gyre::parse_number(word, value))
                throw std::invalid_argument("overdrive '" + word + "' is not a number");
            overdrives.push_back(value);
        }
        gyre::SearchTiming timing;
        timing.first_edge = options.number("first-edge");

        if (step == "deck") {
            // Write each instance's input pair and give the run length
            const double cm = options.number("cm");
            std::ostringstream text;
            int cycles = 0;
            for (size_t i = 0; i < names.size(); ++i) {
                const auto drive = gyre::settle_drive(centers[i], overdrives, timing);
                cycles = drive.cycles;
                for (int side = 0; side < 2; ++side) {
                    const char* pin = side == 0 ? "p" : "n";
                    const double sign = side == 0 ? 0.5 : -0.5;
                    text << "Vs" << pin << "_" << names[i] << " s" << pin << "_" << names[i] << " 0 PWL(";
                    for (size_t k = 0; k < drive.time.size(); ++k)
                        text << (k % 4 == 0 ? "\n+" : "") << " " << drive.time[k] << " "
                             << cm + sign * drive.value[k];
                    text << " )\n";
                    text << "Rs" << pin << "_" << names[i] << " s" << pin << "_" << names[i] << " in" << pin << "_"
                         << names[i] << " 200\n";
                }
            }
            std::ofstream file(options.text("out"));
            file << text.str();
            if (!file)
                throw std::runtime_error(options.text("out") + ": cannot write");
            gyre::print_figure("stop", timing.first_edge + (cycles + 1) * timing.period);
        } else if (step == "fit") {
            // Fit each instance's decision times and give the overdrive that just settles in time
            const auto wave = gyre::Waveform::read(options.text("wave"));
            const double vdd = options.number("vdd");
            for (const auto& name : names) {
                const auto edges = gyre::crossings(wave.trace("ck_" + name), vdd / 2, gyre::Edge::rising);
                const auto times = gyre::settle_times(wave.trace("q_" + name), edges, overdrives, timing, vdd);
                const auto fit = gyre::fit_settle(overdrives, times, options.number("limit"));
                for (size_t i = 0; i < times.size(); ++i)
                    gyre::print_figure(name + "_time_ps_" + std::to_string(i), times[i] * 1e12);
                gyre::print_figure(name + "_tau_ps", fit.tau * 1e12);
                gyre::print_figure(name + "_fit_error_ps", fit.rms_error * 1e12);
                gyre::print_figure(name, fit.sensitivity);
            }
        } else {
            throw std::invalid_argument("unknown step '" + step + "'");
        }
    });
}

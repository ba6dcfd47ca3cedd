// Slicer searches, one run of ngspice a round
#include <algorithm>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "blocks.hpp"
#include "cli.hpp"
#include "text.hpp"

namespace {

gyre::SearchTiming timing_from(const gyre::Options& options) {
    gyre::SearchTiming timing;
    timing.first_edge = options.number("first-edge");
    timing.period = options.number("period", timing.period);
    timing.levels = static_cast<int>(options.count("levels", timing.levels));
    timing.ends = !options.has("inside");
    timing.settle_check = options.number("check", timing.settle_check);
    return timing;
}

}  // namespace

int main(int argc, char** argv) {
    return gyre::run_tool("slicer_search", [&] {
        if (argc < 2)
            throw std::invalid_argument("give a step: plan, deck, update or report");
        const std::string step = argv[1];
        const gyre::Options options(argc - 1, argv + 1,
                                    {"state", "out", "cm", "first-edge", "period", "levels", "check", "source-ohms", "wave",
                                     "vdd", "sites", "kind", "instances"},
                                    {"inside"});
        const std::string state = options.text("state");

        if (step == "plan") {
            // Write the searches of the sites and their slicer instances, and name the columns to keep
            const std::string sites_path = options.text("sites");
            const auto sites = gyre::read_sites(gyre::read_text(sites_path), sites_path);
            const std::string kind = options.text("kind");
            if (kind != "trip" && kind != "sensitivity" && kind != "aperture")
                throw std::invalid_argument("unknown search kind '" + kind + "'");
            const auto plan = gyre::plan_searches(sites, kind == "trip"          ? gyre::PlanKind::trip
                                                         : kind == "sensitivity" ? gyre::PlanKind::sensitivity
                                                                                 : gyre::PlanKind::aperture);
            gyre::write_text(state, gyre::write_searches(plan.searches));
            gyre::write_text(options.text("instances"), gyre::site_netlist(plan.instances));
            std::printf("columns =");
            for (const auto& instance : plan.instances)
                std::printf(" v(q_%s) v(ck_%s)", instance.name.c_str(), instance.name.c_str());
            std::printf("\n");
            return;
        }
        auto searches = gyre::read_searches(gyre::read_text(state), state);

        if (step == "deck") {
            // Write each instance's input pair and give the run length
            const auto timing = timing_from(options);
            const double cm = options.number("cm");
            const double ohms = options.number("source-ohms", 200);
            std::ostringstream text;
            int cycles = 0;
            for (const auto& search : searches) {
                const auto drive = gyre::search_drive(search, timing);
                cycles = std::max(cycles, drive.cycles);
                for (int side = 0; side < 2; ++side) {
                    const char* pin = side == 0 ? "p" : "n";
                    const double sign = side == 0 ? 0.5 : -0.5;
                    text << "Vs" << pin << "_" << search.name << " s" << pin << "_" << search.name << " 0 PWL(";
                    for (size_t i = 0; i < drive.time.size(); ++i)
                        text << (i % 4 == 0 ? "\n+" : "") << " " << drive.time[i] << " " << cm + sign * drive.value[i];
                    text << " )\n";
                    text << "Rs" << pin << "_" << search.name << " s" << pin << "_" << search.name << " in" << pin << "_"
                         << search.name << " " << ohms << "\n";
                }
            }
            gyre::write_text(options.text("out"), text.str());
            gyre::print_figure("cycles", cycles);
            gyre::print_figure("stop", timing.first_edge + cycles * timing.period);
        } else if (step == "update") {
            // Narrow every search from one run's decisions
            const auto timing = timing_from(options);
            const auto wave = gyre::Waveform::read(options.text("wave"));
            const double vdd = options.number("vdd");
            for (auto& search : searches) {
                const auto edges = gyre::crossings(wave.trace("ck_" + search.name), vdd / 2, gyre::Edge::rising);
                gyre::update_search(search, timing, wave.trace("q_" + search.name), edges, vdd);
            }
            gyre::write_text(state, gyre::write_searches(searches));
            gyre::progress("slicer_search", "updated " + std::to_string(searches.size()) + " searches");
        } else if (step == "report") {
            for (const auto& search : searches) {
                gyre::print_figure(search.name, gyre::search_estimate(search));
                gyre::print_figure(search.name + "_resolution", gyre::search_resolution(search));
            }
        } else {
            throw std::invalid_argument("unknown step '" + step + "'");
        }
    });
}

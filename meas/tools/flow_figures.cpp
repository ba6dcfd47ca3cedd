// Figures of the routed logic from the flow's reports
#include <algorithm>
#include <cmath>
#include <string>

#include "cli.hpp"
#include "figures.hpp"
#include "flow.hpp"
#include "text.hpp"

int main(int argc, char** argv) {
    return gyre::run_tool("flow_figures", [&] {
        const gyre::Options options(argc, argv, {"drc", "drc-metrics", "slow", "fast", "sdc", "cells"}, {});

        // Count the router's last DRC report, and hold it to the router's own metric
        const long violations = gyre::drc_violations(gyre::read_text(options.text("drc")));
        const auto metrics = gyre::read_text(options.text("drc-metrics"));
        const std::string key = "\"detailedroute__route__drc_errors\":";
        const auto at = metrics.rfind(key);
        long metric = -1;
        if (at == std::string::npos)
            throw std::runtime_error(options.text("drc-metrics") + ": no detailedroute__route__drc_errors");
        const auto words = gyre::split(metrics.substr(at + key.size(), 32), ',');
        if (words.empty() || !gyre::parse_integer(gyre::split(words[0]).at(0), metric))
            throw std::runtime_error(options.text("drc-metrics") + ": drc_errors is not a count");
        if (metric != violations)
            throw std::runtime_error("DRC report lists " + std::to_string(violations) + " violations, the router counted " +
                                     std::to_string(metric));
        gyre::print_figure("drc_errors", static_cast<double>(violations));

        // Worst slack at each corner, each from its own session
        for (const char* corner : {"slow", "fast"}) {
            gyre::Figures figures;
            figures.read(options.text(corner));
            for (const char* check : {"setup", "hold"}) {
                const double slack = figures.number(std::string(check) + "_slack_ps");
                if (std::fabs(slack) > 1e6)
                    throw std::runtime_error(std::string(corner) + " " + check + " slack " + std::to_string(slack) +
                                             " ps: no constrained path");
                gyre::print_figure(std::string(check) + "_slack_" + corner + "_ps", slack);
            }
        }

        // Derate as each corner's timer holds it, the smaller one
        double derate = 1e9;
        for (const auto& path : options.list("sdc"))
            derate = std::min(derate, gyre::derate_percent(gyre::read_text(path)));
        gyre::print_figure("derate_pct", derate);
        gyre::print_figure("cell_count", static_cast<double>(gyre::standard_cells(gyre::read_text(options.text("cells")))));
    });
}

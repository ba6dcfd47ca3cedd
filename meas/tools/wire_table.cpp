// Wire-load table: every row at wire = 1 and wire = 2
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cli.hpp"
#include "text.hpp"
#include "wire_load.hpp"

namespace {

const std::vector<std::string> corner_order = {"tt", "ss", "ss_cold", "ff"};

std::string number(double value) {
    if (std::isnan(value))
        return "";
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

struct Pair {
    bool has1 = false;
    bool has2 = false;
    double value1 = 0.0;
    double value2 = 0.0;
};

std::string state(const gyre::LimitRow& row, const Pair& pair) {
    if (!pair.has2)
        return "not measured";
    if (!row.bounded())
        return "reported";
    const bool met = gyre::row_margin(row, pair.value2) >= 0.0;
    std::string text = met ? "met" : "missed";
    if (row.stretch)
        text += " (stretch)";
    else if (pair.has1 && !met && gyre::row_margin(row, pair.value1) >= 0.0)
        text = "**missed, met at wire = 1**";
    return text;
}

}  // namespace

int main(int argc, char** argv) {
    return gyre::run_tool("wire_table", [&] {
        const gyre::Options options(argc, argv, {"limits", "values", "command", "plot"}, {});
        const auto rows = gyre::read_limit_rows(options.list("limits"));

        // Gather the figures by row, corner and wire load
        std::map<std::string, std::map<std::string, Pair>> figures;
        for (const auto& path : options.list("values")) {
            for (const auto& entry : gyre::read_row_values(path)) {
                Pair& pair = figures[entry.row][entry.corner];
                if (entry.wire == 1.0) {
                    pair.has1 = true;
                    pair.value1 = entry.value;
                } else if (entry.wire == 2.0) {
                    pair.has2 = true;
                    pair.value2 = entry.value;
                } else {
                    throw std::runtime_error(path + ": wire = " + number(entry.wire) + " is neither 1 nor 2");
                }
            }
        }
        gyre::progress("wire_table", "read " + std::to_string(rows.size()) + " rows and " +
                                          std::to_string(figures.size()) + " measured rows");

        // Write the table
        std::ostringstream table;
        table << "| Row | Corner | Wire 1 | Wire 2 | Move | Unit | Limit | Margin at 1 | Margin at 2 | At wire 2 |\n";
        table << "|---|---|---|---|---|---|---|---|---|---|\n";
        int binding = 0, met1 = 0, met2 = 0, unmeasured = 0;
        std::vector<std::string> lost, unmeasured2;
        std::ostringstream plot;
        for (const auto& row : rows) {
            const auto found = figures.find(row.name);
            if (found == figures.end()) {
                table << "| " << row.name << " | | | | | " << row.unit << " | " << gyre::limit_text(row)
                      << " | | | not measured |\n";
                if (row.binding())
                    ++unmeasured;
                continue;
            }

            // One line a corner, in corner order
            bool row_met1 = true, any1 = false, any2 = false, missed2 = false, gap2 = false;
            double worst1 = NAN, worst2 = NAN;
            for (const auto& corner : corner_order) {
                const auto at = found->second.find(corner);
                if (at == found->second.end())
                    continue;
                const Pair& pair = at->second;
                const double margin1 = pair.has1 ? gyre::row_margin(row, pair.value1) : NAN;
                const double margin2 = pair.has2 ? gyre::row_margin(row, pair.value2) : NAN;
                const double move = pair.has1 && pair.has2 ? pair.value2 - pair.value1 : NAN;
                table << "| " << row.name << " | " << corner << " | " << (pair.has1 ? number(pair.value1) : "")
                      << " | " << (pair.has2 ? number(pair.value2) : "") << " | " << number(move) << " | "
                      << row.unit << " | " << gyre::limit_text(row) << " | " << number(margin1) << " | "
                      << number(margin2) << " | " << state(row, pair) << " |\n";
                // Judge each row on the corners where its wire = 1 figure exists
                if (pair.has1) {
                    any1 = true;
                    if (margin1 < 0.0)
                        row_met1 = false;
                    if (!pair.has2)
                        gap2 = true;
                    else if (margin2 < 0.0)
                        missed2 = true;
                }
                any2 = any2 || pair.has2;
                if (pair.has1 && !(margin1 >= worst1))
                    worst1 = margin1;
                if (pair.has2 && !(margin2 >= worst2))
                    worst2 = margin2;
            }
            if (!row.binding())
                continue;

            // Count binding rows and note the worst corner's margin for the plot
            ++binding;
            row_met1 = row_met1 && any1;
            met1 += row_met1;
            met2 += any1 && any2 && !missed2 && !gap2 && row_met1;
            if (row_met1 && missed2)
                lost.push_back(row.name);
            else if (row_met1 && gap2)
                unmeasured2.push_back(row.name);
            const double bound = std::fabs(row.has_min ? row.min : row.max);
            if (bound > 0.0 && !std::isnan(worst1) && !std::isnan(worst2))
                plot << row.name << ' ' << 100.0 * worst1 / bound << ' ' << 100.0 * worst2 / bound << '\n';
        }

        std::cout << "Command: `" << options.text("command") << "`\n\n";
        std::cout << "Binding rows met at every corner measured: " << met1 << " of " << binding
                  << " at wire = 1, " << met2 << " of " << binding << " at wire = 2";
        if (unmeasured)
            std::cout << " (" << unmeasured << " binding rows not measured by these benches)";
        std::cout << ".\n";
        if (lost.empty())
            std::cout << "No binding row that is met at wire = 1 is missed at wire = 2.\n\n";
        else {
            std::cout << "Binding rows met at wire = 1 and missed at wire = 2:";
            for (const auto& name : lost)
                std::cout << ' ' << name;
            std::cout << ".\n\n";
        }
        if (!unmeasured2.empty()) {
            std::cout << "Binding rows met at wire = 1 with no figure at wire = 2 at one corner or more (a bench that stopped, or one not run at wire = 2):";
            for (const auto& name : unmeasured2)
                std::cout << ' ' << name;
            std::cout << ".\n\n";
        }
        std::cout << table.str();

        if (options.has("plot"))
            gyre::write_text(options.text("plot"), "# row, worst margin in % of the limit at wire 1 and 2\n" + plot.str());
    });
}

// Sign-off figures by row and corner
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "cli.hpp"
#include "wire_load.hpp"

namespace {

const std::vector<std::string> corner_order = {"tt", "ss", "ss_cold", "ff"};

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

}  // namespace

int main(int argc, char** argv) {
    return gyre::run_tool("ci_table", [&] {
        const gyre::Options options(argc, argv, {"limits", "values"}, {"measured"});
        const auto rows = gyre::read_limit_rows(options.list("limits"));

        // Gather the figures at wire = 1 by row and corner
        std::map<std::string, std::map<std::string, double>> figures;
        for (const auto& path : options.list("values"))
            for (const auto& entry : gyre::read_row_values(path))
                if (entry.wire == 1.0)
                    figures[entry.row][entry.corner] = entry.value;
        if (figures.empty())
            throw std::runtime_error("no figures in " + options.text("values"));

        // Print one line a row, marking each miss; with --measured, only rows that the run measured
        std::printf("| Row | Source | Figure | tt | ss | ss_cold | ff | Limit |\n|---|---|---|---|---|---|---|---|\n");
        for (const auto& row : rows) {
            const auto found = figures.find(row.name);
            if (options.has("measured") && found == figures.end())
                continue;
            std::printf("| %s%s | %s | %s |", row.name.c_str(), row.stretch ? " (stretch)" : "",
                        gyre::row_source(row).c_str(), row.figure.c_str());
            for (const auto& corner : corner_order) {
                if (found == figures.end() || !found->second.count(corner)) {
                    std::printf(" |");
                    continue;
                }
                const double value = found->second.at(corner);
                const bool missed = row.bounded() && gyre::row_margin(row, value) < 0.0;
                std::printf(" %s%s |", number(value).c_str(), missed ? " (missed)" : "");
            }
            std::printf(" %s %s |\n", row.bounded() ? gyre::limit_text(row).c_str() : "reported", row.unit.c_str());
        }
    });
}

// Sign-off figures by row and corner
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "cli.hpp"
#include "wire_load.hpp"

namespace {

// A table column: the corner run, and the locked corner whose restricted rows it takes
struct Column {
    std::string corner;
    std::string takes;
};

const std::vector<Column> locked_columns = {{"tt", "tt"}, {"ss", "ss"}, {"ss_cold", "ss_cold"}, {"ff", "ff"}};

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

// Entries NAME or NAME=LOCKED
std::vector<Column> read_columns(const std::vector<std::string>& entries) {
    std::vector<Column> columns;
    for (const auto& entry : entries) {
        const auto equals = entry.find('=');
        Column column{entry.substr(0, equals), equals == std::string::npos ? entry : entry.substr(equals + 1)};
        if (column.corner.empty() || column.takes.empty())
            throw std::invalid_argument("--corners entry '" + entry + "' needs NAME or NAME=LOCKED");
        columns.push_back(column);
    }
    return columns;
}

std::string bench_of(const gyre::LimitRow& row) { return row.figure.substr(0, row.figure.find('.')); }

std::string joined(const std::vector<std::string>& words) {
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : ", ") + word;
    return text;
}

}  // namespace

int main(int argc, char** argv) {
    return gyre::run_tool("ci_table", [&] {
        const gyre::Options options(argc, argv, {"limits", "values", "corners", "benches"}, {"measured"});
        const auto columns = options.has("corners") ? read_columns(options.list("corners")) : locked_columns;
        auto rows = gyre::read_limit_rows(options.list("limits"));

        // Keep the rows of the named benches
        if (options.has("benches")) {
            const auto benches = options.list("benches");
            for (const auto& bench : benches)
                if (std::none_of(rows.begin(), rows.end(), [&](const gyre::LimitRow& row) { return bench_of(row) == bench; }))
                    throw std::invalid_argument("no row takes a figure of bench " + bench);
            rows.erase(std::remove_if(rows.begin(), rows.end(),
                                      [&](const gyre::LimitRow& row) {
                                          return std::find(benches.begin(), benches.end(), bench_of(row)) == benches.end();
                                      }),
                       rows.end());
        }

        // Gather the figures at wire = 1 by row and corner
        std::map<std::string, std::map<std::string, double>> figures;
        for (const auto& path : options.list("values"))
            for (const auto& entry : gyre::read_row_values(path))
                if (entry.wire == 1.0)
                    figures[entry.row][entry.corner] = entry.value;
        if (figures.empty())
            throw std::runtime_error("no figures in " + options.text("values"));

        // Print one line a row, marking each miss; with --measured, only rows that the run measured
        std::printf("| Row | Source | Figure |");
        for (const auto& column : columns)
            std::printf(" %s |", column.corner.c_str());
        std::printf(" Limit |\n|---|---|---|");
        for (std::size_t k = 0; k < columns.size(); ++k)
            std::printf("---|");
        std::printf("---|\n");
        int printed = 0;
        for (const auto& row : rows) {
            const auto found = figures.find(row.name);
            if (options.has("measured") && found == figures.end())
                continue;
            std::printf("| %s%s | %s | %s |", row.name.c_str(), row.stretch ? " (stretch)" : "",
                        gyre::row_source(row).c_str(), row.figure.c_str());
            for (const auto& column : columns) {
                const bool held = gyre::holds_at(row, column.takes);
                if (found == figures.end() || !found->second.count(column.corner)) {
                    std::printf(held ? " missing |" : " |");
                    continue;
                }
                const double value = found->second.at(column.corner);
                const bool missed = held && row.bounded() && gyre::row_margin(row, value) < 0.0;
                std::printf(" %s%s |", number(value).c_str(), missed ? " (missed)" : held ? "" : " (not held)");
                ++printed;
            }
            std::printf(" %s %s%s |\n", row.bounded() ? gyre::limit_text(row).c_str() : "reported", row.unit.c_str(),
                        row.corners.empty() ? "" : (", at " + joined(row.corners)).c_str());
        }
        if (printed == 0)
            throw std::runtime_error("no figure of these rows at these corners");
    });
}

// Rows and their figures at two wire loads
#pragma once

#include <string>
#include <vector>

namespace gyre {

struct LimitRow {
    std::string name;
    std::string figure;
    std::string unit;
    std::string about;
    bool has_min = false;
    bool has_max = false;
    double min = 0.0;
    double max = 0.0;
    bool stretch = false;
    std::vector<std::string> corners;

    bool bounded() const { return has_min || has_max; }
    bool binding() const { return bounded() && !stretch; }
};

struct RowValue {
    std::string row;
    std::string corner;
    double wire = 1.0;
    double value = 0.0;
};

// Every [[spec]] table of the given TOML files, in file order
std::vector<LimitRow> read_limit_rows(const std::vector<std::string>& paths);

// signoff's values.csv; a place without a wire setting is taken as wire = 1
std::vector<RowValue> read_row_values(const std::string& path);

// Whether the row holds at a corner; a row that names no corners holds at all
bool holds_at(const LimitRow& row, const std::string& corner);

// Distance to the nearer bound in the row's unit, positive when the row is met
double row_margin(const LimitRow& row, double value);

// The limit as text, for example "at least 10" or "3.6 to 4.4"
std::string limit_text(const LimitRow& row);

// Where the row's figure comes from (schematic, model, logic), read from the start of its about text
std::string row_source(const LimitRow& row);

}  // namespace gyre

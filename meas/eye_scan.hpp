// Eye width from the logic's eye-scan map
#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

namespace gyre {

// 32 rows of E codes by 32 columns of PI codes over one UI; each cell is the bit length of its count
struct ScanMap {
    static constexpr int rows = 32;
    static constexpr int columns = 32;
    static constexpr int centre_column = 16;  // the clock loop's own code

    int base_code = 0;  // E code of row 0
    std::array<std::array<int, columns>, rows> cell{};
};

// One row from the four SCAN_CELLS words, cell 8n + i in bits 4i + 3 to 4i of word n
std::array<int, ScanMap::columns> scan_row_of(const std::vector<uint32_t>& words);

struct ScanWidth {
    double width_ui = 0.0;
    int centre_column = -1;   // column with the tallest clean run, -1 when no cell is clean
    int centre_row = -1;      // row where the clean run through that column is widest
};

// Width of the eye in UI: the clean run of cells through the centre column at the eye's centre row.
// The centre column is the one with the tallest run of clean rows, nearest the loop's code on a tie. The
// centre row is the one where the run is widest, as the model's eye width is the widest span over every
// threshold. Columns wrap, since column 31 lies one code before column 0 of the next UI.
ScanWidth scan_width(const ScanMap& map);

// The narrower of two eyes
double worse_width(double first_ui, double second_ui);

// |scan - model| / model in percent
double width_error_pct(double scan_ui, double model_ui);

// Text form: a "base E" line, then 32 lines of 32 cells, row 0 first
void write_scan_map(const ScanMap& map, const std::string& path);
ScanMap read_scan_map(const std::string& path);

}  // namespace gyre

// Eye width from the logic's eye-scan map
#include "eye_scan.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace gyre {

namespace {

void check_cells(const ScanMap& map) {
    for (const auto& row : map.cell)
        for (int value : row)
            if (value < 0 || value > 15)
                throw std::runtime_error("eye scan: cell value " + std::to_string(value) + " outside 0 to 15");
}

// Clean cells in a row, going both ways from a column, wrapping; 32 when the whole row is clean
int clean_span(const std::array<int, ScanMap::columns>& row, int column) {
    if (row[column] != 0)
        return 0;
    int span = 1;
    for (int step = 1; step < ScanMap::columns && row[(column + step) % ScanMap::columns] == 0; ++step)
        ++span;
    if (span == ScanMap::columns)
        return span;
    for (int step = 1; step < ScanMap::columns && row[(column - step + ScanMap::columns) % ScanMap::columns] == 0;
         ++step)
        ++span;
    return span;
}

}  // namespace

std::array<int, ScanMap::columns> scan_row_of(const std::vector<uint32_t>& words) {
    if (words.size() != 4)
        throw std::runtime_error("eye scan: a row takes 4 words, got " + std::to_string(words.size()));
    std::array<int, ScanMap::columns> row{};
    for (int column = 0; column < ScanMap::columns; ++column)
        row[column] = static_cast<int>((words[column / 8] >> (4 * (column % 8))) & 15u);
    return row;
}

ScanWidth scan_width(const ScanMap& map) {
    check_cells(map);

    // Tallest run of clean rows in each column
    ScanWidth result;
    int tallest = 0, tallest_start = -1;
    for (int distance = 0; distance <= ScanMap::columns / 2; ++distance)
        for (int column : {ScanMap::centre_column - distance, ScanMap::centre_column + distance}) {
            if (column < 0 || column >= ScanMap::columns)
                continue;
            int run = 0;
            for (int row = 0; row < ScanMap::rows; ++row) {
                run = map.cell[row][column] == 0 ? run + 1 : 0;
                if (run > tallest) {
                    tallest = run;
                    tallest_start = row - run + 1;
                    result.centre_column = column;
                }
            }
        }
    if (tallest == 0)
        return result;

    // The eye's centre row is where the clean run through the centre column is widest; on a tie, the row
    // nearest the middle of the column's clean run
    const double middle = tallest_start + (tallest - 1) / 2.0;
    int widest = 0;
    for (int row = 0; row < ScanMap::rows; ++row) {
        const int span = clean_span(map.cell[row], result.centre_column);
        if (span > widest || (span == widest && span > 0 && std::fabs(row - middle) < std::fabs(result.centre_row - middle))) {
            widest = span;
            result.centre_row = row;
        }
    }
    result.width_ui = static_cast<double>(widest) / ScanMap::columns;
    return result;
}

double worse_width(double first_ui, double second_ui) {
    if (!std::isfinite(first_ui) || !std::isfinite(second_ui) || first_ui < 0.0 || second_ui < 0.0)
        throw std::runtime_error("eye scan: widths must be finite and not negative");
    return std::min(first_ui, second_ui);
}

double width_error_pct(double scan_ui, double model_ui) {
    if (!std::isfinite(scan_ui) || !std::isfinite(model_ui) || model_ui <= 0.0 || scan_ui < 0.0)
        throw std::runtime_error("eye scan: no width to compare with");
    return std::fabs(scan_ui - model_ui) / model_ui * 100.0;
}

void write_scan_map(const ScanMap& map, const std::string& path) {
    check_cells(map);
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("eye scan: cannot write " + path);
    out << "base " << map.base_code << "\n";
    for (const auto& row : map.cell) {
        for (int column = 0; column < ScanMap::columns; ++column)
            out << (column ? " " : "") << row[column];
        out << "\n";
    }
    if (!out)
        throw std::runtime_error("eye scan: failed writing " + path);
}

ScanMap read_scan_map(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("eye scan: cannot read " + path);
    ScanMap map;
    std::string line, word;
    if (!std::getline(in, line))
        throw std::runtime_error("eye scan: " + path + " is empty");
    std::istringstream head(line);
    if (!(head >> word >> map.base_code) || word != "base" || (head >> word))
        throw std::runtime_error("eye scan: " + path + " does not start with 'base E'");
    for (int row = 0; row < ScanMap::rows; ++row) {
        if (!std::getline(in, line))
            throw std::runtime_error("eye scan: " + path + " holds " + std::to_string(row) + " rows, not 32");
        std::istringstream cells(line);
        for (int column = 0; column < ScanMap::columns; ++column)
            if (!(cells >> map.cell[row][column]))
                throw std::runtime_error("eye scan: row " + std::to_string(row) + " of " + path + " is short");
        if (cells >> word)
            throw std::runtime_error("eye scan: row " + std::to_string(row) + " of " + path + " is long");
    }
    while (std::getline(in, line))
        if (line.find_first_not_of(" \t\r") != std::string::npos)
            throw std::runtime_error("eye scan: " + path + " holds more than 32 rows");
    check_cells(map);
    return map;
}

}  // namespace gyre

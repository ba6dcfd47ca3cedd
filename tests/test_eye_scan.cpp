// Eye-scan map width tests
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <unistd.h>

#include "eye_scan.hpp"
#include "test_registry.hpp"

using gyre::test::check;
using gyre::test::near;
using gyre::test::throws;

namespace fs = std::filesystem;

namespace {

// Every cell closed (count 5), then a diamond of clean cells: widest at centre_row, narrowing by
// two columns a row above and below
gyre::ScanMap diamond(int centre_row, int centre_column, int widest) {
    gyre::ScanMap map;
    for (auto& row : map.cell)
        row.fill(5);
    for (int row = 0; row < gyre::ScanMap::rows; ++row) {
        const int width = widest - 2 * std::abs(row - centre_row);
        for (int k = 0; k < width; ++k)
            map.cell[row][(centre_column - width / 2 + k + 32) % 32] = 0;
    }
    return map;
}

std::string scratch_file(const std::string& name, const std::string& text) {
    const fs::path path = fs::temp_directory_path() / ("gyre_scan_" + std::to_string(getpid()) + "_" + name);
    std::ofstream(path) << text;
    return path.string();
}

}  // namespace

TEST_CASE("eye scan: diamond 12 cells wide reads 0.375 UI at its centre row") {
    const auto map = diamond(15, 16, 12);
    const auto width = gyre::scan_width(map);
    near(width.width_ui, 12.0 / 32.0, 1e-12, "width");
    check(width.centre_column == 16, "centre column is the loop's code");
    check(width.centre_row == 15, "centre row at the diamond's widest");
}

TEST_CASE("eye scan: an opening across the wrap from column 28 to 3 is 8 codes") {
    gyre::ScanMap map;
    for (auto& row : map.cell)
        row.fill(9);
    for (int row = 10; row < 14; ++row)
        for (int column : {28, 29, 30, 31, 0, 1, 2, 3})
            map.cell[row][column] = 0;
    const auto width = gyre::scan_width(map);
    near(width.width_ui, 0.25, 1e-12, "wrapped width");
    check(width.centre_row == 11 || width.centre_row == 12, "tie goes to the middle rows");
}

TEST_CASE("eye scan: the widest row counts, above or below the column's middle") {
    for (const int wide_row : {5, 6}) {
        gyre::ScanMap map;
        for (auto& row : map.cell)
            row.fill(3);
        for (int row = 4; row < 8; ++row)
            map.cell[row][16] = 0;
        const int narrow_row = wide_row == 5 ? 6 : 5;
        for (int column = 12; column < 22; ++column)
            map.cell[wide_row][column] = 0;
        for (int column = 14; column < 19; ++column)
            map.cell[narrow_row][column] = 0;
        const auto width = gyre::scan_width(map);
        near(width.width_ui, 10.0 / 32.0, 1e-12, "widest row");
        check(width.centre_row == wide_row, "centre row is the widest");
    }
}

TEST_CASE("eye scan: an asymmetric eye, widest near its top, reads its widest row") {
    gyre::ScanMap map;
    for (auto& row : map.cell)
        row.fill(7);
    for (int row = 2; row < 30; ++row) {
        const int half = row < 26 ? row / 4 : (29 - row);
        for (int column = 16 - half; column <= 16 + half; ++column)
            map.cell[row][column] = 0;
    }
    const auto width = gyre::scan_width(map);
    near(width.width_ui, 13.0 / 32.0, 1e-12, "rows 24 and 25 are 13 cells wide");
    check(width.centre_row == 24 || width.centre_row == 25, "centre row near the top");
}

TEST_CASE("eye scan: a closed map reads zero, an all-clean map one UI") {
    gyre::ScanMap closed;
    for (auto& row : closed.cell)
        row.fill(1);
    check(gyre::scan_width(closed).width_ui == 0.0 && gyre::scan_width(closed).centre_column == -1, "closed");
    gyre::ScanMap open;
    near(gyre::scan_width(open).width_ui, 1.0, 1e-12, "all clean");
}

TEST_CASE("eye scan: centre column moves to the tallest clean run") {
    const auto map = diamond(20, 9, 10);
    const auto width = gyre::scan_width(map);
    check(width.centre_column == 8 || width.centre_column == 9, "centre near column 9");
    near(width.width_ui, 10.0 / 32.0, 1e-12, "width off the loop's code");
}

TEST_CASE("eye scan: worse of two widths in both orders, and the error against the model") {
    near(gyre::worse_width(0.30, 0.45), 0.30, 1e-12, "first narrower");
    near(gyre::worse_width(0.45, 0.30), 0.30, 1e-12, "second narrower");
    near(gyre::width_error_pct(0.40, 0.50), 20.0, 1e-9, "scan narrower");
    near(gyre::width_error_pct(0.60, 0.50), 20.0, 1e-9, "scan wider");
    near(gyre::width_error_pct(0.25, 0.50), 50.0, 1e-9, "half the width");
    throws([] { gyre::width_error_pct(0.4, 0.0); }, "no model width");
    throws([] { gyre::worse_width(-0.1, 0.3); }, "negative width");
}

TEST_CASE("eye scan: row from register words") {
    const auto row = gyre::scan_row_of({0x76543210u, 0xfedcba98u, 0x0u, 0x00000001u});
    check(row[0] == 0 && row[7] == 7 && row[8] == 8 && row[15] == 15 && row[24] == 1 && row[31] == 0, "cell order");
    throws([] { gyre::scan_row_of({1u, 2u, 3u}); }, "three words");
}

TEST_CASE("eye scan: map file round trip, missing and garbled maps fail") {
    const auto map = diamond(15, 16, 12);
    const std::string path = scratch_file("good.map", "");
    gyre::write_scan_map(map, path);
    const auto back = gyre::read_scan_map(path);
    check(back.cell == map.cell, "cells read back");
    near(gyre::scan_width(back).width_ui, 0.375, 1e-12, "width read back");

    std::string cells31, cells32;
    for (int column = 0; column < 32; ++column)
        (column < 31 ? cells31 : cells32) += "0 ";
    cells32 = cells31 + cells32;
    std::string short_rows = "base 4\n", rows31 = "base 4\n";
    for (int row = 0; row < 32; ++row)
        short_rows += cells31 + "\n";
    for (int row = 0; row < 31; ++row)
        rows31 += cells32 + "\n";
    throws([&] { gyre::read_scan_map(scratch_file("short.map", short_rows)); }, "rows of 31 cells");
    throws([&] { gyre::read_scan_map(scratch_file("rows31.map", rows31)); }, "31 rows");
    throws([&] { gyre::read_scan_map(scratch_file("bad.map", rows31 + "0 0 x\n")); }, "garbled row");
    throws([&] { gyre::read_scan_map(scratch_file("nobase.map", "0 0 0\n")); }, "no base line");
    throws([] { gyre::read_scan_map("/nonexistent/eye_scan.map"); }, "missing file");

    gyre::ScanMap wrong = map;
    wrong.cell[3][3] = 16;
    throws([&] { gyre::scan_width(wrong); }, "cell above 15");
    wrong.cell[3][3] = -1;
    throws([&] { gyre::scan_width(wrong); }, "negative cell");
    for (const char* name : {"good.map", "short.map", "rows31.map", "bad.map", "nobase.map"})
        fs::remove(fs::temp_directory_path() / ("gyre_scan_" + std::to_string(getpid()) + "_" + name));
}

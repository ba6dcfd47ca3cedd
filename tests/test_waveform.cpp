// Waveform reader and crossing tests
#include <string>

#include "test_registry.hpp"
#include "waveform.hpp"

using gyre::test::check;
using gyre::test::near;
using gyre::test::throws;

namespace {

// Layout as ngspice wrdata writes it with wr_singlescale and wr_vecnames
const char* const triangle_text =
    " time            v(a)            v(b)            i(vdd)          \n"
    " 0.00000000e+00  0.00000000e+00  1.00000000e+00 -1.00000000e-03 \n"
    " 1.00000000e-10  1.00000000e-01  9.00000000e-01 -1.00000000e-03 \n"
    " 4.00000000e-10  4.00000000e-01  6.00000000e-01 -1.00000000e-03 \n"
    " 1.00000000e-09  1.00000000e+00  0.00000000e+00 -1.00000000e-03 \n"
    " 1.25000000e-09  7.50000000e-01  2.50000000e-01 -1.00000000e-03 \n"
    " 2.00000000e-09  0.00000000e+00  1.00000000e+00 -1.00000000e-03 \n"
    " 2.50000000e-09  5.00000000e-01  5.00000000e-01 -1.00000000e-03 \n";

gyre::Waveform triangle() { return gyre::Waveform::parse(triangle_text, "triangle"); }

}  // namespace

TEST_CASE("waveform reads columns by name") {
    const auto wave = triangle();
    check(wave.time().size() == 7, "seven rows expected");
    check(wave.has("v(a)") && wave.has("V(B)") && wave.has("i(vdd)"), "columns by exact name, any case");
    check(wave.has("a") && !wave.has("c"), "bare node name stands for its voltage");
    near(wave.trace("a").value[3], 1.0, 1e-12, "v(a) at 1 ns");
    near(wave.trace("i(vdd)").value[0], -1e-3, 1e-15, "current column");
}

TEST_CASE("waveform interpolates linearly between points") {
    const auto a = triangle().trace("a");
    near(a.at(0.7e-9), 0.7, 1e-12, "rising side");
    near(a.at(1.5e-9), 0.5, 1e-12, "falling side");
    near(a.at(2.5e-9), 0.5, 1e-12, "last point");
    throws([&] { a.at(2.6e-9); }, "time after the end");
    throws([&] { a.at(-1e-12); }, "time before the start");
}

TEST_CASE("crossings on a known ramp") {
    const auto a = triangle().trace("a");
    const auto rising = gyre::crossings(a, 0.3, gyre::Edge::rising);
    const auto falling = gyre::crossings(a, 0.3, gyre::Edge::falling);
    check(rising.size() == 2 && falling.size() == 1, "two rising and one falling crossing of 0.3 V");
    near(rising[0], 0.3e-9, 1e-15, "first rising");
    near(rising[1], 2.3e-9, 1e-15, "second rising");
    near(falling[0], 1.7e-9, 1e-15, "falling");

    const auto late = gyre::crossings(a, 0.3, gyre::Edge::rising, 1e-9);
    check(late.size() == 1, "crossings before --from are dropped");
    near(late[0], 2.3e-9, 1e-15, "rising after 1 ns");
}

TEST_CASE("differential crossings and mean") {
    const auto wave = triangle();
    const auto diff = wave.difference("a", "b");
    const auto zero = gyre::crossings(diff, 0.0, gyre::Edge::rising);
    check(zero.size() == 2, "v(a) - v(b) rises through zero twice");
    near(zero[0], 0.5e-9, 1e-15, "differential zero crossing");
    near(zero[1], 2.5e-9, 1e-15, "crossing that ends on the last point");

    near(gyre::mean(wave.trace("a"), 0.0, 2e-9), 0.5, 1e-12, "mean of one triangle");
    near(gyre::mean(wave.trace("a"), 0.5e-9, 1e-9), 0.75, 1e-12, "mean of part of the ramp");
    throws([&] { gyre::mean(wave.trace("a"), 1e-9, 1e-9); }, "empty window");
}

TEST_CASE("waveform reader rejects bad input") {
    const std::string header = " time v(a)\n";
    throws([] { gyre::Waveform::read("/nonexistent/gyre/wave.txt"); }, "missing file");
    throws([] { gyre::Waveform::parse("", "empty"); }, "empty input");
    throws([&] { gyre::Waveform::parse(header, "header only"); }, "no rows");
    throws([&] { gyre::Waveform::parse(header + "0 1\n", "one row"); }, "one row");
    throws([&] { gyre::Waveform::parse(header + "0 1\n1e-12 1.0x\n", "garbled"); }, "garbled number");
    throws([&] { gyre::Waveform::parse(header + "0 1\n1e-12\n", "short"); }, "short row");
    throws([&] { gyre::Waveform::parse(header + "0 1\n1e-12 1 2\n", "long"); }, "long row");
    throws([&] { gyre::Waveform::parse(header + "0 1\n1e-12 nan\n", "nan"); }, "not a number");
    throws([&] { gyre::Waveform::parse(header + "0 1\n2e-12 1\n1e-12 1\n", "backwards"); }, "time going back");
    throws([&] { gyre::Waveform::parse(header + "0 1\n0 1\n", "repeat"); }, "time repeated");
    throws([] { gyre::Waveform::parse(" time v(a) time v(b)\n0 1 0 1\n1 1 1 1\n", "twice"); }, "duplicate column");
    throws([] { gyre::Waveform::parse(" frequency v(a)\n0 1\n1 1\n", "ac"); }, "first column not time");
    throws([] { triangle().trace("v(missing)"); }, "missing column");
    throws([] { triangle().difference("a", "missing"); }, "missing minus column");
}

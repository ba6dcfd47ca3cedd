// Wire-load table tests
#include <cmath>
#include <string>

#include "test_registry.hpp"
#include "text.hpp"
#include "wire_load.hpp"

using gyre::test::check;
using gyre::test::near;
using gyre::test::throws;

namespace {

std::string scratch(const std::string& name, const std::string& text) {
    const std::string path = "build/test_" + name;
    gyre::write_text(path, text);
    return path;
}

}  // namespace

TEST_CASE("wire load reads spec rows with their bounds") {
    const auto path = scratch("limits.toml",
                              "include = \"x.toml\"\n[[bench]]\nname = \"rl\"\n\n"
                              "[[spec]]\nname = \"return_loss\"\nfigure = \"rl.min_db\"\nmin = 10\nunit = \"dB\"\n"
                              "about = \"least return loss # not a comment\"\n\n"
                              "[[spec]]\nname = \"thr_d_step\"\nfigure = \"thr.d_step_mv\"\nmin = 3.6\nmax = 4.4 # both\n"
                              "stretch = true\n");
    const auto rows = gyre::read_limit_rows({path});
    check(rows.size() == 2, "two rows");
    check(rows[0].name == "return_loss" && rows[0].has_min && !rows[0].has_max, "first row bound");
    check(rows[0].about == "least return loss # not a comment", "hash inside a string kept");
    check(rows[0].binding(), "binding");
    check(rows[1].stretch && !rows[1].binding(), "stretch row");
    near(rows[1].max, 4.4, 1e-12, "max after a comment");
    check(gyre::limit_text(rows[1]) == "3.6 to 4.4", "range text");
}

TEST_CASE("wire load reads the corners that a row holds at") {
    const auto path = scratch("corners.toml",
                              "[[spec]]\nname = \"pi_max_step\"\nfigure = \"pi.max_step_ps\"\nmax = 4\n"
                              "corners = [\"ss\", \"ss_cold\"] # slow only\n\n"
                              "[[spec]]\nname = \"return_loss\"\nfigure = \"rl.min_db\"\nmin = 10\n");
    const auto rows = gyre::read_limit_rows({path});
    check(rows[0].corners.size() == 2 && rows[0].corners[1] == "ss_cold", "two corners read");
    check(gyre::holds_at(rows[0], "ss") && gyre::holds_at(rows[0], "ss_cold"), "holds at its corners");
    check(!gyre::holds_at(rows[0], "ff") && !gyre::holds_at(rows[0], "tt"), "not at the others");
    check(rows[1].corners.empty() && gyre::holds_at(rows[1], "ff"), "a row without corners holds everywhere");
    throws([] { gyre::read_limit_rows({scratch("bad_corners.toml", "[[spec]]\nname = \"a\"\nfigure = \"b.c\"\ncorners = \"ss\"\n")}); },
           "corners not a list");
    throws([] { gyre::read_limit_rows({scratch("bare_corners.toml", "[[spec]]\nname = \"a\"\nfigure = \"b.c\"\ncorners = [ss]\n")}); },
           "unquoted corner");
    throws([] { gyre::read_limit_rows({scratch("empty_corners.toml", "[[spec]]\nname = \"a\"\nfigure = \"b.c\"\ncorners = []\n")}); },
           "empty corner list");
}

TEST_CASE("wire load margin is positive when met, on either bound") {
    gyre::LimitRow row;
    row.has_min = true;
    row.min = 10.0;
    near(gyre::row_margin(row, 12.5), 2.5, 1e-12, "above the minimum");
    row.has_max = true;
    row.max = 11.0;
    near(gyre::row_margin(row, 12.5), -1.5, 1e-12, "over the maximum");
    gyre::LimitRow reported;
    check(std::isnan(gyre::row_margin(reported, 1.0)), "no bound gives no margin");
}

TEST_CASE("wire load reads places with and without a wire setting") {
    const auto path = scratch("values.csv",
                              "row,where,value,unit,netlist\nreturn_loss,tt wire=2.0,12.75,dB,schematic\n"
                              "return_loss,ss,11.37,dB,schematic\n");
    const auto values = gyre::read_row_values(path);
    check(values.size() == 2, "two values");
    check(values[0].corner == "tt" && values[0].wire == 2.0, "wire setting read");
    check(values[1].corner == "ss" && values[1].wire == 1.0, "no setting is wire = 1");
}

TEST_CASE("wire load rejects garbled or missing input") {
    throws([] { gyre::read_row_values(scratch("bad_header.csv", "a,b\n1,2\n")); }, "wrong header");
    throws([] { gyre::read_row_values(scratch("bad_value.csv", "row,where,value\nrl,tt,twelve\n")); }, "word as value");
    throws([] { gyre::read_row_values(scratch("bad_setting.csv", "row,where,value\nrl,tt vdd=0.7,1\n")); },
           "unknown setting");
    throws([] { gyre::read_row_values("build/no_such_values.csv"); }, "missing file");
    throws([] { gyre::read_limit_rows({scratch("empty.toml", "[[bench]]\nname = \"x\"\n")}); }, "no rows");
    throws([] { gyre::read_limit_rows({scratch("bad_min.toml", "[[spec]]\nname = \"a\"\nfigure = \"b\"\nmin = ten\n")}); },
           "word as bound");
}

TEST_CASE("wire load names each row's source from its about text") {
    gyre::LimitRow row;
    row.name = "prbs_errors";
    row.about = "transistors (schematic with estimated wire loads), neighbours switching";
    check(gyre::row_source(row) == "schematic", "transistors with a parenthesis");
    row.about = "transistors, worse of the two eyes";
    check(gyre::row_source(row) == "schematic", "plain transistors");
    row.about = "model against transistors, eye width";
    check(gyre::row_source(row) == "model against schematic", "agreement row");
    row.about = "model, far end 200 ppm fast";
    check(gyre::row_source(row) == "model", "model row");
    row.about = "logic RTL in Icarus, outputs unknown after reset";
    check(gyre::row_source(row) == "logic RTL in Icarus", "reset row");
    row.about = "routed logic, worst setup slack";
    check(gyre::row_source(row) == "routed logic", "flow row");
    row.about = "";
    throws([&] { gyre::row_source(row); }, "no about text");
    row.about = "transistor lane, eye";
    throws([&] { gyre::row_source(row); }, "unknown source");
}

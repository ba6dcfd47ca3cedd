// Routed logic figure tests
#include <string>

#include "flow.hpp"
#include "test_registry.hpp"

using gyre::test::check;
using gyre::test::near;
using gyre::test::throws;

TEST_CASE("flow counts each violation of a DRC report") {
    const std::string report =
        "violation type: Short\n\tsrcs: net12 net40\n\tbbox = ( 1.2, 3.4 ) - ( 1.3, 3.5 ) on Layer M2\n"
        "violation type: EOL\n\tsrcs: net7\n\tbbox = ( 5.0, 6.0 ) - ( 5.1, 6.1 ) on Layer M3\n";
    check(gyre::drc_violations(report) == 2, "two violations");
    check(gyre::drc_violations("") == 0, "an empty report is clean");
}

TEST_CASE("flow reads the derate of a written SDC") {
    near(gyre::derate_percent("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"), 5.0, 1e-9,
         "5% both ways");
    near(gyre::derate_percent("set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n"), 10.0, 1e-9,
         "10% is not read as 5%");
}

TEST_CASE("flow takes the smaller derate, early or late") {
    near(gyre::derate_percent("set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n"), 3.0, 1e-9,
         "early smaller");
    near(gyre::derate_percent("set_timing_derate -early 0.95\nset_timing_derate -late 1.03\n"), 3.0, 1e-9,
         "late smaller");
    near(gyre::derate_percent("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
                              "set_timing_derate -late -net_delay 1.02\n"),
         2.0, 1e-9, "a later net derate wins");
    near(gyre::derate_percent("set_timing_derate -early 1.05\nset_timing_derate -late 0.95\n"), -5.0, 1e-9,
         "swapped factors give a negative derate");
}

TEST_CASE("flow derate fails on a missing or garbled line") {
    throws([] { gyre::derate_percent("create_clock -period 500 [get_ports clk]\n"); }, "no derate");
    throws([] { gyre::derate_percent("set_timing_derate -early 0.95\n"); }, "no late derate");
    throws([] { gyre::derate_percent("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late 1.05\n"); },
           "nets not derated early");
    throws([] { gyre::derate_percent("set_timing_derate -early\nset_timing_derate -late 1.05\n"); }, "no factor");
}

TEST_CASE("flow counts standard cells without fill, decap and taps") {
    const std::string table =
        "master DFFHQNx1_ASAP7_75t_R CORE 120\nmaster INVx1_ASAP7_75t_R CORE 80\n"
        "master TAPCELL_ASAP7_75t_R CORE_WELLTAP 40\nmaster FILLERxp5_ASAP7_75t_R CORE_SPACER 900\n"
        "master DECAPx4_ASAP7_75t_R CORE 30\n";
    check(gyre::standard_cells(table) == 200, "flops and inverters only");
    throws([] { gyre::standard_cells(""); }, "empty table");
    throws([] { gyre::standard_cells("master INVx1_ASAP7_75t_R CORE many\n"); }, "garbled count");
}

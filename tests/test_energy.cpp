// Energy per bit tests
#include <sstream>

#include "energy.hpp"
#include "test_registry.hpp"

using gyre::test::near;
using gyre::test::throws;

namespace {

// Supply current stepping from -1 mA to -3 mA at 5 ns, on an uneven grid
gyre::Trace step_current(double sign) {
    gyre::Trace trace;
    const double times[] = {0.0, 1e-9, 2.5e-9, 4.999e-9, 5.001e-9, 7e-9, 8.5e-9, 10e-9};
    for (double t : times) {
        trace.time.push_back(t);
        trace.value.push_back(sign * (t < 5e-9 ? 1e-3 : 3e-3));
    }
    return trace;
}

}  // namespace

TEST_CASE("energy from a constant supply current") {
    gyre::Trace current{{0.0, 3e-9, 10e-9}, {-2e-3, -2e-3, -2e-3}};
    const auto result = gyre::supply_energy(current, 0.7, 1e-9, 9e-9, 16e9);
    near(result.power, 1.4e-3, 1e-12, "0.7 V at 2 mA");
    near(result.energy_per_bit * 1e12, 0.0875, 1e-9, "1.4 mW at 16 Gb/s");
}

TEST_CASE("energy averages over the window only") {
    const auto result = gyre::supply_energy(step_current(-1.0), 0.7, 3e-9, 7e-9, 16e9);
    near(result.power, 0.7 * 2e-3, 1e-9, "mean of 1 mA and 3 mA halves");
    const auto late = gyre::supply_energy(step_current(-1.0), 0.7, 6e-9, 10e-9, 16e9);
    near(late.power, 0.7 * 3e-3, 1e-12, "window after the step");
}

TEST_CASE("energy rejects a supply that absorbs power") {
    throws([] { gyre::supply_energy(step_current(+1.0), 0.7, 3e-9, 7e-9, 16e9); }, "positive source current");
    gyre::Trace idle{{0.0, 1e-9}, {0.0, 0.0}};
    throws([&] { gyre::supply_energy(idle, 0.7, 0.0, 1e-9, 16e9); }, "no current");
    throws([] { gyre::supply_energy(step_current(-1.0), 0.7, 3e-9, 12e-9, 16e9); }, "window past the end");
    throws([] { gyre::supply_energy(step_current(-1.0), 0.7, 7e-9, 3e-9, 16e9); }, "window reversed");
    throws([] { gyre::supply_energy(step_current(-1.0), 0.7, 3e-9, 7e-9, 0.0); }, "zero bit rate");
}

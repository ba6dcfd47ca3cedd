// PRBS and precoder tests
#include "prbs.hpp"
#include "test_registry.hpp"

using gyre::test::check;

TEST_CASE("prbs7 repeats every 127 bits with 64 ones") {
    auto generator = gyre::prbs7();
    auto bits = generator.take(254);
    int ones = 0;
    for (int k = 0; k < 127; ++k) {
        check(bits[k] == bits[k + 127], "period is not 127");
        ones += bits[k];
    }
    check(ones == 64, "prbs7 should hold 64 ones a period");
}

TEST_CASE("precoded bits decode from duobinary levels") {
    auto bits = gyre::prbs7(0x15).take(127);
    auto levels = gyre::duobinary(gyre::precode(bits));
    for (size_t k = 0; k < bits.size(); ++k)
        check((levels[k] == 0) == (bits[k] == 1), "middle level must mean a one");
}

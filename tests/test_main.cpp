// Measurement test runner
#include "test_registry.hpp"

#include <cstdio>
#include <exception>

int main() {
    int passed = 0;
    int failed = 0;
    for (const auto& test : gyre::test::registry()) {
        std::printf("running %s ... ", test.name);
        std::fflush(stdout);
        try {
            test.body();
            std::printf("ok\n");
            ++passed;
        } catch (const std::exception& error) {
            std::printf("FAILED: %s\n", error.what());
            ++failed;
        }
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 && passed > 0 ? 0 : 1;
}

// Pass and fail tally for the logic tests
#pragma once

#include <cstdio>
#include <string>

namespace logic_test {

class Tally {
public:
    void check(bool ok, const std::string& name) {
        if (ok)
            ++passed_;
        else
            ++failed_;
        std::printf("%s: %s\n", ok ? "pass" : "FAIL", name.c_str());
        std::fflush(stdout);
    }

    int finish() const {
        std::printf("%d passed, %d failed\n", passed_, failed_);
        return failed_ == 0 ? 0 : 1;
    }

private:
    int passed_ = 0;
    int failed_ = 0;
};

}  // namespace logic_test

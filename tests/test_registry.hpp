// Minimal test registry
#pragma once

#include <cmath>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace gyre::test {

struct Case {
    const char* name;
    std::function<void()> body;
};

inline std::vector<Case>& registry() {
    static std::vector<Case> cases;
    return cases;
}

struct Register {
    Register(const char* name, std::function<void()> body) { registry().push_back({name, std::move(body)}); }
};

inline void check(bool condition, const std::string& what) {
    if (!condition)
        throw std::runtime_error(what);
}

inline void near(double got, double want, double tolerance, const std::string& what) {
    if (!(std::fabs(got - want) <= tolerance)) {
        std::ostringstream text;
        text << what << ": got " << got << ", want " << want << " +- " << tolerance;
        throw std::runtime_error(text.str());
    }
}

// Passes only when the call throws
template <typename F>
void throws(F&& call, const std::string& what) {
    try {
        call();
    } catch (const std::exception&) {
        return;
    }
    throw std::runtime_error(what + ": no error raised");
}

}  // namespace gyre::test

#define GYRE_CAT2(a, b) a##b
#define GYRE_CAT(a, b) GYRE_CAT2(a, b)
#define TEST_CASE(name) \
    static void GYRE_CAT(test_body_, __LINE__)(); \
    static gyre::test::Register GYRE_CAT(test_reg_, __LINE__)(name, GYRE_CAT(test_body_, __LINE__)); \
    static void GYRE_CAT(test_body_, __LINE__)()

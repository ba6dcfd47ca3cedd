// Clock loop tests on mm_cdr alone

#include "Vmm_cdr.h"
#include "check.hpp"

#include <cstdint>
#include <cstdio>

namespace {

logic_test::Tally tally;

constexpr int64_t one_code = 1 << 20;

// Words of one UI pattern repeated: UI 2k at +H, UI 2k + 1 at 0, so 16 UIs at 0 follow +H
constexpr uint32_t data_after_plus = 0xaaaaaaaau;
constexpr uint32_t hi_after_plus = 0x55555555u;

struct Loop {
    Vmm_cdr dut;

    Loop() {
        dut.clk = 0;
        dut.rst_n = 1;
        dut.eval();
        dut.rst_n = 0;
        dut.loop_on = 1;
        dut.integrate = 0;
        dut.hold = 0;
        dut.slew = 0;
        dut.target = 0;
        dut.clear_freq = 0;
        dut.data_word = 0;
        dut.hi_word = 0;
        dut.zero_word = 0;
        dut.kp = 3;
        dut.ki = 0;
        dut.bias = 0;
        dut.eval();
        dut.rst_n = 1;
        dut.eval();
    }

    void cycle() {
        dut.clk = 1;
        dut.eval();
        dut.clk = 0;
        dut.eval();
    }

    int64_t phase() const { return dut.phase; }

    int64_t freq() const {
        const int64_t raw = dut.freq;
        return raw >= (1 << 19) ? raw - (1 << 20) : raw;
    }
};

// Phase change over one cycle, unwrapped
int64_t step_of(Loop& loop) {
    const int64_t before = loop.phase();
    loop.cycle();
    int64_t step = loop.phase() - before;
    if (step >= (1 << 25))
        step -= 1 << 26;
    if (step < -(1 << 25))
        step += 1 << 26;
    return step;
}

void vote_sign() {
    std::puts("vote sign: UIs at 0 after +H read below zero when the sample is late");
    Loop loop;
    loop.dut.data_word = data_after_plus;
    loop.dut.hi_word = hi_after_plus;

    // 16 late votes (UIs 1 to 31) of 16 units each at kp 3, 2^9 a unit
    loop.dut.zero_word = 0;
    const int64_t late = step_of(loop);
    std::printf("  all late: step %lld (2^-20 code)\n", static_cast<long long>(late));
    tally.check(late == -16 * 16 * 512, "16 late votes move the phase 16 x 16 x 2^9 earlier");

    loop.dut.zero_word = 0xffffffffu;
    const int64_t early = step_of(loop);
    std::printf("  all early: step %lld\n", static_cast<long long>(early));
    tally.check(early == 16 * 16 * 512, "16 early votes move it as far later");

    // After -H the same slicer reading means the opposite
    loop.dut.hi_word = 0;
    loop.dut.zero_word = 0;
    tally.check(step_of(loop) == 16 * 16 * 512, "after -H a reading below zero is early");
}

void bias_without_votes() {
    std::puts("bias counts only in cycles without a vote");
    Loop loop;
    loop.dut.bias = 0xf8;
    loop.dut.kp = 7;

    // No UI decided 0: -8 at kp 7 is 1/16 code later a cycle
    loop.dut.data_word = 0;
    loop.dut.hi_word = 0x0f0f0f0fu;
    const int64_t idle = step_of(loop);
    tally.check(idle == one_code / 16, "no votes: the bias moves the phase 1/16 code later");

    // Equal late and early votes: the bias does not count
    loop.dut.data_word = data_after_plus;
    loop.dut.hi_word = hi_after_plus;
    loop.dut.zero_word = 0xf0f0f0f0u;
    const int64_t balanced = step_of(loop);
    std::printf("  no votes: %lld, balanced votes: %lld\n", static_cast<long long>(idle),
                static_cast<long long>(balanced));
    tally.check(balanced == 0, "balanced votes: the bias is not added");
}

void one_code_a_cycle() {
    std::puts("proportional step limited below one code a cycle");
    Loop loop;
    loop.dut.kp = 7;
    loop.dut.data_word = data_after_plus;
    loop.dut.hi_word = hi_after_plus;
    loop.dut.zero_word = 0;
    int64_t largest = 0;
    for (int i = 0; i < 100; ++i) {
        const int64_t step = step_of(loop);
        largest = step < -largest ? -step : largest;
    }
    std::printf("  largest step %lld of %lld\n", static_cast<long long>(largest), static_cast<long long>(one_code));
    tally.check(largest == one_code - 1, "16 votes at kp 7 step one code less 2^-20");
}

void hold_keeps_frequency() {
    std::puts("hold: votes ignored, the learned frequency keeps turning the phase");
    Loop loop;
    loop.dut.integrate = 1;
    loop.dut.ki = 4;
    loop.dut.kp = 0;
    loop.dut.data_word = data_after_plus;
    loop.dut.hi_word = hi_after_plus;
    loop.dut.zero_word = 0;
    for (int i = 0; i < 100; ++i)
        loop.cycle();
    const int64_t learned = loop.freq();
    tally.check(learned == -100 * 16 * 16 * 16, "100 cycles of 16 late votes at ki 4");

    // Held with the votes still late: the frequency stays, and every step equals it
    loop.dut.hold = 1;
    bool steps_equal = true;
    for (int i = 0; i < 256; ++i)
        steps_equal = steps_equal && step_of(loop) == learned;
    std::printf("  frequency %lld before, %lld after 256 held cycles\n", static_cast<long long>(learned),
                static_cast<long long>(loop.freq()));
    tally.check(loop.freq() == learned, "frequency unchanged while held");
    tally.check(steps_equal, "each held cycle steps the phase by the frequency alone");

    // Released, the votes count again
    loop.dut.hold = 0;
    tally.check(step_of(loop) != learned && loop.freq() != learned, "votes count again after release");

    // Cleared, as at the retry
    loop.dut.clear_freq = 1;
    loop.cycle();
    loop.dut.clear_freq = 0;
    tally.check(loop.freq() == 0, "clear_freq empties the integral path");
}

void phase_resolution() {
    std::puts("phase register keeps 2^-20 code");
    Loop loop;
    loop.dut.integrate = 1;
    loop.dut.ki = 0;
    loop.dut.kp = 0;
    // One early vote (16 units), UI 1 at 0 after +H reading above zero: the frequency holds +16 x 2^-20 code a cycle
    loop.dut.data_word = 0x00000002u;
    loop.dut.hi_word = 0x00000001u;
    loop.dut.zero_word = 0x00000002u;
    loop.cycle();
    loop.dut.data_word = 0;
    loop.dut.hi_word = 0;
    loop.dut.integrate = 0;
    const int64_t start = loop.phase();
    for (int i = 0; i < 64; ++i)
        loop.cycle();
    const int64_t moved = loop.phase() - start;
    std::printf("  frequency %lld, phase moved %lld in 64 cycles\n", static_cast<long long>(loop.freq()),
                static_cast<long long>(moved));
    tally.check(loop.freq() == 16 && moved == 64 * 16, "a frequency of 16 x 2^-20 code a cycle moves the phase 1/1024 code in 64 cycles");
}

}  // namespace

int main() {
    vote_sign();
    bias_without_votes();
    one_code_a_cycle();
    hold_keeps_frequency();
    phase_resolution();
    return tally.finish();
}

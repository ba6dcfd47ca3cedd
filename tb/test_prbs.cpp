// PRBS7 generator and checker tests

#include "Vprbs_pair.h"
#include "check.hpp"
#include "prbs.hpp"

#include <cstdint>
#include <cstdio>
#include <vector>

namespace {

struct Pair {
    Vprbs_pair dut;

    Pair() {
        // Verilator starts at zero, so reset needs a falling edge of its own
        dut.clk = 0;
        dut.rst_n = 1;
        dut.eval();
        dut.rst_n = 0;
        dut.enable = 0;
        dut.count_enable = 0;
        dut.clear = 0;
        dut.pause = 0;
        dut.error_mask = 0;
        dut.eval();
        dut.rst_n = 1;
        dut.eval();
    }

    // One clock cycle; outputs before the edge are returned through sent
    uint32_t cycle() {
        dut.eval();
        const uint32_t sent = dut.sent;
        dut.clk = 1;
        dut.eval();
        dut.clk = 0;
        dut.eval();
        return sent;
    }
};

int popcount(uint32_t value) {
    int count = 0;
    for (; value; value &= value - 1)
        ++count;
    return count;
}

}  // namespace

int main() {
    logic_test::Tally tally;

    // Generator against the model's PRBS7
    {
        std::puts("generator: 40 words against gyre::prbs7");
        Pair pair;
        std::vector<int> stream;
        for (int word = 0; word < 40; ++word) {
            const uint32_t bits = pair.cycle();
            for (int i = 0; i < 32; ++i)
                stream.push_back(static_cast<int>((bits >> i) & 1u));
        }
        auto reference = gyre::prbs7().take(127 + stream.size());
        int match_shift = -1;
        for (int shift = 0; shift < 127 && match_shift < 0; ++shift) {
            bool same = true;
            for (size_t i = 0; i < stream.size() && same; ++i)
                same = stream[i] == reference[shift + i];
            if (same)
                match_shift = shift;
        }
        std::printf("  sequence matches gyre::prbs7 at shift %d\n", match_shift);
        tally.check(match_shift >= 0, "generator follows x^7 + x^6 + 1 as the model does");
    }

    // Seeding, counting and a planted burst
    {
        std::puts("checker: seed, 1000 clean words, a burst of 11 errors over two words, 1000 more");
        Pair pair;
        pair.dut.enable = 1;

        // Corrupt the first words so that seeding must wait for a clean one
        pair.dut.error_mask = 0x00010000u;
        for (int word = 0; word < 5; ++word)
            pair.cycle();
        tally.check(!pair.dut.seeded, "no seed taken from words that break the recurrence");

        pair.dut.error_mask = 0;
        int wait = 0;
        while (!pair.dut.seeded && wait < 10) {
            pair.cycle();
            ++wait;
        }
        tally.check(pair.dut.seeded, "seeded from the first clean word");

        pair.dut.count_enable = 1;
        int unclean = 0;
        for (int word = 0; word < 1000; ++word) {
            pair.dut.eval();
            if (!pair.dut.word_clean)
                ++unclean;
            pair.cycle();
        }
        tally.check(unclean == 0 && pair.dut.error_count == 0, "1000 clean words, no errors");

        const uint32_t burst[2] = {0xf0000000u, 0x0000007fu};
        bool marked = true;
        for (uint32_t mask : burst) {
            pair.dut.error_mask = mask;
            pair.dut.eval();
            if (pair.dut.word_clean)
                ++unclean;
            marked = marked && pair.dut.mismatches == (mask & 0xffffu);
            pair.cycle();
        }
        pair.dut.error_mask = 0;
        for (int word = 0; word < 1000; ++word)
            pair.cycle();
        const int planted = popcount(burst[0]) + popcount(burst[1]);
        std::printf("  planted %d, counted %u errors in %u bits\n", planted,
                    static_cast<unsigned>(pair.dut.error_count), static_cast<unsigned>(pair.dut.bit_count));
        tally.check(pair.dut.error_count == static_cast<uint32_t>(planted), "burst counted exactly");
        tally.check(pair.dut.bit_count == 2002u * 32u, "bits counted exactly");
        tally.check(unclean == 0, "both burst words flagged");
        tally.check(marked, "mismatches mark the burst's bits among UIs 0 to 15");

        // Pause holds the counts while the reference keeps running
        pair.dut.pause = 1;
        pair.dut.error_mask = 0x1u;
        for (int word = 0; word < 100; ++word)
            pair.cycle();
        pair.dut.pause = 0;
        pair.dut.error_mask = 0;
        for (int word = 0; word < 10; ++word)
            pair.cycle();
        tally.check(pair.dut.error_count == static_cast<uint32_t>(planted) && pair.dut.bit_count == 2012u * 32u,
                    "pause holds the counts, no slip after it");

        pair.dut.clear = 1;
        pair.cycle();
        pair.dut.clear = 0;
        tally.check(pair.dut.error_count == 0 && pair.dut.bit_count == 0, "clear empties both counts");
    }

    return tally.finish();
}

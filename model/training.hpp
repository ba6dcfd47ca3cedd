// Training sequences on the model
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <string>
#include <vector>

#include "eye.hpp"
#include "model.hpp"

namespace gyre::model {

// State of the logic when training stopped
struct Lock {
    bool locked = false;
    int state = 0;
    int cause = 0;
    bool retried = false;
    uint64_t cycles = 0;
    Codes pins;
    int e_plus = 0;
    int e_minus = 0;
    int d = 0;
    int common_trim = 0;
    double freq_codes = 0.0;  // integral path, PI codes a clk500 cycle
};

struct Count {
    uint64_t errors = 0;
    uint64_t bits = 0;
    uint64_t reference_errors = 0;
    uint64_t reference_bits = 0;
    uint64_t rule_violations = 0;
    uint64_t middle_bits = 0;  // counted by the logic while the middle step ran
    double ber_log10 = 0.0;  // noise errors expected a bit, from the margins of the data decisions
    bool stayed = false;  // still in RUN at the end
    double phase_ps = 0.0;   // even phase's mean sampling instant in the UI, aperture included
    double wander_ps = 0.0;  // its peak-to-peak over the run
};

// Register written before training starts
struct Write {
    uint8_t address = 0;
    uint32_t value = 0;
};

// Reset, write the registers and the CTLE code, set the run bit, and wait for RUN or FAIL
Lock train(Model& model, int ctle_code, uint64_t max_cycles, const std::vector<Write>& writes = {});

// Run this many clk500 cycles on from RUN and read the loops again, as a user reads them in mission mode.
// CHECK can pass while the phase and the levels still sit near their acquisition point.
Lock settle(Model& model, const Lock& lock, uint64_t cycles);

// Writes from text such as 0x07=0x00f02083,0x09=0x00d80027
std::vector<Write> parse_writes(const std::string& text);

// Clear the counts and check at least this many bits in RUN; the sampling phase is read every 16 clk500 cycles.
// middle, when given, runs once half the bits are counted, outside the phase reads.
Count check(Model& model, uint64_t bits, const std::function<void()>& middle = {});

// Phase register averaged over this many reads, in PI codes modulo 64
double average_phase(Model& model, int reads);

// Symbols and neighbour seeds that one run of the lane sends
struct LanePattern {
    gyre::Symbols symbols;
    std::array<uint32_t, neighbour_count> neighbour_seeds{0x1234, 0x4321};
    bool quiet_neighbours = false;

    static LanePattern generated(size_t bits, size_t settle);
    Pattern pattern() const;
    std::array<std::vector<int>, neighbour_count> neighbour_bits() const;
};

// Noiseless eye at the slicer inputs on the pattern, from the settling bits to 16 UI before the end
gyre::Eye model_eye(const Params& params, int ctle_code, const LanePattern& lane);

}  // namespace gyre::model

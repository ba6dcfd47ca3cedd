// Bit streams against PRBS7
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "waveform.hpp"

namespace gyre {

struct BitCount {
    size_t errors = 0;
    size_t bits = 0;
    size_t rotation = 0;  // index into one PRBS7 period of the first received bit

    double rate() const { return bits == 0 ? 0.0 : static_cast<double>(errors) / static_cast<double>(bits); }
};

// Mismatches against the best-matching rotation of PRBS7
BitCount compare_prbs7(const std::vector<int>& received);

// Word bits sampled at each rising clock crossing, first column earliest
std::vector<int> sample_words(const Waveform& wave, const std::string& clock, const std::vector<std::string>& columns,
                              double threshold);

}  // namespace gyre

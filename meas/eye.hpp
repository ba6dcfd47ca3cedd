// Duobinary eye at the slicer inputs
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "waveform.hpp"

namespace gyre {

// Symbols sent, as the stimulus tool lists them
struct Symbols {
    double ui = 0.0;
    double first_edge = 0.0;
    size_t settle = 0;
    std::vector<int> bit;
    std::vector<int> precoded;
    std::vector<int> level;

    size_t count() const { return level.size(); }

    static Symbols read(const std::string& path);
    static Symbols parse(const std::string& text, const std::string& source);
};

struct EyeSearch {
    size_t from_ui = 0;
    size_t to_ui = 0;  // one past the last UI compared
    int max_latency_ui = 64;
    double step = 0.25e-12;
};

// One level pair; centre is the delay from the symbol's edge (latency plus phase)
struct EyeOpening {
    double height = 0.0;
    double width = 0.0;
    double centre = 0.0;
};

struct Eye {
    EyeOpening upper;  // +1 over 0
    EyeOpening lower;  // 0 over -1
    double height = 0.0;
    double width = 0.0;
    double centre = 0.0;  // centre of the eye with the smaller height
    double level_plus = 0.0;
    double level_zero = 0.0;
    double level_minus = 0.0;
};

// Sample of UI k taken at first_edge + k ui + delay, delay swept from zero on the step grid
Eye measure_eye(const Trace& signal, double ui, double first_edge, const std::vector<int>& levels,
                const EyeSearch& search);

// Split a delay into whole UIs and the phase inside the UI
int latency_of(double delay, double ui);
double phase_of(double delay, double ui);

}  // namespace gyre

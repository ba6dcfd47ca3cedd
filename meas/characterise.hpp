// Arithmetic of the block characterisation
#pragma once

#include <array>
#include <string>
#include <vector>

#include "figures.hpp"

namespace gyre {

// CTLE code with the widest worst-case opening, and the working thresholds as DAC codes: D at half the
// outer level, E at the outer level
struct CtleChoice {
    int code = 0;
    double outer_mv = 0.0;
    double main_mv = 0.0;
    double opening_mv = 0.0;
    int d_code = 0;
    int e_code = 0;
};
CtleChoice choose_ctle(const std::vector<Figures>& pulses, double lsb_mv);

// Single-UI pulses on the victim, then neighbour 1, then neighbour 2, one window apart from the lead and one UI on.
// With two lines neighbour 2 stays idle.
std::string pulse_drive(double ui, double window, std::vector<double>& launches, double lead = 0.0, int lines = 3);

// End of the pulse runs: the last line's samples end span after its launch, and no later line needs its quiet
// window. A span of 0 keeps the whole window.
double pulse_stop(const std::vector<double>& launches, double window, double span = 0.0);

// Pin levels of a bus value, most significant bit first
std::vector<double> pin_levels(int width, int value, double high);

// Threshold DAC operating points as pin codes of D and E. Both ladders are measured at code 0 and every
// single bit, which gives every code by superposition, and at their full codes and the working codes (E
// at both signs) to check it. E's code k comes with D at k, or 63 from E's sign bit on.
std::vector<std::pair<int, int>> dac_points(int d_code, int e_code);
std::string dac_sources();
std::string dac_control(double vdd, const std::vector<std::pair<int, int>>& points);

// DAC outputs per pin code from the lines dac_point d e vdp vdn vep ven of the run's log. Codes that were
// not measured come from the bit codes by superposition; the measured ones keep their own values, and
// the run fails if one lies further than the tolerance from superposition in its differential output.
struct DacCurve {
    std::array<double, 64> vdp{};
    std::array<double, 64> vdn{};
    std::array<double, 128> vep{};
    std::array<double, 128> ven{};
    double worst_check_mv = 0.0;
};
DacCurve read_dac_curve(const std::string& log, const std::string& source, double tolerance_mv = 0.05);

// E's pins stepping from -E to +E at a time, D's pins held
std::string dac_step_sources(int d_code, int e_code, double vdd, double at);

// Model parameters and headline figures from every measurement
struct BlockInputs {
    std::string corner;
    double vdd = 0.0;
    double ui_ps = 62.5;
    double pulse_step_ps = 1.25;
    std::vector<Figures> pulses;
    Figures figures;
    DacCurve dac;
    CtleChoice ctle;
    double trim_tolerance_mv = 3.0;
};
struct BlockResults {
    std::string params;
    std::string headline;
    std::string notes;
};
BlockResults block_results(const BlockInputs& inputs);

}  // namespace gyre

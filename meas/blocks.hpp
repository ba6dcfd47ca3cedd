// Block measurements for the link model
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "waveform.hpp"

namespace gyre {

// Pulse response sampled on a fixed grid from launch, less the quiet level before it. With a period, the
// quiet window holds whole periods and each sample loses the mean of the quiet samples at its own phase, so
// that a periodic disturbance such as clocked slicers' kickback drops out.
std::vector<double> extract_pulse(const Trace& trace, double launch, double step, size_t count, double quiet,
                                  double period = 0.0);

// Outer duobinary level of a pulse: the best sum of two samples one UI apart, and the ISI left at that phase
struct DuobinaryLevel {
    double outer = 0.0;
    double residual = 0.0;
    double opening = 0.0;
    size_t index = 0;
};
DuobinaryLevel duobinary_level(const std::vector<double>& pulse, double step, double ui);

// Single-pole fit of a step response from start to the end of the trace
struct StepFit {
    double tau = 0.0;
    double initial = 0.0;
    double final = 0.0;
    double rms_error = 0.0;
};
StepFit fit_step(const Trace& trace, double start);

// Interpolator curve from ck0's rising crossings while the pins step through the codes, one each segment,
// and back to code 0. Each code takes the last crossing before the next code can reach ck0, one latency
// after its pins change. The latency, searched from settle over four periods, is the one at which the
// chosen crossings move least from the crossings a period before them and code 0 returns to its own
// phase. The worst gap is the largest of those last movements.
//
// A sweep over one quadrant (codes 0 to turn / 4, with turn the codes of a whole period) gives the other
// quadrants by the interpolator's symmetry: code q * turn / 4 + k lies q quarter periods after code k.
// It anchors the latency on code turn / 4 a quarter period after code 0, and leaves the jump back to
// code 0 out of the settling figures. The quadrant error, also given as the return error, is code turn / 4
// against code 0 a quarter period on.
struct ClockCurve {
    std::vector<double> phase;
    double latency = 0.0;
    double latency_low = 0.0;
    double latency_high = 0.0;
    double settled_error = 0.0;
    double worst_gap = 0.0;
    double return_error = 0.0;
    double i_phase = 0.0;
    double ck180_delay = 0.0;
    double ck180_spread = 0.0;
    double largest_step = 0.0;
    double smallest_step = 0.0;
    double quadrant_error = 0.0;
};
ClockCurve clock_curve(const Trace& ck0, const Trace& ck180, const Trace& i_source, const std::vector<double>& starts,
                       size_t codes, double settle, double level, double period, size_t turn = 0);

// Start of every segment of a sweep through the codes and back to code 0, each held hold; the last entry
// ends the return to code 0
std::vector<double> sweep_starts(size_t codes, double first, double hold);

// Gray code pin sources that step the interpolator through its binary codes at the segment starts,
// and back to code 0
std::string gray_sources(size_t codes, size_t bits, const std::vector<double>& starts, double high, double edge);

// Wrap into [0, period)
double wrap(double value, double period);

// Searches on the slicers, one instance each, several levels a run
enum class SearchKind { sensitivity, aperture };

struct Search {
    std::string name;
    SearchKind kind = SearchKind::sensitivity;
    double low = 0.0;
    double high = 0.0;
    double center = 0.0;
    double amplitude = 0.0;
    double shift = 0.0;
    int expansions = 0;
};

struct SearchTiming {
    double first_edge = 0.0;
    double period = 125e-12;
    double ramp = 5e-12;
    double lead = 45e-12;
    double settle_check = 62.5e-12;
    double decision_check = 110e-12;
    int levels = 4;
    bool ends = true;
};

std::vector<Search> read_searches(const std::string& text, const std::string& source);
std::string write_searches(const std::vector<Search>& searches);

// Levels tried in one run, ascending, with both ends of the bracket or inside it only
std::vector<double> search_levels(const Search& search, int levels, bool ends);

// Differential input of one instance as PWL points, and the cycles it needs
struct Drive {
    std::vector<double> time;
    std::vector<double> value;
    int cycles = 0;
};
Drive search_drive(const Search& search, const SearchTiming& timing);

// Narrow one search from its decisions: q against time and the slicer clock's rising crossings
void update_search(Search& search, const SearchTiming& timing, const Trace& q, const std::vector<double>& clock_edges,
                   double vdd);

// Slicer under search: name, reference pair in V, trim pin code, decoder load or not, and the trip point
// that its sensitivity and sampling instant searches centre on
struct SlicerSite {
    std::string name;
    double refp = 0.0;
    double refn = 0.0;
    int code = 0;
    bool real_load = false;
    double trip = 0.0;
};
std::vector<SlicerSite> read_sites(const std::string& text, const std::string& source);

// Searches of one site and the slicer instances they run on
struct SearchPlan {
    std::vector<Search> searches;
    std::vector<SlicerSite> instances;
};
enum class PlanKind { trip, sensitivity, aperture };
SearchPlan plan_searches(const std::vector<SlicerSite>& sites, PlanKind kind);

// Instance lines of the slicer sites in benches/blocks/slicer.sp
std::string site_netlist(const std::vector<SlicerSite>& sites);

double search_estimate(const Search& search);
double search_resolution(const Search& search);

// Trim curve over all 64 pin codes from the trip points of the codes measured, in the same unit.
// Each sign's shift from code 0 is interpolated over the magnitude, monotonic and piecewise cubic,
// through magnitudes 1, 2, 4, 8, 16 and 31, which must be measured for both signs; any other
// measured code keeps its own value.
std::vector<double> trim_curve(const std::vector<std::pair<int, double>>& trips);

// The interpolated value at each measured code that is not a knot, against the measured one
std::vector<std::pair<int, double>> trim_check(const std::vector<std::pair<int, double>>& trips);

}  // namespace gyre

// Decision path timing, capture flop and slack
#pragma once

#include <map>
#include <string>
#include <vector>

#include "waveform.hpp"

namespace gyre::decision {

constexpr double ps = 1e-12;

// Clock and input timing shared by the decks and the readers
struct Timing {
    double period = 125 * ps;
    double clock_start = 300 * ps;
    double edge = 15 * ps;
    double input_edge = 20 * ps;
    double buffer_delay = 15 * ps;
    double first_sample() const { return clock_start + edge / 2 + buffer_delay; }
};

// One level crossing, sense +1 rising and -1 falling
struct Move {
    double time;
    int sense;
};

std::vector<Move> moves(const Trace& trace, double level);

// One capture of a toggle near the clock edge
struct Probe {
    double offset;  // toggle time less clock edge
    bool took_new;
    bool moved;
    double delay;  // clock edge to the slave's last change
};

struct Limits {
    double setup;
    double hold;
};

// The setup time is the least lead of the clean captures of the new value that every
// larger lead shares, the hold time the least lag (may be negative) of the clean
// captures of the old value that every larger lag shares. A capture is clean when its
// delay is within pushout of the fastest capture of the same value.
Limits flop_limits(std::vector<Probe> probes, double pushout = 1.10);

// Toggle ramp across the capture edges of flops a and b
struct Ramp {
    double first = -60 * ps;
    double step = 1.5 * ps;
    int tests = 47;
    double last() const { return first + (tests - 1) * step; }
};

struct RampPlan {
    std::vector<double> toggles;
    double stop;
};

RampPlan plan_ramp(const Waveform& still, double vdd, const Ramp& ramp, double period4);

// Setup and hold of each flop ("a" on clk4, "b" on clk4b) and data sense, keyed "a+" etc.
std::map<std::string, Limits> capture_limits(const Waveform& wave, double vdd, const Ramp& ramp);

std::string write_limits(const std::map<std::string, Limits>& limits);
std::map<std::string, Limits> read_limits(const std::string& text, const std::string& source);

// Piecewise-linear sources
std::string toggle_source(const std::vector<double>& toggles, double vdd, const Timing& timing);
std::string input_sources(const std::vector<double>& levels_mv, const Timing& timing);

// Rising clock edge at each input level of one phase, shift 0 (even) or half a period (odd)
std::vector<double> phase_samples(const Trace& clock, double vdd, double shift, std::size_t count,
                                  const Timing& timing);

// Threshold bisection of the hi, lo and error slicers. Every trial starts from reach plus the
// overdrive below the nominal threshold, whatever the bracket.
struct Search {
    std::string name;
    double nominal;
    double low;
    double high;
    double start_low;
    double start_high;
    double reach;
    double trial() const { return (low + high) / 2; }
};

std::vector<Search> start_searches(double d_mv, double e_mv, double margin_mv, double share);

// Narrow each bracket to 2^steps cells of a bisection of full_steps over the whole reach, placed
// on that bisection's own grid around the predicted threshold, so both end on the same cell.
void narrow_searches(std::vector<Search>& searches, const std::map<std::string, double>& predicted_mv, int steps,
                     int full_steps);
bool inside(const Search& search);
std::string write_searches(const std::vector<Search>& searches);
std::vector<Search> read_searches(const std::string& text, const std::string& source);
std::vector<double> search_levels(const std::vector<Search>& searches, double overdrive_mv);
void update_searches(std::vector<Search>& searches, const Waveform& wave, double vdd, double overdrive_mv,
                     const Timing& timing);
double found_threshold(const std::vector<Search>& searches, const std::string& name);

// Decision path pattern, entries are mV or a slicer name with + or - (5 mV past its threshold)
struct Pattern {
    std::vector<double> levels;
    std::vector<std::string> slow;  // slicer whose slow decision each level makes, or empty
};

Pattern pattern_levels(const std::vector<std::string>& entries, const std::vector<Search>& searches,
                       double overdrive_mv);

struct PathFigures {
    double tq_slow = 0;
    double tq_min = 0;
    std::map<std::string, double> setup;
    std::map<std::string, double> hold;
    double err_settle = 0;
    int errors = 0;
    std::map<std::string, std::pair<double, double>> capture_delay;
};

PathFigures path_figures(const Waveform& wave, double vdd, const Pattern& pattern,
                         const std::vector<Search>& searches, const std::map<std::string, Limits>& limits,
                         const Timing& timing, int skip = 2);

}  // namespace gyre::decision

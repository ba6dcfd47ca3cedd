// Slicer mismatch runs
#pragma once

#include <cstdint>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "waveform.hpp"

namespace gyre::offset {

// Seeded unit normal: splitmix64 and Box-Muller, the same stream on every host
class Normal {
public:
    explicit Normal(uint64_t seed) : state_(seed) {}
    double operator()();

private:
    uint64_t next();
    double uniform();
    uint64_t state_;
    bool spare_ready_ = false;
    double spare_ = 0.0;
};

// Threshold sigma of one device, 10 mV at one fin over the root of the fin count
double delvtrand_sigma_v(int nfin);

// One device's draw
struct Draw {
    std::string circuit;
    std::string device;
    int nfin = 0;
    double delvtrand_v = 0.0;
};

// The text of one subcircuit, from its .subckt line to its .ends line
std::string subckt_text(const std::string& file_text, const std::string& name);

// A copy of a subcircuit under a new name with a DELVTRAND on every device, drawn in the order of the
// devices; subcircuit instances inside it are renamed through renames
std::string drawn_copy(const std::string& subckt, const std::string& name,
                       const std::map<std::string, std::string>& renames, Normal& normal, std::vector<Draw>& draws);

// One test of a trip-point search: the differential input and the decision (1 high, 0 low, -1 undecided)
struct Test {
    double x = 0.0;
    int decision = -1;
};

// The bracket is negative where the decisions cross
struct Trip {
    double value = 0.0;
    double bracket = 0.0;
};

// Trip point as the middle of the highest input decided low and the lowest input decided high. The
// search must have seen both decisions, and the two sets may overlap by at most allowed_overlap.
Trip trip_of(const std::vector<Test>& tests, double allowed_overlap);

// Whether a search followed its trip point. A search whose trip point drifts while it runs ends at its own
// start, because its first test decides one way and every later test the other. It is undecided when its
// result lies within one resolution of its start, when its start is an edge of its final bracket, or when
// the tests after the first saw one decision only.
bool converged(const std::vector<Test>& tests, double resolution);

// Start of the re-check of an undecided search, offset from its result on the side away from its start
double recheck_start(double start, double result, double offset);

// Trim curve of a sign-and-magnitude trim, the trip point's shift from code 0 at each pin code, straight
// between the measured codes of each sign. Codes 0, 31 and 63 must be among them. The bench measures 15
// and 16 on the positive side only, so that one major carry is a measured step.
std::vector<int> trim_knots();
std::vector<double> trim_curve(const std::map<int, double>& trips);

// Trip points by trim code from one slicer's searches, labelled c<pins>: codes +-31 always, the carry from
// +15 to +16 where both were searched, and the trip point at code 0
std::map<int, double> searched_trims(double zero, const std::map<std::string, double>& labelled);

// Trip point as a straight line in the threshold, through the trip points at a positive and a negative one
struct ThresholdLine {
    double gain = 1.0;
    double intercept = 0.0;
};
ThresholdLine threshold_line(double threshold_plus, double trip_plus, double threshold_minus, double trip_minus);

// Largest move between neighbouring magnitudes of either sign, the steps from 0 included
double largest_trim_step(const std::vector<double>& curve);

// Kind of a slicer from its name s<seed>_<even|odd>_<hi|lo|err>
enum class Kind { upper, lower, error };
Kind kind_of(const std::string& slicer);

// Label of a trim-0 search at a level; the error slicer has one at E+ and one at E-
std::string zero_label(Kind kind, int level, bool minus = false);

// One search of a plan: one instance of a drawn slicer at one threshold and trim code, static through the run
struct Search {
    std::string instance;
    std::string slicer;
    std::string label;
    double refp = 0.0;
    double refn = 0.0;
    int trim_pins = 0;
    double centre = 0.0;
    double intended = 0.0;
};
std::vector<Search> parse_plan(const std::string& text, const std::string& source);

// One searched trip point. A check beyond its search's reach keeps the farthest input tried.
// An undecided search keeps its value for the log only.
struct Searched {
    double value = 0.0;
    double bracket = 0.0;
    bool found = true;
    bool decided = true;
};
using TripTable = std::map<std::string, std::map<std::string, Searched>>;
TripTable parse_trips(const std::string& text, const std::string& source);

// One line of a trips file: instance, slicer, label, value, bracket and found, below, above or undecided
struct TripLine {
    std::string instance;
    std::string slicer;
    std::string label;
    Searched trip;
    std::string status = "found";
};
std::vector<TripLine> parse_trip_lines(const std::string& text, const std::string& source);
std::string format_trip_line(const TripLine& line);

// Each undecided search takes its re-check's result where the re-check converged and stays undecided
// otherwise. Every undecided search must have exactly one re-check, and every re-check an undecided search.
struct Confirmation {
    std::vector<TripLine> lines;
    int rechecked = 0;
    int confirmed = 0;
    std::vector<std::string> undecided;
};
Confirmation confirm(const std::vector<TripLine>& first, const std::vector<TripLine>& rechecks);

// CTLE output offsets of each die in mV, in normal mode and in cal
struct CtleOffset {
    double normal = 0.0;
    double cal = 0.0;
};
std::map<long, CtleOffset> parse_ctle(const std::string& text, const std::string& source);

// Figures of the bench, in volts
struct Summary {
    int drawn = 0;
    int samples = 0;
    int partly_checked = 0;
    int beyond_reach = 0;
    double crossing_max = 0.0;
    double trimmed_max = 0.0;
    std::map<std::string, double> trimmed_max_by;
    double untrimmed_max = 0.0;
    std::map<std::string, double> untrimmed_mean;
    std::map<std::string, double> untrimmed_sigma;
    double ctle_max_mv = 0.0;
    double ctle_cal_max_mv = 0.0;
    double range_plus = 0.0;
    double range_minus = 0.0;
    double step_max = 0.0;
    int step_slicers = 0;
    // Figures that rest on an undecided search, by the figure's name, with those searches; such a figure
    // has no value
    std::map<std::string, std::set<std::string>> undecided;
};

// The trim-0 searches of the measure plan sit at base_level. The trim's range is the worst over every
// measured slicer and its step the worst over the slicers whose carry was searched, of which there must
// be at least step_slicers. Each check is taken against its intended threshold, and a slicer is a sample
// only when it was checked at every level, the error slicer at E+ and E-.
Summary summarise(const std::vector<Search>& measure_plan, const TripTable& measured,
                  const std::vector<Search>& check_plan, const TripTable& checked, const std::vector<int>& levels,
                  int base_level, const std::map<long, CtleOffset>& ctle, int step_slicers);

// Search timing: segments of test cycles, each after a pause with the clock low. The first cycle of a
// segment only wakes the slicer, because the first decision after the operating point can fall either way.
struct Segment {
    double start = 0.0;
    double range = 0.0;
    int cycles = 0;
    std::vector<double> edges;
};

class Schedule {
public:
    static constexpr double period = 125e-12;
    static constexpr double clock_edge = 15e-12;
    // The decision is read just before the next clock edge, because a slow slicer near its trip point can
    // still show the previous decision at 95 ps
    static constexpr double window_from = 85e-12;
    static constexpr double window_width = 30e-12;
    static constexpr double decision_at = 115e-12;

    // warmup clock cycles run before the first segment, with the search held, so that the slicer and its trim
    // reach their clocked state; the first segment then follows without a pause
    Schedule(double pause, const std::vector<std::pair<double, int>>& ranges_and_cycles, int warmup = 0);
    const std::vector<Segment>& segments() const { return segments_; }
    const std::vector<double>& warmup_edges() const { return warmup_edges_; }
    double stop() const { return stop_; }

    // Clock: low in the pauses, edges at 50% at each test time
    std::string clock_pwl(double vdd) const;
    // Update rate of the search in V/s, from the second cycle on, halving every cycle within a segment, as a
    // function of time for a B source
    std::string gain_pwl() const;

private:
    std::vector<double> warmup_edges_;
    std::vector<Segment> segments_;
    double stop_ = 0.0;
};

// Tests of one slicer in one segment after the first cycle: the input at each edge and the settled decision
std::vector<Test> tests_of(const Trace& x, const Trace& q, const Segment& segment, double vdd);

}  // namespace gyre::offset

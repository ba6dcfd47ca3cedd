// Block measurement tests
#include <algorithm>
#include <cmath>
#include <initializer_list>
#include <string>
#include <utility>
#include <vector>

#include "blocks.hpp"
#include "test_registry.hpp"

using gyre::test::check;
using gyre::test::near;
using gyre::test::throws;

namespace {

// Append corner points to a piecewise-linear trace
void add_points(gyre::Trace& trace, std::initializer_list<std::pair<double, double>> points) {
    for (const auto& [t, v] : points) {
        trace.time.push_back(t);
        trace.value.push_back(v);
    }
}

gyre::Trace sampled(double from, double to, double step, double (*f)(double)) {
    gyre::Trace trace;
    for (double t = from; t <= to + step / 2; t += step) {
        trace.time.push_back(t);
        trace.value.push_back(f(t));
    }
    return trace;
}

// Slicer model: decides on its input at edge + instant, q settles later the smaller the input
struct FakeSlicer {
    double trip = 0.0;
    double instant = 8e-12;
    double sensitivity = 0.2e-3;
    double tau = 4e-12;
    double half = 62.5e-12;
    double hysteresis = 0.0;

    gyre::Trace q(const gyre::Drive& drive, const std::vector<double>& edges, double vdd) const {
        gyre::Trace input{drive.time, drive.value};
        gyre::Trace out;
        double level = 0.0;
        out.time.push_back(0.0);
        out.value.push_back(level);
        for (double edge : edges) {
            const double x = input.at(edge + instant) - trip - (level > 0 ? -hysteresis : hysteresis) / 2;
            const double next = x > 0 ? vdd : 0.0;
            // Settle exactly at the half period when |x| equals the sensitivity
            const double delay = half + tau * std::log(sensitivity / std::fabs(x));
            const double when = edge + std::max(1e-12, std::min(delay, 120e-12));
            out.time.push_back(when - 0.25e-12);
            out.value.push_back(level);
            out.time.push_back(when + 0.25e-12);
            out.value.push_back(next);
            level = next;
        }
        out.time.push_back(edges.back() + 200e-12);
        out.value.push_back(level);
        return out;
    }
};

std::vector<double> clock_edges(const gyre::SearchTiming& timing, int cycles, double skew) {
    std::vector<double> edges;
    for (int n = 0; n < cycles; ++n)
        edges.push_back(timing.first_edge + n * timing.period + skew);
    return edges;
}

double run_search(gyre::Search search, const FakeSlicer& slicer, int rounds, double skew = 0.0, int levels = 4,
                  bool ends = true, double check = 62.5e-12) {
    gyre::SearchTiming timing;
    timing.first_edge = 150e-12;
    timing.settle_check = check;
    timing.levels = levels;
    timing.ends = ends;
    for (int round = 0; round < rounds; ++round) {
        const auto drive = gyre::search_drive(search, timing);
        const auto edges = clock_edges(timing, drive.cycles, skew);
        gyre::update_search(search, timing, slicer.q(drive, edges, 0.7), edges, 0.7);
    }
    return gyre::search_estimate(search);
}

}  // namespace

TEST_CASE("pulse extraction removes the quiet level and keeps the sign") {
    const auto trace = sampled(0, 400e-12, 0.5e-12, [](double t) {
        return 0.010 + (t > 100e-12 && t < 162.5e-12 ? -0.080 : 0.0);
    });
    const auto pulse = gyre::extract_pulse(trace, 100e-12, 1.25e-12, 100, 40e-12);
    check(pulse.size() == 100, "pulse length");
    near(pulse[10], -0.080, 1e-9, "inside the UI");
    near(pulse[60], 0.0, 1e-9, "after the UI");
    throws([&] { gyre::extract_pulse(trace, 100e-12, 1.25e-12, 400, 40e-12); }, "pulse past the run");
}

TEST_CASE("pulse extraction removes a periodic kickback at each sample's phase") {
    // A 125 ps sawtooth of 6 mV under an 80 mV UI from 600 ps
    const auto trace = sampled(0, 1200e-12, 0.25e-12, [](double t) {
        const double saw = 0.006 * gyre::wrap(t, 125e-12) / 125e-12;
        return 0.010 + saw + (t > 600e-12 && t < 662.5e-12 ? 0.080 : 0.0);
    });
    const auto pulse = gyre::extract_pulse(trace, 600e-12, 1.25e-12, 400, 250e-12, 125e-12);
    near(pulse[10], 0.080, 1e-6, "inside the UI");
    near(pulse[60], 0.0, 1e-6, "after the UI, late in a period");
    near(pulse[119], 0.0, 1e-6, "after the UI, just before a period ends");
    near(pulse[399], 0.0, 1e-6, "last sample");

    // A flat baseline leaves the sawtooth in, up to half its height
    const auto flat = gyre::extract_pulse(trace, 600e-12, 1.25e-12, 400, 250e-12);
    check(std::fabs(flat[119]) > 0.002, "the flat baseline keeps the kickback");
    throws([&] { gyre::extract_pulse(trace, 600e-12, 1.25e-12, 400, 200e-12, 125e-12); },
           "quiet window not a whole number of periods");
    throws([&] { gyre::extract_pulse(trace, 200e-12, 1.25e-12, 400, 250e-12, 125e-12); }, "quiet periods before the run");
    throws([&] { gyre::extract_pulse(trace, 600e-12, 1.25e-12, 400, 250e-12, -125e-12); }, "negative period");
}

TEST_CASE("duobinary level sums two cursors one UI apart in either order") {
    const double step = 1.25e-12;
    std::vector<double> pulse(50 * 6, 0.0);
    pulse[50] = 0.100;
    pulse[100] = 0.060;
    pulse[150] = -0.004;
    pulse[0] = 0.002;
    auto level = gyre::duobinary_level(pulse, step, 62.5e-12);
    near(level.outer, 0.160, 1e-12, "outer level");
    near(level.residual, 0.006, 1e-12, "residual");
    near(level.opening, 0.148, 1e-12, "opening");
    check(level.index == 50, "phase of the first cursor");

    std::swap(pulse[50], pulse[100]);
    pulse[150] = 0.100;
    pulse[100] = 0.020;
    level = gyre::duobinary_level(pulse, step, 62.5e-12);
    near(level.outer, 0.120, 1e-12, "outer level, larger cursor second");
    check(level.index == 100, "phase when the larger cursor comes second");
    throws([&] { gyre::duobinary_level(pulse, 1e-12, 62.5e-12); }, "UI not a whole number of steps");
}

TEST_CASE("step fit finds the time constant and the levels") {
    const auto trace = sampled(0, 40e-9, 50e-12, [](double t) {
        return t < 1e-9 ? -0.175 : 0.176 - 0.351 * std::exp(-(t - 1e-9) / 5.5e-9);
    });
    const auto fit = gyre::fit_step(trace, 1e-9);
    near(fit.tau, 5.5e-9, 0.01e-9, "tau");
    near(fit.initial, -0.175, 1e-4, "initial level");
    near(fit.final, 0.176, 1e-4, "final level");
    const auto slow = sampled(0, 4e-9, 50e-12, [](double t) { return 0.2 * (1 - std::exp(-t / 1e-6)); });
    throws([&] { gyre::fit_step(slow, 0); }, "response still moving");
    throws([&] { gyre::fit_step(trace, 39.9e-9); }, "too few points");
}

TEST_CASE("clock curve takes each code's settled crossing and wraps") {
    const double period = 125e-12;
    const double hold = 3 * period + period / 64;
    const double first = 1000e-12;
    const double latency = 300e-12;
    auto delay = [](int code) { return 5e-12 + code * 1.95e-12 + (code == 40 ? 1.0e-12 : 0.0); };
    const auto starts = gyre::sweep_starts(64, first, hold);
    auto code_at = [&](double t) {
        const auto after = std::upper_bound(starts.begin(), starts.end() - 1, t);
        return after == starts.begin() ? 0 : static_cast<int>(after - starts.begin() - 1) % 64;
    };

    // Each rising edge takes the code on the pins one latency earlier, 0.5 ps short of it on the first edge
    // and 0.2 ps on the second
    gyre::Trace ck0, ck180, i_source;
    double settled = 12.5e-12 + delay(0);
    int code = 0;
    int since = 9;
    for (int cycle = 0; cycle < 240; ++cycle) {
        const int next = code_at(settled + period - latency);
        since = next != code ? 0 : since + 1;
        settled += period + delay(next) - delay(code);
        code = next;
        const double rise = settled - (since == 0 ? 0.5e-12 : since == 1 ? 0.2e-12 : 0.0);
        const double fall = rise + period / 2;
        add_points(ck0, {{rise - 5e-12, 0.0}, {rise + 5e-12, 0.7}, {fall - 5e-12, 0.7}, {fall + 5e-12, 0.0}});
        add_points(ck180, {{fall - 4e-12, 0.0}, {fall + 6e-12, 0.7}, {fall + period / 2 - 5e-12, 0.7},
                            {fall + period / 2 + 5e-12, 0.0}});
        const double start = cycle * period;
        add_points(i_source, {{start, -0.3}, {start + 25e-12, 0.3}, {start + 62.5e-12, 0.3},
                            {start + 87.5e-12, -0.3}});
    }
    const auto curve = gyre::clock_curve(ck0, ck180, i_source, starts, 64, 0.0, 0.35, period);
    near(curve.i_phase, 12.5e-12, 1e-15, "I source crossing");
    near(curve.phase[0], delay(0), 1e-15, "code 0");
    near(curve.phase[40], delay(40), 1e-15, "code 40 settled");
    near(curve.phase[41], delay(41), 1e-15, "code 41");
    near(curve.phase[63], gyre::wrap(delay(63), period), 1e-15, "code 63 wrapped");
    near(curve.largest_step, 2.95e-12, 1e-15, "largest step");
    check(curve.smallest_step > 0, "every step later");
    near(curve.return_error, 0, 1e-15, "code 0 back at its own phase");
    near(curve.settled_error, 0.2e-12, 0.01e-12, "each chosen crossing 0.2 ps past one period after the one before");
    near(curve.worst_gap, 0.2e-12, 1e-15, "the last movement of any code");
    near(curve.ck180_delay, 1e-12, 1e-15, "ck180 after ck0's fall");
    throws([&] { gyre::clock_curve(ck0, ck180, i_source, gyre::sweep_starts(80, first, hold), 80, 0.0, 0.35,
                                                period); },
           "codes past the run");
}

TEST_CASE("clock curve places the other quadrants from one") {
    const double period = 125e-12;
    const double hold = 3 * period + period / 64;
    const double first = 1000e-12;
    const double latency = 300e-12;
    const double skew = 0.3e-12;
    auto bend = [](int code) { return 0.4e-12 * std::sin(2 * M_PI * (code % 16) / 16.0); };
    auto delay = [&](int code) { return 5e-12 + code * period / 64 + bend(code) + (code == 16 ? skew : 0.0); };
    const auto starts = gyre::sweep_starts(17, first, hold);
    auto code_at = [&](double t) {
        const auto after = std::upper_bound(starts.begin(), starts.end() - 1, t);
        return after == starts.begin() ? 0 : static_cast<int>(after - starts.begin() - 1) % 17;
    };

    // Settled edges only, ck180 0.5 ps after ck0's fall
    gyre::Trace ck0, ck180, i_source;
    double settled = 12.5e-12 + delay(0);
    int code = 0;
    for (int cycle = 0; cycle < 70; ++cycle) {
        const int next = code_at(settled + period - latency);
        settled += period + delay(next) - delay(code);
        code = next;
        const double fall = settled + period / 2;
        add_points(ck0, {{settled - 5e-12, 0.0}, {settled + 5e-12, 0.7}, {fall - 5e-12, 0.7},
                            {fall + 5e-12, 0.0}});
        add_points(ck180, {{fall - 4.5e-12, 0.0}, {fall + 5.5e-12, 0.7}, {fall + period / 2 - 5e-12, 0.7},
                            {fall + period / 2 + 5e-12, 0.0}});
        const double start = cycle * period;
        add_points(i_source, {{start, -0.3}, {start + 25e-12, 0.3}, {start + 62.5e-12, 0.3},
                            {start + 87.5e-12, -0.3}});
    }
    const auto curve = gyre::clock_curve(ck0, ck180, i_source, starts, 17, 0.0, 0.35, period, 64);
    check(curve.phase.size() == 64, "every code of the period");
    near(curve.phase[5], delay(5), 1e-15, "code 5 measured");
    near(curve.phase[21], delay(5) + period / 4, 1e-15, "code 21 placed a quarter period on");
    near(curve.phase[53], gyre::wrap(delay(5) + 3 * period / 4, period), 1e-15, "code 53 placed and wrapped");
    near(curve.quadrant_error, skew, 1e-15, "code 16 against code 0 a quarter on");
    near(curve.ck180_delay, 0.5e-12, 1e-15, "ck180 after ck0's fall");
    near(curve.largest_step, period / 64 + bend(1) - bend(0), 1e-15, "largest step");
    near(curve.smallest_step, period / 64 + bend(9) - bend(8), 1e-15, "smallest step");
    near(curve.return_error, skew, 1e-15, "the anchor is code 16");
    check(curve.latency_low <= latency && latency <= curve.latency_high, "the span of equal latencies holds the true one");
    near(curve.worst_gap, 0, 1e-15, "every measured code settled");
    throws([&] { gyre::clock_curve(ck0, ck180, i_source, starts, 17, 0.0, 0.35, period, 60); },
           "a turn that is not four quadrants of the sweep");
}

TEST_CASE("Gray sources step one pin a code") {
    const auto starts = gyre::sweep_starts(8, 1e-9, 250e-12);
    check(starts.size() == 10, "eight codes, the return to code 0 and its end");
    const auto text = gyre::gray_sources(8, 3, starts, 0.7, 10e-12);
    check(text.find("Vc2 c2 0 PWL(0 0\n+ 2e-09 0 2.01e-09 0.7\n+ 3e-09 0.7 3.01e-09 0)") != std::string::npos, "bit 2 rises at code 4 and falls back to code 0: " + text);
    check(text.find("Vc0 c0 0 PWL(0 0\n+ 1.25e-09 0 1.26e-09 0.7\n+ 1.75e-09 0.7 1.76e-09 0") != std::string::npos,
          "bit 0 rises at code 1 and falls at code 3: " + text);
    throws([] { gyre::gray_sources(80, 6, gyre::sweep_starts(80, 1e-9, 250e-12), 0.7, 10e-12); },
           "more codes than the bits hold");
}

// A trip point is a rising search read late, 110 ps after the edge, as the characterisation runs it
gyre::Search trip_search(const std::string& name, double low, double high) {
    gyre::Search search;
    search.name = name;
    search.kind = gyre::SearchKind::sensitivity;
    search.low = low;
    search.high = high;
    search.center = (low + high) / 2;
    search.amplitude = 1;
    return search;
}

TEST_CASE("trip search converges from either side of its bracket") {
    FakeSlicer slicer;
    for (double trip : {0.0913, -0.0127, 0.1321}) {
        slicer.trip = trip;
        near(run_search(trip_search("s", 0.060, 0.110), slicer, 6, 0.0, 4, true, 110e-12), trip, 0.05e-3,
             "trip " + std::to_string(trip));
    }
    slicer.trip = 50.0;
    throws([&] { run_search(trip_search("lost", 0.0, 0.01), slicer, 12, 0.0, 4, true, 110e-12); },
           "trip far outside the bracket");
}

TEST_CASE("trip search holds a slicer with hysteresis to within it") {
    FakeSlicer slicer;
    slicer.trip = 0.1753;
    slicer.hysteresis = 0.6e-3;
    const double found = run_search(trip_search("h", 0.150, 0.200), slicer, 8, 0.0, 4, true, 110e-12);
    near(found, slicer.trip, 0.6e-3, "trip with hysteresis");
}

TEST_CASE("sensitivity and sampling instant searches find the model's values") {
    FakeSlicer slicer;
    slicer.trip = 0.088;
    slicer.sensitivity = 0.3e-3;
    // The level where a rising decision just settles in time lies a sensitivity above the trip, the
    // falling one a sensitivity below, whatever the centre used for the set cycles
    gyre::Search sensitivity;
    sensitivity.name = "sens";
    sensitivity.kind = gyre::SearchKind::sensitivity;
    sensitivity.low = slicer.trip - 0.004;
    sensitivity.high = slicer.trip + 0.004;
    sensitivity.center = slicer.trip + 0.0007;
    sensitivity.amplitude = 1;
    const double rising = run_search(sensitivity, slicer, 4);
    sensitivity.amplitude = -1;
    const double falling = run_search(sensitivity, slicer, 4);
    near(rising - slicer.trip, 0.3e-3, 0.02e-3, "rising level");
    sensitivity.amplitude = 1;
    near(run_search(sensitivity, slicer, 12, 0.0, 1, false) - slicer.trip, 0.3e-3, 0.01e-3, "one level a run");
    near(slicer.trip - falling, 0.3e-3, 0.02e-3, "falling level");
    sensitivity.amplitude = 0;
    throws([&] { run_search(sensitivity, slicer, 1); }, "no direction");

    for (double instant : {6e-12, -3e-12}) {
        slicer.instant = instant;
        gyre::Search aperture;
        aperture.name = "ap";
        aperture.kind = gyre::SearchKind::aperture;
        aperture.low = -30e-12;
        aperture.high = 40e-12;
        aperture.center = slicer.trip;
        aperture.amplitude = 0.005;
        near(run_search(aperture, slicer, 4, 2e-12), instant, 0.15e-12, "sampling instant");
    }
}

TEST_CASE("search states reject garbled lines") {
    const auto searches = gyre::read_searches("a sensitivity 0.01 0.02 0 0 0\nb aperture -3e-11 4e-11 0.1 0.005 0 2\n", "x");
    check(searches.size() == 2 && searches[1].expansions == 2, "two searches read");
    const auto again = gyre::read_searches(gyre::write_searches(searches), "y");
    near(again[1].low, -3e-11, 1e-20, "round trip");
    throws([] { gyre::read_searches("a sensitivity 0.02 0.01 0 0 0\n", "x"); }, "reversed bracket");
    throws([] { gyre::read_searches("a walk 0.01 0.02 0 0 0\n", "x"); }, "unknown kind");
    throws([] { gyre::read_searches("a sensitivity 0.01 zero 0 0 0\n", "x"); }, "not a number");
    throws([] { gyre::read_searches("a sensitivity 0.01 0.02 0 0\n", "x"); }, "short line");
    throws([] { gyre::read_searches("a sensitivity 0 1 0 0 0\na sensitivity 0 1 0 0 0\n", "x"); }, "name twice");
    throws([] { gyre::read_searches("# nothing\n", "x"); }, "empty state");
}

TEST_CASE("trim curve interpolates each sign over the magnitude and keeps direct codes") {
    auto shift = [](int code) {
        const double m = code % 32;
        return code < 32 ? 3.0 * m - 0.03 * m * m : -(2.8 * m - 0.02 * m * m);
    };
    std::vector<std::pair<int, double>> trips;
    for (int code : {0, 1, 2, 4, 8, 16, 31, 33, 34, 36, 40, 48, 63, 21, 44})
        trips.push_back({code, 5.0 + shift(code)});
    const auto curve = gyre::trim_curve(trips);
    near(curve[0], 0.0, 1e-12, "code 0");
    near(curve[32], 0.0, 1e-12, "negative zero");
    near(curve[21], shift(21), 1e-12, "direct code kept");
    near(curve[11], shift(11), 0.15, "positive code between knots");
    near(curve[32 + 27], shift(32 + 27), 1.0, "negative code between knots");
    check(curve[31] > 0 && curve[63] < 0, "sign bit set lowers the threshold here");
    for (int code = 1; code < 32; ++code)
        check(curve[code] > curve[code - 1] && curve[32 + code] < curve[32 + code - 1], "monotonic");
    const auto checks = gyre::trim_check(trips);
    check(checks.size() == 2, "two check codes");
    near(checks[0].second, 0.0, 1.0, "check at 21");

    trips.erase(trips.begin() + 4);
    throws([&] { gyre::trim_curve(trips); }, "knot 8 missing");
    throws([&] { gyre::trim_curve({{0, 1.0}, {64, 2.0}}); }, "code out of range");
}

// Decision path timing tests
#include <algorithm>
#include <cstdio>
#include <map>
#include <string>
#include <vector>

#include "decision.hpp"
#include "test_registry.hpp"

using gyre::test::check;
using gyre::test::near;
using gyre::test::throws;

namespace dec = gyre::decision;
using dec::ps;

namespace {

constexpr double vdd = 0.7;

// Walk from -60 to +9 ps: the new value is taken up to 20 ps before the edge, cleanly up to
// 24 ps, and the old value is kept cleanly from 6 ps before the edge
std::vector<dec::Probe> ramp_probes() {
    std::vector<dec::Probe> probes;
    for (int k = 0; k < 47; ++k) {
        const double offset = (-60 + 1.5 * k) * ps;
        const bool took_new = offset <= -20 * ps;
        double delay = 30 * ps;
        if (took_new && offset > -24 * ps)
            delay = 45 * ps;
        if (!took_new && offset < -6 * ps)
            delay = 50 * ps;
        probes.push_back({offset, took_new, true, delay});
    }
    return probes;
}

// Signals as logic levels with 4 ps linear edges, crossing mid-swing at each given time
struct Signal {
    std::string name;
    bool start = false;
    std::vector<std::pair<double, bool>> changes = {};

    double at(double t) const {
        double value = start ? vdd : 0;
        for (const auto& [when, level] : changes) {
            const double target = level ? vdd : 0;
            if (t >= when + 2 * ps)
                value = target;
            else if (t > when - 2 * ps)
                return value + (target - value) * (t - when + 2 * ps) / (4 * ps);
        }
        return value;
    }
};

gyre::Waveform build(const std::vector<Signal>& signals, double stop) {
    std::string text = " time";
    for (const auto& signal : signals)
        text += " v(" + signal.name + ")";
    text += "\n";
    char number[32];
    for (double t = 0; t <= stop + 0.5 * ps; t += 0.5 * ps) {
        std::snprintf(number, sizeof number, " %.9e", t);
        text += number;
        for (const auto& signal : signals) {
            std::snprintf(number, sizeof number, " %.9e", signal.at(t));
            text += number;
        }
        text += "\n";
    }
    return gyre::Waveform::parse(text, "synthetic path");
}

std::vector<dec::Search> found_at(double hi, double lo, double err) {
    auto searches = dec::start_searches(100, 200, 15, 0.45);
    const double found[] = {hi, lo, err};
    for (int i = 0; i < 3; ++i) {
        searches[i].low = found[i] - 0.25;
        searches[i].high = found[i] + 0.25;
    }
    return searches;
}

// Decision path with every slicer q 20 ps after its edge (30 ps for the slow ones), every
// stream 60 ps after it and each capture 120 ps after it, except one late bit decision
gyre::Waveform synthetic_path(const dec::Pattern& pattern, std::size_t late, double late_delay) {
    const dec::Timing timing;
    const double stop = timing.clock_start + (pattern.levels.size() + 1) * timing.period;
    std::vector<Signal> signals;
    for (const auto& [phase, clock, shift] :
         {std::tuple<std::string, std::string, double>{"even", "ck0", 0}, {"odd", "ck180", timing.period / 2}}) {
        Signal ck{clock};
        Signal q[3] = {{"x" + phase + ".qhi"}, {"x" + phase + ".qlo"}, {"x" + phase + ".qerr"}};
        Signal streams[3] = {{"x" + phase + ".bit"}, {"x" + phase + ".qhid"}, {"x" + phase + ".qerrd"}};
        Signal clocks[6], slaves[6];
        const char* demuxes[] = {"xdbit", "xdhi", "xderr"};
        for (int s = 0; s < 3; ++s) {
            clocks[2 * s].name = "x" + phase + "." + demuxes[s] + ".clk4_loc";
            clocks[2 * s + 1].name = "x" + phase + "." + demuxes[s] + ".clk4b_loc";
            slaves[2 * s].name = "x" + phase + "." + demuxes[s] + ".a_s";
            slaves[2 * s + 1].name = "x" + phase + "." + demuxes[s] + ".b_s";
        }
        bool held[6] = {false, false, false, false, false, false};
        bool last[3] = {false, false, false}, last_stream[3] = {false, false, false};
        for (std::size_t k = 0; k < pattern.levels.size(); ++k) {
            const double edge = timing.first_sample() + shift + k * timing.period;
            ck.changes.push_back({edge, true});
            ck.changes.push_back({edge + 50 * ps, false});
            const double level = pattern.levels[k];
            const bool value[3] = {level > 100, level > -100, level > 200};
            const bool stream[3] = {value[0] != value[1], value[0], value[2]};
            const std::string names[3] = {"hi", "lo", "err"};
            for (int s = 0; s < 3; ++s) {
                if (value[s] != last[s])
                    q[s].changes.push_back({edge + (pattern.slow[k] == names[s] ? 30 : 20) * ps, value[s]});
                last[s] = value[s];
                const double data_change = edge + (s == 0 && k == late ? late_delay : 60 * ps);
                const bool before = last_stream[s];
                if (stream[s] != last_stream[s])
                    streams[s].changes.push_back({data_change, stream[s]});
                last_stream[s] = stream[s];
                auto& capture = clocks[2 * s + k % 2];
                capture.changes.push_back({edge + 120 * ps, true});
                capture.changes.push_back({edge + 220 * ps, false});

                // An ideal flop holds what the stream shows at its edge
                const bool taken = data_change <= edge + 120 * ps ? stream[s] : before;
                if (taken != held[2 * s + k % 2])
                    slaves[2 * s + k % 2].changes.push_back({edge + 130 * ps, taken});
                held[2 * s + k % 2] = taken;
            }
        }
        signals.push_back(ck);
        for (auto& signal : q)
            signals.push_back(signal);
        for (auto& signal : streams)
            signals.push_back(signal);
        for (auto& signal : clocks)
            signals.push_back(signal);
        for (auto& signal : slaves)
            signals.push_back(signal);
    }
    return build(signals, stop);
}

dec::Pattern test_pattern() {
    dec::Pattern pattern;
    for (double level : {0.0, 250.0, 0.0, 150.0, -250.0, 250.0, 0.0, 150.0, 0.0, -250.0, 0.0, 250.0, 0.0, 0.0})
        pattern.levels.push_back(level);
    pattern.slow.assign(pattern.levels.size(), "");
    pattern.slow[3] = "hi";
    return pattern;
}

std::map<std::string, dec::Limits> uniform_limits(double setup, double hold) {
    std::map<std::string, dec::Limits> limits;
    for (const char* key : {"a+", "a-", "b+", "b-"})
        limits[key] = {setup, hold};
    return limits;
}

}  // namespace

TEST_CASE("capture flop setup and hold from a toggle walk") {
    auto probes = ramp_probes();
    const auto limits = dec::flop_limits(probes);
    near(limits.setup, 24 * ps, 0.01 * ps, "setup time, the last clean capture of the new value");
    near(limits.hold, -6 * ps, 0.01 * ps, "hold time, the last clean capture of the old value");

    std::reverse(probes.begin(), probes.end());
    const auto reversed = dec::flop_limits(probes);
    near(reversed.setup, limits.setup, 1e-15, "setup time with the probes in reverse order");
    near(reversed.hold, limits.hold, 1e-15, "hold time with the probes in reverse order");
}

TEST_CASE("capture flop walk that never keeps the old value fails") {
    auto probes = ramp_probes();
    for (auto& probe : probes)
        probe.took_new = true;
    throws([&] { dec::flop_limits(probes); }, "walk without an old capture");
    throws([] { dec::flop_limits({}); }, "empty walk");
}

TEST_CASE("crossings carry their sense") {
    const auto wave = build({{"a", false, {{100 * ps, true}, {200 * ps, false}}}}, 300 * ps);
    const auto moves = dec::moves(wave.trace("a"), vdd / 2);
    check(moves.size() == 2, "two crossings expected");
    near(moves[0].time, 100 * ps, 0.01 * ps, "rising crossing");
    check(moves[0].sense == 1 && moves[1].sense == -1, "rising then falling");
    near(moves[1].time, 200 * ps, 0.01 * ps, "falling crossing");
}

TEST_CASE("threshold bisection moves the bracket toward the threshold") {
    const dec::Timing timing;
    auto searches = dec::start_searches(100, 200, 15, 0.45);
    near(searches[0].low, 40, 1e-9, "hi bracket starts 60 mV below");
    near(searches[2].high, 305, 1e-9, "error bracket starts 105 mV above");
    const auto levels = dec::search_levels(searches, 5);
    check(levels.size() == 8, "a level before and after the three slicers' reset and trial");
    near(levels[1], 35, 1e-9, "hi reset 5 mV below its bracket");

    // Hi and error thresholds below their trials, lo above
    const double thresholds[] = {90, -80, 230};
    Signal ck{"ck0"};
    std::vector<Signal> q{{"qhie"}, {"qloe"}, {"qerre"}};
    for (std::size_t n = 0; n < levels.size(); ++n) {
        const double edge = timing.first_sample() + n * timing.period;
        ck.changes.push_back({edge, true});
        ck.changes.push_back({edge + 50 * ps, false});
        for (int s = 0; s < 3; ++s)
            q[s].changes.push_back({edge + 20 * ps, levels[n] > thresholds[s]});
    }
    std::vector<Signal> signals{ck};
    signals.insert(signals.end(), q.begin(), q.end());
    dec::update_searches(searches, build(signals, timing.clock_start + 10 * timing.period), vdd, 5, timing);
    near(searches[0].high, 100, 1e-9, "hi trial beyond the threshold lowers the top");
    near(searches[1].low, -100, 1e-9, "lo trial short of the threshold raises the bottom");
    near(searches[2].low, 200, 1e-9, "error trial short of the threshold raises the bottom");
    throws([&] { dec::found_threshold(searches, "hi"); }, "a bracket still at its start");
}

TEST_CASE("a narrowed bisection ends on the cell of the whole one") {
    auto bisect = [](std::vector<dec::Search> searches, const double* thresholds, int steps) {
        for (int step = 0; step < steps; ++step)
            for (std::size_t i = 0; i < searches.size(); ++i) {
                auto& s = searches[i];
                (s.trial() > thresholds[i] ? s.high : s.low) = s.trial();
            }
        return searches;
    };
    const auto whole = dec::start_searches(100, 200, 15, 0.45);
    const double cases[][3] = {{108.6, -110.1, 220.1}, {97.4, -96.9, 197.1}, {117.2, -118.6, 238.2}, {101.0, -99.0, 200.0}};
    for (const auto& thresholds : cases) {
        auto narrow = whole;
        dec::narrow_searches(narrow, {{"hi", 1.075 * 100}, {"lo", -1.075 * 100}, {"err", 1.075 * 200}}, 6, 8);
        near(narrow[0].start_high - narrow[0].start_low, 30, 1e-9, "hi over 64 of 256 cells");
        near(narrow[2].start_high - narrow[2].start_low, 52.5, 1e-9, "error over 64 of 256 cells");
        near(dec::search_levels(narrow, 5)[1], 35, 1e-9, "hi trial still starts 65 mV below nominal");
        const auto full = bisect(whole, thresholds, 8), short_search = bisect(narrow, thresholds, 6);
        for (const std::string name : {"hi", "lo", "err"})
            check(dec::found_threshold(full, name) == dec::found_threshold(short_search, name),
                  "same threshold as the whole bisection");
    }

    // A threshold beyond the narrowed bracket leaves the search on its edge
    auto narrow = whole;
    dec::narrow_searches(narrow, {{"hi", 175}, {"lo", -170}, {"err", 300}}, 6, 8);
    near(narrow[0].start_high, 160, 1e-9, "bracket kept inside the whole range");
    near(narrow[1].start_low, -160, 1e-9, "lo bracket kept inside the whole range");
    const double far[] = {100, -100, 200};
    const auto ended = bisect(narrow, far, 6);
    check(!dec::inside(ended[0]) && !dec::inside(ended[1]), "a search that ends on its edge is not inside");
    throws([&] { dec::found_threshold(ended, "hi"); }, "no threshold from a search on its edge");
    throws([&] { dec::narrow_searches(narrow, {{"hi", 100}, {"lo", -100}}, 6, 8); }, "a slicer without a prediction");
    throws([&] { dec::narrow_searches(narrow, {{"hi", 100}, {"lo", -100}, {"err", 200}}, 9, 8); },
           "more steps than the whole search");
}

TEST_CASE("path slack from known decision and capture times") {
    const dec::Timing timing;
    const auto pattern = test_pattern();
    const auto searches = found_at(100, -100, 200);
    const auto limits = uniform_limits(20 * ps, -5 * ps);
    const auto figures = dec::path_figures(synthetic_path(pattern, 99, 0), vdd, pattern, searches, limits, timing);
    check(figures.errors == 0, "every capture takes its own decision");
    near(figures.tq_slow, 30 * ps, 0.05 * ps, "slow slicer decision");
    near(figures.tq_min, 20 * ps, 0.05 * ps, "fastest slicer decision");
    for (const char* stream : {"bit", "hi", "err"}) {
        near(figures.setup.at(stream), 40 * ps, 0.05 * ps, std::string(stream) + " setup slack, 120 - 60 - 20 ps");
        near(figures.hold.at(stream), 70 * ps, 0.05 * ps, std::string(stream) + " hold slack, 125 + 60 - 120 + 5 ps");
    }
    near(figures.err_settle, 100 * ps, 0.05 * ps, "error settling, capture less setup time");
}

TEST_CASE("path slack takes the worst decision early or late in the pattern") {
    const dec::Timing timing;
    const auto pattern = test_pattern();
    const auto searches = found_at(100, -100, 200);
    const auto limits = uniform_limits(20 * ps, -5 * ps);

    // The bit changes at decisions 3 and 10, among others
    for (std::size_t late : {3, 10}) {
        const auto figures =
            dec::path_figures(synthetic_path(pattern, late, 75 * ps), vdd, pattern, searches, limits, timing);
        near(figures.setup.at("bit"), 25 * ps, 0.05 * ps, "bit setup slack at the late decision " + std::to_string(late));
        near(figures.hold.at("bit"), 70 * ps, 0.05 * ps, "bit hold slack unchanged by a late decision");
        near(figures.setup.at("hi"), 40 * ps, 0.05 * ps, "hi setup slack unchanged");
    }
}

TEST_CASE("a change after the next clock edge stays with its own decision") {
    const dec::Timing timing;
    const auto pattern = test_pattern();
    const auto searches = found_at(100, -100, 200);
    const auto limits = uniform_limits(20 * ps, -5 * ps);

    // Decision 3's bit changes 135 ps after its edge, past the next edge at 125 ps but before that
    // decision's fastest q at 145 ps
    const auto figures =
        dec::path_figures(synthetic_path(pattern, 3, 135 * ps), vdd, pattern, searches, limits, timing);
    near(figures.setup.at("bit"), -35 * ps, 0.05 * ps, "setup slack of the late decision, 120 - 135 - 20 ps");
    near(figures.hold.at("bit"), 70 * ps, 0.05 * ps, "hold slack of the next decision unchanged");
    check(figures.errors == 2, "the late decision is held wrong in both phases");
}

TEST_CASE("path slack uses each flop's own limit for each data sense") {
    const dec::Timing timing;
    const auto pattern = test_pattern();
    const auto searches = found_at(100, -100, 200);
    auto limits = uniform_limits(20 * ps, -5 * ps);
    // Bits fall only at odd decisions, so flop b takes each falling bit and flop a holds before it
    limits["b-"] = {32 * ps, -5 * ps};
    limits["a-"] = {20 * ps, 4 * ps};
    const auto figures = dec::path_figures(synthetic_path(pattern, 99, 0), vdd, pattern, searches, limits, timing);
    near(figures.setup.at("bit"), 28 * ps, 0.05 * ps, "setup slack less flop b's falling setup time");
    near(figures.hold.at("bit"), 61 * ps, 0.05 * ps, "hold slack less flop a's falling hold time");
}

TEST_CASE("path figures fail on a missing signal") {
    const dec::Timing timing;
    const auto pattern = test_pattern();
    const auto searches = found_at(100, -100, 200);
    const auto wave = build({{"ck0"}, {"ck180"}}, 2000 * ps);
    throws([&] { dec::path_figures(wave, vdd, pattern, searches, uniform_limits(20 * ps, -5 * ps), timing); },
           "path without its slicer outputs");
}

TEST_CASE("limits and search files reject garbled or missing lines") {
    const std::string good = "a+ 20 -5\na- 21 -4\nb+ 22 -3\nb- 23 -2\n";
    const auto limits = dec::read_limits(good, "limits");
    near(limits.at("b-").setup, 23 * ps, 1e-18, "limit read in ps");
    throws([] { dec::read_limits("a+ 20 -5\na- 21 -4\nb+ 22 -3\n", "limits"); }, "a flop's sense missing");
    throws([] { dec::read_limits("a+ 20\na- 21 -4\nb+ 22 -3\nb- 23 -2\n", "limits"); }, "a short line");
    throws([] { dec::read_limits("a+ 20 x\na- 21 -4\nb+ 22 -3\nb- 23 -2\n", "limits"); }, "a word for a number");
    throws([] { dec::read_searches("", "state"); }, "an empty search state");
    throws([] { dec::read_searches("hi 100 40 nan 40 160 60\n", "state"); }, "a garbled search state");
    throws([] { dec::read_searches("hi 100 90 80 40 160 60\n", "state"); }, "an upside-down bracket");
    throws([] { dec::read_searches("hi 100 40 160 40 160\n", "state"); }, "a search state without its reach");
    throws([] { dec::read_searches("hi 100 30 160 40 160 60\n", "state"); }, "a bracket beyond its start");
    const auto searches = dec::start_searches(100, 200, 15, 0.45);
    throws([&] { dec::pattern_levels({"0", "mid+"}, searches, 5); }, "a pattern entry of no slicer");
    throws([&] { dec::pattern_levels({"0", "hi"}, searches, 5); }, "a pattern entry without a sign");
}

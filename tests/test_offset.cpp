// Mismatch bench tests
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "offset.hpp"
#include "test_registry.hpp"

using gyre::test::check;
using gyre::test::near;
using gyre::test::throws;

namespace {

const std::string pair_circuit =
    "* pair\n"
    ".subckt pair a b s vss\n"
    ".param fp=27n\n"
    "Nleft a a s vss nmos_lvt nfin=4 asej={4*fp} $ matches Nright\n"
    "Nright b a s vss nmos_lvt nfin=16\n"
    "Xload a b vss load\n"
    ".ends pair\n";

// Run the bench's search on an ideal slicer whose trip point moves from first_trip to later_trip after the
// search's first test, and return its tests
std::vector<gyre::offset::Test> drifting_search(double first_trip, double later_trip, double centre,
                                                const gyre::offset::Segment& segment, double vdd) {
    gyre::Trace x, q;
    double level = centre;
    double decision = 0.0;
    x.time.push_back(0.0);
    x.value.push_back(level);
    q.time.push_back(0.0);
    q.value.push_back(decision);
    for (size_t n = 0; n < segment.edges.size(); ++n) {
        const double edge = segment.edges[n];
        x.time.push_back(edge);
        x.value.push_back(level);
        decision = level > (n <= 1 ? first_trip : later_trip) ? vdd : 0.0;
        q.time.push_back(edge + 30e-12);
        q.value.push_back(decision);
        if (n > 0)
            level += (decision > 0 ? -1 : 1) * segment.range / std::pow(2.0, n);
        x.time.push_back(edge + 110e-12);
        x.value.push_back(level);
        q.time.push_back(edge + 120e-12);
        q.value.push_back(decision);
    }
    return gyre::offset::tests_of(x, q, segment, vdd);
}

// The same search on a slicer whose trip point stays put
std::vector<gyre::offset::Test> ideal_search(double trip, double centre, const gyre::offset::Segment& segment,
                                             double vdd) {
    return drifting_search(trip, trip, centre, segment, vdd);
}

gyre::test::Register draw_is_reproducible("offset: the seeded draw repeats and moves with the seed", [] {
    const auto draw = [](uint64_t seed, std::vector<gyre::offset::Draw>& draws) {
        gyre::offset::Normal normal(seed);
        return gyre::offset::drawn_copy(gyre::offset::subckt_text(pair_circuit, "pair"), "pair_1",
                                        {{"load", "load_1"}}, normal, draws);
    };
    std::vector<gyre::offset::Draw> first, second, other;
    const std::string text = draw(11, first);
    check(text == draw(11, second), "the same seed gives another netlist");
    draw(12, other);
    check(first.size() == 2 && first[0].delvtrand_v != other[0].delvtrand_v, "another seed gives the same draw");
    check(text.find(".subckt pair_1 a b s vss") != std::string::npos, "subcircuit not renamed");
    check(text.find(".ends pair_1") != std::string::npos, ".ends not renamed");
    check(text.find("Xload a b vss load_1") != std::string::npos, "inner subcircuit not renamed");
    check(text.find("asej={4*fp} delvtrand=") != std::string::npos, "DELVTRAND not placed before the comment");
    check(text.find("$ matches Nright") != std::string::npos, "comment lost");
    check(first[1].nfin == 16 && first[1].device == "Nright", "fin count not read");
});

gyre::test::Register draw_sigma("offset: draws have the sigma of their fin count", [] {
    gyre::offset::Normal normal(5);
    double sum = 0.0, squares = 0.0;
    const int count = 40000;
    for (int i = 0; i < count; ++i) {
        const double v = normal();
        sum += v;
        squares += v * v;
    }
    near(sum / count, 0.0, 0.02, "mean of the unit normal");
    near(std::sqrt(squares / count), 1.0, 0.02, "sigma of the unit normal");
    near(gyre::offset::delvtrand_sigma_v(4), 5e-3, 1e-12, "sigma at four fins");
    throws([] { gyre::offset::delvtrand_sigma_v(0); }, "zero fins accepted");
});

gyre::test::Register search_finds_trip("offset: a known trip point comes back from the search's waveform", [] {
    const gyre::offset::Schedule schedule(150e-12, {{0.128, 12}});
    const auto& segment = schedule.segments().front();
    for (double trip : {0.0123, -0.0871, 0.1105}) {
        const auto result = gyre::offset::trip_of(ideal_search(trip, 0.0, segment, 0.7), 0.5e-3);
        near(result.value, trip, 0.07e-3, "trip point");
        check(result.bracket <= 0.13e-3, "bracket wider than the last step");
    }
    check(schedule.clock_pwl(0.7).find("PWL(0 0") == 0, "clock does not start low");
    near(schedule.stop(), 150e-12 + 12 * 125e-12, 1e-15, "stop time");
});

gyre::test::Register search_warmup("offset: warm-up cycles run the clock before the search and move it later", [] {
    const gyre::offset::Schedule plain(150e-12, {{0.128, 12}});
    const gyre::offset::Schedule warm(150e-12, {{0.128, 12}}, 8);
    check(warm.warmup_edges().size() == 8, "eight warm-up edges");
    near(warm.warmup_edges().front(), 150e-12, 1e-15, "first warm-up edge");
    near(warm.segments().front().edges.front(), 150e-12 + 8 * 125e-12, 1e-15, "search follows the warm-up");
    near(warm.stop(), plain.stop() + 8 * 125e-12, 1e-15, "stop time");
    const std::string clock = warm.clock_pwl(0.7);
    const auto rises = [](const std::string& text) {
        size_t count = 0;
        for (size_t at = text.find("\n+ "); at != std::string::npos; at = text.find("\n+ ", at + 1))
            ++count;
        return count;
    };
    check(rises(clock) == 20, "clock carries the warm-up and search edges");
    check(rises(plain.clock_pwl(0.7)) == 12, "no warm-up edges by default");
    throws([] { gyre::offset::Schedule(1e-9, {{0.1, 4}}, -1); }, "a negative warm-up passed");
});

gyre::test::Register search_rate("offset: each search cycle's rate moves the input by half the step before", [] {
    const gyre::offset::Schedule schedule(25e-12, {{0.032, 8}}, 2);
    const std::string text = schedule.gain_pwl();
    check(text.rfind("pwl(time, 0, 0", 0) == 0, "the rate is not a function of time");

    // Read the corners and integrate each window
    std::vector<double> values;
    std::string number;
    for (char c : text.substr(text.find(',') + 1)) {
        if (c == ',' || c == ')') {
            values.push_back(std::stod(number));
            number.clear();
        } else if (c != ' ' && c != '\n' && c != '+') {
            number += c;
        }
    }
    check(values.size() == 2 + 7 * 8, "four corners a cycle after the first");
    const auto& segment = schedule.segments().front();
    for (int n = 1; n < 8; ++n) {
        double area = 0.0;
        const size_t first = 2 + 8 * (n - 1);
        for (size_t i = first; i + 2 < first + 8; i += 2)
            area += (values[i + 2] - values[i]) * (values[i + 1] + values[i + 3]) / 2;
        near(values[first], segment.edges[n] + gyre::offset::Schedule::window_from, 1e-15, "window start");
        near(area, 0.032 / std::pow(2.0, n), 1e-9, "move of cycle " + std::to_string(n));
    }
});

gyre::test::Register garbled_fails("offset: garbled or one-sided input fails", [] {
    const gyre::offset::Schedule schedule(150e-12, {{0.128, 12}});
    const auto& segment = schedule.segments().front();
    throws([&] { gyre::offset::trip_of(ideal_search(0.2, 0.0, segment, 0.7), 0.5e-3); }, "a trip point beyond reach passed");
    throws([] { gyre::offset::trip_of({{0.01, 0}, {0.005, 1}}, 0.5e-3); }, "crossed decisions passed");
    throws([] { gyre::offset::trip_of({{0.01, -1}, {0.005, -1}}, 0.5e-3); }, "undecided tests passed");
    throws([] { gyre::offset::subckt_text(pair_circuit, "nopair"); }, "a missing subcircuit passed");
    throws([] {
              std::vector<gyre::offset::Draw> draws;
              gyre::offset::Normal normal(1);
              gyre::offset::drawn_copy(".subckt p a\nN1 a a a a nmos_lvt\n.ends p\n", "p1", {}, normal, draws);
          }, "a device without a fin count passed");
    throws([] {
              std::vector<gyre::offset::Draw> draws;
              gyre::offset::Normal normal(1);
              gyre::offset::drawn_copy(pair_circuit, "pair_1", {}, normal, draws);
          }, "an inner subcircuit without a drawn copy passed");
    throws([] { gyre::offset::trim_curve({{0, 0.0}, {31, 0.04}}); }, "a curve without code -31 passed");
    throws([] { gyre::offset::Schedule(1e-9, {{0.1, 1}}); }, "a one-cycle search passed");
});

gyre::test::Register searched_trims("offset: trim codes from a slicer's searches, the carry only where searched", [] {
    const auto plain = gyre::offset::searched_trims(0.1, {{"c31", 0.14}, {"c63", 0.06}, {"t0_h200", 0.1}});
    check(plain.size() == 3 && plain.at(0) == 0.1 && plain.at(31) == 0.14 && plain.at(63) == 0.06, "codes 0 and +-31");
    const auto carry = gyre::offset::searched_trims(0.1, {{"c31", 0.14}, {"c63", 0.06}, {"c15", 0.12}, {"c16", 0.121}});
    check(carry.size() == 5 && carry.at(16) == 0.121, "the carry where searched");
    throws([] { gyre::offset::searched_trims(0.1, {{"c31", 0.14}}); }, "a slicer without code -31 passed");
    throws([] { gyre::offset::searched_trims(0.1, {{"c31", 0.14}, {"c63", 0.06}, {"c15", 0.12}}); },
           "one side of the carry passed");
});

gyre::test::Register trim_curve("offset: trim curve through the measured codes", [] {
    // 1.3 mV a code on the plus side, 1.2 mV a code on the minus side with a bend at -16
    const std::map<int, double> trips{{0, 0.010}, {31, 0.010 + 0.0013 * 31}, {48, 0.010 - 0.0012 * 16},
                                      {63, 0.010 - 0.0012 * 16 - 0.0015 * 15}};
    const auto curve = gyre::offset::trim_curve(trips);
    near(curve[0], 0.0, 1e-12, "code 0");
    near(curve[5], 0.0013 * 5, 1e-12, "code 5");
    near(curve[31], 0.0013 * 31, 1e-12, "code 31");
    near(curve[32 | 8], -0.0012 * 8, 1e-12, "code -8");
    near(curve[32 | 20], -0.0012 * 16 - 0.0015 * 4, 1e-12, "code -20");
    near(curve[63], -0.0012 * 16 - 0.0015 * 15, 1e-12, "code -31");
    near(gyre::offset::largest_trim_step(curve), 0.0015, 1e-9, "largest step, above the bend");
    throws([] { gyre::offset::trim_curve({{31, 0.04}, {63, -0.04}}); }, "a curve without code 0 passed");
});

gyre::test::Register threshold_line("offset: threshold gain and intercept from E+ and E-", [] {
    // Trips at 0.8 of the threshold plus 3 mV
    const auto line = gyre::offset::threshold_line(0.2, 0.8 * 0.2 + 0.003, -0.19, -0.8 * 0.19 + 0.003);
    near(line.gain, 0.8, 1e-12, "gain");
    near(line.intercept, 0.003, 1e-12, "intercept");
    throws([] { gyre::offset::threshold_line(0.2, 0.2, 0.1, 0.1); }, "two thresholds of one sign passed");
});

// Searches of the trims stage and of the re-check, as the bench times them
const gyre::offset::Schedule trims_schedule(25e-12, {{0.032, 8}}, 2);
const gyre::offset::Schedule recheck_schedule(25e-12, {{0.016, 7}}, 8);
const double trims_resolution = 0.5e-3;

gyre::test::Register search_converged("offset: a search that follows its trip point converges", [] {
    const auto& segment = trims_schedule.segments().front();
    for (double trip : {0.0123, -0.0071, 0.0021, -0.0262}) {
        const auto tests = ideal_search(trip, 0.0, segment, 0.7);
        check(gyre::offset::converged(tests, trims_resolution), "a search to " + std::to_string(trip) + " V undecided");
        near(gyre::offset::trip_of(tests, 2e-3).value, trip, 0.25e-3, "trip point");
    }
});

gyre::test::Register search_stuck("offset: a search that ends at its start is undecided", [] {
    const auto& segment = trims_schedule.segments().front();

    // The first test decides high and the trip point then moves 6 mV above the start, in both directions
    for (double sign : {1.0, -1.0}) {
        const double start = 0.034;
        const auto tests = drifting_search(start - sign * 0.002, start + sign * 0.006, start, segment, 0.7);
        const auto trip = gyre::offset::trip_of(tests, 2e-3);
        near(trip.value, start - sign * 0.25e-3, 1e-6, "the stuck search's result");
        check(!gyre::offset::converged(tests, trims_resolution), "a search stuck at its start converged");
    }

    // A trip point within the last step of the start cannot be told from a stuck one
    check(!gyre::offset::converged(ideal_search(0.0002, 0.0, segment, 0.7), trims_resolution),
          "a result within one resolution of the start converged");
});

gyre::test::Register search_recheck("offset: a re-check from the far side confirms or leaves a search undecided", [] {
    const auto& segment = recheck_schedule.segments().front();

    // Re-check starts 2 mV beyond the result, away from the first start
    near(gyre::offset::recheck_start(0.034, 0.03375, 2e-3), 0.03175, 1e-12, "re-check below a result below");
    near(gyre::offset::recheck_start(0.034, 0.03425, 2e-3), 0.03625, 1e-12, "re-check above a result above");
    throws([] { gyre::offset::recheck_start(0.034, 0.03375, 0.0); }, "a re-check without an offset passed");

    // The settled trip point lies 6 mV above the first start, and the re-check finds it
    const double start = gyre::offset::recheck_start(0.034, 0.03375, 2e-3);
    const auto tests = ideal_search(0.040, start, segment, 0.7);
    check(gyre::offset::converged(tests, 0.5e-3), "the re-check did not converge");
    const auto trip = gyre::offset::trip_of(tests, 2e-3);
    near(trip.value, 0.040, 0.25e-3, "re-checked trip point");

    // The re-checked value replaces the undecided one; a re-check stuck in turn leaves it undecided
    const std::string first = "s97_odd_hi_c63 s97_odd_hi c63 0.033750 0.000500 undecided\n"
                              "s97_odd_hi_c31 s97_odd_hi c31 0.122450 0.000500 found\n"
                              "s97_odd_lo_c63 s97_odd_lo c63 -0.149390 0.000500 undecided\n";
    char line[200];
    std::snprintf(line, sizeof line, "s97_odd_hi_c63_r s97_odd_hi c63 %.6f %.6f found\n", trip.value, trip.bracket);
    const std::string rechecks = std::string(line) + "s97_odd_lo_c63_r s97_odd_lo c63 -0.151000 0.000500 undecided\n";
    const auto result = gyre::offset::confirm(gyre::offset::parse_trip_lines(first, "first"),
                                              gyre::offset::parse_trip_lines(rechecks, "rechecks"));
    check(result.rechecked == 2 && result.confirmed == 1, "re-checks counted");
    check(result.undecided == std::vector<std::string>{"s97_odd_lo_c63"}, "the search left undecided");
    check(result.lines.size() == 3, "every search kept");
    near(result.lines[0].trip.value, 0.040, 0.25e-3, "confirmed value");
    check(result.lines[0].status == "found" && result.lines[0].instance == "s97_odd_hi_c63", "confirmed line");
    check(result.lines[2].status == "undecided", "an unconfirmed search lost its status");
    const auto table = gyre::offset::parse_trips(gyre::offset::format_trip_line(result.lines[2]), "kept");
    check(!table.at("s97_odd_lo").at("c63").decided && table.at("s97_odd_lo").at("c63").found,
          "an undecided line read back as decided");
});

gyre::test::Register search_recheck_bad_input("offset: missing or garbled search output fails", [] {
    check(!gyre::offset::converged({}, 0.5e-3), "a search without tests converged");
    check(!gyre::offset::converged({{0.0, -1}, {-0.016, 0}, {-0.008, 1}, {-0.012, 0}}, 0.5e-3),
          "a search whose first test was undecided converged");
    check(!gyre::offset::converged({{0.0, 1}, {-0.016, -1}, {-0.008, -1}}, 0.5e-3),
          "a search with undecided later tests converged");

    const auto lines = [](const std::string& text) { return gyre::offset::parse_trip_lines(text, "trips"); };
    const std::string undecided = "s11_even_hi_c31 s11_even_hi c31 0.140000 0.000500 undecided\n";
    const std::string found = "s11_even_hi_c63 s11_even_hi c63 0.060000 0.000500 found\n";
    const std::string recheck = "s11_even_hi_c31_r s11_even_hi c31 0.145000 0.000500 found\n";
    throws([&] { gyre::offset::confirm(lines(undecided), lines(found)); }, "a re-check of a decided search passed");
    throws([&] { gyre::offset::confirm(lines(undecided + found), lines(found)); },
           "an undecided search without its re-check passed");
    throws([&] { gyre::offset::confirm(lines(undecided), lines(recheck + recheck)); }, "a re-check given twice passed");
    throws([&] { lines("s11_even_hi_c31_r s11_even_hi c31 0.145000 0.000500 stuck\n"); }, "an unknown status passed");
    throws([&] { lines("s11_even_hi_c31_r s11_even_hi c31 nan? 0.000500 found\n"); }, "a garbled value passed");
    throws([&] { lines(""); }, "an empty re-check passed");
});

// Plan and trip lines of one die's two slicers at the 200 mV level, checked at 150 and 200 mV
struct BenchText {
    std::string measure_plan, measure_trips, check_plan, check_trips;
};

std::string plan_line(const std::string& slicer, const std::string& label, double threshold, int pins,
                      double intended) {
    char line[200];
    std::snprintf(line, sizeof line, "%s_%s %s %s %.6f %.6f %d %.6f %.6f\n", slicer.c_str(), label.c_str(),
                  slicer.c_str(), label.c_str(), 0.5 + threshold / 2, 0.5 - threshold / 2, pins, intended, intended);
    return line;
}

std::string trip_line(const std::string& slicer, const std::string& label, double value,
                      const std::string& status = "found") {
    char line[200];
    std::snprintf(line, sizeof line, "%s_%s %s %s %.6f 0.000250 %s\n", slicer.c_str(), label.c_str(), slicer.c_str(),
                  label.c_str(), value, status.c_str());
    return line;
}

// An upper data slicer with a given offset, trim gain a code each way, a carry step and checked misses
struct Slicer {
    std::string name;
    double offset;
    double plus_per_code;
    double minus_per_code;
    double carry;
    double miss_150;
    double miss_200;
};

void add(BenchText& text, const Slicer& slicer) {
    const double d = 0.1;
    const double zero = d + slicer.offset;
    text.measure_plan += plan_line(slicer.name, "t0_h200", d, 0, d);
    text.measure_trips += trip_line(slicer.name, "t0_h200", zero);
    const std::vector<std::pair<int, double>> codes{{31, zero + 31 * slicer.plus_per_code},
                                                    {63, zero - 31 * slicer.minus_per_code},
                                                    {15, zero + 15 * slicer.plus_per_code},
                                                    {16, zero + 15 * slicer.plus_per_code + slicer.carry}};
    for (const auto& [pins, trip] : codes) {
        const std::string label = "c" + std::to_string(pins);
        text.measure_plan += plan_line(slicer.name, label, d, pins, d);
        text.measure_trips += trip_line(slicer.name, label, trip);
    }
    for (const auto& [level, miss] : {std::pair<int, double>{150, slicer.miss_150}, {200, slicer.miss_200}}) {
        if (std::isnan(miss))
            continue;
        const std::string label = "h" + std::to_string(level) + "_plus";
        text.check_plan += plan_line(slicer.name, label, level * 1e-3 / 2, 5, level * 1e-3 / 2);
        text.check_trips += trip_line(slicer.name, label, level * 1e-3 / 2 + miss);
    }
}

// Error slicers at E+ and E- with a fixed offset, so that every group of untrimmed offsets is filled
void add_error(BenchText& text, const std::string& name) {
    for (const char* sign : {"plus", "minus"}) {
        const double e = sign[0] == 'p' ? 0.2 : -0.2;
        const std::string label = std::string("t0_h200_") + sign;
        text.measure_plan += plan_line(name, label, e, 0, e);
        text.measure_trips += trip_line(name, label, e + 0.004);
        for (int level : {150, 200}) {
            const std::string check = "h" + std::to_string(level) + "_" + sign;
            const double intended = (sign[0] == 'p' ? 1 : -1) * level * 1e-3;
            text.check_plan += plan_line(name, check, intended, 0, intended);
            text.check_trips += trip_line(name, check, intended + 0.001);
        }
    }
    for (const auto& [pins, trip] : {std::pair<int, double>{31, 0.25}, {63, 0.15}}) {
        const std::string label = "c" + std::to_string(pins);
        text.measure_plan += plan_line(name, label, 0.2, pins, 0.2);
        text.measure_trips += trip_line(name, label, trip);
    }
}

// Lower data slicer at -D, offset -3 mV, trim +-45 mV
void add_lower(BenchText& text, const std::string& name) {
    text.measure_plan += plan_line(name, "t0_h200", -0.1, 0, -0.1);
    text.measure_trips += trip_line(name, "t0_h200", -0.103);
    text.measure_plan += plan_line(name, "c31", -0.1, 31, -0.1) + plan_line(name, "c63", -0.1, 63, -0.1);
    text.measure_trips += trip_line(name, "c31", -0.058) + trip_line(name, "c63", -0.148);
    for (int level : {150, 200}) {
        const std::string label = "h" + std::to_string(level) + "_plus";
        text.check_plan += plan_line(name, label, -level * 1e-3 / 2, 0, -level * 1e-3 / 2);
        text.check_trips += trip_line(name, label, -level * 1e-3 / 2 - 0.002);
    }
}

gyre::offset::Summary summarise(const BenchText& text, int step_slicers = 2) {
    return gyre::offset::summarise(gyre::offset::parse_plan(text.measure_plan, "measure plan"),
                                   gyre::offset::parse_trips(text.measure_trips, "measure trips"),
                                   gyre::offset::parse_plan(text.check_plan, "check plan"),
                                   gyre::offset::parse_trips(text.check_trips, "check trips"), {150, 200}, 200,
                                   {{11, {1.5, -2.5}}, {23, {-3.0, 0.5}}}, step_slicers);
}

// Upper data slicers of unequal figures: the first has the larger offset, range minus and step and the
// smaller range plus, the second the larger trimmed miss
const Slicer first{"s11_even_hi", 0.021, 1.3e-3, 1.2e-3, 3.5e-3, 4e-3, -2e-3};
const Slicer second{"s23_odd_hi", -0.008, 1.5e-3, 1.6e-3, 1.9e-3, -1e-3, -7e-3};

gyre::test::Register summary_picks_worst("offset: the summary takes the worst slicer in either order", [] {
    for (bool swapped : {false, true}) {
        BenchText text;
        add(text, swapped ? second : first);
        add(text, swapped ? first : second);
        add_error(text, "s11_even_err");
        add_lower(text, "s11_even_lo");
        const auto result = summarise(text);
        const std::string order = swapped ? " (second slicer first)" : " (first slicer first)";
        check(result.drawn == 4 && result.samples == 4 && result.partly_checked == 0, "samples" + order);
        near(result.untrimmed_max, 0.021, 1e-9, "untrimmed offset" + order);
        near(result.trimmed_max, 0.007, 1e-9, "trimmed offset" + order);
        near(result.trimmed_max_by.at("data_h150"), 0.004, 1e-9, "data at 150 mV" + order);
        near(result.trimmed_max_by.at("data_h200"), 0.007, 1e-9, "data at 200 mV" + order);
        near(result.trimmed_max_by.at("error_h200"), 0.001, 1e-9, "error at 200 mV" + order);
        near(result.range_plus, 31 * 1.3e-3, 1e-9, "range plus" + order);
        near(result.range_minus, 31 * 1.2e-3, 1e-9, "range minus" + order);
        near(result.step_max, 3.5e-3, 1e-9, "step" + order);
        check(result.step_slicers == 2, "slicers with the carry" + order);
        near(result.untrimmed_mean.at("upper"), (0.021 - 0.008) / 2, 1e-9, "upper mean" + order);
        near(result.untrimmed_mean.at("lower"), -0.003, 1e-9, "lower mean" + order);
        near(result.untrimmed_mean.at("error"), 0.004, 1e-9, "error mean at E+" + order);
        near(result.untrimmed_mean.at("error_minus"), 0.004, 1e-9, "error mean at E-" + order);
        near(result.ctle_max_mv, 3.0, 1e-12, "CTLE offset" + order);
        near(result.ctle_cal_max_mv, 2.5, 1e-12, "CTLE offset in cal" + order);
    }
});

gyre::test::Register summary_one_level("offset: a slicer checked at one level is no sample and is reported", [] {
    BenchText text;
    Slicer once = second;
    once.miss_200 = std::nan("");
    add(text, first);
    add(text, once);
    add_error(text, "s11_even_err");
    add_lower(text, "s11_even_lo");
    const auto result = summarise(text);
    check(result.samples == 3, "a slicer checked at one level counted as a sample");
    check(result.partly_checked == 1, "the slicer checked at one level not reported");

    // An error slicer checked at E+ only fails
    BenchText one_sign = text;
    const auto at = one_sign.check_plan.find("s11_even_err_h150_minus");
    one_sign.check_plan.erase(at, one_sign.check_plan.find('\n', at) - at + 1);
    throws([&] { summarise(one_sign); }, "an error slicer checked at one sign passed");
});

gyre::test::Register summary_bad_input("offset: a missing or garbled input to the summary fails", [] {
    BenchText text;
    add(text, first);
    add(text, second);
    add_error(text, "s11_even_err");
    add_lower(text, "s11_even_lo");
    summarise(text);

    // Missing inputs
    BenchText missing_check = text;
    missing_check.check_trips = trip_line(first.name, "h150_plus", 0.075);
    throws([&] { summarise(missing_check); }, "a check without its trip point passed");
    BenchText missing_code = text;
    const auto at = missing_code.measure_trips.find("s23_odd_hi_c63");
    missing_code.measure_trips.erase(at, missing_code.measure_trips.find('\n', at) - at + 1);
    throws([&] { summarise(missing_code); }, "a slicer without code -31 passed");
    throws([&] { summarise(text, 3); }, "too few slicers with the carry passed");
    throws([] { gyre::offset::parse_trips("", "trips"); }, "an empty trips file passed");
    throws([] { gyre::offset::parse_plan("", "plan"); }, "an empty plan passed");
    throws([] { gyre::offset::parse_ctle("", "ctle"); }, "an empty CTLE file passed");

    // Garbled inputs
    throws([] { gyre::offset::parse_trips("s11_even_hi_c31 s11_even_hi c31 0.14x 0.0002 found\n", "trips"); },
           "a garbled trip point passed");
    throws([] { gyre::offset::parse_trips("s11_even_hi_c31 s11_even_hi c31 0.14 0.0002 maybe\n", "trips"); },
           "an unknown search status passed");
    throws([] { gyre::offset::parse_trips("s11_even_hi_c31 s11_even_hi c31 0.14 0.0002\n", "trips"); },
           "a short trip line passed");
    throws([] { gyre::offset::parse_plan("s11_even_hi_c31 s11_even_hi c31 0.55 0.45 99 0.1 0.1\n", "plan"); },
           "a trim code beyond 63 passed");
    throws([] { gyre::offset::parse_plan("x_c31 s11_upper c31 0.55 0.45 31 0.1 0.1\n", "plan"); },
           "a plan line without a slicer name passed");
    throws([] { gyre::offset::parse_ctle("11 1.5\n", "ctle"); }, "a short CTLE line passed");
    BenchText twice = text;
    twice.check_trips += trip_line(first.name, "h150_plus", 0.075);
    throws([&] { summarise(twice); }, "a trip point given twice passed");
    BenchText wrong_level = text;
    wrong_level.check_plan += plan_line(first.name, "h175_plus", 0.0875, 0, 0.0875);
    wrong_level.check_trips += trip_line(first.name, "h175_plus", 0.0875);
    throws([&] { summarise(wrong_level); }, "a check at an unknown level passed");
    BenchText beyond = text;
    const auto found = beyond.measure_trips.find("found");
    beyond.measure_trips.replace(found, 5, "above");
    throws([&] { summarise(beyond); }, "a measuring search beyond its reach passed");
});

gyre::test::Register summary_undecided("offset: a figure that rests on an undecided search has no value", [] {
    BenchText text;
    add(text, first);
    add(text, second);
    add_error(text, "s11_even_err");
    add_lower(text, "s11_even_lo");
    check(summarise(text).undecided.empty(), "figures undecided with every search found");

    // Code +31 of one slicer undecided: the range plus and the step, nothing else
    BenchText plus = text;
    const auto at = plus.measure_trips.find("s23_odd_hi_c31");
    const auto end = plus.measure_trips.find('\n', at);
    plus.measure_trips.replace(plus.measure_trips.rfind("found", end), 5, "undecided");
    const auto result = summarise(plus);
    check(result.undecided.size() == 2, "only the figures on code +31 undecided");
    check(result.undecided.at("trim_range_plus_mv") == std::set<std::string>{"s23_odd_hi_c31"}, "range plus");
    check(result.undecided.count("trim_step_max_mv") == 1, "the step of a carry slicer");

    // An undecided check: the trimmed offset and its group only
    BenchText checked = text;
    const auto check_at = checked.check_trips.find("s11_even_hi_h200_plus");
    checked.check_trips.replace(checked.check_trips.find("found", check_at), 5, "undecided");
    const auto trimmed = summarise(checked);
    check(trimmed.undecided.size() == 2 && trimmed.undecided.count("trimmed_max_mv") == 1 &&
              trimmed.undecided.count("trimmed_data_h200_max_mv") == 1,
          "an undecided check");

    // An undecided trim-0 search: every untrimmed figure and both ranges
    BenchText zero = text;
    const auto zero_at = zero.measure_trips.find("s11_even_lo_t0_h200");
    zero.measure_trips.replace(zero.measure_trips.find("found", zero_at), 5, "undecided");
    const auto untrimmed = summarise(zero);
    check(untrimmed.undecided.count("untrimmed_max_mv") == 1 && untrimmed.undecided.count("trim_range_plus_mv") == 1 &&
              untrimmed.undecided.count("trim_range_minus_mv") == 1 && untrimmed.undecided.count("trim_step_max_mv") == 0,
          "an undecided trim-0 search");
});

}  // namespace

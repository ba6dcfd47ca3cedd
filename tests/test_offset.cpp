// Mismatch bench tests
#include <cmath>
#include <map>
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

// Run the bench's search on an ideal slicer with the given trip point and return its tests
std::vector<gyre::offset::Test> ideal_search(double trip, double centre, const gyre::offset::Segment& segment,
                                             double vdd) {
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
        decision = level > trip ? vdd : 0.0;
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

}  // namespace

// Stimulus tool tests
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "stimulus.hpp"
#include "test_registry.hpp"

using gyre::test::check;
using gyre::test::near;
using gyre::test::throws;
namespace stim = gyre::stimulus;

namespace {

stim::Options sample_options(bool quiet) {
    stim::Options options;
    options.out = "unused.inc";
    options.bits = 300;
    options.quiet_neighbours = quiet;
    return options;
}

// Pair 0 is the victim, pairs 1 and 2 the neighbours
double differential(const stim::Stimulus& stimulus, size_t pair, double t) {
    return stim::value_at(stimulus.sources[2 * pair].points, t) - stim::value_at(stimulus.sources[2 * pair + 1].points, t);
}

}  // namespace

TEST_CASE("stimulus holds zero differential through the first UI") {
    const auto options = sample_options(false);
    const auto stimulus = stim::build(options);
    check(stimulus.sources.size() == 6, "six sources expected");
    for (size_t pair = 0; pair < 3; ++pair) {
        for (int step = 0; step <= 100; ++step) {
            const double t = options.ui * step / 100.0;
            near(differential(stimulus, pair, t), 0.0, 1e-12, "differential in the first UI");
            near(stim::value_at(stimulus.sources[2 * pair].points, t), options.cm, 1e-12, "common mode in the first UI");
        }
        std::cerr << "  pair " << pair << " quiet through the first UI\n";
    }
}

TEST_CASE("stimulus edges start at (k + 1) UI with the full swing") {
    const auto options = sample_options(false);
    const auto stimulus = stim::build(options);
    const double ramp = stim::ramp_time(options.edge);
    near(ramp, 25e-12, 1e-15, "20 ps 10-90 edge is a 25 ps ramp");

    int edges = 0;
    double previous = 0.0;
    for (size_t k = 0; k < stimulus.precoded.size(); ++k) {
        const double start = (k + 1.0) * options.ui;
        const double level = stimulus.precoded[k] ? options.swing / 2 : -options.swing / 2;

        // Check the level before the edge, after the ramp and at mid-ramp
        near(differential(stimulus, 0, start), previous, 1e-9, "level before edge " + std::to_string(k));
        near(differential(stimulus, 0, start + ramp), level, 1e-9, "level after edge " + std::to_string(k));
        near(differential(stimulus, 0, start + ramp / 2), (previous + level) / 2, 1e-9, "mid-ramp " + std::to_string(k));
        if (k > 0 && level != previous) {
            near(std::fabs(level - previous), options.swing, 1e-12, "edge size");
            ++edges;
        }
        previous = level;
    }
    check(edges > 100, "too few victim edges");
    std::cerr << "  " << edges << " victim edges of " << options.swing << " V checked\n";

    // Neighbours follow PRBS15 on the same grid
    const auto neighbour = gyre::prbs15(options.neighbour_seeds[0]).take(stimulus.bits.size());
    for (size_t k = 0; k < neighbour.size(); ++k) {
        const double want = neighbour[k] ? options.swing / 2 : -options.swing / 2;
        near(differential(stimulus, 1, (k + 1.0) * options.ui + ramp), want, 1e-9, "neighbour level");
    }
}

TEST_CASE("stimulus settling window is balanced and the shortest") {
    const auto options = sample_options(false);
    const auto stimulus = stim::build(options);
    check(stimulus.settle >= options.min_settle, "settle below the minimum");

    // Sum the symbols over the window and each shorter candidate
    int sum = 0;
    for (int k = 0; k < stimulus.settle; ++k) {
        sum += 2 * stimulus.precoded[k] - 1;
        if (k + 1 >= options.min_settle && k + 1 < stimulus.settle)
            check(sum != 0, "a shorter balanced window exists");
    }
    check(sum == 0, "settling window is not balanced");

    // Mean differential at mid-UI over the window
    double mean = 0.0;
    for (int k = 0; k < stimulus.settle; ++k)
        mean += differential(stimulus, 0, (k + 1.5) * options.ui);
    mean /= stimulus.settle;
    near(mean, 0.0, 1e-9, "mean differential over the settling bits");
    std::cerr << "  settle " << stimulus.settle << " bits, mean " << mean << " V\n";

    // Windows found by hand
    check(stim::balanced_settle({1, 0, 1, 1, 0, 0, 1}, 2) == 2, "window 2");
    check(stim::balanced_settle({1, 1, 0, 0, 1, 0}, 3) == 4, "window 4");
    throws([] { stim::balanced_settle({1, 1, 1, 0}, 1); }, "unbalanced bits");
}

TEST_CASE("stimulus quiet neighbours hold their common mode") {
    const auto options = sample_options(true);
    const auto stimulus = stim::build(options);
    for (size_t source = 2; source < 6; ++source)
        for (int k = 0; k < options.bits; k += 7)
            near(stim::value_at(stimulus.sources[source].points, (k + 0.5) * options.ui), options.cm, 1e-12,
                 stimulus.sources[source].name + " moves");
    std::cerr << "  four neighbour legs stay at " << options.cm << " V\n";
}

TEST_CASE("stimulus symbols file matches the duobinary levels") {
    const auto options = sample_options(false);
    const auto stimulus = stim::build(options);
    std::istringstream text(stim::symbols_text(stimulus, options));
    std::string header;
    std::getline(text, header);
    check(header == "ui=6.25e-11 first_edge=6.25e-11 settle=" + std::to_string(stimulus.settle) + " bits=300",
          "header: " + header);

    int k = 0, bit = 0, precoded = 0, level = 0, previous = 0, lines = 0;
    while (text >> k >> bit >> precoded >> level) {
        check(k == lines, "index out of order");
        check(precoded == (bit ^ previous), "precoder");
        check(level == precoded + previous - 1, "duobinary level");
        previous = precoded;
        ++lines;
    }
    check(lines == 300, "one line per UI");
}

TEST_CASE("stimulus rejects bad options") {
    const std::vector<std::vector<std::string>> bad{
        {"--out", "x.inc", "--bits", "100", "--colour", "red"},
        {"--out", "x.inc", "--bits"},
        {"--out", "x.inc", "--bits", "12x"},
        {"--out", "x.inc", "--bits", "100", "--ui", "fast"},
        {"--out", "x.inc", "--bits", "-5"},
        {"--bits", "100"},
        {"--out", "x.inc", "--bits", "100", "--neighbour-seeds", "0x1234"},
        {"--out", "x.inc", "--bits", "100", "--edge", "60e-12"},
        {"--out", "x.inc", "--bits", "100", "--min-settle", "--quiet-neighbours"},
    };
    for (const auto& args : bad)
        throws([&] { stim::parse_options(args); }, "options accepted: " + args.back());

    // Exit status and message from the whole tool
    std::ostringstream log;
    check(stim::run({"--out", "x.inc", "--bits", "100", "--bogus", "1"}, log) != 0, "tool exit status");
    check(log.str().find("unknown option --bogus") != std::string::npos, "message: " + log.str());
    std::cerr << "  " << bad.size() << " bad command lines refused\n";
}

TEST_CASE("stimulus writes the include and symbols files") {
    const auto path = (std::filesystem::temp_directory_path() / "gyre_stimulus_test.inc").string();
    std::ostringstream log;
    const int status = stim::run({"--out", path, "--bits", "200", "--victim-seed", "0x7f", "--neighbour-seeds",
                                  "0x1234,0x4321", "--min-settle", "40"},
                                 log);
    check(status == 0, "tool failed: " + log.str());

    std::ifstream include(path);
    std::stringstream text;
    text << include.rdbuf();
    for (const char* name : {"\nVtvp svp 0 PWL(", "\nVtvn svn 0 PWL(", "\nVt1p s1p 0 PWL(", "\nVt1n s1n 0 PWL(",
                             "\nVt2p s2p 0 PWL(", "\nVt2n s2n 0 PWL("})
        check(text.str().find(name) != std::string::npos, std::string("missing source") + name);
    check(std::filesystem::exists(path + ".symbols"), "no symbols file");
    std::filesystem::remove(path);
    std::filesystem::remove(path + ".symbols");
}

// Bench stimulus for the channel
#pragma once

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "prbs.hpp"
#include "text.hpp"

namespace gyre::stimulus {

struct Options {
    std::string out;
    int bits = 0;
    double ui = 62.5e-12;
    double edge = 20e-12;
    double swing = 1.2;
    double cm = 0.35;
    uint32_t victim_seed = 0x7f;
    std::vector<uint32_t> neighbour_seeds{0x1234, 0x4321};
    bool quiet_neighbours = false;
    int min_settle = 40;
};

struct Point {
    double time;
    double volts;
};

struct Source {
    std::string name;
    std::string node;
    std::vector<Point> points;
};

struct Stimulus {
    std::vector<int> bits;
    std::vector<int> precoded;
    std::vector<int> levels;
    int settle = 0;
    std::vector<Source> sources;
};

inline double parse_number(const std::string& option, const std::string& text) {
    double value = 0;
    if (!gyre::parse_number(text, value))
        throw std::invalid_argument(option + ": '" + text + "' is not a number");
    return value;
}

inline long parse_integer(const std::string& option, const std::string& text) {
    long value = 0;
    if (!gyre::parse_integer(text, value))
        throw std::invalid_argument(option + ": '" + text + "' is not an integer");
    return value;
}

inline uint32_t parse_seed(const std::string& option, const std::string& text) {
    const long value = parse_integer(option, text);
    if (value <= 0 || value > 0x7fffffffL)
        throw std::invalid_argument(option + ": seed '" + text + "' must be positive");
    return static_cast<uint32_t>(value);
}

inline Options parse_options(const std::vector<std::string>& args) {
    Options options;
    for (size_t i = 0; i < args.size(); ++i) {
        const std::string& option = args[i];
        if (option == "--quiet-neighbours") {
            options.quiet_neighbours = true;
            continue;
        }

        // Take the value that every other option needs
        if (option.rfind("--", 0) != 0)
            throw std::invalid_argument("unexpected argument '" + option + "'");
        if (i + 1 >= args.size() || args[i + 1].rfind("--", 0) == 0)
            throw std::invalid_argument(option + ": missing value");
        const std::string& value = args[++i];

        if (option == "--out") {
            options.out = value;
        } else if (option == "--bits") {
            options.bits = static_cast<int>(parse_integer(option, value));
        } else if (option == "--ui") {
            options.ui = parse_number(option, value);
        } else if (option == "--edge") {
            options.edge = parse_number(option, value);
        } else if (option == "--swing") {
            options.swing = parse_number(option, value);
        } else if (option == "--cm") {
            options.cm = parse_number(option, value);
        } else if (option == "--victim-seed") {
            options.victim_seed = parse_seed(option, value);
        } else if (option == "--neighbour-seeds") {
            options.neighbour_seeds.clear();
            std::stringstream list(value);
            std::string item;
            while (std::getline(list, item, ','))
                options.neighbour_seeds.push_back(parse_seed(option, item));
            if (options.neighbour_seeds.size() != 2)
                throw std::invalid_argument(option + ": give exactly two seeds, as 0x1234,0x4321");
        } else if (option == "--min-settle") {
            options.min_settle = static_cast<int>(parse_integer(option, value));
        } else {
            throw std::invalid_argument("unknown option " + option);
        }
    }

    // Check the ranges
    if (options.out.empty())
        throw std::invalid_argument("--out is required");
    if (options.bits <= 0)
        throw std::invalid_argument("--bits must be given and positive");
    if (options.ui <= 0 || options.edge <= 0 || options.swing <= 0)
        throw std::invalid_argument("--ui, --edge and --swing must be positive");
    if (options.edge / 0.8 >= options.ui)
        throw std::invalid_argument("--edge is too long for the UI");
    if (options.min_settle < 0 || options.min_settle >= options.bits)
        throw std::invalid_argument("--min-settle must lie between 0 and --bits");
    return options;
}

// Full ramp time of a linear edge with the given 10-90% time
inline double ramp_time(double edge) { return edge / 0.8; }

// Smallest L >= min_settle where the sum of 2p - 1 over bits 0..L-1 is zero
inline int balanced_settle(const std::vector<int>& precoded, int min_settle) {
    int sum = 0;
    for (size_t k = 0; k < precoded.size(); ++k) {
        sum += 2 * precoded[k] - 1;
        const int length = static_cast<int>(k) + 1;
        if (length >= min_settle && sum == 0)
            return length;
    }
    throw std::runtime_error("no balanced settling window within the bits sent");
}

// Open-circuit leg waveform of NRZ symbols, holding cm through the first UI
inline std::vector<Point> leg_waveform(const std::vector<int>& symbols, const Options& options, int sign) {
    const double ramp = ramp_time(options.edge);
    const double step = sign * options.swing / 4;
    std::vector<Point> points{{0.0, options.cm}};
    double level = options.cm;
    for (size_t k = 0; k < symbols.size(); ++k) {
        const double next = options.cm + (symbols[k] ? step : -step);
        if (next == level)
            continue;
        const double start = (static_cast<double>(k) + 1) * options.ui;
        points.push_back({start, level});
        points.push_back({start + ramp, next});
        level = next;
    }
    const double end = (static_cast<double>(symbols.size()) + 1) * options.ui;
    if (points.back().time < end)
        points.push_back({end, level});
    return points;
}

inline std::vector<Point> quiet_waveform(const Options& options, size_t count) {
    const double end = (static_cast<double>(count) + 1) * options.ui;
    return {{0.0, options.cm}, {end, options.cm}};
}

// Voltage of a PWL waveform at time t
inline double value_at(const std::vector<Point>& points, double t) {
    if (t <= points.front().time)
        return points.front().volts;
    for (size_t i = 1; i < points.size(); ++i) {
        if (t <= points[i].time) {
            const Point& a = points[i - 1];
            const Point& b = points[i];
            if (b.time == a.time)
                return b.volts;
            return a.volts + (b.volts - a.volts) * (t - a.time) / (b.time - a.time);
        }
    }
    return points.back().volts;
}

inline Stimulus build(const Options& options) {
    Stimulus stimulus;
    const size_t count = static_cast<size_t>(options.bits);

    // Victim: precoded PRBS7
    stimulus.bits = gyre::prbs7(options.victim_seed).take(count);
    stimulus.precoded = gyre::precode(stimulus.bits);
    stimulus.levels = gyre::duobinary(stimulus.precoded);
    stimulus.settle = balanced_settle(stimulus.precoded, options.min_settle);
    stimulus.sources.push_back({"Vtvp", "svp", leg_waveform(stimulus.precoded, options, +1)});
    stimulus.sources.push_back({"Vtvn", "svn", leg_waveform(stimulus.precoded, options, -1)});

    // Neighbours: PRBS15, edges aligned with the victim
    for (int n = 0; n < 2; ++n) {
        const std::string id = std::to_string(n + 1);
        if (options.quiet_neighbours) {
            stimulus.sources.push_back({"Vt" + id + "p", "s" + id + "p", quiet_waveform(options, count)});
            stimulus.sources.push_back({"Vt" + id + "n", "s" + id + "n", quiet_waveform(options, count)});
        } else {
            const auto bits = gyre::prbs15(options.neighbour_seeds[n]).take(count);
            stimulus.sources.push_back({"Vt" + id + "p", "s" + id + "p", leg_waveform(bits, options, +1)});
            stimulus.sources.push_back({"Vt" + id + "n", "s" + id + "n", leg_waveform(bits, options, -1)});
        }
    }
    return stimulus;
}

inline std::string hex(uint32_t value) {
    char text[16];
    std::snprintf(text, sizeof text, "0x%x", static_cast<unsigned>(value));
    return text;
}

inline std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

inline std::string spice_text(const Stimulus& stimulus, const Options& options) {
    std::ostringstream text;
    text << "* Stimulus: precoded PRBS7 victim, PRBS15 neighbours\n";
    text << "* ui=" << number(options.ui) << " edge=" << number(options.edge) << " swing=" << number(options.swing)
         << " cm=" << number(options.cm) << " bits=" << options.bits << " settle=" << stimulus.settle
         << " victim_seed=" << hex(options.victim_seed);
    if (options.quiet_neighbours)
        text << " neighbours quiet\n";
    else
        text << " neighbour_seeds=" << hex(options.neighbour_seeds[0]) << "," << hex(options.neighbour_seeds[1]) << "\n";

    for (const Source& source : stimulus.sources) {
        text << source.name << " " << source.node << " 0 PWL(";
        for (size_t i = 0; i < source.points.size(); ++i) {
            if (i > 0 && i % 6 == 0)
                text << "\n+";
            text << " " << number(source.points[i].time) << " " << number(source.points[i].volts);
        }
        text << " )\n";
    }
    return text.str();
}

inline std::string symbols_text(const Stimulus& stimulus, const Options& options) {
    std::ostringstream text;
    text << "ui=" << number(options.ui) << " first_edge=" << number(options.ui) << " settle=" << stimulus.settle
         << " bits=" << options.bits << "\n";
    for (size_t k = 0; k < stimulus.bits.size(); ++k)
        text << k << " " << stimulus.bits[k] << " " << stimulus.precoded[k] << " " << stimulus.levels[k] << "\n";
    return text.str();
}

inline void write_file(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error("cannot write " + path);
    file << text;
    if (!file)
        throw std::runtime_error("write failed on " + path);
}

// Whole tool: returns the exit status
inline int run(const std::vector<std::string>& args, std::ostream& log) {
    try {
        const Options options = parse_options(args);
        const Stimulus stimulus = build(options);
        write_file(options.out, spice_text(stimulus, options));
        write_file(options.out + ".symbols", symbols_text(stimulus, options));
        log << "stimulus: " << options.bits << " bits, settle " << stimulus.settle << ", wrote " << options.out
            << " and " << options.out << ".symbols\n";
        return 0;
    } catch (const std::exception& error) {
        log << "stimulus: " << error.what() << "\n";
        return 2;
    }
}

}  // namespace gyre::stimulus

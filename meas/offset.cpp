// Slicer mismatch runs
#include "offset.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <iterator>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>

#include "text.hpp"

namespace gyre::offset {

uint64_t Normal::next() {
    state_ += 0x9e3779b97f4a7c15ull;
    uint64_t z = state_;
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
    return z ^ (z >> 31);
}

double Normal::uniform() {
    return (static_cast<double>(next() >> 11) + 0.5) * 0x1.0p-53;
}

double Normal::operator()() {
    if (spare_ready_) {
        spare_ready_ = false;
        return spare_;
    }
    const double radius = std::sqrt(-2.0 * std::log(uniform()));
    const double angle = 2.0 * M_PI * uniform();
    spare_ = radius * std::sin(angle);
    spare_ready_ = true;
    return radius * std::cos(angle);
}

double delvtrand_sigma_v(int nfin) {
    if (nfin < 1)
        throw std::invalid_argument("fin count " + std::to_string(nfin) + " is below 1");
    return 0.010 / std::sqrt(static_cast<double>(nfin));
}

std::string subckt_text(const std::string& file_text, const std::string& name) {
    std::istringstream stream(file_text);
    std::string line;
    std::string out;
    bool inside = false;
    while (std::getline(stream, line)) {
        const auto words = split(line);
        if (!inside && words.size() >= 2 && lower(words[0]) == ".subckt" && words[1] == name)
            inside = true;
        if (inside) {
            out += line + "\n";
            if (!words.empty() && lower(words[0]) == ".ends")
                return out;
        }
    }
    throw std::runtime_error(inside ? "subcircuit " + name + " has no .ends" : "no subcircuit " + name);
}

std::string drawn_copy(const std::string& subckt, const std::string& name,
                       const std::map<std::string, std::string>& renames, Normal& normal, std::vector<Draw>& draws) {
    std::istringstream stream(subckt);
    std::string line;
    std::string out;
    std::string original;
    int devices = 0;
    while (std::getline(stream, line)) {
        auto words = split(line);
        if (words.empty() || line[0] == '*') {
            out += line + "\n";
            continue;
        }

        // Rename the subcircuit itself
        const std::string first = lower(words[0]);
        if (first == ".subckt" || first == ".ends") {
            if (first == ".subckt")
                original = words.at(1);
            out += first == ".subckt" ? ".subckt " + name + line.substr(line.find(original) + original.size()) + "\n"
                                      : ".ends " + name + "\n";
            continue;
        }
        if (line.find("delvtrand") != std::string::npos || line.find("DELVTRAND") != std::string::npos)
            throw std::runtime_error(original + ": " + words[0] + " already sets DELVTRAND");

        // Rename inner subcircuits, the last word before any comment
        const auto comment = line.find(" $");
        std::string body = comment == std::string::npos ? line : line.substr(0, comment);
        const std::string tail = comment == std::string::npos ? "" : line.substr(comment);
        if (std::tolower(static_cast<unsigned char>(words[0][0])) == 'x') {
            const auto instance = split(body);
            const auto found = renames.find(instance.back());
            if (found == renames.end())
                throw std::runtime_error(original + ": no drawn copy named for " + instance.back());
            body = body.substr(0, body.rfind(instance.back())) + found->second;
            out += body + tail + "\n";
            continue;
        }

        // Draw every device from its fin count
        if (std::tolower(static_cast<unsigned char>(words[0][0])) == 'n') {
            int nfin = 0;
            for (const auto& word : split(body))
                if (lower(word).rfind("nfin=", 0) == 0)
                    nfin = std::stoi(word.substr(5));
            if (nfin < 1)
                throw std::runtime_error(original + ": device " + words[0] + " gives no fin count");
            const double value = delvtrand_sigma_v(nfin) * normal();
            char text[48];
            std::snprintf(text, sizeof text, " delvtrand=%.6e", value);
            out += body + text + tail + "\n";
            draws.push_back({name, words[0], nfin, value});
            ++devices;
            continue;
        }
        out += line + "\n";
    }
    if (original.empty())
        throw std::runtime_error("no .subckt line in the text to draw");
    if (devices == 0)
        throw std::runtime_error(original + ": no devices to draw");
    return out;
}

Trip trip_of(const std::vector<Test>& tests, double allowed_overlap) {
    double highest_low = -std::numeric_limits<double>::infinity();
    double lowest_high = std::numeric_limits<double>::infinity();
    int decided = 0;
    for (const auto& test : tests) {
        if (test.decision == 0)
            highest_low = std::max(highest_low, test.x);
        else if (test.decision == 1)
            lowest_high = std::min(lowest_high, test.x);
        else
            continue;
        ++decided;
    }
    if (decided < 2 || !std::isfinite(highest_low) || !std::isfinite(lowest_high))
        throw std::runtime_error("the search saw one decision only, so the trip point lies beyond its reach");
    if (highest_low - lowest_high > allowed_overlap) {
        std::ostringstream text;
        text << "decided low at " << highest_low * 1e3 << " mV but high at " << lowest_high * 1e3 << " mV";
        throw std::runtime_error(text.str());
    }
    return {(highest_low + lowest_high) / 2, lowest_high - highest_low};
}

bool converged(const std::vector<Test>& tests, double resolution) {
    if (tests.size() < 2 || tests.front().decision < 0)
        return false;

    // Final bracket, and the one the tests after the first set alone
    double highest_low = -HUGE_VAL, lowest_high = HUGE_VAL;
    double later_low = -HUGE_VAL, later_high = HUGE_VAL;
    for (size_t n = 0; n < tests.size(); ++n) {
        const Test& test = tests[n];
        if (test.decision == 0) {
            highest_low = std::max(highest_low, test.x);
            if (n > 0)
                later_low = std::max(later_low, test.x);
        } else if (test.decision == 1) {
            lowest_high = std::min(lowest_high, test.x);
            if (n > 0)
                later_high = std::min(later_high, test.x);
        }
    }
    if (!std::isfinite(later_low) || !std::isfinite(later_high))
        return false;
    if (later_low != highest_low || later_high != lowest_high)
        return false;
    return std::fabs((highest_low + lowest_high) / 2 - tests.front().x) > resolution;
}

double recheck_start(double start, double result, double offset) {
    if (!(offset > 0.0))
        throw std::invalid_argument("a re-check needs a positive offset from the result");
    return result < start ? result - offset : result + offset;
}

std::vector<int> trim_knots() {
    return {15, 16, 31, 63};
}

std::vector<double> trim_curve(const std::map<int, double>& trips) {
    const auto found = trips.find(0);
    if (found == trips.end())
        throw std::runtime_error("trim code 0 was not measured");
    const double zero = found->second;
    std::vector<double> curve(64, 0.0);
    for (int sign = 0; sign < 2; ++sign) {
        const int side = sign << 5;

        // Knots of this sign by magnitude, code 0 shared
        std::map<int, double> knots{{0, 0.0}};
        for (const auto& [pins, trip] : trips)
            if (pins != 0 && (pins & 32) == side)
                knots[pins & 31] = trip - zero;
        if (knots.find(31) == knots.end())
            throw std::runtime_error("trim code " + std::to_string(side | 31) + " was not measured");

        // Straight lines between neighbouring knots
        auto upper = knots.begin();
        for (int magnitude = 1; magnitude < 32; ++magnitude) {
            while (upper->first < magnitude)
                ++upper;
            const auto lower = std::prev(upper);
            const double fraction = double(magnitude - lower->first) / (upper->first - lower->first);
            curve[side | magnitude] = lower->second + fraction * (upper->second - lower->second);
        }
    }
    return curve;
}

std::map<int, double> searched_trims(double zero, const std::map<std::string, double>& labelled) {
    std::map<int, double> trips{{0, zero}};
    for (int pins : {31, 63}) {
        const auto found = labelled.find("c" + std::to_string(pins));
        if (found == labelled.end())
            throw std::runtime_error("trim code " + std::to_string(pins) + " was not searched");
        trips[pins] = found->second;
    }
    const auto low = labelled.find("c15"), high = labelled.find("c16");
    if ((low == labelled.end()) != (high == labelled.end()))
        throw std::runtime_error("only one side of the carry from +15 to +16 was searched");
    if (low != labelled.end()) {
        trips[15] = low->second;
        trips[16] = high->second;
    }
    return trips;
}

ThresholdLine threshold_line(double threshold_plus, double trip_plus, double threshold_minus, double trip_minus) {
    if (!(threshold_plus > 0.0 && threshold_minus < 0.0))
        throw std::invalid_argument("the two thresholds must straddle zero");
    ThresholdLine line;
    line.gain = (trip_plus - trip_minus) / (threshold_plus - threshold_minus);
    line.intercept = trip_plus - line.gain * threshold_plus;
    return line;
}

double largest_trim_step(const std::vector<double>& curve) {
    if (curve.size() != 64)
        throw std::invalid_argument("a trim curve has 64 codes");
    double largest = 0.0;
    for (int sign = 0; sign < 2; ++sign)
        for (int magnitude = 0; magnitude < 31; ++magnitude) {
            const double from = magnitude == 0 ? curve[0] : curve[(sign << 5) | magnitude];
            largest = std::max(largest, std::fabs(curve[(sign << 5) | (magnitude + 1)] - from));
        }
    return largest;
}

Kind kind_of(const std::string& slicer) {
    const auto words = split(slicer, '_');
    if (words.size() == 3 && words[0].size() > 1 && words[0][0] == 's' &&
        words[0].find_first_not_of("0123456789", 1) == std::string::npos && (words[1] == "even" || words[1] == "odd")) {
        if (words[2] == "hi")
            return Kind::upper;
        if (words[2] == "lo")
            return Kind::lower;
        if (words[2] == "err")
            return Kind::error;
    }
    throw std::runtime_error("no slicer in the name '" + slicer + "'");
}

std::string zero_label(Kind kind, int level, bool minus) {
    const std::string label = "t0_h" + std::to_string(level);
    if (kind != Kind::error)
        return label;
    return label + (minus ? "_minus" : "_plus");
}

std::vector<Search> parse_plan(const std::string& text, const std::string& source) {
    std::vector<Search> plan;
    std::set<std::string> instances;
    for (const auto& [line, words] : word_lines(text)) {
        Search search;
        long pins = 0;
        const bool ok = words.size() == 8 && parse_number(words[3], search.refp) &&
                        parse_number(words[4], search.refn) && parse_integer(words[5], pins) && pins >= 0 &&
                        pins < 64 && parse_number(words[6], search.centre) && parse_number(words[7], search.intended);
        if (!ok)
            throw std::runtime_error(source + ": unreadable plan line '" + line + "'");
        search.instance = words[0];
        search.slicer = words[1];
        search.label = words[2];
        search.trim_pins = static_cast<int>(pins);
        kind_of(search.slicer);
        if (!instances.insert(search.instance).second)
            throw std::runtime_error(source + ": search " + search.instance + " planned twice");
        plan.push_back(search);
    }
    if (plan.empty())
        throw std::runtime_error(source + ": empty plan");
    return plan;
}

std::vector<TripLine> parse_trip_lines(const std::string& text, const std::string& source) {
    std::vector<TripLine> lines;
    for (const auto& [line, words] : word_lines(text)) {
        TripLine entry;
        const bool ok = words.size() == 6 && parse_number(words[3], entry.trip.value) &&
                        parse_number(words[4], entry.trip.bracket) &&
                        (words[5] == "found" || words[5] == "below" || words[5] == "above" || words[5] == "undecided");
        if (!ok)
            throw std::runtime_error(source + ": unreadable trip line '" + line + "'");
        entry.instance = words[0];
        entry.slicer = words[1];
        entry.label = words[2];
        entry.status = words[5];
        entry.trip.found = entry.status == "found" || entry.status == "undecided";
        entry.trip.decided = entry.status != "undecided";
        lines.push_back(entry);
    }
    if (lines.empty())
        throw std::runtime_error(source + ": no trip points");
    return lines;
}

std::string format_trip_line(const TripLine& line) {
    char text[256];
    std::snprintf(text, sizeof text, "%s %s %s %.6f %.6f %s\n", line.instance.c_str(), line.slicer.c_str(),
                  line.label.c_str(), line.trip.value, line.trip.bracket, line.status.c_str());
    return text;
}

TripTable parse_trips(const std::string& text, const std::string& source) {
    TripTable trips;
    for (const auto& line : parse_trip_lines(text, source))
        if (!trips[line.slicer].emplace(line.label, line.trip).second)
            throw std::runtime_error(source + ": trip point " + line.label + " of " + line.slicer + " given twice");
    return trips;
}

Confirmation confirm(const std::vector<TripLine>& first, const std::vector<TripLine>& rechecks) {
    std::map<std::pair<std::string, std::string>, const TripLine*> by_search;
    for (const auto& recheck : rechecks)
        if (!by_search.emplace(std::make_pair(recheck.slicer, recheck.label), &recheck).second)
            throw std::runtime_error("search " + recheck.label + " of " + recheck.slicer + " re-checked twice");

    Confirmation result;
    for (const auto& line : first) {
        const auto found = by_search.find({line.slicer, line.label});
        if (line.status != "undecided") {
            if (found != by_search.end())
                throw std::runtime_error(line.instance + ": re-checked, but its search was not undecided");
            result.lines.push_back(line);
            continue;
        }
        if (found == by_search.end())
            throw std::runtime_error(line.instance + ": undecided and never re-checked");
        ++result.rechecked;
        const TripLine& recheck = *found->second;
        by_search.erase(found);
        TripLine kept = line;
        if (recheck.status == "found") {
            kept.trip = recheck.trip;
            kept.status = "found";
            ++result.confirmed;
        } else {
            result.undecided.push_back(line.instance);
        }
        result.lines.push_back(kept);
    }
    if (!by_search.empty())
        throw std::runtime_error("a re-check of " + by_search.begin()->first.first + " " +
                                 by_search.begin()->first.second + " matches no search");
    return result;
}

std::map<long, CtleOffset> parse_ctle(const std::string& text, const std::string& source) {
    std::map<long, CtleOffset> ctle;
    for (const auto& [line, words] : word_lines(text)) {
        long seed = 0;
        CtleOffset offset;
        if (words.size() != 3 || !parse_integer(words[0], seed) || !parse_number(words[1], offset.normal) ||
            !parse_number(words[2], offset.cal) || !ctle.emplace(seed, offset).second)
            throw std::runtime_error(source + ": unreadable CTLE line '" + line + "'");
    }
    if (ctle.empty())
        throw std::runtime_error(source + ": no CTLE offsets");
    return ctle;
}

namespace {

const Searched& lookup(const TripTable& trips, const std::string& slicer, const std::string& label) {
    const auto found_slicer = trips.find(slicer);
    if (found_slicer == trips.end())
        throw std::runtime_error("no trip points for " + slicer);
    const auto found = found_slicer->second.find(label);
    if (found == found_slicer->second.end())
        throw std::runtime_error("no trip point " + label + " for " + slicer);
    return found->second;
}

bool ends_with(const std::string& text, const std::string& tail) {
    return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

double mean_of(const std::vector<double>& values) {
    double sum = 0.0;
    for (double v : values)
        sum += v;
    return sum / values.size();
}

double sigma_of(const std::vector<double>& values) {
    if (values.size() < 2)
        return 0.0;
    const double mean = mean_of(values);
    double sum = 0.0;
    for (double v : values)
        sum += (v - mean) * (v - mean);
    return std::sqrt(sum / (values.size() - 1));
}

// Level and sign of a check label h<level>_plus or h<level>_minus
std::pair<int, bool> check_label(const std::string& label) {
    const auto underscore = label.find('_');
    long level = 0;
    const std::string sign = underscore == std::string::npos ? "" : label.substr(underscore + 1);
    if (label.size() < 2 || label[0] != 'h' || !parse_integer(label.substr(1, underscore - 1), level) ||
        (sign != "plus" && sign != "minus"))
        throw std::runtime_error("unreadable check label '" + label + "'");
    return {static_cast<int>(level), sign == "minus"};
}

}  // namespace

Summary summarise(const std::vector<Search>& measure_plan, const TripTable& measured,
                  const std::vector<Search>& check_plan, const TripTable& checked, const std::vector<int>& levels,
                  int base_level, const std::map<long, CtleOffset>& ctle, int step_slicers) {
    Summary summary;
    if (levels.empty())
        throw std::invalid_argument("no outer levels given");

    // Checks beyond reach and crossed decisions over every search
    for (const TripTable* table : {&measured, &checked})
        for (const auto& [slicer, labels] : *table)
            for (const auto& [label, trip] : labels) {
                if (trip.found)
                    summary.crossing_max = std::max(summary.crossing_max, -trip.bracket);
                else
                    ++summary.beyond_reach;
            }

    // Untrimmed offsets against the DAC's setting, by kind and the error slicer's sign
    std::set<std::string> slicers;
    std::map<std::string, std::vector<double>> untrimmed{
        {"upper", {}}, {"lower", {}}, {"error", {}}, {"error_minus", {}}};
    for (const auto& search : measure_plan) {
        const Searched& trip = lookup(measured, search.slicer, search.label);
        if (!trip.found)
            throw std::runtime_error(search.instance + ": a measuring search left its reach");
        slicers.insert(search.slicer);
        if (search.label.rfind("t0_", 0) != 0)
            continue;
        if (!trip.decided)
            for (const char* figure : {"untrimmed_max_mv", "untrimmed_upper_mean_mv", "untrimmed_upper_sigma_mv",
                                       "untrimmed_lower_mean_mv", "untrimmed_lower_sigma_mv", "untrimmed_error_mean_mv",
                                       "untrimmed_error_sigma_mv", "untrimmed_error_minus_mean_mv",
                                       "untrimmed_error_minus_sigma_mv"})
                summary.undecided[figure].insert(search.instance);
        const double offset = trip.value - (search.refp - search.refn);
        const Kind kind = kind_of(search.slicer);
        const std::string group = kind == Kind::upper ? "upper"
                                  : kind == Kind::lower ? "lower"
                                  : ends_with(search.label, "_minus") ? "error_minus"
                                                                      : "error";
        untrimmed[group].push_back(offset);
        summary.untrimmed_max = std::max(summary.untrimmed_max, std::fabs(offset));
    }
    for (const auto& [group, offsets] : untrimmed) {
        if (offsets.empty())
            throw std::runtime_error("no untrimmed offsets of the " + group + " slicers");
        summary.untrimmed_mean[group] = mean_of(offsets);
        summary.untrimmed_sigma[group] = sigma_of(offsets);
    }
    summary.drawn = static_cast<int>(slicers.size());

    // Trim range, worst over the slicers, and the largest step where the carry was searched
    summary.range_plus = std::numeric_limits<double>::infinity();
    summary.range_minus = std::numeric_limits<double>::infinity();
    for (const auto& name : slicers) {
        std::map<std::string, double> labelled;
        std::set<std::string> undecided;
        for (const auto& [label, trip] : measured.at(name)) {
            labelled[label] = trip.value;
            if (!trip.decided)
                undecided.insert(label);
        }
        const std::string zero_at = zero_label(kind_of(name), base_level);
        const double zero = lookup(measured, name, zero_at).value;
        const auto trips = searched_trims(zero, labelled);
        const auto curve = trim_curve(trips);
        summary.range_plus = std::min(summary.range_plus, curve[31]);
        summary.range_minus = std::min(summary.range_minus, -curve[63]);
        const bool carry = trips.count(15) > 0;
        if (carry) {
            summary.step_max = std::max(summary.step_max, largest_trim_step(curve));
            ++summary.step_slicers;
        }

        // Figures that rest on an undecided search of this slicer
        const auto flag = [&](const std::string& figure, std::initializer_list<std::string> labels) {
            for (const auto& label : labels)
                if (undecided.count(label) > 0)
                    summary.undecided[figure].insert(name + "_" + label);
        };
        flag("trim_range_plus_mv", {zero_at, "c31"});
        flag("trim_range_minus_mv", {zero_at, "c63"});
        if (carry)
            flag("trim_step_max_mv", {zero_at, "c15", "c16", "c31", "c63"});
    }
    if (summary.step_slicers < step_slicers)
        throw std::runtime_error("the carry from +15 to +16 was searched on " + std::to_string(summary.step_slicers) +
                                 " slicers, not " + std::to_string(step_slicers));

    // Trimmed offsets against the intended thresholds, worst over slicers, levels and both error thresholds
    std::map<std::string, std::map<int, std::set<bool>>> signs_checked;
    for (const auto& search : check_plan) {
        const auto [level, minus] = check_label(search.label);
        const Kind kind = kind_of(search.slicer);
        if (std::find(levels.begin(), levels.end(), level) == levels.end())
            throw std::runtime_error(search.instance + ": checked at a level of " + std::to_string(level) +
                                     " mV, which is not among the bench's levels");
        if (slicers.count(search.slicer) == 0)
            throw std::runtime_error(search.instance + ": a checked slicer that was never measured");
        if (minus && kind != Kind::error)
            throw std::runtime_error(search.instance + ": a data slicer checked at E-");
        if (!signs_checked[search.slicer][level].insert(minus).second)
            throw std::runtime_error(search.instance + ": checked twice");
        const Searched& trip = lookup(checked, search.slicer, search.label);
        const double miss = std::fabs(trip.value - search.intended);
        const std::string group = (kind == Kind::error ? "error_h" : "data_h") + std::to_string(level);
        summary.trimmed_max = std::max(summary.trimmed_max, miss);
        double& worst = summary.trimmed_max_by[group];
        worst = std::max(worst, miss);
        if (!trip.decided) {
            summary.undecided["trimmed_max_mv"].insert(search.instance);
            summary.undecided["trimmed_" + group + "_max_mv"].insert(search.instance);
        }
    }

    // A slicer is a sample only when it was checked at every level; one checked at some is reported
    for (const auto& name : slicers) {
        const size_t signs = kind_of(name) == Kind::error ? 2 : 1;
        size_t levels_checked = 0;
        for (const auto& [level, checked_signs] : signs_checked[name]) {
            if (checked_signs.size() != signs)
                throw std::runtime_error(name + ": the error slicer was checked at one sign only at " +
                                         std::to_string(level) + " mV");
            ++levels_checked;
        }
        if (levels_checked == levels.size())
            ++summary.samples;
        else if (levels_checked > 0)
            ++summary.partly_checked;
    }

    for (const auto& [seed, offset] : ctle) {
        summary.ctle_max_mv = std::max(summary.ctle_max_mv, std::fabs(offset.normal));
        summary.ctle_cal_max_mv = std::max(summary.ctle_cal_max_mv, std::fabs(offset.cal));
    }
    return summary;
}

Schedule::Schedule(double pause, const std::vector<std::pair<double, int>>& ranges_and_cycles, int warmup) {
    if (warmup < 0)
        throw std::invalid_argument("a negative count of warm-up cycles");
    for (int n = 0; n < warmup; ++n)
        warmup_edges_.push_back(pause + n * period);
    // The first segment's first edge follows the last warm-up edge by one period
    double t = warmup > 0 ? warmup * period : 0.0;
    for (const auto& [range, cycles] : ranges_and_cycles) {
        if (!(range > 0.0) || cycles < 2)
            throw std::invalid_argument("a segment needs a positive range and at least two cycles");
        Segment segment;
        segment.start = t;
        segment.range = range;
        segment.cycles = cycles;
        const double first = t + pause;
        for (int n = 0; n < cycles; ++n)
            segment.edges.push_back(first + n * period);
        t = segment.edges.back() + period;
        segments_.push_back(segment);
    }
    if (segments_.empty())
        throw std::invalid_argument("a schedule needs at least one segment");
    stop_ = t;
}

std::string Schedule::clock_pwl(double vdd) const {
    std::ostringstream text;
    text.precision(12);
    text << "PWL(0 0";
    std::vector<double> edges = warmup_edges_;
    for (const auto& segment : segments_)
        edges.insert(edges.end(), segment.edges.begin(), segment.edges.end());
    for (double edge : edges) {
        const double rise = edge - clock_edge / 2;
        const double fall = rise + period / 2;
        text << "\n+ " << rise << " 0 " << rise + clock_edge << " " << vdd << " " << fall << " " << vdd << " "
             << fall + clock_edge << " 0";
    }
    text << ")";
    return text.str();
}

std::string Schedule::gain_pwl() const {
    const double ramp = 1e-12;
    std::ostringstream text;
    text.precision(12);
    text << "pwl(time, 0, 0";
    for (const auto& segment : segments_)
        for (int n = 1; n < segment.cycles; ++n) {
            const double from = segment.edges[n] + window_from;
            const double rate = segment.range / std::pow(2.0, n) / (window_width - ramp);
            text << ",\n+ " << from << ", 0, " << from + ramp << ", " << rate << ", " << from + window_width - ramp
                 << ", " << rate << ", " << from + window_width << ", 0";
        }
    text << ")";
    return text.str();
}

std::vector<Test> tests_of(const Trace& x, const Trace& q, const Segment& segment, double vdd) {
    std::vector<Test> tests;
    for (size_t n = 1; n < segment.edges.size(); ++n) {
        const double edge = segment.edges[n];
        Test test;
        test.x = x.at(edge);
        const double level = q.at(edge + Schedule::decision_at);
        if (level > 0.8 * vdd)
            test.decision = 1;
        else if (level < 0.2 * vdd)
            test.decision = 0;
        tests.push_back(test);
    }
    return tests;
}

}  // namespace gyre::offset

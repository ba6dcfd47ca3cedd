// Block measurements for the link model
#include "blocks.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "text.hpp"

namespace gyre {

double wrap(double value, double period) {
    double result = std::fmod(value, period);
    if (result < 0)
        result += period;
    return result;
}

namespace {

double centred(double value, double period) {
    double result = wrap(value, period);
    if (result >= period / 2)
        result -= period;
    return result;
}

size_t samples_per_ui(double step, double ui) {
    if (!(step > 0) || !(ui > 0))
        throw std::invalid_argument("step and UI must be positive");
    const double ratio = ui / step;
    const double whole = std::round(ratio);
    if (whole < 1 || std::fabs(ratio - whole) > 1e-6 * ratio)
        throw std::invalid_argument("the UI must be a whole number of pulse steps");
    return static_cast<size_t>(whole);
}

}  // namespace

std::vector<double> extract_pulse(const Trace& trace, double launch, double step, size_t count, double quiet,
                                  double period) {
    if (!(step > 0) || count == 0 || !(quiet > 0))
        throw std::invalid_argument("pulse step, count and quiet window must be positive");
    if (!(period >= 0))
        throw std::invalid_argument("the baseline's period must not be negative");
    std::vector<double> pulse(count);

    // Flat baseline: the mean over the quiet window
    if (period == 0.0) {
        const double base = mean(trace, launch - quiet, launch);
        for (size_t i = 0; i < count; ++i)
            pulse[i] = trace.at(launch + static_cast<double>(i) * step) - base;
        return pulse;
    }

    // Periodic baseline: the quiet periods' mean at each sample's phase
    const double periods = std::round(quiet / period);
    if (periods < 1 || std::fabs(quiet - periods * period) > 1e-6 * quiet)
        throw std::invalid_argument("the quiet window must hold a whole number of baseline periods");
    const int whole = static_cast<int>(periods);
    for (size_t i = 0; i < count; ++i) {
        const double offset = static_cast<double>(i) * step;
        const double phase = wrap(offset, period);
        double base = 0.0;
        for (int m = 1; m <= whole; ++m)
            base += trace.at(launch - m * period + phase);
        pulse[i] = trace.at(launch + offset) - base / whole;
    }
    return pulse;
}

DuobinaryLevel duobinary_level(const std::vector<double>& pulse, double step, double ui) {
    const size_t span = samples_per_ui(step, ui);
    if (pulse.size() <= span)
        throw std::invalid_argument("pulse shorter than one UI");
    DuobinaryLevel best;
    best.outer = -std::numeric_limits<double>::infinity();
    for (size_t i = 0; i + span < pulse.size(); ++i) {
        const double outer = pulse[i] + pulse[i + span];
        if (outer <= best.outer)
            continue;
        best.outer = outer;
        best.index = i;
    }

    // Sum the other cursors at the chosen phase
    best.residual = 0.0;
    for (size_t k = best.index % span; k < pulse.size(); k += span)
        if (k != best.index && k != best.index + span)
            best.residual += std::fabs(pulse[k]);
    best.opening = best.outer - 2 * best.residual;
    return best;
}

StepFit fit_step(const Trace& trace, double start) {
    std::vector<double> t;
    std::vector<double> v;
    for (size_t i = 0; i < trace.time.size(); ++i) {
        if (trace.time[i] < start)
            continue;
        t.push_back(trace.time[i] - start);
        v.push_back(trace.value[i]);
    }
    if (t.size() < 8)
        throw std::invalid_argument("step response has fewer than 8 points after the step");
    const double span = t.back();
    if (!(span > 0))
        throw std::invalid_argument("step response has no length");

    // Least squares of v = final + amplitude * exp(-t / tau) at one tau
    auto solve = [&](double tau, StepFit& fit) {
        double s1 = 0, se = 0, see = 0, sv = 0, sve = 0;
        for (size_t i = 0; i < t.size(); ++i) {
            const double e = std::exp(-t[i] / tau);
            s1 += 1;
            se += e;
            see += e * e;
            sv += v[i];
            sve += v[i] * e;
        }
        const double det = s1 * see - se * se;
        if (!(std::fabs(det) > 0))
            return std::numeric_limits<double>::infinity();
        const double final = (sv * see - sve * se) / det;
        const double amplitude = (s1 * sve - se * sv) / det;
        double error = 0;
        for (size_t i = 0; i < t.size(); ++i) {
            const double r = v[i] - final - amplitude * std::exp(-t[i] / tau);
            error += r * r;
        }
        fit.tau = tau;
        fit.final = final;
        fit.initial = final + amplitude;
        fit.rms_error = std::sqrt(error / static_cast<double>(t.size()));
        return error;
    };

    // Scan tau on a log grid, then refine by golden section
    const double low = std::log(span * 1e-4);
    const double high = std::log(span * 10);
    const int grid = 80;
    int best = 0;
    double best_error = std::numeric_limits<double>::infinity();
    StepFit fit;
    for (int i = 0; i <= grid; ++i) {
        const double error = solve(std::exp(low + (high - low) * i / grid), fit);
        if (error < best_error) {
            best_error = error;
            best = i;
        }
    }
    double a = low + (high - low) * std::max(0, best - 1) / grid;
    double b = low + (high - low) * std::min(grid, best + 1) / grid;
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    for (int i = 0; i < 60; ++i) {
        const double c = b - ratio * (b - a);
        const double d = a + ratio * (b - a);
        StepFit scratch;
        if (solve(std::exp(c), scratch) < solve(std::exp(d), scratch))
            b = d;
        else
            a = c;
    }
    solve(std::exp((a + b) / 2), fit);
    if (best == grid)
        throw std::runtime_error("step response still moving at the end of the run; run longer");
    return fit;
}

std::vector<double> sweep_starts(size_t codes, double first, double hold) {
    if (codes < 2 || !(hold > 0))
        throw std::invalid_argument("a sweep needs two codes or more and a positive hold");
    std::vector<double> starts;
    for (size_t segment = 0; segment <= codes + 1; ++segment)
        starts.push_back(first + static_cast<double>(segment) * hold);
    return starts;
}

ClockCurve clock_curve(const Trace& ck0, const Trace& ck180, const Trace& i_source, const std::vector<double>& starts,
                       size_t codes, double settle, double level, double period, size_t turn) {
    if (codes < 2 || starts.size() != codes + 2 || !(period > 0))
        throw std::invalid_argument("clock curve needs two codes or more, the start of every segment and a period");
    if (turn == 0)
        turn = codes;
    if (turn != codes && (turn % 4 != 0 || codes != turn / 4 + 1))
        throw std::invalid_argument("a quadrant sweep holds a quarter of the codes of a period and the next quadrant's first");
    const auto i_edges = crossings(i_source, 0.0, Edge::rising);
    if (i_edges.empty())
        throw std::runtime_error("no rising crossing of the I source");
    const auto rises = crossings(ck0, level, Edge::rising);
    const auto falls = crossings(ck0, level, Edge::falling);
    const auto rises180 = crossings(ck180, level, Edge::rising);

    ClockCurve curve;
    curve.i_phase = wrap(i_edges.front(), period);

    // Give each ck0 edge the code on the pins one latency earlier, keeping the last edge of each code.
    // The sweep ends back at code 0, which anchors the latency to a whole number of codes.
    const size_t segments = codes + 1;
    auto assign = [&](double latency, std::vector<double>& chosen) {
        chosen.assign(segments, std::numeric_limits<double>::quiet_NaN());
        for (double edge : rises) {
            const auto after = std::upper_bound(starts.begin(), starts.end(), edge - latency);
            if (after == starts.begin() || after == starts.end())
                continue;
            chosen[static_cast<size_t>(after - starts.begin() - 1)] = edge;
        }
        for (double edge : chosen)
            if (std::isnan(edge))
                return false;
        return true;
    };

    // Take the latency at which the chosen crossings move least from the crossings a period before them
    // and code 0 returns to its own phase, the middle of the best span. A crossing that a code has just
    // moved lies a step or a part of one from its neighbour, and a latency a whole code out leaves code 0
    // a step away.
    // A quadrant sweep anchors on its last code a quarter period after code 0 instead, because the jump
    // back to code 0 does not settle within its hold.
    const bool quadrant = turn != codes;
    const size_t judged = quadrant ? codes : segments;
    auto unsettled = [&](const std::vector<double>& edges) {
        double cost = 0;
        for (size_t segment = 0; segment < judged; ++segment) {
            const auto after = std::lower_bound(rises.begin(), rises.end(), edges[segment]);
            if (after == rises.begin())
                return std::numeric_limits<double>::infinity();
            const double gap = edges[segment] - *(after - 1) - period;
            cost += gap * gap;
        }
        return cost / static_cast<double>(judged);
    };
    auto return_error = [&](const std::vector<double>& edges) {
        if (quadrant)
            return centred(edges[codes - 1] - edges[0] - period / 4, period);
        return centred(edges[codes] - edges[0], period);
    };
    const int tries = 1000;
    double best_cost = std::numeric_limits<double>::infinity();
    double best_low = 0;
    double best_high = 0;
    std::vector<double> chosen;
    for (int n = 0; n < tries; ++n) {
        const double latency = settle + 4 * period * n / tries;
        if (!assign(latency, chosen))
            continue;
        const double cost = unsettled(chosen) + std::pow(return_error(chosen), 2);
        if (cost < best_cost * (1 - 1e-9)) {
            best_cost = cost;
            best_low = best_high = latency;
        } else if (cost <= best_cost * (1 + 1e-9) && latency - best_high < 1.5 * 4 * period / tries) {
            best_high = latency;
        }
    }
    if (!std::isfinite(best_cost))
        throw std::runtime_error("no latency gives every code a rising crossing of ck0");
    curve.latency = (best_low + best_high) / 2;
    curve.latency_low = best_low;
    curve.latency_high = best_high;
    assign(curve.latency, chosen);
    curve.settled_error = std::sqrt(unsettled(chosen));
    for (size_t segment = 0; segment < judged; ++segment) {
        const auto at = std::lower_bound(rises.begin(), rises.end(), chosen[segment]);
        curve.worst_gap = std::max(curve.worst_gap, std::fabs(chosen[segment] - *(at - 1) - period));
    }
    curve.return_error = return_error(chosen);
    chosen.pop_back();

    // Average ck180's delay over whole quadrants only
    const size_t averaged = quadrant ? turn / 4 : codes;
    double delay_sum = 0;
    double delay_min = std::numeric_limits<double>::infinity();
    double delay_max = -delay_min;
    for (size_t code = 0; code < codes; ++code) {
        const double rise = chosen[code];
        curve.phase.push_back(wrap(rise - i_edges.front(), period));
        if (code >= averaged)
            continue;

        // Find ck180's rising crossing nearest ck0's next falling crossing
        const auto fall = std::lower_bound(falls.begin(), falls.end(), rise);
        if (fall == falls.end())
            throw std::runtime_error("no falling crossing of ck0 for code " + std::to_string(code));
        double nearest = std::numeric_limits<double>::infinity();
        for (double t : rises180)
            if (std::fabs(t - *fall) < std::fabs(nearest))
                nearest = t - *fall;
        if (!(std::fabs(nearest) < period / 2))
            throw std::runtime_error("no rising crossing of ck180 near code " + std::to_string(code));
        delay_sum += nearest;
        delay_min = std::min(delay_min, nearest);
        delay_max = std::max(delay_max, nearest);
    }
    curve.ck180_delay = delay_sum / static_cast<double>(averaged);
    curve.ck180_spread = delay_max - delay_min;

    // Place the other quadrants a quarter period apart
    if (quadrant) {
        const size_t quarter = turn / 4;
        curve.quadrant_error = curve.return_error;
        curve.phase.resize(quarter);
        for (size_t code = quarter; code < turn; ++code)
            curve.phase.push_back(wrap(curve.phase[code % quarter] + static_cast<double>(code / quarter) * period / 4, period));
    }

    // Steps between neighbouring codes, with the wrap from the last code to the first
    curve.largest_step = -std::numeric_limits<double>::infinity();
    curve.smallest_step = std::numeric_limits<double>::infinity();
    for (size_t code = 0; code < turn; ++code) {
        const double step = centred(curve.phase[(code + 1) % turn] - curve.phase[code], period);
        curve.largest_step = std::max(curve.largest_step, step);
        curve.smallest_step = std::min(curve.smallest_step, step);
    }
    return curve;
}

std::string gray_sources(size_t codes, size_t bits, const std::vector<double>& starts, double high, double edge) {
    if (codes < 2 || codes > (size_t{1} << bits) || starts.size() != codes + 2 || !(edge > 0))
        throw std::invalid_argument("Gray sources need two codes or more within the bits and the start of every segment");
    std::ostringstream text;
    text << std::setprecision(9);
    for (size_t bit = bits; bit-- > 0;) {
        text << "Vc" << bit << " c" << bit << " 0 PWL(0 0";
        bool level = false;
        for (size_t segment = 1; segment <= codes; ++segment) {
            const size_t code = segment % codes;
            const bool next = (((code ^ (code >> 1)) >> bit) & 1) != 0;
            if (next == level)
                continue;
            const double at = starts[segment];
            text << "\n+ " << at << " " << (level ? high : 0.0) << " " << at + edge << " " << (next ? high : 0.0);
            level = next;
        }
        text << ")\n";
    }
    return text.str();
}

namespace {

const char* kind_name(SearchKind kind) {
    switch (kind) {
    case SearchKind::sensitivity:
        return "sensitivity";
    case SearchKind::aperture:
        return "aperture";
    }
    return "";
}

}  // namespace

std::vector<Search> read_searches(const std::string& text, const std::string& source) {
    std::vector<Search> searches;
    std::istringstream stream(text);
    std::string line;
    size_t number = 0;
    while (std::getline(stream, line)) {
        ++number;
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        const auto words = split(line);
        if (words.empty())
            continue;
        const std::string where = source + ":" + std::to_string(number) + ": ";
        if (words.size() != 7 && words.size() != 8)
            throw std::runtime_error(where + "a search is: name kind low high center amplitude shift [expansions]");
        Search search;
        search.name = words[0];
        if (words[1] == "sensitivity")
            search.kind = SearchKind::sensitivity;
        else if (words[1] == "aperture")
            search.kind = SearchKind::aperture;
        else
            throw std::runtime_error(where + "unknown search kind '" + words[1] + "'");
        double* fields[] = {&search.low, &search.high, &search.center, &search.amplitude, &search.shift};
        for (size_t i = 0; i < 5; ++i)
            if (!parse_number(words[i + 2], *fields[i]))
                throw std::runtime_error(where + "'" + words[i + 2] + "' is not a number");
        if (words.size() == 8) {
            long expansions = 0;
            if (!parse_integer(words[7], expansions) || expansions < 0)
                throw std::runtime_error(where + "'" + words[7] + "' is not a count");
            search.expansions = static_cast<int>(expansions);
        }
        if (!(search.high > search.low))
            throw std::runtime_error(where + "the high end must lie above the low end");
        for (const auto& other : searches)
            if (other.name == search.name)
                throw std::runtime_error(where + "search " + search.name + " named twice");
        searches.push_back(search);
    }
    if (searches.empty())
        throw std::runtime_error(source + ": no searches");
    return searches;
}

std::string write_searches(const std::vector<Search>& searches) {
    std::ostringstream text;
    text << std::setprecision(12);
    for (const auto& search : searches)
        text << search.name << " " << kind_name(search.kind) << " " << search.low << " " << search.high << " "
             << search.center << " " << search.amplitude << " " << search.shift << " " << search.expansions << "\n";
    return text.str();
}

std::vector<double> search_levels(const Search& search, int levels, bool ends) {
    if (levels < 1)
        throw std::invalid_argument("a run needs at least one level");
    std::vector<double> result;
    for (int i = ends ? 0 : 1; i <= (ends ? levels + 1 : levels); ++i)
        result.push_back(search.low + (search.high - search.low) * i / (levels + 1));
    return result;
}

namespace {

int search_cycles(const Search& search, size_t levels) {
    return static_cast<int>(search.kind == SearchKind::sensitivity ? 2 * levels : 2 * levels + 1);
}

}  // namespace

Drive search_drive(const Search& search, const SearchTiming& timing) {
    const auto levels = search_levels(search, timing.levels, timing.ends);
    auto edge = [&](int cycle) { return timing.first_edge + cycle * timing.period; };

    // Input value of each cycle, changed a lead time before its clock edge
    std::vector<double> values;
    std::vector<double> change;
    if (search.kind == SearchKind::sensitivity) {
        // Test each level after a 50 mV set of the other sign, rising for a positive amplitude
        const double set = search.center + (search.amplitude < 0 ? 0.05 : -0.05);
        values.push_back(set);
        for (double level : levels) {
            values.push_back(level);
            values.push_back(set);
        }
        values.pop_back();
        for (size_t n = 0; n < values.size(); ++n)
            change.push_back(edge(static_cast<int>(n)) - timing.lead);
    } else {
        // Step across the center at the tried offset from each clock edge, up then down
        if (!(search.amplitude > 0))
            throw std::invalid_argument("search " + search.name + " needs a positive amplitude");
        if (search.low - timing.ramp < -timing.period / 2 || search.high + timing.ramp > timing.period / 2)
            throw std::invalid_argument("search " + search.name + " tries offsets beyond half a period");
        values.push_back(search.center - search.amplitude);
        change.push_back(edge(0) - timing.lead);
        int cycle = 1;
        for (double level : levels) {
            values.push_back(search.center + search.amplitude);
            change.push_back(edge(cycle++) + level);
            values.push_back(search.center - search.amplitude);
            change.push_back(edge(cycle++) + level);
        }
    }

    Drive drive;
    drive.cycles = search_cycles(search, levels.size());
    drive.time.push_back(0.0);
    drive.value.push_back(values.front());
    for (size_t n = 1; n < values.size(); ++n) {
        drive.time.push_back(change[n] - timing.ramp / 2);
        drive.value.push_back(values[n - 1]);
        drive.time.push_back(change[n] + timing.ramp / 2);
        drive.value.push_back(values[n]);
    }
    drive.time.push_back(edge(drive.cycles) + timing.period);
    drive.value.push_back(values.back());
    if (drive.time[1] <= 0)
        throw std::invalid_argument("first clock edge too early for the input lead time");
    return drive;
}

void update_search(Search& search, const SearchTiming& timing, const Trace& q, const std::vector<double>& clock_edges,
                   double vdd) {
    const auto levels = search_levels(search, timing.levels, timing.ends);
    const int count = static_cast<int>(levels.size());
    const int cycles = search_cycles(search, levels.size());

    // Match each cycle to its measured clock edge
    std::vector<double> edges;
    double shift = 0;
    for (int n = 0; n < cycles; ++n) {
        const double nominal = timing.first_edge + n * timing.period;
        double nearest = std::numeric_limits<double>::infinity();
        for (double t : clock_edges)
            if (std::fabs(t - nominal) < std::fabs(nearest - nominal))
                nearest = t;
        if (!(std::fabs(nearest - nominal) < timing.period / 4))
            throw std::runtime_error("no clock edge near cycle " + std::to_string(n) + " for " + search.name);
        edges.push_back(nearest);
        shift += nearest - nominal;
    }
    shift /= cycles;
    auto high_at = [&](int n, double delay) { return q.at(edges[n] + delay) > vdd / 2; };

    // Count the levels below the answer, separately for each direction of test
    int below_low = 0;
    int below_high = 0;
    if (search.kind == SearchKind::sensitivity) {
        // Either way q reads high at the check only above the answer: a rising level settled in time, or a
        // falling one did not
        if (search.amplitude == 0)
            throw std::invalid_argument("sensitivity search " + search.name + " needs a direction");
        for (int i = 0; i < count; ++i)
            below_low += high_at(2 * i + 1, timing.settle_check) ? 0 : 1;
        below_high = below_low;
    } else {
        int up = 0;
        int down = 0;
        for (int i = 0; i < count; ++i) {
            up += high_at(2 * i + 1, timing.decision_check) ? 1 : 0;
            down += high_at(2 * i + 2, timing.decision_check) ? 0 : 1;
        }
        below_low = std::min(up, down);
        below_high = std::max(up, down);
        search.shift = shift;
    }

    // Narrow the bracket, or move it when the answer lies outside both ends. Decisions near the trip
    // depend on the slicer's history by a few tenths of a mV, so a bracket that has narrowed past that
    // can find the answer just outside itself. It then doubles and centres on the end that was passed.
    const double width = search.high - search.low;
    if (!timing.ends) {
        search.low = below_low > 0 ? levels[below_low - 1] : search.low;
        search.high = below_high < count ? levels[below_high] : search.high;
    } else if (below_high == 0) {
        search.high = search.low + width;
        search.low -= width;
        ++search.expansions;
    } else if (below_low == count) {
        search.low = search.high - width;
        search.high += width;
        ++search.expansions;
    } else {
        search.low = levels[std::max(below_low, 1) - 1];
        search.high = levels[std::min(below_high, count - 1)];
    }
    if (search.expansions > 8)
        throw std::runtime_error("search " + search.name + " moved its bracket more than 8 times");
}

std::vector<SlicerSite> read_sites(const std::string& text, const std::string& source) {
    std::vector<SlicerSite> sites;
    std::istringstream stream(text);
    std::string line;
    size_t number = 0;
    while (std::getline(stream, line)) {
        ++number;
        const auto words = split(line);
        if (words.empty())
            continue;
        const std::string where = source + ":" + std::to_string(number) + ": ";
        if (words.size() != 5 && words.size() != 6)
            throw std::runtime_error(where + "a site is: name refp refn code light|real [trip]");
        SlicerSite site;
        site.name = words[0];
        long code = 0;
        if (!parse_number(words[1], site.refp) || !parse_number(words[2], site.refn) || !parse_integer(words[3], code) ||
            code < 0 || code > 63)
            throw std::runtime_error(where + "references must be numbers and the code 0 to 63");
        site.code = static_cast<int>(code);
        if (words[4] != "light" && words[4] != "real")
            throw std::runtime_error(where + "the load is light or real, not '" + words[4] + "'");
        site.real_load = words[4] == "real";
        if (words.size() == 6 && !parse_number(words[5], site.trip))
            throw std::runtime_error(where + "'" + words[5] + "' is not a trip point");
        sites.push_back(site);
    }
    if (sites.empty())
        throw std::runtime_error(source + ": no slicer sites");
    return sites;
}

SearchPlan plan_searches(const std::vector<SlicerSite>& sites, PlanKind kind) {
    SearchPlan plan;
    for (const auto& site : sites) {
        Search search;
        search.name = site.name;
        if (kind == PlanKind::trip) {
            // Span the reference difference, 40 mV below and 60 mV above, because the reference pair's
            // common mode scales the threshold at the slow corners. Each trim step moves the trip up to 3 mV,
            // up for codes 1 to 31 and down for 33 to 63, so the bracket widens on that side only. The set
            // before each test stays 3 mV a step further down at every code, because its distance from the
            // trip moves the next decision by up to a mV.
            const double difference = site.refp - site.refn;
            const double widening = 0.003 * (site.code % 32);
            const bool down = site.code >= 32;
            search.low = difference - 0.04 - (down ? widening : 0.0);
            search.high = difference + 0.06 + (down ? 0.0 : widening);
            search.center = difference - 0.02 - widening;
            search.amplitude = 1;
            plan.searches.push_back(search);
            plan.instances.push_back(site);
        } else if (kind == PlanKind::sensitivity) {
            // Rising and falling tests 4 mV either side of the trip, each on its own slicer
            for (const char* direction : {"_up", "_down"}) {
                search.name = site.name + direction;
                search.low = site.trip - 0.004;
                search.high = site.trip + 0.004;
                search.center = site.trip;
                search.amplitude = direction[1] == 'u' ? 1 : -1;
                plan.searches.push_back(search);
                SlicerSite instance = site;
                instance.name = search.name;
                plan.instances.push_back(instance);
            }
        } else {
            // Steps of 5 mV across the trip, tried from 30 ps before to 40 ps after the clock edge
            search.kind = SearchKind::aperture;
            search.low = -30e-12;
            search.high = 40e-12;
            search.center = site.trip;
            search.amplitude = 0.005;
            plan.searches.push_back(search);
            plan.instances.push_back(site);
        }
    }
    return plan;
}

std::string site_netlist(const std::vector<SlicerSite>& sites) {
    std::ostringstream text;
    text << std::setprecision(9);
    for (const auto& site : sites) {
        const auto& n = site.name;
        text << "X" << n << " ckx ck_" << n << " inp_" << n << " inn_" << n << " q_" << n;
        for (int bit = 5; bit >= 0; --bit)
            text << ((site.code >> bit) & 1 ? " vdd" : " 0");
        text << " vdd 0 " << (site.real_load ? "slicer_real" : "slicer_light") << " refp=" << site.refp
             << " refn=" << site.refn << "\n";
    }
    return text.str();
}

double search_estimate(const Search& search) {
    const double middle = (search.low + search.high) / 2;
    if (search.kind == SearchKind::aperture)
        return middle - search.shift;
    return middle;
}

double search_resolution(const Search& search) {
    return (search.high - search.low) / 2;
}

namespace {

const int trim_knots[] = {0, 1, 2, 4, 8, 16, 31};

// Monotonic cubic through the points, Fritsch and Carlson
double monotonic_cubic(const std::vector<double>& x, const std::vector<double>& y, double at) {
    const size_t n = x.size();
    std::vector<double> slope(n - 1);
    for (size_t i = 0; i + 1 < n; ++i)
        slope[i] = (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
    std::vector<double> tangent(n);
    tangent[0] = slope[0];
    tangent[n - 1] = slope[n - 2];
    for (size_t i = 1; i + 1 < n; ++i)
        tangent[i] = slope[i - 1] * slope[i] <= 0 ? 0.0 : (slope[i - 1] + slope[i]) / 2;
    for (size_t i = 0; i + 1 < n; ++i) {
        if (slope[i] == 0) {
            tangent[i] = tangent[i + 1] = 0;
            continue;
        }
        const double a = tangent[i] / slope[i];
        const double b = tangent[i + 1] / slope[i];
        const double length = std::hypot(a, b);
        if (length > 3) {
            tangent[i] = 3 * a / length * slope[i];
            tangent[i + 1] = 3 * b / length * slope[i];
        }
    }
    size_t i = 0;
    while (i + 2 < n && at > x[i + 1])
        ++i;
    const double h = x[i + 1] - x[i];
    const double t = (at - x[i]) / h;
    const double t2 = t * t;
    const double t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y[i] + (t3 - 2 * t2 + t) * h * tangent[i] + (-2 * t3 + 3 * t2) * y[i + 1] +
           (t3 - t2) * h * tangent[i + 1];
}

std::vector<double> interpolated_trim(const std::vector<std::pair<int, double>>& trips) {
    auto find = [&](int code) {
        for (const auto& [measured, trip] : trips)
            if (measured == code)
                return trip;
        throw std::runtime_error("trim code " + std::to_string(code) + " was not measured");
    };
    for (const auto& [code, trip] : trips)
        if (code < 0 || code > 63 || !std::isfinite(trip))
            throw std::runtime_error("trim code " + std::to_string(code) + " out of range or not a number");
    const double zero = find(0);
    std::vector<double> curve(64, 0.0);
    for (int sign = 0; sign < 2; ++sign) {
        std::vector<double> x;
        std::vector<double> y;
        for (int magnitude : trim_knots) {
            x.push_back(magnitude);
            y.push_back(magnitude == 0 ? 0.0 : find(sign * 32 + magnitude) - zero);
        }
        for (int magnitude = 0; magnitude < 32; ++magnitude)
            curve[sign * 32 + magnitude] = monotonic_cubic(x, y, magnitude);
    }
    return curve;
}

}  // namespace

std::vector<double> trim_curve(const std::vector<std::pair<int, double>>& trips) {
    auto curve = interpolated_trim(trips);
    double origin = 0;
    for (const auto& [code, trip] : trips)
        if (code == 0)
            origin = trip;
    for (const auto& [code, trip] : trips)
        curve[code] = trip - origin;
    return curve;
}

std::vector<std::pair<int, double>> trim_check(const std::vector<std::pair<int, double>>& trips) {
    const auto curve = interpolated_trim(trips);
    double origin = 0;
    for (const auto& [code, trip] : trips)
        if (code == 0)
            origin = trip;
    std::vector<std::pair<int, double>> checks;
    for (const auto& [code, trip] : trips) {
        const int magnitude = code % 32;
        bool knot = false;
        for (int k : trim_knots)
            knot = knot || k == magnitude;
        if (!knot)
            checks.push_back({code, curve[code] - (trip - origin)});
    }
    return checks;
}

}  // namespace gyre

// Decision path timing, capture flop and slack
#include "decision.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "text.hpp"

namespace gyre::decision {

namespace {

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::vector<double> rising(const Trace& trace, double vdd) { return crossings(trace, vdd / 2, Edge::rising); }

const Search& find_search(const std::vector<Search>& searches, const std::string& name) {
    for (const auto& search : searches)
        if (search.name == name)
            return search;
    throw std::runtime_error("no threshold search for the " + name + " slicer");
}

}  // namespace

std::vector<Move> moves(const Trace& trace, double level) {
    std::vector<Move> out;
    for (double t : crossings(trace, level, Edge::rising))
        out.push_back({t, 1});
    for (double t : crossings(trace, level, Edge::falling))
        out.push_back({t, -1});
    std::sort(out.begin(), out.end(), [](const Move& a, const Move& b) { return a.time < b.time; });
    return out;
}

Limits flop_limits(std::vector<Probe> probes, double pushout) {
    // Find the fastest capture of each value
    double fastest[2] = {0, 0};
    bool seen[2] = {false, false};
    for (const auto& probe : probes) {
        if (!probe.moved)
            continue;
        const int side = probe.took_new ? 1 : 0;
        fastest[side] = seen[side] ? std::min(fastest[side], probe.delay) : probe.delay;
        seen[side] = true;
    }
    auto clean = [&](const Probe& probe) {
        return !probe.moved || probe.delay <= pushout * fastest[probe.took_new ? 1 : 0];
    };

    // Walk in from the early end for setup and from the late end for hold
    std::sort(probes.begin(), probes.end(), [](const Probe& a, const Probe& b) { return a.offset < b.offset; });
    bool has_setup = false, has_hold = false;
    Limits limits{0, 0};
    for (const auto& probe : probes) {
        if (!probe.took_new || !clean(probe))
            break;
        limits.setup = -probe.offset;
        has_setup = true;
    }
    for (auto it = probes.rbegin(); it != probes.rend(); ++it) {
        if (it->took_new || !clean(*it))
            break;
        limits.hold = it->offset;
        has_hold = true;
    }
    if (!has_setup || !has_hold)
        throw std::runtime_error("the toggle ramp did not find the flop's setup and hold time");
    return limits;
}

RampPlan plan_ramp(const Waveform& still, double vdd, const Ramp& ramp, double period4) {
    auto edges_a = rising(still.trace("xprobe.clk4_loc"), vdd);
    const auto edges_b = rising(still.trace("xprobe.clk4b_loc"), vdd);
    edges_a.erase(std::remove_if(edges_a.begin(), edges_a.end(), [](double t) { return t <= 700 * ps; }),
                  edges_a.end());
    if (edges_a.empty() || edges_b.empty())
        throw std::runtime_error("the probe demux's clocks do not run");
    const double first_a = edges_a.front();
    const auto later_b = std::upper_bound(edges_b.begin(), edges_b.end(), first_a);
    if (later_b == edges_b.end())
        throw std::runtime_error("no clk4b edge after the first clk4 edge");
    const double offset_b = *later_b - first_a;

    // Toggle at each clk4 edge, between the windows and at each clk4b edge, so each flop takes alternate values
    RampPlan plan;
    for (int k = 0; k < ramp.tests; ++k) {
        const double shift = ramp.first + k * ramp.step;
        const double edge_a = first_a + k * period4;
        plan.toggles.push_back(edge_a + shift);
        plan.toggles.push_back(edge_a + (ramp.last() + offset_b + ramp.first) / 2);
        plan.toggles.push_back(edge_a + offset_b + shift);
    }
    plan.stop = first_a + ramp.tests * period4 + 150 * ps;
    return plan;
}

std::map<std::string, Limits> capture_limits(const Waveform& wave, double vdd, const Ramp& ramp) {
    const double half = vdd / 2;
    const auto data = moves(wave.trace("d"), half);
    std::map<std::string, Limits> limits;
    for (const auto& [flop, clock, slave] :
         {std::tuple<std::string, std::string, std::string>{"a", "xprobe.clk4_loc", "xprobe.a_s"},
          {"b", "xprobe.clk4b_loc", "xprobe.b_s"}}) {
        const auto output = wave.trace(slave);
        const auto outs = moves(output, half);
        std::map<int, std::vector<Probe>> probes;
        for (double edge : rising(wave.trace(clock), vdd)) {
            // Take the edges with exactly one toggle in the ramp's window
            const Move* near = nullptr;
            int count = 0;
            for (const auto& move : data)
                if (move.time - edge > ramp.first - 5 * ps && move.time - edge < ramp.last() + 5 * ps) {
                    near = &move;
                    ++count;
                }
            if (count != 1)
                continue;

            const double settle = edge + 110 * ps;
            Probe probe{near->time - edge, (output.at(settle) > half) == (near->sense > 0), false, 0};
            for (const auto& move : outs)
                if (move.time > edge && move.time < settle) {
                    probe.moved = true;
                    probe.delay = move.time - edge;
                }
            probes[near->sense].push_back(probe);
        }
        for (int sense : {1, -1}) {
            const std::string key = flop + (sense > 0 ? "+" : "-");
            try {
                limits[key] = flop_limits(probes[sense]);
            } catch (const std::exception& error) {
                throw std::runtime_error("flop " + key + ": " + error.what());
            }
        }
    }
    return limits;
}

std::string write_limits(const std::map<std::string, Limits>& limits) {
    std::ostringstream text;
    text.precision(9);
    for (const auto& [key, value] : limits)
        text << key << ' ' << value.setup / ps << ' ' << value.hold / ps << '\n';
    return text.str();
}

std::map<std::string, Limits> read_limits(const std::string& text, const std::string& source) {
    std::map<std::string, Limits> limits;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        const auto words = split(line);
        if (words.empty())
            continue;
        double setup, hold;
        if (words.size() != 3 || !parse_number(words[1], setup) || !parse_number(words[2], hold))
            throw std::runtime_error(source + ": cannot read '" + line + "'");
        limits[words[0]] = {setup * ps, hold * ps};
    }
    for (const char* key : {"a+", "a-", "b+", "b-"})
        if (!limits.count(key))
            throw std::runtime_error(source + ": no limits for flop " + key);
    return limits;
}

std::string toggle_source(const std::vector<double>& toggles, double vdd, const Timing& timing) {
    std::string text = "Vd d_drv 0 pwl(0 0";
    double level = 0;
    for (double when : toggles) {
        const double start = when - timing.edge / 2;
        text += format(" %.2fp", start / ps) + format(" %g", level);
        level = vdd - level;
        text += format(" %.2fp", (start + timing.edge) / ps) + format(" %g", level);
    }
    return text + ")\n";
}

std::string input_sources(const std::vector<double>& levels_mv, const Timing& timing) {
    std::string plus = "Voutp outp_drv 0 pwl(0 0.5", minus = "Voutn outn_drv 0 pwl(0 0.5";
    double previous = 0;
    for (std::size_t n = 0; n < levels_mv.size(); ++n) {
        const double level = levels_mv[n];
        if (level == previous)
            continue;
        const double change = timing.first_sample() + n * timing.period - timing.period / 4;
        for (const auto& [when, value] : {std::pair{change - timing.input_edge / 2, previous},
                                          std::pair{change + timing.input_edge / 2, level}}) {
            plus += format(" %.2fp", when / ps) + format(" %.4f", 0.5 + value / 2000);
            minus += format(" %.2fp", when / ps) + format(" %.4f", 0.5 - value / 2000);
        }
        previous = level;
    }
    return plus + ")\n" + minus + ")\n";
}

std::vector<double> phase_samples(const Trace& clock, double vdd, double shift, std::size_t count,
                                  const Timing& timing) {
    const double first = timing.first_sample() + shift;
    std::vector<double> samples(count, -1);
    for (double edge : rising(clock, vdd)) {
        const long n = std::lround((edge - first) / timing.period);
        if (n < 0 || n >= static_cast<long>(count))
            continue;
        if (std::fabs(edge - (first + n * timing.period)) > 20 * ps)
            throw std::runtime_error(format("clock edge at %.1f ps is off the input's flat top", edge / ps));
        samples[n] = edge;
    }
    for (double edge : samples)
        if (edge < 0)
            throw std::runtime_error("a sample of the pattern has no clock edge");
    return samples;
}

std::vector<Search> start_searches(double d_mv, double e_mv, double margin_mv, double share) {
    std::vector<Search> searches;
    for (const auto& [name, nominal] : {std::pair<std::string, double>{"hi", d_mv}, {"lo", -d_mv}, {"err", e_mv}}) {
        const double width = margin_mv + share * std::fabs(nominal);
        searches.push_back(
            {name, nominal, nominal - width, nominal + width, nominal - width, nominal + width, width});
    }
    return searches;
}

void narrow_searches(std::vector<Search>& searches, const std::map<std::string, double>& predicted_mv, int steps,
                     int full_steps) {
    if (steps < 1 || steps > full_steps || full_steps > 30)
        throw std::invalid_argument("cannot narrow a bisection of " + std::to_string(full_steps) + " steps to " +
                                    std::to_string(steps));
    const long cells = 1L << full_steps, kept = 1L << steps;
    for (auto& s : searches) {
        const auto found = predicted_mv.find(s.name);
        if (found == predicted_mv.end() || !std::isfinite(found->second))
            throw std::runtime_error("no predicted threshold for the " + s.name + " slicer");
        const double bottom = s.nominal - s.reach, cell = 2 * s.reach / cells;
        const long first = std::clamp(std::lround((found->second - bottom) / cell) - kept / 2, 0L, cells - kept);
        s.low = s.start_low = bottom + first * cell;
        s.high = s.start_high = bottom + (first + kept) * cell;
    }
}

bool inside(const Search& search) { return search.low > search.start_low && search.high < search.start_high; }

std::string write_searches(const std::vector<Search>& searches) {
    std::ostringstream text;
    text.precision(12);
    for (const auto& s : searches)
        text << s.name << ' ' << s.nominal << ' ' << s.low << ' ' << s.high << ' ' << s.start_low << ' '
             << s.start_high << ' ' << s.reach << '\n';
    return text.str();
}

std::vector<Search> read_searches(const std::string& text, const std::string& source) {
    std::vector<Search> searches;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        const auto words = split(line);
        if (words.empty())
            continue;
        Search s;
        s.name = words[0];
        if (words.size() != 7 || !parse_number(words[1], s.nominal) || !parse_number(words[2], s.low) ||
            !parse_number(words[3], s.high) || !parse_number(words[4], s.start_low) ||
            !parse_number(words[5], s.start_high) || !parse_number(words[6], s.reach) || !(s.low < s.high) ||
            !(s.start_low <= s.low && s.high <= s.start_high) || !(s.reach > 0))
            throw std::runtime_error(source + ": cannot read '" + line + "'");
        searches.push_back(s);
    }
    if (searches.empty())
        throw std::runtime_error(source + ": no threshold searches");
    return searches;
}

std::vector<double> search_levels(const std::vector<Search>& searches, double overdrive_mv) {
    // Start each trial from the far side of the first bracket
    std::vector<double> levels{0};
    for (const auto& s : searches) {
        levels.push_back(s.nominal - (s.reach + overdrive_mv));
        levels.push_back(s.trial());
    }
    levels.push_back(0);
    return levels;
}

void update_searches(std::vector<Search>& searches, const Waveform& wave, double vdd, double overdrive_mv,
                     const Timing& timing) {
    const auto levels = search_levels(searches, overdrive_mv);
    const auto samples = phase_samples(wave.trace("ck0"), vdd, 0, levels.size(), timing);
    for (std::size_t i = 0; i < searches.size(); ++i) {
        auto& s = searches[i];
        const auto q = wave.trace("q" + s.name + "e");
        const double edge = samples[2 + 2 * i];
        const bool before = q.at(edge - 5 * ps) > vdd / 2;
        const bool after = q.at(edge + 110 * ps) > vdd / 2;
        if (before)
            throw std::runtime_error("the " + s.name + " slicer did not start from the far side");

        // A trial that moved the decision lies beyond the threshold
        if (after != before)
            s.high = s.trial();
        else
            s.low = s.trial();
    }
}

double found_threshold(const std::vector<Search>& searches, const std::string& name) {
    const auto& s = find_search(searches, name);
    if (!inside(s))
        throw std::runtime_error("the " + name + " slicer's threshold is outside" + format(" %.0f", s.start_low) +
                                 format(" to %.0f mV", s.start_high));
    return (s.low + s.high) / 2;
}

Pattern pattern_levels(const std::vector<std::string>& entries, const std::vector<Search>& searches,
                       double overdrive_mv) {
    Pattern pattern;
    for (const auto& entry : entries) {
        double level;
        if (parse_number(entry, level)) {
            pattern.levels.push_back(level);
            pattern.slow.emplace_back();
            continue;
        }
        const char sign = entry.empty() ? ' ' : entry.back();
        if (sign != '+' && sign != '-')
            throw std::runtime_error("pattern entry '" + entry + "' is neither a level nor a slicer and sign");
        const std::string name = entry.substr(0, entry.size() - 1);
        pattern.levels.push_back(found_threshold(searches, name) + (sign == '+' ? overdrive_mv : -overdrive_mv));
        pattern.slow.push_back(name);
    }
    return pattern;
}

PathFigures path_figures(const Waveform& wave, double vdd, const Pattern& pattern,
                         const std::vector<Search>& searches, const std::map<std::string, Limits>& limits,
                         const Timing& timing, int skip) {
    const double half = vdd / 2;
    const std::size_t count = pattern.levels.size();
    if (count < static_cast<std::size_t>(skip) + 3)
        throw std::runtime_error("the pattern is too short");
    const double hi = found_threshold(searches, "hi"), lo = found_threshold(searches, "lo"),
                 err = found_threshold(searches, "err");
    const std::vector<std::pair<std::string, std::string>> phases{{"even", "ck0"}, {"odd", "ck180"}};

    // Clock to q of every slicer decision
    std::map<std::string, std::vector<double>> samples;
    std::vector<double> tq_all, tq_slow;
    for (const auto& [phase, clock] : phases) {
        samples[phase] =
            phase_samples(wave.trace(clock), vdd, phase == "even" ? 0 : timing.period / 2, count, timing);
        const auto& edges = samples[phase];
        for (const std::string name : {"hi", "lo", "err"}) {
            const auto outs = moves(wave.trace("x" + phase + ".q" + name), half);
            for (std::size_t k = skip; k + 1 < count; ++k) {
                double last = -1;
                for (const auto& move : outs)
                    if (move.time > edges[k] && move.time < edges[k + 1])
                        last = move.time;
                if (last < 0)
                    continue;
                tq_all.push_back(last - edges[k]);
                if (pattern.slow[k] == name)
                    tq_slow.push_back(last - edges[k]);
            }
        }
    }
    if (tq_slow.empty())
        throw std::runtime_error("no 5 mV decision changed a slicer output");
    PathFigures figures;
    figures.tq_slow = *std::max_element(tq_slow.begin(), tq_slow.end());
    figures.tq_min = *std::min_element(tq_all.begin(), tq_all.end());

    struct Stream {
        std::string name, node, demux;
        double threshold;
    };
    const std::vector<Stream> streams{
        {"bit", "bit", "xdbit", 0}, {"hi", "qhid", "xdhi", hi}, {"err", "qerrd", "xderr", err}};
    constexpr double none = std::numeric_limits<double>::quiet_NaN();
    std::map<std::string, std::vector<double>> setups, holds, settles, delays;
    for (const auto& [phase, clock] : phases) {
        const auto& edges = samples[phase];
        for (const auto& stream : streams) {
            const auto data = wave.trace("x" + phase + "." + stream.node);
            const auto changes = moves(data, half);
            const std::string demux = "x" + phase + "." + stream.demux;
            const auto slave_a = wave.trace(demux + ".a_s");
            const auto slave_b = wave.trace(demux + ".b_s");
            std::vector<std::pair<double, std::string>> captures;
            for (double t : rising(wave.trace("x" + phase + "." + stream.demux + ".clk4_loc"), vdd))
                captures.push_back({t, "a"});
            for (double t : rising(wave.trace("x" + phase + "." + stream.demux + ".clk4b_loc"), vdd))
                captures.push_back({t, "b"});
            std::sort(captures.begin(), captures.end());

            // Take the changes each decision makes, from its own fastest q to the next decision's. The windows
            // must not overlap: a late change after the next clock edge is still this decision's, and counting
            // it as the next one's first change turned a late bit into a hold failure.
            std::vector<std::vector<Move>> own(count);
            for (std::size_t k = 0; k < count; ++k) {
                const double start = edges[k] + figures.tq_min;
                const double end = k + 1 < count ? edges[k + 1] + figures.tq_min : wave.time().back();
                for (const auto& move : changes)
                    if (move.time > start && move.time <= end)
                        own[k].push_back(move);
            }

            // Setup slack runs from the decision's last change to the capture edge, less the flop's
            // setup time for that data sense. Hold slack runs from the capture edge to the next
            // decision's first change, less the flop's hold time for its sense.
            auto limit = [&](const std::string& flop, int sense) {
                return limits.at(flop + (sense > 0 ? "+" : "-"));
            };
            auto slack = [&](std::size_t k, double when, const std::string& flop) {
                std::pair<double, double> out{none, none};
                if (!own[k].empty())
                    out.first = when - own[k].back().time - limit(flop, own[k].back().sense).setup;
                if (!own[k + 1].empty())
                    out.second = own[k + 1].front().time - when - limit(flop, own[k + 1].front().sense).hold;
                return out;
            };

            // Consecutive capture edges take consecutive decisions. The edge that takes the first
            // decision is the one of three candidates that gives the best worst slack.
            const std::string where = phase + " " + stream.name;
            long base = -1;
            for (std::size_t i = 0; i < captures.size(); ++i)
                if (captures[i].first > edges[skip]) {
                    base = static_cast<long>(i);
                    break;
                }
            if (base < 0)
                throw std::runtime_error(where + ": no capture edge after the first decision");
            bool found = false;
            double best = 0;
            std::vector<std::pair<std::size_t, long>> best_pairs;
            for (long shift : {-1L, 0L, 1L}) {
                std::vector<std::pair<std::size_t, long>> pairs;
                for (std::size_t k = skip; k + 1 < count; ++k) {
                    const long index = base + static_cast<long>(k) - skip + shift;
                    if (index >= 0 && index < static_cast<long>(captures.size()))
                        pairs.push_back({k, index});
                }
                if (pairs.size() + 2 < count - skip)
                    continue;
                double worst = 1e300;
                for (const auto& [k, index] : pairs) {
                    const auto [setup, hold] = slack(k, captures[index].first, captures[index].second);
                    if (!std::isnan(setup))
                        worst = std::min(worst, setup);
                    if (!std::isnan(hold))
                        worst = std::min(worst, hold);
                }
                if (!found || worst > best) {
                    found = true;
                    best = worst;
                    best_pairs = pairs;
                }
            }
            if (!found)
                throw std::runtime_error(where + ": too few capture edges");

            // A capture is judged by what its flop holds, read from the slave three quarters of a UI after the
            // edge, well after its clock to q and before it can take the next word; the flop's own setup and
            // hold limits are in the slacks
            for (const auto& [k, index] : best_pairs) {
                const auto& [when, flop] = captures[index];
                const double level = pattern.levels[k];
                const bool want = stream.name == "bit" ? ((level > hi) != (level > lo)) : level > stream.threshold;
                const double held = when + 0.75 * timing.period;
                const auto& slave = flop == "a" ? slave_a : slave_b;
                if ((slave.at(held) > half) != want) {
                    ++figures.errors;
                    std::fprintf(stderr, "decision: %s: flop %s holds the wrong value for the decision at %.1f ps (%.1f mV)\n",
                                 where.c_str(), flop.c_str(), edges[k] / ps, level);
                }
                const auto [setup, hold] = slack(k, when, flop);
                if (!std::isnan(setup)) {
                    setups[stream.name].push_back(setup);
                    settles[stream.name].push_back(setup + own[k].back().time - edges[k]);
                }
                if (!std::isnan(hold))
                    holds[stream.name].push_back(hold);
                delays[stream.name].push_back(when - edges[k]);
            }
        }
    }
    for (const auto& stream : streams) {
        const auto& name = stream.name;
        if (setups[name].empty() || holds[name].empty())
            throw std::runtime_error("the " + name + " streams never changed across a capture");
        figures.setup[name] = *std::min_element(setups[name].begin(), setups[name].end());
        figures.hold[name] = *std::min_element(holds[name].begin(), holds[name].end());
        figures.capture_delay[name] = {*std::min_element(delays[name].begin(), delays[name].end()),
                                       *std::max_element(delays[name].begin(), delays[name].end())};
    }
    figures.err_settle = *std::min_element(settles["err"].begin(), settles["err"].end());
    return figures;
}

}  // namespace gyre::decision

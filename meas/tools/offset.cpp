// Mismatch bench: drawn netlists, search decks, trip points and figures
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "cli.hpp"
#include "offset.hpp"
#include "text.hpp"
#include "waveform.hpp"

namespace offset = gyre::offset;

namespace {

const char* tool = "offset";

const std::array<const char*, 6> slicer_names{"even_hi", "even_lo", "even_err", "odd_hi", "odd_lo", "odd_err"};
enum Kind { upper, lower, error };
Kind kind_of(int slicer) { return static_cast<Kind>(slicer % 3); }

// Shift of the trip point a trim code, used only to centre each search
const double nominal_trim_step = 1.4e-3;

// Searches of each stage: the first cycle wakes the slicer, and each later one halves the step. Offsets at
// trim 0 start at the DAC's setting and reach 64 mV either way within a 0.5 mV bracket. Trim codes start
// at the measured trim-0 trip point plus the nominal step and reach 32 mV within 0.5 mV, because the error
// slicers' trim moves up to 1.9 mV a code and the step limit is 3 mV. Checks start at the
// intended threshold and reach 16 mV within 0.5 mV, and a miss beyond that is kept as a bound.
const double first_edge = 100e-12;
// Each search follows four clock cycles with the search held, from the operating point, so that the slicer
// and its trim come near the state that the running clock holds them in (runs/offset.md).
struct Timing {
    double range;
    int cycles;
    int warmup;
};
Timing timing_of(const std::string& stage) {
    if (stage == "offsets")
        return {0.064, 9, 4};
    if (stage == "trims")
        return {0.032, 8, 4};
    if (stage == "check")
        return {0.016, 7, 4};
    throw std::invalid_argument("--stage must be offsets, trims or check");
}

std::string instance_name(long seed, int slicer) {
    return "s" + std::to_string(seed) + "_" + slicer_names[slicer];
}

// Slicer index from an instance name s<seed>_<slicer>
int slicer_of(const std::string& instance) {
    const std::string name = instance.substr(instance.find('_') + 1);
    for (int s = 0; s < 6; ++s)
        if (name == slicer_names[s])
            return s;
    throw std::runtime_error("no slicer in the name " + instance);
}

std::vector<long> seeds_of(const gyre::Options& options) {
    std::vector<long> seeds;
    for (const auto& word : options.list("seeds")) {
        long seed = 0;
        if (!gyre::parse_integer(word, seed) || seed < 0)
            throw std::invalid_argument("seed '" + word + "' is not a whole number");
        seeds.push_back(seed);
    }
    if (seeds.empty())
        throw std::invalid_argument("no seeds given");
    return seeds;
}

std::vector<int> levels_of(const gyre::Options& options) {
    std::vector<int> levels;
    for (const auto& word : options.list("levels"))
        levels.push_back(std::stoi(word));
    if (levels.empty())
        throw std::invalid_argument("no outer levels given");
    return levels;
}

int trim_of_pins(int pins) {
    return pins & 32 ? -(pins & 31) : pins;
}

// Threshold DAC at the corner: code, vdp, vdn, vep, ven
struct Dac {
    std::array<std::array<double, 4>, 128> level{};

    static Dac read(const std::string& path) {
        Dac dac;
        std::set<long> seen;
        for (const auto& [line, words] : gyre::word_lines(gyre::read_text(path))) {
            long code = 0;
            std::array<double, 4> values{};
            bool ok = words.size() == 5 && gyre::parse_integer(words[0], code) && code >= 0 && code < 128;
            for (size_t i = 0; ok && i < 4; ++i)
                ok = gyre::parse_number(words[i + 1], values[i]);
            if (!ok)
                throw std::runtime_error(path + ": unreadable line '" + line + "'");
            dac.level[code] = values;
            seen.insert(code);
        }
        if (seen.size() != 128)
            throw std::runtime_error(path + ": " + std::to_string(seen.size()) + " codes, not 128");
        return dac;
    }
    double d(int code) const { return level[code][0] - level[code][1]; }
    double e(int pins) const { return level[pins][2] - level[pins][3]; }

    int nearest_d(double target) const {
        int best = 0;
        for (int code = 1; code < 64; ++code)
            if (std::fabs(d(code) - target) < std::fabs(d(best) - target))
                best = code;
        return best;
    }
    int nearest_e(double target) const {
        int best = 0;
        for (int code = 1; code < 128; ++code)
            if (std::fabs(e(code) - target) < std::fabs(e(best) - target))
                best = code;
        return best;
    }
};

// One search: one instance of a drawn slicer at one threshold and trim code, static through the run
struct Step {
    std::string instance;
    std::string slicer;
    std::string label;
    double refp = 0.0;
    double refn = 0.0;
    int trim_pins = 0;
    double centre = 0.0;
    double intended = 0.0;
};

std::vector<Step> read_plan(const std::string& path) {
    std::vector<Step> plan;
    for (const auto& [line, words] : gyre::word_lines(gyre::read_text(path))) {
        Step step;
        long pins = 0;
        bool ok = words.size() == 8 && gyre::parse_number(words[3], step.refp) &&
                  gyre::parse_number(words[4], step.refn) && gyre::parse_integer(words[5], pins) &&
                  gyre::parse_number(words[6], step.centre) && gyre::parse_number(words[7], step.intended);
        if (!ok)
            throw std::runtime_error(path + ": unreadable plan line '" + line + "'");
        step.instance = words[0];
        step.slicer = words[1];
        step.label = words[2];
        step.trim_pins = static_cast<int>(pins);
        plan.push_back(step);
    }
    if (plan.empty())
        throw std::runtime_error(path + ": empty plan");
    return plan;
}

offset::Schedule schedule(const std::string& stage) {
    const Timing timing = timing_of(stage);
    return offset::Schedule(first_edge, {{timing.range, timing.cycles}}, timing.warmup);
}

// Codes found by the training, one line a seed and level
struct Trained {
    int d = 0;
    int e_plus = 0;
    int e_minus = 0;
    std::array<int, 6> trim{};
};

std::map<std::pair<long, int>, Trained> read_codes(const std::string& path) {
    std::map<std::pair<long, int>, Trained> codes;
    for (const auto& [line, words] : gyre::word_lines(gyre::read_text(path))) {
        std::vector<long> values;
        for (const auto& word : words) {
            long value = 0;
            if (!gyre::parse_integer(word, value))
                throw std::runtime_error(path + ": unreadable codes line '" + line + "'");
            values.push_back(value);
        }
        if (values.size() != 11)
            throw std::runtime_error(path + ": codes line '" + line + "' does not have 11 values");
        Trained trained;
        trained.d = static_cast<int>(values[2]);
        trained.e_plus = static_cast<int>(values[3]);
        trained.e_minus = static_cast<int>(values[4]);
        for (int s = 0; s < 6; ++s)
            trained.trim[s] = static_cast<int>(values[5 + s]);
        codes[{values[0], static_cast<int>(values[1])}] = trained;
    }
    return codes;
}

// CTLE offsets of each seed in mV: seed, normal, cal
std::map<long, std::pair<double, double>> read_ctle(const std::string& path) {
    std::map<long, std::pair<double, double>> ctle;
    for (const auto& [line, words] : gyre::word_lines(gyre::read_text(path))) {
        long seed = 0;
        double normal = 0.0, cal = 0.0;
        if (words.size() != 3 || !gyre::parse_integer(words[0], seed) || !gyre::parse_number(words[1], normal) ||
            !gyre::parse_number(words[2], cal))
            throw std::runtime_error(path + ": unreadable CTLE line '" + line + "'");
        ctle[seed] = {normal, cal};
    }
    return ctle;
}

void draw(const gyre::Options& options) {
    const std::string circuits = options.text("circuits");
    const std::string slicer = offset::subckt_text(gyre::read_text(circuits + "/slicer.sp"), "slicer");
    const std::string trim = offset::subckt_text(gyre::read_text(circuits + "/trim_dac.sp"), "trim_dac");
    const std::string ctle = offset::subckt_text(gyre::read_text(circuits + "/ctle.sp"), "ctle");

    // Draw each seed's CTLE, then its six slicers, each slicer before its trim
    std::string netlist = "* Drawn copies of ctle, slicer and trim_dac, written by build/bin/offset draw\n";
    std::vector<offset::Draw> draws;
    int slicers = 0;
    for (long seed : seeds_of(options)) {
        offset::Normal normal(static_cast<uint64_t>(seed));
        netlist += offset::drawn_copy(ctle, "ctle_s" + std::to_string(seed), {}, normal, draws);
        for (int s = 0; s < 6; ++s) {
            const std::string name = instance_name(seed, s);
            netlist += offset::drawn_copy(slicer, "slicer_" + name, {{"trim_dac", "trim_dac_" + name}}, normal, draws);
            netlist += offset::drawn_copy(trim, "trim_dac_" + name, {}, normal, draws);
            ++slicers;
        }
    }
    gyre::write_text(options.text("netlist"), netlist);

    std::string record;
    for (const auto& entry : draws) {
        char line[160];
        std::snprintf(line, sizeof line, "%s %s %d %.6e\n", entry.circuit.c_str(), entry.device.c_str(), entry.nfin,
                      entry.delvtrand_v);
        record += line;
    }
    gyre::write_text(options.text("record"), record);
    gyre::print_figure("samples", slicers);
    gyre::print_figure("devices_drawn", static_cast<double>(draws.size()));
}

// Reference pair and DAC threshold of one slicer at a D and E pin code
struct Reference {
    double refp, refn;
};
Reference reference_of(const Dac& dac, Kind kind, int d, int e_pins);

// References at a level's nominal thresholds, D nearest half the level and E nearest the level or its negative
Reference level_reference(const Dac& dac, Kind kind, int level, bool minus = false) {
    return reference_of(dac, kind, dac.nearest_d(level * 1e-3 / 2), dac.nearest_e((minus ? -level : level) * 1e-3));
}

// Label of a trim-0 search at a level; the error slicer has one at E+ and one at E-
std::string zero_label(Kind kind, int level, bool minus = false) {
    const std::string label = "t0_h" + std::to_string(level);
    if (kind != error)
        return label;
    return label + (minus ? "_minus" : "_plus");
}

Reference reference_of(const Dac& dac, Kind kind, int d, int e_pins) {
    const auto& dl = dac.level[d];
    const auto& el = dac.level[e_pins];
    if (kind == upper)
        return {dl[0], dl[1]};
    if (kind == lower)
        return {dl[1], dl[0]};
    return {el[2], el[3]};
}

// Trip points of a plan by slicer and label; a check beyond the search's reach holds the farthest input tried
std::set<std::string> beyond_reach;
double widest_crossing = 0.0;

std::map<std::string, std::map<std::string, double>> read_trips(const std::string& path) {
    std::map<std::string, std::map<std::string, double>> trips;
    for (const auto& [line, words] : gyre::word_lines(gyre::read_text(path))) {
        double value = 0.0;
        if (words.size() != 6 || !gyre::parse_number(words[3], value))
            throw std::runtime_error(path + ": unreadable trip line '" + line + "'");
        double bracket = 0.0;
        if (!gyre::parse_number(words[4], bracket))
            throw std::runtime_error(path + ": unreadable trip line '" + line + "'");
        if (words[5] != "found")
            beyond_reach.insert(words[1] + " " + words[2]);
        else
            widest_crossing = std::max(widest_crossing, -bracket);
        trips[words[1]][words[2]] = value;
    }
    return trips;
}

double lookup(const std::map<std::string, std::map<std::string, double>>& trips, const std::string& instance,
              const std::string& label) {
    const auto slicer = trips.find(instance);
    if (slicer == trips.end())
        throw std::runtime_error("no trip points for " + instance);
    const auto found = slicer->second.find(label);
    if (found == slicer->second.end())
        throw std::runtime_error("no trip point " + label + " for " + instance);
    return found->second;
}

std::vector<Step> offsets_plan(const std::vector<long>& seeds, int base_level, const Dac& dac) {
    std::vector<Step> plan;
    for (long seed : seeds)
        for (int s = 0; s < 6; ++s) {
            const std::string name = instance_name(seed, s);
            const Kind kind = kind_of(s);
            for (int half = 0; half < (kind == error ? 2 : 1); ++half) {
                const Reference ref = level_reference(dac, kind, base_level, half == 1);
                const double threshold = ref.refp - ref.refn;
                const std::string label = zero_label(kind, base_level, half == 1);
                plan.push_back({name + "_" + label, name, label, ref.refp, ref.refn, 0, threshold, threshold});
            }
        }
    return plan;
}

std::vector<Step> trims_plan(const std::vector<long>& seeds, int base_level, const Dac& dac,
                             const std::map<std::string, std::map<std::string, double>>& offsets,
                             const std::vector<int>& knots) {
    std::vector<Step> plan;
    for (long seed : seeds)
        for (int s = 0; s < 6; ++s) {
            const std::string name = instance_name(seed, s);
            const Reference ref = level_reference(dac, kind_of(s), base_level);
            const double trip = lookup(offsets, name, zero_label(kind_of(s), base_level));
            for (int pins : knots) {
                const std::string label = "c" + std::to_string(pins);
                const double centre = trip + trim_of_pins(pins) * nominal_trim_step;
                plan.push_back({name + "_" + label, name, label, ref.refp, ref.refn, pins, centre,
                                ref.refp - ref.refn});
            }
        }
    return plan;
}

std::vector<Step> check_plan(const std::vector<long>& seeds, const std::vector<int>& levels, const Dac& dac,
                             const std::map<std::pair<long, int>, Trained>& codes,
                             const std::map<long, std::pair<double, double>>& ctle) {
    std::vector<Step> plan;
    for (long seed : seeds) {
        const auto found_ctle = ctle.find(seed);
        if (found_ctle == ctle.end())
            throw std::runtime_error("no CTLE offset for seed " + std::to_string(seed));
        const double ctle_v = found_ctle->second.first * 1e-3;
        for (int s = 0; s < 6; ++s) {
            const Kind kind = kind_of(s);
            const std::string name = instance_name(seed, s);

            // Data slicers at +-D, error slicers at E+ and at E-, each with its trained trim
            for (int level : levels) {
                // A die whose training failed at this level has nothing to check there
                const auto found = codes.find({seed, level});
                if (found == codes.end())
                    continue;
                const Trained& trained = found->second;
                const double h = level * 1e-3;
                for (int half = 0; half < (kind == error ? 2 : 1); ++half) {
                    const int e_pins = half == 0 ? trained.e_plus : trained.e_minus;
                    const Reference ref = reference_of(dac, kind, trained.d, e_pins);
                    const double intended =
                        ctle_v + (kind == upper ? h / 2 : kind == lower ? -h / 2 : half == 0 ? h : -h);
                    const std::string label = "h" + std::to_string(level) + (half == 0 ? "_plus" : "_minus");
                    plan.push_back({name + "_" + label, name, label, ref.refp, ref.refn, trained.trim[s], intended,
                                    intended});
                }
            }
        }
    }
    return plan;
}

// Trim codes of one trims deck, by default every code that the trim curve is drawn through
std::vector<int> knots_of(const gyre::Options& options) {
    const auto all = offset::trim_knots();
    if (!options.has("knots"))
        return all;
    std::vector<int> knots;
    for (const auto& word : options.list("knots")) {
        long pins = 0;
        if (!gyre::parse_integer(word, pins) || std::find(all.begin(), all.end(), pins) == all.end())
            throw std::invalid_argument("--knots takes trim codes among those of the trim curve, not '" + word + "'");
        knots.push_back(static_cast<int>(pins));
    }
    return knots;
}

void deck(const gyre::Options& options) {
    const auto seeds = seeds_of(options);
    const auto levels = levels_of(options);
    const Dac dac = Dac::read(options.text("dac"));
    const double vdd = options.number("vdd");
    const double cm = options.number("cm");
    const std::string stage = options.text("stage");

    std::vector<Step> plan;
    if (stage == "offsets")
        plan = offsets_plan(seeds, levels.back(), dac);
    else if (stage == "trims")
        plan = trims_plan(seeds, levels.back(), dac, read_trips(options.text("offsets")), knots_of(options));
    else if (stage == "check")
        plan = check_plan(seeds, levels, dac, read_codes(options.text("codes")), read_ctle(options.text("ctle")));
    if (plan.empty())
        throw std::runtime_error("nothing to search in this deck");
    const offset::Schedule timing = schedule(stage);

    // Plan, one search a line
    std::string plan_text;
    for (const auto& step : plan) {
        char line[256];
        std::snprintf(line, sizeof line, "%s %s %s %.6f %.6f %d %.6f %.6f\n", step.instance.c_str(),
                      step.slicer.c_str(), step.label.c_str(), step.refp, step.refn, step.trim_pins, step.centre,
                      step.intended);
        plan_text += line;
    }
    gyre::write_text(options.text("plan"), plan_text);

    // Shared clock and search rate
    std::ostringstream out;
    out.precision(12);
    out << "* Slicer searches, " << stage << ", written by build/bin/offset deck\n";
    out << "Vck ckx 0 " << timing.clock_pwl(vdd) << "\n";
    out << "Vgain gain 0 " << timing.gain_pwl() << "\n";

    std::string columns;
    for (const auto& step : plan) {
        const std::string& name = step.instance;

        // Clock through its own wire, references through the DAC's output resistance
        out << "\n* " << name << "\n";
        out << "Rck_" << name << " ckx ck_" << name << " 25\n";
        out << "Cck_" << name << " ck_" << name << " 0 {0.2f*30*cfac*wire}\n";
        out << "Vrp_" << name << " srp_" << name << " 0 " << step.refp << "\n";
        out << "Vrn_" << name << " srn_" << name << " 0 " << step.refn << "\n";
        out << "Rrp_" << name << " srp_" << name << " rp_" << name << " 30k\n";
        out << "Rrn_" << name << " srn_" << name << " rn_" << name << " 30k\n";
        out << "Crp_" << name << " rp_" << name << " 0 {50f*cfac}\n";
        out << "Crn_" << name << " rn_" << name << " 0 {50f*cfac}\n";

        // The search steps the input against the decision held in q, by half as much each cycle
        out << "Cacc_" << name << " acc_" << name << " 0 1\n";
        out << "Racc_" << name << " acc_" << name << " 0 1e12\n";
        out << "Bacc_" << name << " 0 acc_" << name << " I=-v(gain)*(2*v(q_" << name << ")/" << vdd << "-1)\n";
        out << "Bx_" << name << " x_" << name << " 0 V=" << step.centre << "+v(acc_" << name << ")\n";
        out << "Bsp_" << name << " sp_" << name << " 0 V=" << cm << "+0.5*v(x_" << name << ")\n";
        out << "Bsn_" << name << " sn_" << name << " 0 V=" << cm << "-0.5*v(x_" << name << ")\n";
        out << "Rsp_" << name << " sp_" << name << " inp_" << name << " 200\n";
        out << "Rsn_" << name << " sn_" << name << " inn_" << name << " 200\n";
        out << "Cin_p_" << name << " inp_" << name << " 0 {0.2f*40*cfac*wire/6}\n";
        out << "Cin_n_" << name << " inn_" << name << " 0 {0.2f*40*cfac*wire/6}\n";
        out << "X" << name << " ck_" << name << " inp_" << name << " inn_" << name << " rp_" << name << " rn_" << name;
        for (int bit = 5; bit >= 0; --bit)
            out << ((step.trim_pins >> bit) & 1 ? " vdd" : " 0");
        out << " q_" << name << " qb_" << name << " vdd 0 slicer_" << step.slicer << "\n";
        out << "Cq_" << name << " q_" << name << " 0 {1f + 1.5f + 0.2f*20*cfac*wire}\n";

        // The output latch has no DC state of its own, so the operating point starts it low
        out << ".nodeset v(q_" << name << ")=0 v(qb_" << name << ")=" << vdd << "\n";
        columns += " v(x_" + name + ") v(q_" + name + ")";
    }
    gyre::write_text(options.text("deck"), out.str());
    gyre::write_text(options.text("columns"), columns.substr(1) + "\n");
    gyre::print_figure("stop", timing.stop());
    gyre::print_figure("searches", static_cast<double>(plan.size()));
}

void trips(const gyre::Options& options) {
    const auto plan = read_plan(options.text("plan"));
    const std::string stage = options.text("stage");
    const auto segment = schedule(stage).segments().front();
    const auto wave = gyre::Waveform::read(options.text("wave"));
    const double vdd = options.number("vdd");
    // A check keeps any crossing, which only widens the figure's uncertainty and is printed with it
    const double overlap = stage == "check" ? 1.0 : options.number("overlap-mv", 2.0) * 1e-3;

    std::string text;
    for (const auto& step : plan) {
        const auto x = wave.trace("v(x_" + step.instance + ")");
        const auto q = wave.trace("v(q_" + step.instance + ")");
        const auto tests = offset::tests_of(x, q, segment, vdd);
        offset::Trip trip;
        std::string status = "found";
        try {
            trip = offset::trip_of(tests, overlap);
        } catch (const std::exception& error) {
            // A check beyond the search's reach still bounds the miss; any other failure stops the bench. An
            // undecided test near the end of the reach does not decide which side the trip point lies on.
            const auto highs = std::count_if(tests.begin(), tests.end(), [](const auto& t) { return t.decision == 1; });
            const auto lows = std::count_if(tests.begin(), tests.end(), [](const auto& t) { return t.decision == 0; });
            if (stage != "check" || (highs > 0) == (lows > 0))
                throw std::runtime_error(step.instance + ", search from " + std::to_string(step.centre * 1e3) +
                                         " mV: " + error.what());
            const bool all_high = highs > 0;
            status = all_high ? "below" : "above";
            trip.value = all_high ? HUGE_VAL : -HUGE_VAL;
            for (const auto& t : tests)
                if (t.decision == (all_high ? 1 : 0))
                    trip.value = all_high ? std::min(trip.value, t.x) : std::max(trip.value, t.x);
        }
        char line[200];
        std::snprintf(line, sizeof line, "%s %s %s %.6f %.6f %s\n", step.instance.c_str(), step.slicer.c_str(),
                      step.label.c_str(), trip.value, trip.bracket, status.c_str());
        text += line;
    }
    gyre::write_text(options.text("out"), text);
    gyre::print_figure("trips", static_cast<double>(plan.size()));
}

double mean_of(const std::vector<double>& values) {
    double sum = 0.0;
    for (double v : values)
        sum += v;
    return sum / values.size();
}

double sigma_of(const std::vector<double>& values) {
    const double m = mean_of(values);
    double sum = 0.0;
    for (double v : values)
        sum += (v - m) * (v - m);
    return values.size() > 1 ? std::sqrt(sum / (values.size() - 1)) : 0.0;
}

void summary(const gyre::Options& options) {
    const auto measure = read_plan(options.text("measure-plan"));
    const auto check = read_plan(options.text("check-plan"));
    const auto measured = read_trips(options.text("measure-trips"));
    const auto checked = read_trips(options.text("check-trips"));
    const auto ctle = read_ctle(options.text("ctle"));
    const auto levels = levels_of(options);

    // Untrimmed offsets against the DAC's setting, by slicer kind and the error slicer's sign, for the
    // systematic and random parts
    std::array<std::vector<double>, 4> untrimmed;
    double untrimmed_max = 0.0;
    std::set<std::string> slicers;
    for (const auto& step : measure) {
        slicers.insert(step.slicer);
        if (step.label.rfind("t0_", 0) != 0)
            continue;
        const double offset = lookup(measured, step.slicer, step.label) - (step.refp - step.refn);
        const bool minus = step.label.size() > 6 && step.label.substr(step.label.size() - 6) == "_minus";
        untrimmed[minus ? 3 : kind_of(slicer_of(step.slicer))].push_back(offset);
        untrimmed_max = std::max(untrimmed_max, std::fabs(offset));
    }

    // Trim range each way, worst over the slicers, and the largest step over the slicers whose carry from
    // +15 to +16 was searched
    double range_plus = 1e9, range_minus = 1e9, step_max = 0.0;
    int step_slicers = 0;
    for (const auto& name : slicers) {
        const auto found = measured.find(name);
        if (found == measured.end())
            throw std::runtime_error("no searches of " + name);
        const auto trips = offset::searched_trims(
            lookup(measured, name, zero_label(kind_of(slicer_of(name)), levels.back())), found->second);
        const bool carry = trips.count(15) > 0;
        const auto curve = offset::trim_curve(trips);
        range_plus = std::min(range_plus, curve[31]);
        range_minus = std::min(range_minus, -curve[63]);
        if (carry) {
            step_max = std::max(step_max, offset::largest_trim_step(curve));
            ++step_slicers;
        }
    }
    if (step_slicers < 12)
        throw std::runtime_error("the carry from +15 to +16 was searched on " + std::to_string(step_slicers) +
                                 " slicers, fewer than two dies");

    // Trimmed offsets against the intended thresholds, worst over slicers, levels and both error thresholds
    double trimmed_max = 0.0;
    std::map<std::string, double> worst_by;
    for (const auto& step : check) {
        const double miss = std::fabs(lookup(checked, step.slicer, step.label) - step.intended);
        trimmed_max = std::max(trimmed_max, miss);
        const std::string level = step.label.substr(1, step.label.find('_') - 1);
        const std::string key = (kind_of(slicer_of(step.slicer)) == error ? "error_h" : "data_h") + level;
        worst_by[key] = std::max(worst_by[key], miss);
    }

    double ctle_max = 0.0, ctle_cal_max = 0.0;
    for (const auto& [seed, values] : ctle) {
        ctle_max = std::max(ctle_max, std::fabs(values.first));
        ctle_cal_max = std::max(ctle_cal_max, std::fabs(values.second));
    }

    // A slicer counts as a sample only when it was checked at every level
    std::map<std::string, std::set<std::string>> checked_levels;
    for (const auto& step : check)
        checked_levels[step.slicer].insert(step.label.substr(0, step.label.find('_')));
    int samples = 0;
    for (const auto& name : slicers)
        if (checked_levels[name].size() == levels.size())
            ++samples;
    const auto failures = static_cast<long>(gyre::word_lines(gyre::read_text(options.text("failed"))).size());

    gyre::print_figure("drawn", static_cast<double>(slicers.size()));
    gyre::print_figure("samples", samples);
    gyre::print_figure("trainings_failed", static_cast<double>(failures));
    gyre::print_figure("trimmed_max_mv", trimmed_max * 1e3);
    gyre::print_figure("checks_beyond_reach", static_cast<double>(beyond_reach.size()));
    gyre::print_figure("search_crossing_max_mv", widest_crossing * 1e3);
    for (const auto& [key, value] : worst_by)
        gyre::print_figure("trimmed_" + key + "_max_mv", value * 1e3);
    gyre::print_figure("untrimmed_max_mv", untrimmed_max * 1e3);
    const std::array<const char*, 4> kinds{"upper", "lower", "error", "error_minus"};
    for (int k = 0; k < 4; ++k) {
        gyre::print_figure("untrimmed_" + std::string(kinds[k]) + "_mean_mv", mean_of(untrimmed[k]) * 1e3);
        gyre::print_figure("untrimmed_" + std::string(kinds[k]) + "_sigma_mv", sigma_of(untrimmed[k]) * 1e3);
    }
    gyre::print_figure("ctle_offset_max_mv", ctle_max);
    gyre::print_figure("ctle_cal_offset_max_mv", ctle_cal_max);
    gyre::print_figure("trim_range_plus_mv", range_plus * 1e3);
    gyre::print_figure("trim_range_minus_mv", range_minus * 1e3);
    gyre::print_figure("trim_step_max_mv", step_max * 1e3);
    gyre::print_figure("trim_step_slicers", step_slicers);
}

}  // namespace

int main(int argc, char** argv) {
    return gyre::run_tool(tool, [&] {
        if (argc < 2)
            throw std::invalid_argument("usage: offset draw|deck|trips|summary [options]");
        const std::string command = argv[1];
        const gyre::Options options(argc - 1, argv + 1,
                                    {"circuits", "seeds", "netlist", "record", "stage", "dac", "vdd", "cm", "levels",
                                     "codes", "ctle", "deck", "plan", "columns", "wave", "out", "overlap-mv",
                                     "measure-plan", "check-plan", "measure-trips", "check-trips", "offsets", "failed", "knots"},
                                    {});
        if (command == "draw")
            draw(options);
        else if (command == "deck")
            deck(options);
        else if (command == "trips")
            trips(options);
        else if (command == "summary")
            summary(options);
        else
            throw std::invalid_argument("unknown command '" + command + "'");
    });
}

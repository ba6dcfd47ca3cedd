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
using offset::Kind;
Kind kind_of(int slicer) {
    return slicer % 3 == 0 ? Kind::upper : slicer % 3 == 1 ? Kind::lower : Kind::error;
}

// Shift of the trip point a trim code, used only to centre each search
const double nominal_trim_step = 1.4e-3;

// Searches of each stage: the first cycle wakes the slicer, and each later one halves the step. Offsets at
// trim 0 start at the DAC's setting and reach 48 mV either way within a 0.75 mV bracket. Trim codes start
// at the measured trim-0 trip point plus the nominal step and reach 32 mV within 0.5 mV, because the error
// slicers' trim moves up to 1.9 mV a code and the step limit is 3 mV. Checks start at the intended
// threshold and reach 16 mV within 1 mV, and a miss beyond that is kept as a bound.
const double first_edge = 25e-12;

// Each search follows two clock cycles with the search held, from the operating point, so that the slicer
// and its trim come near the state that the running clock holds them in. On a trims deck two cycles kept
// every trip point within 1 mV of four, where none moved two of twelve by 3 to 5 mV (runs/offset.md).
struct Timing {
    double range;
    int cycles;
    int warmup;
};
Timing timing_of(const std::string& stage) {
    if (stage == "offsets")
        return {0.048, 8, 2};
    if (stage == "trims")
        return {0.032, 8, 2};
    if (stage == "check")
        return {0.016, 6, 2};
    if (stage == "recheck")
        return {0.016, 7, 8};
    throw std::invalid_argument("--stage must be offsets, trims, check or recheck");
}

// Final bracket of a search that converged, the step before its last test
double resolution_of(const std::string& stage) {
    const Timing timing = timing_of(stage);
    return timing.range / std::pow(2.0, timing.cycles - 2);
}

// An undecided search is searched once more from a start this many resolutions beyond its result, after
// eight warm-up cycles, so that the references (30 kohm and 50 fF) have settled closer to their clocked
// state. The re-check reaches 16 mV within 0.5 mV.
const double recheck_offset = 4.0;

std::string instance_name(long seed, int slicer) {
    return "s" + std::to_string(seed) + "_" + slicer_names[slicer];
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

using Step = offset::Search;

std::vector<Step> read_plan(const std::string& path) {
    return offset::parse_plan(gyre::read_text(path), path);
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

std::map<long, offset::CtleOffset> read_ctle(const std::string& path) {
    return offset::parse_ctle(gyre::read_text(path), path);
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

Reference reference_of(const Dac& dac, Kind kind, int d, int e_pins) {
    const auto& dl = dac.level[d];
    const auto& el = dac.level[e_pins];
    if (kind == Kind::upper)
        return {dl[0], dl[1]};
    if (kind == Kind::lower)
        return {dl[1], dl[0]};
    return {el[2], el[3]};
}

offset::TripTable read_trips(const std::string& path) {
    return offset::parse_trips(gyre::read_text(path), path);
}

double lookup(const offset::TripTable& trips, const std::string& instance, const std::string& label) {
    const auto slicer = trips.find(instance);
    if (slicer == trips.end())
        throw std::runtime_error("no trip points for " + instance);
    const auto found = slicer->second.find(label);
    if (found == slicer->second.end())
        throw std::runtime_error("no trip point " + label + " for " + instance);
    return found->second.value;
}

std::vector<Step> offsets_plan(const std::vector<long>& seeds, int base_level, const Dac& dac) {
    std::vector<Step> plan;
    for (long seed : seeds)
        for (int s = 0; s < 6; ++s) {
            const std::string name = instance_name(seed, s);
            const Kind kind = kind_of(s);
            for (int half = 0; half < (kind == Kind::error ? 2 : 1); ++half) {
                const Reference ref = level_reference(dac, kind, base_level, half == 1);
                const double threshold = ref.refp - ref.refn;
                const std::string label = offset::zero_label(kind, base_level, half == 1);
                plan.push_back({name + "_" + label, name, label, ref.refp, ref.refn, 0, threshold, threshold});
            }
        }
    return plan;
}

std::vector<Step> trims_plan(const std::vector<long>& seeds, int base_level, const Dac& dac,
                             const offset::TripTable& offsets,
                             const std::vector<int>& knots) {
    std::vector<Step> plan;
    for (long seed : seeds)
        for (int s = 0; s < 6; ++s) {
            const std::string name = instance_name(seed, s);
            const Reference ref = level_reference(dac, kind_of(s), base_level);
            const double trip = lookup(offsets, name, offset::zero_label(kind_of(s), base_level));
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
                             const std::map<long, offset::CtleOffset>& ctle) {
    std::vector<Step> plan;
    for (long seed : seeds) {
        const auto found_ctle = ctle.find(seed);
        if (found_ctle == ctle.end())
            throw std::runtime_error("no CTLE offset for seed " + std::to_string(seed));
        const double ctle_v = found_ctle->second.normal * 1e-3;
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
                for (int half = 0; half < (kind == Kind::error ? 2 : 1); ++half) {
                    const int e_pins = half == 0 ? trained.e_plus : trained.e_minus;
                    const Reference ref = reference_of(dac, kind, trained.d, e_pins);
                    const double intended =
                        ctle_v + (kind == Kind::upper ? h / 2 : kind == Kind::lower ? -h / 2 : half == 0 ? h : -h);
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

void write_searches(const std::vector<Step>& plan, const std::string& stage, double vdd, double cm,
                    const std::string& plan_path, const gyre::Options& options);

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
    write_searches(plan, stage, vdd, cm, options.text("plan"), options);
}

void write_searches(const std::vector<Step>& plan, const std::string& stage, double vdd, double cm,
                    const std::string& plan_path, const gyre::Options& options) {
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
    gyre::write_text(plan_path, plan_text);

    // Shared clock and search rate
    std::ostringstream out;
    out.precision(12);
    out << "* Slicer searches, " << stage << ", written by build/bin/offset deck\n";
    out << "Vck ckx 0 " << timing.clock_pwl(vdd) << "\n";
    // The rate is a B source, because each corner of a PWL source is a breakpoint after which ngspice
    // restarts at a tenth of a picosecond; the searches take about 20% fewer iterations this way.
    out << "Bgain gain 0 V=" << timing.gain_pwl() << "\n";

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

        // The output latch has no DC state of its own, so the operating point holds it low. A nodeset left
        // half the latches high and took ten times the iterations on a trims deck at tt.
        out << ".ic v(q_" << name << ")=0 v(qb_" << name << ")=" << vdd << "\n";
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
    const double resolution = resolution_of(stage);
    int undecided = 0;

    std::string text;
    for (const auto& step : plan) {
        const auto x = wave.trace("v(x_" + step.instance + ")");
        const auto q = wave.trace("v(q_" + step.instance + ")");
        const auto tests = offset::tests_of(x, q, segment, vdd);
        offset::Trip trip;
        std::string status = "found";
        try {
            trip = offset::trip_of(tests, overlap);
            if (!offset::converged(tests, resolution)) {
                status = "undecided";
                ++undecided;
                gyre::progress(tool, step.instance + ": search from " + std::to_string(step.centre * 1e3) +
                                         " mV ended undecided at " + std::to_string(trip.value * 1e3) + " mV");
            }
        } catch (const std::exception& error) {
            // A re-check that failed leaves its search undecided
            if (stage == "recheck") {
                gyre::progress(tool, step.instance + ": re-check from " + std::to_string(step.centre * 1e3) +
                                         " mV: " + error.what());
                trip.value = step.centre;
                status = "undecided";
                ++undecided;
                text += offset::format_trip_line({step.instance, step.slicer, step.label, {trip.value, 0.0}, status});
                continue;
            }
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
        text += offset::format_trip_line({step.instance, step.slicer, step.label, {trip.value, trip.bracket}, status});
    }
    gyre::write_text(options.text("out"), text);
    gyre::print_figure("trips", static_cast<double>(plan.size()));
    gyre::print_figure("undecided", undecided);
}

// Re-check deck for the undecided searches of one deck
void recheck(const gyre::Options& options) {
    const std::string stage = options.text("stage");
    const auto first_plan = read_plan(options.text("plan"));
    const auto first_trips = offset::parse_trip_lines(gyre::read_text(options.text("trips")), options.text("trips"));
    std::map<std::string, offset::TripLine> by_instance;
    for (const auto& line : first_trips)
        by_instance[line.instance] = line;

    std::vector<Step> plan;
    for (const auto& step : first_plan) {
        const auto found = by_instance.find(step.instance);
        if (found == by_instance.end())
            throw std::runtime_error("no trip point for the planned search " + step.instance);
        if (found->second.status != "undecided")
            continue;
        Step again = step;
        again.instance = step.instance + "_r";
        again.centre = offset::recheck_start(step.centre, found->second.trip.value,
                                             recheck_offset * resolution_of(stage));
        plan.push_back(again);
    }
    if (plan.empty())
        throw std::runtime_error("no undecided search to re-check");
    write_searches(plan, "recheck", options.number("vdd"), options.number("cm"), options.text("out"), options);
}

// Undecided searches replaced by their confirmed re-checks
void confirm(const gyre::Options& options) {
    const auto first = offset::parse_trip_lines(gyre::read_text(options.text("trips")), options.text("trips"));
    const auto rechecks =
        offset::parse_trip_lines(gyre::read_text(options.text("rechecks")), options.text("rechecks"));
    const auto result = offset::confirm(first, rechecks);
    std::string text;
    for (const auto& line : result.lines)
        text += offset::format_trip_line(line);
    gyre::write_text(options.text("out"), text);
    for (const auto& instance : result.undecided)
        gyre::progress(tool, instance + " stays undecided after its re-check");
    gyre::print_figure("rechecked", result.rechecked);
    gyre::print_figure("confirmed", result.confirmed);
    gyre::print_figure("undecided", static_cast<double>(result.undecided.size()));
}

void summary(const gyre::Options& options) {
    const auto levels = levels_of(options);
    const auto result = offset::summarise(read_plan(options.text("measure-plan")), read_trips(options.text("measure-trips")),
                                          read_plan(options.text("check-plan")), read_trips(options.text("check-trips")),
                                          levels, levels.back(), read_ctle(options.text("ctle")),
                                          static_cast<int>(options.count("step-slicers", 12)));
    const auto failures = static_cast<long>(gyre::word_lines(gyre::read_text(options.text("failed"))).size());

    // A figure that rests on an undecided search gets no value
    const auto figure = [&](const std::string& name, double value) {
        const auto found = result.undecided.find(name);
        if (found == result.undecided.end()) {
            gyre::print_figure(name, value);
            return;
        }
        std::string searches;
        for (const auto& instance : found->second)
            searches += " " + instance;
        gyre::progress(tool, name + " has no value, because these searches stayed undecided after their re-check:" +
                                 searches);
    };

    gyre::print_figure("drawn", result.drawn);
    gyre::print_figure("samples", result.samples);
    gyre::print_figure("slicers_partly_checked", result.partly_checked);
    gyre::print_figure("trainings_failed", static_cast<double>(failures));
    figure("trimmed_max_mv", result.trimmed_max * 1e3);
    gyre::print_figure("checks_beyond_reach", result.beyond_reach);
    gyre::print_figure("search_crossing_max_mv", result.crossing_max * 1e3);
    for (const auto& [key, value] : result.trimmed_max_by)
        figure("trimmed_" + key + "_max_mv", value * 1e3);
    figure("untrimmed_max_mv", result.untrimmed_max * 1e3);
    for (const char* group : {"upper", "lower", "error", "error_minus"}) {
        figure("untrimmed_" + std::string(group) + "_mean_mv", result.untrimmed_mean.at(group) * 1e3);
        figure("untrimmed_" + std::string(group) + "_sigma_mv", result.untrimmed_sigma.at(group) * 1e3);
    }
    gyre::print_figure("ctle_offset_max_mv", result.ctle_max_mv);
    gyre::print_figure("ctle_cal_offset_max_mv", result.ctle_cal_max_mv);
    figure("trim_range_plus_mv", result.range_plus * 1e3);
    figure("trim_range_minus_mv", result.range_minus * 1e3);
    figure("trim_step_max_mv", result.step_max * 1e3);
    gyre::print_figure("trim_step_slicers", result.step_slicers);
}

}  // namespace

int main(int argc, char** argv) {
    return gyre::run_tool(tool, [&] {
        if (argc < 2)
            throw std::invalid_argument("usage: offset draw|deck|trips|recheck|confirm|summary [options]");
        const std::string command = argv[1];
        const gyre::Options options(argc - 1, argv + 1,
                                    {"circuits", "seeds", "netlist", "record", "stage", "dac", "vdd", "cm", "levels",
                                     "codes", "ctle", "deck", "plan", "columns", "wave", "out", "overlap-mv",
                                     "measure-plan", "check-plan", "measure-trips", "check-trips", "offsets", "failed", "knots",
                                     "step-slicers", "trips", "rechecks"},
                                    {});
        if (command == "draw")
            draw(options);
        else if (command == "deck")
            deck(options);
        else if (command == "trips")
            trips(options);
        else if (command == "summary")
            summary(options);
        else if (command == "recheck")
            recheck(options);
        else if (command == "confirm")
            confirm(options);
        else
            throw std::invalid_argument("unknown command '" + command + "'");
    });
}

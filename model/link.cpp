// Bit-by-bit link: far end, channel and CTLE by superposition, slicers, clock
#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace gyre::model {

namespace {

// Longest pulse, in UI, that the symbol ring holds
constexpr int max_taps = 128;

// Grid phases shared by one clock edge's slicers
constexpr int max_span = 12;

double wrap_half(double x, double period) {
    x = std::fmod(x, period);
    if (x >= period / 2)
        x -= period;
    if (x < -period / 2)
        x += period;
    return x;
}

double log10_add(double a, double b) {
    const double high = std::max(a, b);
    const double low = std::min(a, b);
    return high + std::log10(1.0 + std::pow(10.0, low - high));
}

}  // namespace

// Terms more than 8 sigmas beyond the closest margin are dropped, each under 1e-14 of the largest.
void ErrorEstimate::add(double sigmas) {
    ++decisions_;
    if (sigmas > closest_ + 8.0)
        return;
    closest_ = std::min(closest_, sigmas);

    // Gaussian tail, with its asymptote where erfc underflows
    const double term = sigmas < 30.0 ? std::log10(0.5 * std::erfc(sigmas / std::sqrt(2.0)))
                                      : -0.5 * sigmas * sigmas / std::log(10.0) -
                                            std::log10(sigmas * std::sqrt(2.0 * M_PI));
    log10_tails_ = log10_add(log10_tails_, term);
}

void ErrorEstimate::add_wrong() {
    ++decisions_;
    ++wrong_;
}

double ErrorEstimate::log10_sum() const {
    if (wrong_ == 0)
        return log10_tails_;
    return log10_add(std::log10(static_cast<double>(wrong_)), log10_tails_);
}

Pattern::Pattern(uint32_t victim_seed, std::array<uint32_t, neighbour_count> neighbour_seeds)
    : victim_(gyre::prbs7(victim_seed)),
      neighbours_{gyre::prbs15(neighbour_seeds[0]), gyre::prbs15(neighbour_seeds[1])} {}

void Pattern::lead_with(const std::vector<int>& bits, const std::vector<int>& precoded) {
    if (bits.size() != precoded.size() || bits.size() < 7)
        throw std::invalid_argument("pattern: the lead needs at least 7 bits, each with its precoded symbol");

    // Check that the lead is one PRBS7 sequence, precoded
    uint32_t state = 0;
    for (size_t k = 0; k < 7; ++k)
        state = (state << 1) | static_cast<uint32_t>(bits[k] & 1);
    gyre::Prbs check(7, 6, state);
    for (size_t k = 7; k < bits.size(); ++k)
        if (check.next() != bits[k])
            throw std::invalid_argument("pattern: lead bit " + std::to_string(k) + " breaks the PRBS7 sequence");
    for (size_t k = 1; k < bits.size(); ++k)
        if ((precoded[k] ^ precoded[k - 1]) != bits[k])
            throw std::invalid_argument("pattern: lead symbol " + std::to_string(k) + " is not precoded");

    // Continue from the lead's last seven bits
    state = 0;
    for (size_t k = bits.size() - 7; k < bits.size(); ++k)
        state = (state << 1) | static_cast<uint32_t>(bits[k] & 1);
    victim_ = gyre::Prbs(7, 6, state);
    lead_bits_ = bits;
    lead_precoded_ = precoded;
    lead_used_ = 0;
    precoded_ = precoded.back();
}

unsigned Pattern::next() {
    unsigned symbols = 0;
    if (lead_used_ < lead_precoded_.size()) {
        symbols = static_cast<unsigned>(lead_precoded_[lead_used_++]);
    } else {
        precoded_ ^= victim_.next();
        symbols = static_cast<unsigned>(precoded_);
    }
    for (int n = 0; n < neighbour_count; ++n)
        symbols |= static_cast<unsigned>(neighbours_[n].next()) << (n + 1);
    return symbols;
}

double pulse_at(const std::vector<double>& pulse_mv, double step_ps, double t_ps) {
    if (t_ps < 0.0)
        return 0.0;
    const double position = t_ps / step_ps;
    const auto index = static_cast<size_t>(position);
    if (index + 1 >= pulse_mv.size())
        return index + 1 == pulse_mv.size() && position == static_cast<double>(index) ? pulse_mv[index] : 0.0;
    const double fraction = position - static_cast<double>(index);
    return pulse_mv[index] + fraction * (pulse_mv[index + 1] - pulse_mv[index]);
}

PulseTable::PulseTable(const std::vector<double>& pulse_mv, double step_ps, double ui_ps) {
    const double length_ui = static_cast<double>(pulse_mv.size()) * step_ps / ui_ps;
    taps_ = lane * static_cast<int>(std::ceil((length_ui + 1.0) / lane));
    if (taps_ > max_taps)
        throw std::invalid_argument("pulse response of " + std::to_string(length_ui) + " UI is longer than the " +
                                    std::to_string(max_taps - 1) + " UI that the model holds");

    // Tap t of a row weighs the symbol of age taps - 1 - t
    table_.assign(static_cast<size_t>(taps_) * (phases + 1), 0.0f);
    for (int phase = 0; phase <= phases; ++phase) {
        const double tau = ui_ps * phase / phases;
        for (int t = 0; t < taps_; ++t)
            table_[static_cast<size_t>(phase) * taps_ + t] =
                static_cast<float>(pulse_at(pulse_mv, step_ps, tau + (taps_ - 1 - t) * ui_ps));
    }
}

// Independent partial sums, one a lane, so that the compiler can keep them in vector registers
void PulseTable::sums(int first, int count, const float* symbols, double* out) const {
    for (int i = 0; i < count; ++i) {
        const float* tap = row(first + i);
        std::array<float, lane> part{};
        for (int t = 0; t < taps_; t += lane)
            for (int j = 0; j < lane; ++j)
                part[j] += tap[t + j] * symbols[t + j];
        double sum = 0.0;
        for (int j = 0; j < lane; ++j)
            sum += part[j];
        out[i] = sum;
    }
}

Link::Link(const Params& params, const LinkOptions& options, Pattern pattern)
    : params_(params),
      options_(options),
      pattern_(std::move(pattern)),
      period_(64),
      noise_(options.seed),
      jitter_(options.seed ^ 0x5a5a5a5a5a5a5a5aull) {
    if (options.noise_mv < 0.0 || options.jitter_ps < 0.0)
        throw std::invalid_argument("noise and jitter must not be negative");

    // Lines sent -1 before the first symbol
    for (auto& ring : ring_)
        ring.assign(2 * ring_size, -1.0f);

    // Start from all-zero pins with E settled
    pi_unwrapped_ps_ = params.pi_phase_ps[0];
    apply(Codes{});
    e_mv_ = e_target_mv_;
}

void Link::apply(const Codes& pins) {
    const Codes registers = registers_of(pins);

    // Follow the interpolator's phase through the wrap
    const int code = registers[Bus::pi];
    if (code != pi_code_) {
        const double period = 2.0 * params_.ui_ps;
        pi_unwrapped_ps_ += wrap_half(params_.pi_phase_ps[code] - params_.pi_phase_ps[pi_code_], period);
        pi_code_ = code;
    }

    // Look up the thresholds and trims
    d_mv_ = params_.dac_d_mv[pins[Bus::d]];
    e_target_mv_ = params_.dac_e_mv[pins[Bus::e]];
    for (int s = 0; s < slicer_count; ++s)
        trim_mv_[s] = params_.trim_mv[s][pins.value[Bus::trim_even_hi + s]];
    e_step_ = 1.0 - std::exp(-params_.ui_ps / (params_.dac_e_tau_ns * 1e3));
    pins_ = pins;
}

double Link::sampling_ps() const {
    const double period = 2.0 * params_.ui_ps;
    const double count = static_cast<double>(period_);
    return count * period + count * period * options_.ppm * 1e-6 + params_.clock_i_phase_ps + pi_unwrapped_ps_ -
           options_.launch_ps;
}

void Link::fill_to(int64_t symbol) {
    while (filled_ < symbol) {
        ++filled_;
        const unsigned symbols = pattern_.next();
        const auto slot = static_cast<size_t>(filled_ % ring_size);
        for (int line = 0; line < line_count; ++line) {
            const float value = (symbols >> line) & 1u ? 1.0f : -1.0f;
            ring_[line][slot] = value;
            ring_[line][slot + ring_size] = value;
        }
    }
}

double Link::input_mv(double t_ps) {
    std::array<double, 3> v{};
    superpose(t_ps, {0.0, 0.0, 0.0}, v);
    return v[0];
}

// Slicer inputs at t plus each offset; the offsets lie within a few grid phases of each other
void Link::superpose(double t_ps, const std::array<double, 3>& offsets_ps, std::array<double, 3>& v_mv) {
    if (pins_.cal) {
        v_mv.fill(params_.ctle_cal_offset_mv);
        return;
    }

    // Newest symbol launched at the earliest instant, and each instant's phase on the grid from there
    const double ui = params_.ui_ps;
    const double earliest = t_ps + *std::min_element(offsets_ps.begin(), offsets_ps.end());
    const double position = std::floor(earliest / ui);
    const auto newest = static_cast<int64_t>(position);
    const double grid = ui / PulseTable::phases;
    std::array<int, 3> phase{};
    std::array<double, 3> fraction{};
    int last = 0;
    for (int s = 0; s < 3; ++s) {
        const double scaled = (t_ps + offsets_ps[s] - position * ui) / grid;
        phase[s] = static_cast<int>(scaled);
        if (phase[s] == PulseTable::phases && scaled - phase[s] < 1e-6)
            phase[s] = PulseTable::phases - 1;
        fraction[s] = scaled - phase[s];
        last = std::max(last, phase[s] + 1);
    }
    const int first = *std::min_element(phase.begin(), phase.end());
    if (last > PulseTable::phases || last - first >= max_span) {
        for (int s = 0; s < 3; ++s)
            v_mv[s] = input_mv(t_ps + offsets_ps[s]);
        return;
    }
    fill_to(newest);

    // Tabulate this CTLE code's pulses on first use
    const int code = pins_[Bus::ctle];
    if (tables_[0][code].taps() == 0)
        tabulate(code);

    // Superpose the victim and the neighbours on the grid phases that the instants need
    const int lines = options_.quiet_neighbours ? 1 : line_count;
    std::array<double, max_span> total{};
    std::array<double, max_span> part{};
    const int count = last - first + 1;
    for (int line = 0; line < lines; ++line) {
        const PulseTable& table = tables_[line][code];
        const auto oldest = static_cast<size_t>((newest - table.taps() + 1 + ring_size) % ring_size);
        table.sums(first, count, ring_[line].data() + oldest, part.data());
        for (int i = 0; i < count; ++i)
            total[i] += part[i];
    }
    for (int s = 0; s < 3; ++s) {
        const double early = total[phase[s] - first];
        const double late = total[phase[s] - first + 1];
        v_mv[s] = params_.ctle_offset_mv + early + fraction[s] * (late - early);
    }
}

// The decided symbol at each phase is the one whose two cursors, at that delay and a UI later, have the larger
// smaller value, so the level follows the eye across the UI boundary as the clock drifts.
void Link::tabulate(int code) {
    const double ui = params_.ui_ps;
    const auto& victim = params_.pulse_victim[code];
    tables_[0][code] = PulseTable(victim, params_.pulse_step_ps, ui);
    for (int n = 0; n < neighbour_count; ++n)
        tables_[n + 1][code] = PulseTable(params_.pulse_neighbour[n][code], params_.pulse_step_ps, ui);

    const int ages = tables_[0][code].taps();
    for (int phase = 0; phase <= PulseTable::phases; ++phase) {
        const double tau = ui * phase / PulseTable::phases;
        double best = -1e300;
        for (int age = 0; age < ages; ++age) {
            const double cursor = std::min(pulse_at(victim, params_.pulse_step_ps, tau + age * ui),
                                           pulse_at(victim, params_.pulse_step_ps, tau + (age + 1) * ui));
            if (cursor > best) {
                best = cursor;
                cursor_age_[code][phase] = age;
            }
        }
    }
}

// Duobinary level of the symbol that a sample at t decides, from the symbols sent
int Link::sent_level(double t_ps) {
    const double ui = params_.ui_ps;
    const int code = pins_[Bus::ctle];
    if (tables_[0][code].taps() == 0)
        tabulate(code);
    const double position = std::floor(t_ps / ui);
    const auto newest = static_cast<int64_t>(position);
    const auto phase = std::clamp(static_cast<int>(std::lround((t_ps - position * ui) / ui * PulseTable::phases)), 0,
                                  PulseTable::phases);
    fill_to(newest);
    const int64_t symbol = newest - cursor_age_[code][phase];
    auto sent = [&](int64_t k) { return ring_[0][static_cast<size_t>((k % ring_size + ring_size) % ring_size)]; };
    return static_cast<int>(std::lround((sent(symbol) + sent(symbol - 1)) / 2));
}

bool Link::slice(int slicer, double v_mv, double threshold_mv) {
    const double x = v_mv - threshold_mv - params_.slicer_offset_mv[slicer] - trim_mv_[slicer];
    if (std::fabs(x) >= params_.slicer_sensitivity_mv[slicer])
        previous_[slicer] = x > 0.0;
    return previous_[slicer];
}

Link::Decision Link::decide(double start_ps, int first_slicer) {
    const double jitter = options_.jitter_ps > 0.0 ? options_.jitter_ps * jitter_() : 0.0;
    e_mv_ += (e_target_mv_ - e_mv_) * e_step_;
    const std::array<double, 3> threshold{d_mv_, -d_mv_, e_mv_};
    const std::array<double, 3> aperture{params_.slicer_aperture_ps[first_slicer],
                                         params_.slicer_aperture_ps[first_slicer + 1],
                                         params_.slicer_aperture_ps[first_slicer + 2]};
    std::array<double, 3> v{};
    superpose(start_ps + jitter, aperture, v);

    // Score the data slicers before noise: the upper one should read 1 on level +1, the lower one on 0 and +1
    if (options_.estimate_errors && !pins_.cal) {
        for (int s = 0; s < 2; ++s) {
            const int slicer = first_slicer + s;
            const int level = sent_level(start_ps + jitter + aperture[s]);
            const bool want = s == 0 ? level > 0 : level >= 0;
            const double x = v[s] - threshold[s] - params_.slicer_offset_mv[slicer] - trim_mv_[slicer];
            if ((x > 0.0) != want)
                estimate_.add_wrong();
            else if (options_.noise_mv > 0.0)
                estimate_.add(std::fabs(x) / options_.noise_mv);
            else
                estimate_.add_noiseless();
        }
    }

    std::array<bool, 3> q{};
    for (int s = 0; s < 3; ++s) {
        if (options_.noise_mv > 0.0)
            v[s] += options_.noise_mv * noise_();
        q[s] = slice(first_slicer + s, v[s], threshold[s]);
    }
    return {q[0], q[1], q[2]};
}

Word Link::next_word() {
    Word word;
    for (int i = 0; i < 4; ++i) {
        const double even = sampling_ps();
        const double odd = even + params_.ui_ps + params_.ck180_delay_ps;
        const Decision first = decide(even, Slicer::even_hi);
        const Decision second = decide(odd, Slicer::odd_hi);
        const int bit = 2 * i;
        word.hi |= static_cast<uint8_t>(first.hi << bit | second.hi << (bit + 1));
        word.data |= static_cast<uint8_t>((first.hi ^ first.lo) << bit | (second.hi ^ second.lo) << (bit + 1));
        word.err |= static_cast<uint8_t>(first.err << bit | second.err << (bit + 1));
        ++period_;
    }
    return word;
}

PhaseRamp::PhaseRamp(const Link& link)
    : periods_(link.periods()), sampling_ps_(link.sampling_ps()), interpolator_ps_(link.interpolator_ps()) {}

double PhaseRamp::elapsed_ps(const Link& link) const {
    if (link.periods() <= periods_)
        throw std::runtime_error("phase ramp: the link ran no clock period since the start");
    return static_cast<double>(link.periods() - periods_) * 2.0 * link.params().ui_ps;
}

double PhaseRamp::applied_ppm(const Link& link) const {
    const double elapsed = elapsed_ps(link);
    const double moved = (link.sampling_ps() - link.interpolator_ps()) - (sampling_ps_ - interpolator_ps_);
    return (moved - elapsed) / elapsed * 1e6;
}

// A far end that runs fast moves the data earlier against the clock, so the loop steps the interpolator back
double PhaseRamp::tracked_ppm(const Link& link) const {
    return -(link.interpolator_ps() - interpolator_ps_) / elapsed_ps(link) * 1e6;
}

namespace {

const std::vector<double>& checked_pulse(const std::vector<double>& pulse, const std::string& name) {
    if (pulse.empty())
        throw std::invalid_argument(name + " holds no samples");
    for (size_t i = 0; i < pulse.size(); ++i)
        if (!std::isfinite(pulse[i]))
            throw std::invalid_argument(name + " sample " + std::to_string(i) + " is not a number");
    return pulse;
}

// Pulses that reach the slicer at one CTLE code, the victim first
std::vector<const std::vector<double>*> eye_pulses(const Params& params, int ctle_code, bool neighbours) {
    if (ctle_code < 0 || ctle_code >= ctle_codes)
        throw std::invalid_argument("CTLE code " + std::to_string(ctle_code) + " out of range");
    if (!(params.ui_ps > 0.0) || !(params.pulse_step_ps > 0.0))
        throw std::invalid_argument("the UI and the pulse step must be positive");
    const std::string suffix = " at CTLE code " + std::to_string(ctle_code);
    std::vector<const std::vector<double>*> pulses{
        &checked_pulse(params.pulse_victim[ctle_code], "the victim's pulse" + suffix)};
    if (neighbours)
        for (int n = 0; n < neighbour_count; ++n)
            pulses.push_back(&checked_pulse(params.pulse_neighbour[n][ctle_code],
                                            "neighbour " + std::to_string(n + 1) + "'s pulse" + suffix));
    return pulses;
}

// Sum of |pulse| over every symbol that reaches a sample at this delay, leaving out the ages listed
double absolute_sum(const std::vector<double>& pulse, double step_ps, double ui_ps, double delay_ps, int skip_first,
                    int skip_last) {
    const double length = static_cast<double>(pulse.size()) * step_ps;
    const auto first = static_cast<int>(-std::floor(delay_ps / ui_ps));
    const auto last = static_cast<int>(std::ceil((length - delay_ps) / ui_ps));
    double sum = 0.0;
    for (int age = first; age <= last; ++age)
        if (age < skip_first || age > skip_last)
            sum += std::fabs(pulse_at(pulse, step_ps, delay_ps + age * ui_ps));
    return sum;
}

}  // namespace

// Level +1 sends +1 at ages 0 and 1, level 0 sends opposite symbols there, and the precoder lets every other
// victim symbol take either sign. The lowest +1 sample is h0 + h1 - R and the highest 0 sample |h0 - h1| + R, with
// R every other cursor's and the neighbours' absolute sum, so both eyes open 2 min(h0, h1) - 2 R.
double peak_opening_mv(const Params& params, int ctle_code, bool neighbours, double delay_ps) {
    const auto pulses = eye_pulses(params, ctle_code, neighbours);
    const double ui = params.ui_ps;
    const double step = params.pulse_step_ps;
    const auto& victim = *pulses[0];
    const double main = std::min(pulse_at(victim, step, delay_ps), pulse_at(victim, step, delay_ps + ui));
    double rest = absolute_sum(victim, step, ui, delay_ps, 0, 1);
    for (size_t line = 1; line < pulses.size(); ++line)
        rest += absolute_sum(*pulses[line], step, ui, delay_ps, 1, 0);
    return 2.0 * main - 2.0 * rest;
}

PeakEye peak_eye(const Params& params, int ctle_code, bool neighbours, double step_ps) {
    if (!(step_ps > 0.0))
        throw std::invalid_argument("the eye's delay step must be positive");
    const auto pulses = eye_pulses(params, ctle_code, neighbours);

    // Open the eye at every delay on the grid that a pulse reaches
    size_t longest = 0;
    for (const auto* pulse : pulses)
        longest = std::max(longest, pulse->size());
    const double span = static_cast<double>(longest) * params.pulse_step_ps;
    const auto points = static_cast<size_t>(std::floor(span / step_ps)) + 1;
    std::vector<double> opening(points);
    for (size_t i = 0; i < points; ++i)
        opening[i] = peak_opening_mv(params, ctle_code, neighbours, static_cast<double>(i) * step_ps);

    // Height at the largest opening
    const size_t best = static_cast<size_t>(std::max_element(opening.begin(), opening.end()) - opening.begin());
    PeakEye eye;
    eye.height_mv = opening[best];
    eye.centre_ps = static_cast<double>(best) * step_ps;
    if (eye.height_mv <= 0.0)
        return eye;

    // Walk out to the first closed point either side and interpolate the crossings
    size_t left = best;
    while (left > 0 && opening[left - 1] > 0.0)
        --left;
    size_t right = best;
    while (right + 1 < points && opening[right + 1] > 0.0)
        ++right;
    if (left == 0 || right + 1 == points)
        throw std::runtime_error("the peak-distortion eye is still open at the end of the pulse responses");
    const double t_left =
        (static_cast<double>(left) - opening[left] / (opening[left] - opening[left - 1])) * step_ps;
    const double t_right =
        (static_cast<double>(right) + opening[right] / (opening[right] - opening[right + 1])) * step_ps;
    eye.width_ps = t_right - t_left;
    eye.centre_ps = 0.5 * (t_left + t_right);
    return eye;
}

int best_code(const std::vector<PeakEye>& eyes) {
    if (eyes.empty())
        throw std::invalid_argument("no eye to pick a code from");
    int best = 0;
    for (size_t code = 1; code < eyes.size(); ++code)
        if (eyes[code].height_mv > eyes[static_cast<size_t>(best)].height_mv)
            best = static_cast<int>(code);
    return best;
}

Trace slicer_waveform(const Params& params, int ctle_code, const std::vector<int>& precoded,
                      const std::array<std::vector<int>, neighbour_count>& neighbour_bits, double first_edge_ps,
                      double step_ps) {
    if (ctle_code < 0 || ctle_code >= ctle_codes)
        throw std::invalid_argument("CTLE code " + std::to_string(ctle_code) + " out of range");
    const double ui = params.ui_ps;

    // Lines with their symbols as +-1; a line sends nothing before bit 0 or after its last bit
    struct Line {
        const std::vector<double>* pulse;
        std::vector<int> symbol;
    };
    std::vector<Line> lines;
    lines.push_back({&params.pulse_victim[ctle_code], {}});
    for (int p : precoded)
        lines.back().symbol.push_back(2 * p - 1);
    for (int n = 0; n < neighbour_count; ++n) {
        if (neighbour_bits[n].empty())
            continue;
        lines.push_back({&params.pulse_neighbour[n][ctle_code], {}});
        for (int b : neighbour_bits[n])
            lines.back().symbol.push_back(2 * b - 1);
    }

    // Sum every pulse that reaches each point
    const double end = first_edge_ps + (static_cast<double>(precoded.size()) + 1) * ui;
    const auto points = static_cast<size_t>(end / step_ps) + 1;
    Trace trace;
    trace.time.resize(points);
    trace.value.resize(points);
    for (size_t i = 0; i < points; ++i) {
        const double t = static_cast<double>(i) * step_ps;
        double v = params.ctle_offset_mv;
        for (const Line& line : lines) {
            const double length = static_cast<double>(line.pulse->size()) * params.pulse_step_ps;
            const auto last = static_cast<int64_t>(std::floor((t - first_edge_ps) / ui));
            const auto first = static_cast<int64_t>(std::ceil((t - first_edge_ps - length) / ui));
            for (int64_t j = std::max<int64_t>(first, 0); j <= last && j < static_cast<int64_t>(line.symbol.size());
                 ++j)
                v += line.symbol[static_cast<size_t>(j)] *
                     pulse_at(*line.pulse, params.pulse_step_ps, t - first_edge_ps - static_cast<double>(j) * ui);
        }
        trace.time[i] = t * 1e-12;
        trace.value[i] = v * 1e-3;
    }
    return trace;
}

}  // namespace gyre::model

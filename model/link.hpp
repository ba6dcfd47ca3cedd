// Bit-by-bit link: far end, channel and CTLE by superposition, slicers, clock
#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "codes.hpp"
#include "gaussian.hpp"
#include "params.hpp"
#include "prbs.hpp"
#include "waveform.hpp"

namespace gyre::model {

constexpr int line_count = 1 + neighbour_count;

// Symbols of the victim (precoded) and of the neighbours, one UI at a time
class Pattern {
public:
    Pattern(uint32_t victim_seed, std::array<uint32_t, neighbour_count> neighbour_seeds);

    // Lead with these bits and precoded symbols, then continue the same PRBS7
    void lead_with(const std::vector<int>& bits, const std::vector<int>& precoded);

    // Bit 0 victim, bits 1 and 2 the neighbours; 1 is a +1 symbol
    unsigned next();

private:
    std::vector<int> lead_bits_;
    std::vector<int> lead_precoded_;
    size_t lead_used_ = 0;
    gyre::Prbs victim_;
    std::array<gyre::Prbs, neighbour_count> neighbours_;
    int precoded_ = 0;
};

struct LinkOptions {
    double ppm = 0.0;          // far end's frequency offset, positive when it runs fast
    double noise_mv = 1.0;     // Gaussian at each slicer input
    double jitter_ps = 0.5;    // Gaussian on each sampling instant
    uint64_t seed = 0x67797265;
    double launch_ps = 0.0;    // far end's bit 0 launch in the clock's time base
    bool quiet_neighbours = false;
    bool estimate_errors = false;  // sum each data decision's chance of an error
};

// Expected count of wrong data decisions, as a logarithm: each decision that is wrong before noise counts one,
// and each right one the chance that noise turns it
class ErrorEstimate {
public:
    void clear() { *this = ErrorEstimate(); }

    // Right decision, this many noise sigmas from its threshold
    void add(double sigmas);

    // Right decision with no noise to turn it
    void add_noiseless() { ++decisions_; }

    // Decision on the wrong side of its threshold before noise
    void add_wrong();

    double log10_sum() const;
    uint64_t decisions() const { return decisions_; }
    uint64_t wrong() const { return wrong_; }

private:
    double log10_tails_ = -1e300;
    double closest_ = 1e300;
    uint64_t decisions_ = 0;
    uint64_t wrong_ = 0;
};

// One 2 GHz word, bit 0 earliest
struct Word {
    uint8_t data = 0;
    uint8_t hi = 0;
    uint8_t err = 0;
};

// Pulse samples on a fixed grid of phases inside the UI, oldest symbol's tap first
class PulseTable {
public:
    static constexpr int phases = 128;
    static constexpr int lane = 8;

    PulseTable() = default;
    PulseTable(const std::vector<double>& pulse_mv, double step_ps, double ui_ps);

    // Symbols that reach one instant, a multiple of lane
    int taps() const { return taps_; }

    // Sums at count phases from first over the last taps() symbols, oldest first, as +-1
    void sums(int first, int count, const float* symbols, double* out) const;

private:
    const float* row(int phase) const { return table_.data() + static_cast<size_t>(phase) * taps_; }

    int taps_ = 0;
    std::vector<float> table_;
};

// Pulse response at t after the launch of its symbol, linear between samples
double pulse_at(const std::vector<double>& pulse_mv, double step_ps, double t_ps);

class Link {
public:
    Link(const Params& params, const LinkOptions& options, Pattern pattern);

    // Codes as pin bits; they act from the next word on
    void apply(const Codes& pins);
    const Codes& applied() const { return pins_; }

    Word next_word();

    // Noiseless slicer input at t after bit 0's launch
    double input_mv(double t_ps);

    // Even phase's sampling instant, before aperture and jitter, against bit 0's launch
    double sampling_ps() const;
    uint64_t periods() const { return period_; }
    double error_threshold_mv() const { return e_mv_; }

    // Interpolator's phase, followed through the wrap
    double interpolator_ps() const { return pi_unwrapped_ps_; }
    ErrorEstimate& estimate() { return estimate_; }
    const LinkOptions& options() const { return options_; }
    const Params& params() const { return params_; }

private:
    struct Decision {
        bool hi, lo, err;
    };

    Decision decide(double start_ps, int first_slicer);
    void superpose(double t_ps, const std::array<double, 3>& offsets_ps, std::array<double, 3>& v_mv);
    bool slice(int slicer, double v_mv, double threshold_mv);
    void fill_to(int64_t symbol);
    void tabulate(int code);
    int sent_level(double t_ps);

    const Params& params_;
    LinkOptions options_;
    Pattern pattern_;
    std::array<std::array<PulseTable, ctle_codes>, line_count> tables_;

    // Age of the symbol whose level a sample decides, at each grid phase of each CTLE code
    std::array<std::array<int, PulseTable::phases + 1>, ctle_codes> cursor_age_{};

    // Applied codes and their analog values
    Codes pins_;
    int pi_code_ = 0;
    double pi_unwrapped_ps_ = 0.0;
    double d_mv_ = 0.0;
    double e_target_mv_ = 0.0;
    double e_mv_ = 0.0;
    double e_step_ = 0.0;
    std::array<double, slicer_count> trim_mv_{};
    std::array<bool, slicer_count> previous_{};

    // Symbols sent as +-1, each written twice so that every window is contiguous; callers may look back 16k UI
    static constexpr int ring_size = 16384;
    std::array<std::vector<float>, line_count> ring_;
    int64_t filled_ = -1;

    uint64_t period_;
    Gaussian noise_;
    Gaussian jitter_;
    ErrorEstimate estimate_;
};

// Offset that a link applies, from the ramp of its sampling instant against the far end's symbols over a run.
// The interpolator's own steps are taken out, so the ramp is the clock's alone.
class PhaseRamp {
public:
    explicit PhaseRamp(const Link& link);

    // Far end's offset, positive when it runs fast
    double applied_ppm(const Link& link) const;

    // Offset that the interpolator followed over the same span
    double tracked_ppm(const Link& link) const;

private:
    double elapsed_ps(const Link& link) const;

    uint64_t periods_;
    double sampling_ps_;
    double interpolator_ps_;
};

// Worst eye that the pulse responses allow, over every precoded victim pattern and every neighbour pattern
struct PeakEye {
    double height_mv = 0.0;
    double width_ps = 0.0;
    double centre_ps = 0.0;  // delay from the decided symbol's launch
};

// Opening of both level pairs at this delay after the decided symbol's launch
double peak_opening_mv(const Params& params, int ctle_code, bool neighbours, double delay_ps);

// Largest opening over the delay, and the span around it where the opening is positive
PeakEye peak_eye(const Params& params, int ctle_code, bool neighbours, double step_ps = 0.25);

// Code with the highest eye; the lower code wins a tie
int best_code(const std::vector<PeakEye>& eyes);

// Noiseless slicer input over a whole symbol list, as a waveform for the eye code
Trace slicer_waveform(const Params& params, int ctle_code, const std::vector<int>& precoded,
                      const std::array<std::vector<int>, neighbour_count>& neighbour_bits, double first_edge_ps,
                      double step_ps);

}  // namespace gyre::model

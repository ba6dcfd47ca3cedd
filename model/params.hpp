// Block parameters of the link model
#pragma once

#include <array>
#include <string>
#include <vector>

namespace gyre::model {

// Order of the six slicers in every per-slicer list
enum Slicer { even_hi, even_lo, even_err, odd_hi, odd_lo, odd_err };
constexpr int slicer_count = 6;
extern const std::array<const char*, slicer_count> slicer_names;

constexpr int ctle_codes = 4;
constexpr int neighbour_count = 2;

// Everything is in mV and ps, as the file gives it
struct Params {
    std::string corner;
    double vdd_v = 0.0;
    double ui_ps = 0.0;
    double pulse_step_ps = 0.0;
    std::array<std::vector<double>, ctle_codes> pulse_victim;
    std::array<std::array<std::vector<double>, ctle_codes>, neighbour_count> pulse_neighbour;
    double ctle_offset_mv = 0.0;
    double ctle_cal_offset_mv = 0.0;
    std::array<double, slicer_count> slicer_offset_mv{};
    std::array<double, slicer_count> slicer_sensitivity_mv{};
    std::array<double, slicer_count> slicer_aperture_ps{};
    std::array<std::array<double, 64>, slicer_count> trim_mv{};
    std::array<double, 64> dac_d_mv{};
    std::array<double, 128> dac_e_mv{};
    double dac_e_tau_ns = 0.0;
    std::array<double, 64> pi_phase_ps{};
    double ck180_delay_ps = 0.0;
    double clock_i_phase_ps = 0.0;

    static Params read(const std::string& path);
    static Params parse(const std::string& text, const std::string& source);
};

}  // namespace gyre::model

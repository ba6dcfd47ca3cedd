// Channel pulse against the IFFT of its S21
#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "text.hpp"

namespace {

using Complex = std::complex<double>;
constexpr double pi = 3.14159265358979323846;

struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(size_t index) const { return columns.at(index); }

    size_t find(const std::string& name, const std::string& path) const {
        const auto at = std::find(names.begin(), names.end(), name);
        if (at == names.end())
            throw std::runtime_error(path + ": no column '" + name + "'");
        return static_cast<size_t>(at - names.begin());
    }
};

// Read an ngspice wrdata file written with wr_singlescale and wr_vecnames
Table read_table(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);

    Table table;
    std::string line;
    if (!std::getline(file, line))
        throw std::runtime_error(path + ": empty file");
    std::istringstream header(line);
    for (std::string name; header >> name;)
        table.names.push_back(name);
    table.columns.resize(table.names.size());

    for (int row = 2; std::getline(file, line); ++row) {
        std::istringstream fields(line);
        std::vector<double> values;
        for (std::string field; fields >> field;) {
            double value = 0;
            if (!gyre::parse_number(field, value))
                throw std::runtime_error(path + ": row " + std::to_string(row) + ": bad number '" + field + "'");
            values.push_back(value);
        }
        if (values.empty())
            continue;
        if (values.size() != table.names.size())
            throw std::runtime_error(path + ": row " + std::to_string(row) + " has the wrong number of fields");
        for (size_t i = 0; i < values.size(); ++i)
            table.columns[i].push_back(values[i]);
    }
    if (table.columns.empty() || table.columns[0].size() < 2)
        throw std::runtime_error(path + ": fewer than two rows");
    for (size_t i = 1; i < table.columns[0].size(); ++i)
        if (!(table.columns[0][i] > table.columns[0][i - 1]))
            throw std::runtime_error(path + ": scale is not increasing at row " + std::to_string(i + 2));
    return table;
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    const size_t i = static_cast<size_t>(std::upper_bound(x.begin(), x.end(), at) - x.begin());
    const double share = (at - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + share * (y[i] - y[i - 1]);
}

// In-place radix-2 FFT; inverse when sign is +1
void fft(std::vector<Complex>& data, int sign) {
    const size_t n = data.size();
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (size_t length = 2; length <= n; length <<= 1) {
        const Complex turn = std::polar(1.0, sign * 2 * pi / static_cast<double>(length));
        for (size_t start = 0; start < n; start += length) {
            Complex w = 1;
            for (size_t k = 0; k < length / 2; ++k) {
                const Complex a = data[start + k];
                const Complex b = data[start + k + length / 2] * w;
                data[start + k] = a + b;
                data[start + k + length / 2] = a - b;
                w *= turn;
            }
        }
    }
    if (sign > 0)
        for (auto& value : data)
            value /= static_cast<double>(n);
}

struct Options {
    std::string ac;
    std::string pulse;
    std::string transfer = "h";
    std::string source = "vsrc";
    std::string output = "vpulse";
    double step = 0.25e-12;
    double fit_low = 1e9;
    double fit_high = 10e9;
};

double parse_positive(const std::string& option, const std::string& text) {
    double value = 0;
    if (!gyre::parse_number(text, value) || value <= 0)
        throw std::invalid_argument(option + ": '" + text + "' is not a positive number");
    return value;
}

Options parse_options(const std::vector<std::string>& args) {
    Options options;
    for (size_t i = 0; i < args.size(); ++i) {
        const std::string& option = args[i];
        if (i + 1 >= args.size())
            throw std::invalid_argument(option + ": missing value");
        const std::string& value = args[++i];
        if (option == "--ac")
            options.ac = value;
        else if (option == "--pulse")
            options.pulse = value;
        else if (option == "--transfer")
            options.transfer = value;
        else if (option == "--source")
            options.source = value;
        else if (option == "--output")
            options.output = value;
        else if (option == "--step")
            options.step = parse_positive(option, value);
        else if (option == "--fit-low")
            options.fit_low = parse_positive(option, value);
        else if (option == "--fit-high")
            options.fit_high = parse_positive(option, value);
        else
            throw std::invalid_argument("unknown option " + option);
    }
    if (options.ac.empty() || options.pulse.empty())
        throw std::invalid_argument("give --ac FILE and --pulse FILE");
    if (options.fit_high <= options.fit_low)
        throw std::invalid_argument("--fit-high must exceed --fit-low");
    return options;
}

struct Transfer {
    std::vector<double> frequency;
    std::vector<double> real;
    std::vector<double> imag;
    double delay = 0;
};

// Load H(f) and take out its bulk delay, fitted to the phase between two frequencies
Transfer read_transfer(const Options& options) {
    const Table table = read_table(options.ac);
    const size_t column = table.find(options.transfer, options.ac);
    if (column + 1 >= table.names.size() || table.names[column + 1] != options.transfer)
        throw std::runtime_error(options.ac + ": '" + options.transfer + "' is not complex (needs two columns)");

    Transfer transfer;
    transfer.frequency = table.column(0);
    const auto& real = table.column(column);
    const auto& imag = table.column(column + 1);

    // Unwrap the phase and fit a line through it in the fit band
    std::vector<double> phase(real.size());
    double previous = 0;
    for (size_t i = 0; i < real.size(); ++i) {
        double value = std::atan2(imag[i], real[i]);
        if (i > 0)
            value += 2 * pi * std::round((previous - value) / (2 * pi));
        phase[i] = previous = value;
    }
    double sum_f = 0, sum_p = 0, sum_ff = 0, sum_fp = 0;
    int count = 0;
    for (size_t i = 0; i < phase.size(); ++i) {
        const double f = transfer.frequency[i];
        if (f < options.fit_low || f > options.fit_high)
            continue;
        sum_f += f;
        sum_p += phase[i];
        sum_ff += f * f;
        sum_fp += f * phase[i];
        ++count;
    }
    if (count < 3)
        throw std::runtime_error(options.ac + ": fewer than three points in the delay fit band");
    const double slope = (count * sum_fp - sum_f * sum_p) / (count * sum_ff - sum_f * sum_f);
    transfer.delay = -slope / (2 * pi);

    for (size_t i = 0; i < real.size(); ++i) {
        const Complex value = Complex(real[i], imag[i]) * std::polar(1.0, 2 * pi * transfer.frequency[i] * transfer.delay);
        transfer.real.push_back(value.real());
        transfer.imag.push_back(value.imag());
    }
    return transfer;
}

// H at f: delay-free part interpolated, then the delay put back
Complex transfer_at(const Transfer& transfer, double f) {
    if (f > transfer.frequency.back())
        return 0;
    const Complex smooth(interpolate(transfer.frequency, transfer.real, f),
                         interpolate(transfer.frequency, transfer.imag, f));
    return smooth * std::polar(1.0, -2 * pi * f * transfer.delay);
}

// Peak of the cross-correlation, refined by a parabola, in samples
double best_shift(const std::vector<double>& reference, const std::vector<double>& moved, int span) {
    auto correlation = [&](int lag) {
        double sum = 0;
        for (size_t i = 0; i < reference.size(); ++i) {
            const long j = static_cast<long>(i) + lag;
            if (j >= 0 && j < static_cast<long>(moved.size()))
                sum += reference[i] * moved[static_cast<size_t>(j)];
        }
        return sum;
    };
    int best = 0;
    double best_value = correlation(0);
    for (int lag = -span; lag <= span; ++lag) {
        const double value = correlation(lag);
        if (value > best_value) {
            best_value = value;
            best = lag;
        }
    }
    const double left = correlation(best - 1);
    const double right = correlation(best + 1);
    const double curve = left - 2 * best_value + right;
    if (!(curve < 0))
        return best;
    const double offset = 0.5 * (left - right) / curve;
    return std::fabs(offset) <= 1 ? best + offset : best;
}

int run(const std::vector<std::string>& args) {
    const Options options = parse_options(args);

    // Read both runs
    const Transfer transfer = read_transfer(options);
    std::cerr << "pulse_check: " << transfer.frequency.size() << " AC points to "
              << transfer.frequency.back() / 1e9 << " GHz, delay " << transfer.delay * 1e12 << " ps\n";
    const Table pulse = read_table(options.pulse);
    const auto& time = pulse.column(0);
    const auto& source = pulse.column(pulse.find(options.source, options.pulse));
    const auto& output = pulse.column(pulse.find(options.output, options.pulse));

    // Resample on a uniform grid, padded to a power of two
    const double span = time.back() - time.front();
    size_t n = 1;
    while (static_cast<double>(n) * options.step < 1.5 * span)
        n <<= 1;
    std::vector<Complex> spectrum(n);
    std::vector<double> measured(n, 0.0);
    const size_t samples = static_cast<size_t>(span / options.step) + 1;
    for (size_t i = 0; i < samples && i < n; ++i) {
        const double t = time.front() + static_cast<double>(i) * options.step;
        spectrum[i] = interpolate(time, source, t);
        measured[i] = interpolate(time, output, t);
    }
    std::cerr << "pulse_check: " << samples << " samples at " << options.step * 1e12 << " ps, FFT of " << n << "\n";

    // Multiply by H; the DC bin takes the lowest AC point, as the AC coupling's corner lies far below it
    fft(spectrum, -1);
    const double bin = 1.0 / (static_cast<double>(n) * options.step);
    spectrum[0] *= transfer_at(transfer, transfer.frequency.front()).real();
    for (size_t k = 1; k <= n / 2; ++k) {
        const Complex h = transfer_at(transfer, static_cast<double>(k) * bin);
        spectrum[k] *= h;
        if (k < n / 2)
            spectrum[n - k] *= std::conj(h);
        else
            spectrum[k] = spectrum[k].real();
    }
    fft(spectrum, +1);
    std::vector<double> predicted(n);
    for (size_t i = 0; i < n; ++i)
        predicted[i] = spectrum[i].real();

    // Align the prediction to the transient, within 20 ps
    const double shift = best_shift(measured, predicted, static_cast<int>(20e-12 / options.step));
    std::vector<double> aligned(n, 0.0);
    for (size_t i = 0; i < n; ++i) {
        const double at = static_cast<double>(i) + shift;
        const long below = static_cast<long>(std::floor(at));
        const double share = at - static_cast<double>(below);
        if (below >= 0 && below + 1 < static_cast<long>(n))
            aligned[i] = (1 - share) * predicted[static_cast<size_t>(below)] + share * predicted[static_cast<size_t>(below) + 1];
    }

    // Compare where either pulse exceeds 1% of the peak
    const double peak = *std::max_element(measured.begin(), measured.begin() + static_cast<long>(samples));
    const double predicted_peak = *std::max_element(aligned.begin(), aligned.begin() + static_cast<long>(samples));
    if (!(peak > 0))
        throw std::runtime_error(options.pulse + ": the pulse has no positive peak");
    size_t first = samples, last = 0;
    for (size_t i = 0; i < samples; ++i) {
        if (std::fabs(measured[i]) > 0.01 * peak || std::fabs(aligned[i]) > 0.01 * peak) {
            first = std::min(first, i);
            last = i;
        }
    }
    double square = 0, worst = 0;
    for (size_t i = first; i <= last; ++i) {
        const double error = aligned[i] - measured[i];
        square += error * error;
        worst = std::max(worst, std::fabs(error));
    }
    const double rms = std::sqrt(square / static_cast<double>(last - first + 1));
    std::cerr << "pulse_check: compared " << (last - first + 1) * options.step * 1e12 << " ps from "
              << (time.front() + static_cast<double>(first) * options.step) * 1e12 << " ps\n";

    std::cout << "delay_ps = " << transfer.delay * 1e12 << "\n";
    std::cout << "alignment_ps = " << shift * options.step * 1e12 << "\n";
    std::cout << "pulse_peak_mv = " << peak * 1e3 << "\n";
    std::cout << "ifft_peak_mv = " << predicted_peak * 1e3 << "\n";
    std::cout << "pulse_rms_error_pct = " << 100 * rms / peak << "\n";
    std::cout << "pulse_peak_error_pct = " << 100 * worst / peak << "\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(std::vector<std::string>(argv + 1, argv + argc));
    } catch (const std::exception& error) {
        std::cerr << "pulse_check: " << error.what() << "\n";
        return 2;
    }
}

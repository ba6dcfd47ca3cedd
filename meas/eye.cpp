// Duobinary eye at the slicer inputs
#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "text.hpp"

namespace gyre {

namespace {

std::string where(const std::string& source, size_t line) {
    return source + ":" + std::to_string(line) + ": ";
}

// Opening around its maximum inside [first, last], with the zero crossings interpolated on the grid
EyeOpening open_span(const std::vector<double>& opening, size_t first, size_t last, double start, double step,
                     const char* name) {
    const auto begin = opening.begin() + static_cast<long>(first);
    const size_t best = static_cast<size_t>(std::max_element(begin, opening.begin() + static_cast<long>(last) + 1) -
                                            opening.begin());
    EyeOpening eye;
    eye.height = opening[best];
    eye.centre = start + static_cast<double>(best) * step;
    if (eye.height <= 0.0)
        return eye;

    // Walk out to the first closed point either side
    size_t left = best;
    while (left > 0 && opening[left - 1] > 0.0)
        --left;
    size_t right = best;
    while (right + 1 < opening.size() && opening[right + 1] > 0.0)
        ++right;
    if (left == 0 || right + 1 == opening.size())
        throw std::runtime_error(std::string("the ") + name +
                                 " eye is still open at the end of the delay search; "
                                 "run the waveform longer or compare fewer UIs");

    const double t_left = start + (static_cast<double>(left) - opening[left] / (opening[left] - opening[left - 1])) * step;
    const double t_right =
        start + (static_cast<double>(right) + opening[right] / (opening[right] - opening[right + 1])) * step;
    eye.width = t_right - t_left;
    eye.centre = 0.5 * (t_left + t_right);
    return eye;
}

}  // namespace

Symbols Symbols::read(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open symbol file");
    std::ostringstream text;
    text << file.rdbuf();
    return parse(text.str(), path);
}

Symbols Symbols::parse(const std::string& text, const std::string& source) {
    Symbols symbols;
    std::istringstream stream(text);
    std::string line;
    size_t number = 0;

    // Read the header
    std::vector<std::string> header;
    while (header.empty() && std::getline(stream, line)) {
        ++number;
        header = split(line);
    }
    if (header.empty())
        throw std::runtime_error(source + ": empty symbol file");
    double ui = -1.0;
    double first_edge = -1.0;
    long settle = -1;
    long bits = -1;
    for (const auto& word : header) {
        const auto equals = word.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(where(source, number) + "header word '" + word + "' is not key=value");
        const std::string key = word.substr(0, equals);
        const std::string value = word.substr(equals + 1);
        bool good = true;
        if (key == "ui")
            good = parse_number(value, ui);
        else if (key == "first_edge")
            good = parse_number(value, first_edge);
        else if (key == "settle")
            good = parse_integer(value, settle);
        else if (key == "bits")
            good = parse_integer(value, bits);
        if (!good)
            throw std::runtime_error(where(source, number) + "bad value in '" + word + "'");
    }
    if (!(ui > 0.0) || first_edge < 0.0 || settle < 0 || bits <= 0)
        throw std::runtime_error(where(source, number) + "header needs ui, first_edge, settle and bits");
    if (settle >= bits)
        throw std::runtime_error(where(source, number) + "settle must be fewer than bits");
    symbols.ui = ui;
    symbols.first_edge = first_edge;
    symbols.settle = static_cast<size_t>(settle);

    // Read one line a UI: k bit precoded level
    while (std::getline(stream, line)) {
        ++number;
        const auto words = split(line);
        if (words.empty())
            continue;
        long values[4];
        if (words.size() != 4)
            throw std::runtime_error(where(source, number) + "expected 'k bit precoded level'");
        for (size_t c = 0; c < 4; ++c)
            if (!parse_integer(words[c], values[c]))
                throw std::runtime_error(where(source, number) + "'" + words[c] + "' is not an integer");
        if (values[0] != static_cast<long>(symbols.count()))
            throw std::runtime_error(where(source, number) + "UI " + words[0] + " out of order");
        if ((values[1] != 0 && values[1] != 1) || (values[2] != 0 && values[2] != 1) || values[3] < -1 ||
            values[3] > 1)
            throw std::runtime_error(where(source, number) + "bit, precoded or level out of range");
        symbols.bit.push_back(static_cast<int>(values[1]));
        symbols.precoded.push_back(static_cast<int>(values[2]));
        symbols.level.push_back(static_cast<int>(values[3]));
    }
    if (symbols.count() != static_cast<size_t>(bits))
        throw std::runtime_error(source + ": header says " + std::to_string(bits) + " bits, file lists " +
                                 std::to_string(symbols.count()));
    return symbols;
}

int latency_of(double delay, double ui) { return static_cast<int>(std::floor(delay / ui + 1e-9)); }

double phase_of(double delay, double ui) { return delay - latency_of(delay, ui) * ui; }

Eye measure_eye(const Trace& signal, double ui, double first_edge, const std::vector<int>& levels,
                const EyeSearch& search) {
    if (!(ui > 0.0) || !(search.step > 0.0))
        throw std::invalid_argument("UI and eye search step must be positive");
    if (search.from_ui >= search.to_ui || search.to_ui > levels.size())
        throw std::invalid_argument("UI range " + std::to_string(search.from_ui) + " to " +
                                    std::to_string(search.to_ui) + " does not fit " + std::to_string(levels.size()) +
                                    " symbols");

    // Sort the compared UIs by the level sent
    std::vector<size_t> plus, zero, minus;
    for (size_t k = search.from_ui; k < search.to_ui; ++k)
        (levels[k] > 0 ? plus : levels[k] < 0 ? minus : zero).push_back(k);
    if (plus.empty() || zero.empty() || minus.empty())
        throw std::runtime_error("every level must be sent at least once in the compared UIs");

    // Limit the delay so that every sample stays inside the waveform
    const double first = static_cast<double>(search.from_ui);
    const double last = static_cast<double>(search.to_ui - 1);
    const double delay_start = std::max(0.0, signal.start() - first_edge - first * ui);
    const double delay_end =
        std::min(signal.end() - first_edge - last * ui, (search.max_latency_ui + 1) * ui) - 1e-15;
    if (delay_end - delay_start < ui)
        throw std::runtime_error("waveform too short to search one UI of delay over UIs " +
                                 std::to_string(search.from_ui) + " to " + std::to_string(search.to_ui - 1));
    const size_t points = static_cast<size_t>(std::floor((delay_end - delay_start) / search.step)) + 1;

    auto sample = [&](size_t k, double delay) { return signal.at(first_edge + static_cast<double>(k) * ui + delay); };
    auto lowest = [&](const std::vector<size_t>& group, double delay) {
        double value = std::numeric_limits<double>::infinity();
        for (size_t k : group)
            value = std::min(value, sample(k, delay));
        return value;
    };
    auto highest = [&](const std::vector<size_t>& group, double delay) {
        double value = -std::numeric_limits<double>::infinity();
        for (size_t k : group)
            value = std::max(value, sample(k, delay));
        return value;
    };
    auto average = [&](const std::vector<size_t>& group, double delay) {
        double sum = 0.0;
        for (size_t k : group)
            sum += sample(k, delay);
        return sum / static_cast<double>(group.size());
    };

    // Open each eye over the delay grid
    std::vector<double> upper(points), lower(points);
    for (size_t j = 0; j < points; ++j) {
        const double delay = delay_start + static_cast<double>(j) * search.step;
        const double zero_low = lowest(zero, delay);
        const double zero_high = highest(zero, delay);
        upper[j] = lowest(plus, delay) - zero_high;
        lower[j] = zero_low - highest(minus, delay);
    }

    // Fix the latency where the worse eye opens most
    size_t joint = 0;
    for (size_t j = 1; j < points; ++j)
        if (std::min(upper[j], lower[j]) > std::min(upper[joint], lower[joint]))
            joint = j;

    // Measure each eye within one UI either side of that instant. PRBS7's shift-and-add property can open one eye
    // on its own at a wrong latency, so neither eye is taken from outside this window.
    const auto reach = static_cast<size_t>(std::ceil(ui / search.step));
    const size_t first_point = joint > reach ? joint - reach : 0;
    const size_t last_point = std::min(points - 1, joint + reach);
    Eye eye;
    eye.upper = open_span(upper, first_point, last_point, delay_start, search.step, "upper");
    eye.lower = open_span(lower, first_point, last_point, delay_start, search.step, "lower");
    eye.height = std::min(eye.upper.height, eye.lower.height);
    eye.width = std::min(eye.upper.width, eye.lower.width);
    eye.centre = eye.upper.height <= eye.lower.height ? eye.upper.centre : eye.lower.centre;

    eye.level_plus = average(plus, eye.centre);
    eye.level_zero = average(zero, eye.centre);
    eye.level_minus = average(minus, eye.centre);
    return eye;
}

}  // namespace gyre

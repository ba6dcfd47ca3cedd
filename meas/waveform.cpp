// Waveforms from ngspice wrdata
#include "waveform.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "text.hpp"

namespace gyre {

namespace {

std::string where(const std::string& source, size_t line) {
    return source + ":" + std::to_string(line) + ": ";
}

}  // namespace

double Trace::at(double t) const {
    if (time.empty() || !(t >= time.front() && t <= time.back())) {
        std::ostringstream text;
        text << "time " << t << " s lies outside the waveform";
        if (!time.empty())
            text << " (" << time.front() << " to " << time.back() << " s)";
        throw std::out_of_range(text.str());
    }
    const size_t i = static_cast<size_t>(std::upper_bound(time.begin(), time.end(), t) - time.begin());
    if (i >= time.size())
        return value.back();
    const double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

std::vector<double> crossings(const Trace& trace, double level, Edge edge, double from) {
    std::vector<double> times;
    for (size_t i = 1; i < trace.time.size(); ++i) {
        const double v0 = trace.value[i - 1];
        const double v1 = trace.value[i];
        const bool crossed = edge == Edge::rising ? (v0 < level && v1 >= level) : (v0 > level && v1 <= level);
        if (!crossed)
            continue;
        const double t0 = trace.time[i - 1];
        const double t = t0 + (level - v0) / (v1 - v0) * (trace.time[i] - t0);
        if (t >= from)
            times.push_back(t);
    }
    return times;
}

double mean(const Trace& trace, double from, double to) {
    if (!(to > from))
        throw std::invalid_argument("averaging window must end after it starts");

    // Integrate from the interpolated start through every point inside
    double area = 0.0;
    double t_last = from;
    double v_last = trace.at(from);
    const double v_to = trace.at(to);
    auto i = std::upper_bound(trace.time.begin(), trace.time.end(), from) - trace.time.begin();
    for (; static_cast<size_t>(i) < trace.time.size() && trace.time[i] < to; ++i) {
        area += 0.5 * (v_last + trace.value[i]) * (trace.time[i] - t_last);
        t_last = trace.time[i];
        v_last = trace.value[i];
    }
    area += 0.5 * (v_last + v_to) * (to - t_last);
    return area / (to - from);
}

Waveform Waveform::read(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open waveform file");
    std::ostringstream text;
    text << file.rdbuf();
    return parse(text.str(), path);
}

Waveform Waveform::parse(const std::string& text, const std::string& source) {
    Waveform wave;
    wave.source_ = source;
    std::istringstream stream(text);
    std::string line;
    size_t number = 0;

    // Read the column names
    while (wave.names_.empty() && std::getline(stream, line)) {
        ++number;
        wave.names_ = split(line);
    }
    if (wave.names_.empty())
        throw std::runtime_error(source + ": empty waveform file");
    if (lower(wave.names_.front()) != "time")
        throw std::runtime_error(where(source, number) + "first column is '" + wave.names_.front() +
                                 "', not time (write it with wr_vecnames from a transient run)");
    for (size_t a = 0; a < wave.names_.size(); ++a)
        for (size_t b = a + 1; b < wave.names_.size(); ++b)
            if (lower(wave.names_[a]) == lower(wave.names_[b]))
                throw std::runtime_error(where(source, number) + "column '" + wave.names_[b] +
                                         "' appears twice (write it with wr_singlescale)");

    // Read the rows
    const size_t width = wave.names_.size();
    wave.columns_.assign(width - 1, {});
    while (std::getline(stream, line)) {
        ++number;
        const auto words = split(line);
        if (words.empty())
            continue;
        if (words.size() != width)
            throw std::runtime_error(where(source, number) + "row has " + std::to_string(words.size()) +
                                     " values, header has " + std::to_string(width));
        std::vector<double> row(width);
        for (size_t c = 0; c < width; ++c)
            if (!parse_number(words[c], row[c]))
                throw std::runtime_error(where(source, number) + "'" + words[c] + "' is not a number");
        if (!wave.time_.empty() && !(row[0] > wave.time_.back()))
            throw std::runtime_error(where(source, number) + "time does not increase");
        wave.time_.push_back(row[0]);
        for (size_t c = 1; c < width; ++c)
            wave.columns_[c - 1].push_back(row[c]);
    }
    if (wave.time_.size() < 2)
        throw std::runtime_error(source + ": waveform needs at least two rows, found " +
                                 std::to_string(wave.time_.size()));
    return wave;
}

int Waveform::find(const std::string& name) const {
    const std::string wanted = lower(name);
    for (size_t c = 1; c < names_.size(); ++c)
        if (lower(names_[c]) == wanted)
            return static_cast<int>(c - 1);

    // Accept a bare node name for its voltage
    for (size_t c = 1; c < names_.size(); ++c)
        if (lower(names_[c]) == "v(" + wanted + ")")
            return static_cast<int>(c - 1);
    return -1;
}

bool Waveform::has(const std::string& name) const { return find(name) >= 0; }

Trace Waveform::trace(const std::string& name) const {
    const int column = find(name);
    if (column < 0) {
        std::string known;
        for (size_t c = 1; c < names_.size(); ++c)
            known += (c > 1 ? " " : "") + names_[c];
        throw std::runtime_error(source_ + ": no column '" + name + "' (columns: " + known + ")");
    }
    return Trace{time_, columns_[static_cast<size_t>(column)]};
}

Trace Waveform::difference(const std::string& plus, const std::string& minus) const {
    Trace result = trace(plus);
    const Trace other = trace(minus);
    for (size_t i = 0; i < result.value.size(); ++i)
        result.value[i] -= other.value[i];
    return result;
}

}  // namespace gyre

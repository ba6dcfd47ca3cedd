// Waveforms from ngspice wrdata
#pragma once

#include <string>
#include <vector>

namespace gyre {

enum class Edge { rising, falling };

// One signal against time, linear between points
struct Trace {
    std::vector<double> time;
    std::vector<double> value;

    double at(double t) const;
    double start() const { return time.front(); }
    double end() const { return time.back(); }
};

// Crossing times of level, interpolated between the points either side
std::vector<double> crossings(const Trace& trace, double level, Edge edge, double from = -1e300);

// Mean value over [from, to], trapezoidal on the points and interpolated ends
double mean(const Trace& trace, double from, double to);

// Columns of a wrdata file written with wr_singlescale and wr_vecnames
class Waveform {
public:
    static Waveform read(const std::string& path);
    static Waveform parse(const std::string& text, const std::string& source);

    const std::vector<double>& time() const { return time_; }
    const std::vector<std::string>& names() const { return names_; }
    bool has(const std::string& name) const;
    Trace trace(const std::string& name) const;
    Trace difference(const std::string& plus, const std::string& minus) const;

private:
    int find(const std::string& name) const;

    std::string source_;
    std::vector<std::string> names_;
    std::vector<double> time_;
    std::vector<std::vector<double>> columns_;
};

}  // namespace gyre

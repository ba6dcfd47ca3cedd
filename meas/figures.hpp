// Figure files of the characterisation
#pragma once

#include <map>
#include <string>
#include <vector>

namespace gyre {

// Lines of name = value [value ...], read from one or more tools' outputs; other lines are skipped
class Figures {
public:
    void read(const std::string& path);
    void add(const std::string& text, const std::string& source);

    bool has(const std::string& name) const { return values_.count(name) > 0; }
    double number(const std::string& name) const;
    std::vector<double> list(const std::string& name) const;
    // Names that start with prefix and end in a code, with their values
    std::vector<std::pair<int, double>> coded(const std::string& prefix) const;

private:
    std::map<std::string, std::vector<double>> values_;
    std::map<std::string, std::string> sources_;
};

}  // namespace gyre

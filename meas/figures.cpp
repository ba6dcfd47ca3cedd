// Figure files of the characterisation
#include "figures.hpp"

#include <sstream>
#include <stdexcept>

#include "text.hpp"

namespace gyre {

void Figures::read(const std::string& path) {
    add(read_text(path), path);
}

void Figures::add(const std::string& text, const std::string& source) {
    for (const auto& [line, words] : word_lines(text)) {
        if (words.size() < 3 || words[1] != "=")
            continue;
        std::vector<double> numbers;
        for (size_t i = 2; i < words.size(); ++i) {
            double number = 0;
            if (!parse_number(words[i], number))
                throw std::runtime_error(source + ": '" + words[i] + "' in " + words[0] + " is not a number");
            numbers.push_back(number);
        }
        if (values_.count(words[0]))
            throw std::runtime_error(source + ": " + words[0] + " given twice (also in " + sources_[words[0]] + ")");
        values_[words[0]] = numbers;
        sources_[words[0]] = source;
    }
}

std::vector<double> Figures::list(const std::string& name) const {
    const auto found = values_.find(name);
    if (found == values_.end())
        throw std::runtime_error("no figure " + name);
    return found->second;
}

double Figures::number(const std::string& name) const {
    const auto values = list(name);
    if (values.size() != 1)
        throw std::runtime_error("figure " + name + " has " + std::to_string(values.size()) + " values, not one");
    return values.front();
}

std::vector<std::pair<int, double>> Figures::coded(const std::string& prefix) const {
    std::vector<std::pair<int, double>> result;
    for (const auto& [name, values] : values_) {
        if (name.compare(0, prefix.size(), prefix) != 0 || name.size() == prefix.size())
            continue;
        long code = 0;
        if (!parse_integer(name.substr(prefix.size()), code) || name[prefix.size()] < '0' || name[prefix.size()] > '9')
            continue;
        if (values.size() != 1)
            throw std::runtime_error("figure " + name + " has more than one value");
        result.push_back({static_cast<int>(code), values.front()});
    }
    if (result.empty())
        throw std::runtime_error("no figures " + prefix + "<code>");
    return result;
}

}  // namespace gyre

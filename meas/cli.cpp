// Command-line options and figure lines
#include "cli.hpp"

#include <algorithm>
#include <cstdio>
#include <exception>
#include <stdexcept>

#include "text.hpp"

namespace gyre {

Options::Options(int argc, const char* const* argv, const std::vector<std::string>& valued,
                 const std::vector<std::string>& flags) {
    auto known = [](const std::vector<std::string>& names, const std::string& name) {
        return std::find(names.begin(), names.end(), name) != names.end();
    };
    for (int i = 1; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.size() < 3 || word.compare(0, 2, "--") != 0)
            throw std::invalid_argument("unexpected argument '" + word + "'");
        const std::string name = word.substr(2);
        if (given_.count(name))
            throw std::invalid_argument("option " + word + " given twice");
        if (known(flags, name)) {
            given_[name] = "";
        } else if (known(valued, name)) {
            if (i + 1 >= argc || std::string(argv[i + 1]).compare(0, 2, "--") == 0)
                throw std::invalid_argument("option " + word + " needs a value");
            given_[name] = argv[++i];
        } else {
            throw std::invalid_argument("unknown option " + word);
        }
    }
}

std::string Options::text(const std::string& name) const {
    const auto found = given_.find(name);
    if (found == given_.end())
        throw std::invalid_argument("missing option --" + name);
    return found->second;
}

double Options::number(const std::string& name) const {
    double value = 0.0;
    if (!parse_number(text(name), value))
        throw std::invalid_argument("option --" + name + " needs a number, got '" + text(name) + "'");
    return value;
}

double Options::number(const std::string& name, double fallback) const {
    return has(name) ? number(name) : fallback;
}

long Options::count(const std::string& name) const {
    long value = 0;
    if (!parse_integer(text(name), value) || value < 0)
        throw std::invalid_argument("option --" + name + " needs a count, got '" + text(name) + "'");
    return value;
}

long Options::count(const std::string& name, long fallback) const { return has(name) ? count(name) : fallback; }

std::vector<std::string> Options::list(const std::string& name) const {
    const std::string value = text(name);
    const auto words = split(value, ',');
    const bool gap = std::any_of(words.begin(), words.end(), [](const std::string& word) { return word.empty(); });
    if (words.empty() || gap || value.back() == ',')
        throw std::invalid_argument("option --" + name + " has an empty entry");
    return words;
}

void print_figure(const std::string& name, double value) {
    std::printf("%s = %.9g\n", name.c_str(), value);
    std::fflush(stdout);
}

void progress(const std::string& tool, const std::string& message) {
    std::fprintf(stderr, "%s: %s\n", tool.c_str(), message.c_str());
}

int run_tool(const std::string& tool, const std::function<void()>& body) {
    try {
        body();
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s: error: %s\n", tool.c_str(), error.what());
        return 1;
    }
}

}  // namespace gyre

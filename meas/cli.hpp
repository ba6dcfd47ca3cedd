// Command-line options and figure lines
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace gyre {

class Options {
public:
    // Names without the leading dashes; valued ones take the next word
    Options(int argc, const char* const* argv, const std::vector<std::string>& valued,
            const std::vector<std::string>& flags);

    bool has(const std::string& name) const { return given_.count(name) > 0; }
    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    long count(const std::string& name) const;
    long count(const std::string& name, long fallback) const;
    std::vector<std::string> list(const std::string& name) const;

private:
    std::map<std::string, std::string> given_;
};

// Figure line on stdout as name = number
void print_figure(const std::string& name, double value);

// Progress line on stderr
void progress(const std::string& tool, const std::string& message);

// Run a tool body, turning any error into a message and exit status 1
int run_tool(const std::string& tool, const std::function<void()>& body);

}  // namespace gyre

// Static code sources for the lane deck
#include <array>
#include <cmath>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>

#include "cli.hpp"
#include "codes.hpp"
#include "text.hpp"

namespace model = gyre::model;

namespace {

const char* tool = "lane_sources";

// Deck node prefix of each bus, in the order of model::Bus; the lane deck has no zero slicers yet
const std::array<const char*, model::bus_count> prefixes{"c",   "d",   "e",   "teh", "tel",   "tee",
                                                         "toh", "tol", "toe", "pk",  nullptr, nullptr};

std::map<std::string, double> read_figures(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);
    std::map<std::string, double> figures;
    std::string line;
    while (std::getline(file, line)) {
        const auto words = gyre::split(line);
        double value = 0.0;
        if (words.size() == 3 && words[1] == "=" && gyre::parse_number(words[2], value))
            figures[words[0]] = value;
    }
    return figures;
}

int integer_figure(const std::map<std::string, double>& figures, const std::string& name, const std::string& path) {
    const auto found = figures.find(name);
    if (found == figures.end())
        throw std::runtime_error("no figure " + name + " in " + path);
    const double value = found->second;
    if (value != std::floor(value) || value < 0.0 || value > 255.0)
        throw std::runtime_error(name + " = " + std::to_string(value) + " is not a pin code");
    return static_cast<int>(value);
}

// One source a pin, most significant bit first
std::string bus_sources(const model::Field& field, const char* prefix, uint32_t pins) {
    std::string text;
    for (int bit = field.width - 1; bit >= 0; --bit) {
        const std::string node = prefix + std::to_string(bit);
        text += "V" + node + " " + node + " 0 " + ((pins >> bit) & 1u ? "{vdd}" : "0") + "\n";
    }
    return text;
}

}  // namespace

int main(int argc, char** argv) {
    return gyre::run_tool(tool, [&] {
        const gyre::Options options(argc, argv, {"figures", "out"}, {});
        const std::string path = options.text("figures");
        const auto figures = read_figures(path);

        // Insist on a finished training
        if (integer_figure(figures, "lane_locked", path) != 1)
            throw std::runtime_error("the model's training on the lane's stimulus did not reach RUN");

        // Read the pins of the deck's buses, and refuse any pattern that no register value drives
        model::Codes pins;
        for (int bus = 0; bus < model::bus_count; ++bus)
            if (prefixes[bus] != nullptr)
                pins.value[bus] =
                    integer_figure(figures, std::string("lane_") + model::fields[bus].name + "_pins", path);
        const model::Codes registers = model::registers_of(pins);
        if (model::pins_of(registers).value != pins.value)
            throw std::runtime_error("a pin pattern in " + path + " is no register value (negative zero trim)");

        // Write the sources, calibration off
        std::string text = "* code pins from the model's training\n";
        for (int bus = 0; bus < model::bus_count; ++bus)
            if (prefixes[bus] != nullptr)
                text += bus_sources(model::fields[bus], prefixes[bus], static_cast<uint32_t>(pins.value[bus]));
        text += "Vcal cal 0 0\n";
        std::ofstream out(options.text("out"));
        if (!(out << text) || !out.flush())
            throw std::runtime_error("cannot write " + options.text("out"));

        // Print the codes as register values
        for (int bus = 0; bus < model::bus_count; ++bus)
            if (prefixes[bus] != nullptr)
                gyre::print_figure(std::string(model::fields[bus].name) + "_code", registers.value[bus]);
    });
}

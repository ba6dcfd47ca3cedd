// Trim curve over every pin code
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "blocks.hpp"
#include "cli.hpp"
#include "text.hpp"

int main(int argc, char** argv) {
    return gyre::run_tool("trim_curve", [&] {
        const gyre::Options options(argc, argv, {"trips", "tolerance", "scale"}, {"mirror"});
        const std::string path = options.text("trips");
        std::ifstream file(path);
        if (!file)
            throw std::runtime_error(path + ": cannot open");

        // Read code and trip point pairs
        std::vector<std::pair<int, double>> trips;
        std::string line;
        size_t number = 0;
        while (std::getline(file, line)) {
            ++number;
            const auto words = gyre::split(line);
            if (words.empty())
                continue;
            long code = 0;
            double trip = 0;
            if (words.size() != 2 || !gyre::parse_integer(words[0], code) || !gyre::parse_number(words[1], trip))
                throw std::runtime_error(path + ":" + std::to_string(number) + ": expected a code and a trip point");
            trips.push_back({static_cast<int>(code), trip});
        }

        // Compare the direct codes with the interpolation
        const double scale = options.number("scale", 1.0);
        const double tolerance = options.number("tolerance");
        double worst = 0;
        for (const auto& [code, difference] : gyre::trim_check(trips)) {
            gyre::print_figure("check_code" + std::to_string(code), difference * scale);
            worst = std::max(worst, std::fabs(difference * scale));
        }
        gyre::print_figure("check_worst", worst);
        if (worst > tolerance)
            throw std::runtime_error("interpolated trim differs from a direct code by " + std::to_string(worst) +
                                     ", over " + std::to_string(tolerance));

        // Print the curve, or its mirror for the slicer with its sides swapped
        const auto curve = gyre::trim_curve(trips);
        std::printf("trim =");
        for (int code = 0; code < 64; ++code) {
            const double value = options.has("mirror") ? -curve[code ^ 32] : curve[code];
            std::printf(" %.3f", value * scale);
        }
        std::printf("\n");
    });
}

// Lane code sources from the model's pin figures
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "test_registry.hpp"

using gyre::test::check;

namespace fs = std::filesystem;

namespace {

fs::path tool_path() { return fs::read_symlink("/proc/self/exe").parent_path() / "lane_sources"; }

struct Folder {
    fs::path path;
    Folder() {
        std::string pattern = (fs::temp_directory_path() / "gyre_lane_XXXXXX").string();
        if (!mkdtemp(pattern.data()))
            throw std::runtime_error("cannot make a scratch folder");
        path = pattern;
    }
    ~Folder() {
        std::error_code ignored;
        fs::remove_all(path, ignored);
    }
};

// PI 21, D 22, E -1, trim_even_hi -3, trim_odd_err +31, CTLE 3, other trims 0, as pins
std::map<std::string, std::string> known_pins() {
    return {{"lane_locked", "1"},          {"lane_pi_pins", "31"},          {"lane_d_pins", "22"},
            {"lane_e_pins", "127"},        {"lane_trim_even_hi_pins", "35"}, {"lane_trim_even_lo_pins", "0"},
            {"lane_trim_even_err_pins", "0"}, {"lane_trim_odd_hi_pins", "0"}, {"lane_trim_odd_lo_pins", "0"},
            {"lane_trim_odd_err_pins", "31"}, {"lane_ctle_pins", "3"}};
}

struct Result {
    int status = -1;
    std::vector<std::string> lines;
    std::string printed;
};

// Write the figures, run the tool and read back what it wrote
Result run_sources(const std::map<std::string, std::string>& pins) {
    Folder folder;
    const fs::path figures = folder.path / "model.out";
    const fs::path sources = folder.path / "codes.inc";
    {
        std::ofstream file(figures);
        file << "noise_mv = 0\n";
        for (const auto& [name, value] : pins)
            file << name << " = " << value << "\n";
    }
    check(fs::exists(tool_path()), tool_path().string() + " is not built");
    const fs::path printed = folder.path / "printed.txt";
    const std::string command = tool_path().string() + " --figures " + figures.string() + " --out " +
                                sources.string() + " > " + printed.string() + " 2>/dev/null";
    Result result;
    const int status = std::system(command.c_str());
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::ifstream in(sources);
    for (std::string line; std::getline(in, line);)
        result.lines.push_back(line);
    std::ostringstream text;
    text << std::ifstream(printed).rdbuf();
    result.printed = text.str();
    return result;
}

bool has_line(const Result& result, const std::string& line) {
    for (const auto& written : result.lines)
        if (written == line)
            return true;
    return false;
}

}  // namespace

TEST_CASE("lane_sources writes one source a pin for known codes") {
    const Result result = run_sources(known_pins());
    check(result.status == 0, "lane_sources failed on known codes");
    check(result.lines.size() == 1 + 6 + 6 + 7 + 36 + 2 + 1, "58 sources and a title expected");

    // Check PI 21 in Gray (011111)
    const std::vector<std::string> pi{"Vc5 c5 0 0",     "Vc4 c4 0 {vdd}", "Vc3 c3 0 {vdd}",
                                      "Vc2 c2 0 {vdd}", "Vc1 c1 0 {vdd}", "Vc0 c0 0 {vdd}"};
    for (const auto& line : pi)
        check(has_line(result, line), "missing PI source: " + line);

    // Check D 22 (010110), E -1 (1111111), trim -3 (100011), trim +31 (011111), CTLE 3
    for (const auto& line : {"Vd5 d5 0 0", "Vd4 d4 0 {vdd}", "Vd3 d3 0 0", "Vd2 d2 0 {vdd}", "Vd1 d1 0 {vdd}",
                             "Vd0 d0 0 0", "Ve6 e6 0 {vdd}", "Ve0 e0 0 {vdd}", "Vteh5 teh5 0 {vdd}",
                             "Vteh4 teh4 0 0", "Vteh2 teh2 0 0", "Vteh1 teh1 0 {vdd}", "Vteh0 teh0 0 {vdd}",
                             "Vtoe5 toe5 0 0", "Vtoe4 toe4 0 {vdd}", "Vtoe0 toe0 0 {vdd}", "Vtel5 tel5 0 0",
                             "Vpk1 pk1 0 {vdd}", "Vpk0 pk0 0 {vdd}", "Vcal cal 0 0"})
        check(has_line(result, line), std::string("missing source: ") + line);

    // Check the register values printed
    for (const auto& figure : {"pi_code = 21\n", "d_code = 22\n", "e_code = -1\n", "trim_even_hi_code = -3\n",
                               "trim_odd_err_code = 31\n", "ctle_code = 3\n"})
        check(result.printed.find(figure) != std::string::npos, std::string("not printed: ") + figure);
}

TEST_CASE("lane_sources refuses bad codes") {
    auto wide = known_pins();
    wide["lane_pi_pins"] = "64";
    check(run_sources(wide).status != 0, "PI pins 64 accepted");

    auto negative_zero = known_pins();
    negative_zero["lane_trim_odd_lo_pins"] = "32";
    check(run_sources(negative_zero).status != 0, "trim pins 100000 accepted");

    auto fraction = known_pins();
    fraction["lane_d_pins"] = "21.5";
    check(run_sources(fraction).status != 0, "D pins 21.5 accepted");

    auto missing = known_pins();
    missing.erase("lane_e_pins");
    check(run_sources(missing).status != 0, "missing E pins accepted");

    auto unlocked = known_pins();
    unlocked["lane_locked"] = "0";
    check(run_sources(unlocked).status != 0, "codes of a failed training accepted");
}

// Command-line tool tests on small files
#include <sys/wait.h>
#include <unistd.h>

#include <array>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "prbs.hpp"
#include "test_registry.hpp"

using gyre::test::check;
using gyre::test::near;

namespace fs = std::filesystem;

namespace {

struct Run {
    int status = -1;
    std::map<std::string, double> figures;
    std::vector<double> edges;
};

// Tools sit beside the test binary
fs::path tool_dir() { return fs::read_symlink("/proc/self/exe").parent_path(); }

// Scratch folder removed when the test ends
struct Scratch {
    fs::path path;
    Scratch() {
        std::string pattern = (fs::temp_directory_path() / "gyre_meas_XXXXXX").string();
        if (!mkdtemp(pattern.data()))
            throw std::runtime_error("cannot make a scratch folder");
        path = pattern;
    }
    ~Scratch() {
        std::error_code ignored;
        fs::remove_all(path, ignored);
    }
    std::string write(const std::string& name, const std::string& text) const {
        std::ofstream(path / name) << text;
        return (path / name).string();
    }
};

// Run a tool and collect its figure lines
Run run(const std::string& tool, const std::string& arguments) {
    const fs::path binary = tool_dir() / tool;
    check(fs::exists(binary), binary.string() + " is not built");
    const std::string command = binary.string() + " " + arguments + " 2>/dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    check(pipe != nullptr, "cannot start " + tool);

    Run result;
    std::array<char, 512> line;
    while (std::fgets(line.data(), static_cast<int>(line.size()), pipe)) {
        std::istringstream words(line.data());
        std::string name, equals;
        double value = 0.0;
        check(static_cast<bool>(words >> name >> equals >> value) && equals == "=",
              tool + " printed a line that is not a figure: " + line.data());
        if (name == "edge")
            result.edges.push_back(value);
        else
            result.figures[name] = value;
    }
    const int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

double figure(const Run& result, const std::string& name) {
    const auto found = result.figures.find(name);
    check(found != result.figures.end(), "figure " + name + " not printed");
    return found->second;
}

// Supply current of -1.5 mA and a 0 to 0.7 V ramp that peaks at 1 ns
// Run a command and keep its output lines and exit status
std::vector<std::string> output_lines(const std::string& command, int& status) {
    FILE* pipe = popen(command.c_str(), "r");
    check(pipe != nullptr, "cannot start " + command);
    std::vector<std::string> lines;
    std::array<char, 512> line;
    while (std::fgets(line.data(), static_cast<int>(line.size()), pipe))
        lines.emplace_back(line.data());
    status = pclose(pipe);
    return lines;
}

std::string ramp_wave() {
    return " time v(a) v(b) i(vdd)\n"
           " 0 0 0.7 -1.5e-3\n"
           " 2e-10 0.14 0.56 -1.5e-3\n"
           " 1e-09 0.7 0 -1.5e-3\n"
           " 2e-09 0 0.7 -1.5e-3\n"
           " 3e-09 0.7 0 -1.5e-3\n";
}

}  // namespace

TEST_CASE("edges tool prints crossings of a ramp") {
    Scratch scratch;
    const auto wave = scratch.write("ramp.txt", ramp_wave());

    const auto rising = run("edges", "--wave " + wave + " --signal a --level 0.35 --rising");
    check(rising.status == 0, "edges failed");
    check(rising.edges.size() == 2 && figure(rising, "count") == 2, "two rising edges expected");
    near(rising.edges[0], 0.5e-9, 1e-15, "first rising edge");
    near(rising.edges[1], 2.5e-9, 1e-15, "second rising edge");

    const auto falling = run("edges", "--wave " + wave + " --signal 'v(a)' --minus 'v(b)' --level 0 --falling --from 1e-9");
    check(falling.status == 0 && falling.edges.size() == 1, "one falling differential edge after 1 ns");
    near(falling.edges[0], 1.5e-9, 1e-15, "falling differential edge");
}

TEST_CASE("energy tool prints energy per bit") {
    Scratch scratch;
    const auto wave = scratch.write("ramp.txt", ramp_wave());
    const auto result =
        run("energy", "--wave " + wave + " --current 'i(vdd)' --vdd 0.7 --from 1e-9 --to 3e-9 --bitrate 16e9");
    check(result.status == 0, "energy failed");
    near(figure(result, "power_mw"), 1.05, 1e-9, "0.7 V at 1.5 mA");
    near(figure(result, "energy_pj_per_bit"), 1.05e-3 / 16e9 * 1e12, 1e-9, "1.05 mW at 16 Gb/s");

    const auto wrong = run("energy", "--wave " + wave + " --current 'v(a)' --vdd 0.7 --from 1e-9 --to 3e-9 --bitrate 16e9");
    check(wrong.status == 1, "a positive current must fail");
}

TEST_CASE("eye tool measures an ideal duobinary wave") {
    const double ui = 62.5e-12;
    const size_t settle = 40;
    const size_t count = settle + 2 * 127;
    const auto bits = gyre::prbs7(0x33).take(count);
    const auto precoded = gyre::precode(bits);
    const auto levels = gyre::duobinary(precoded);

    // List the symbols as the stimulus tool does
    std::ostringstream listing;
    listing << "ui=6.25e-11 first_edge=6.25e-11 settle=" << settle << " bits=" << count << "\n";
    for (size_t k = 0; k < count; ++k)
        listing << k << " " << bits[k] << " " << precoded[k] << " " << levels[k] << "\n";

    // Hold +180, +10 and -150 mV, with 10 ps edges centred 230 ps after each UI boundary and the lower ones 3 ps later
    const double delay = 230e-12;
    auto volts = [](int level) { return level > 0 ? 0.180 : level < 0 ? -0.150 : 0.010; };
    std::ostringstream wave;
    wave.precision(12);
    wave << " time v(outp) v(outn)\n 0 " << 0.5 + volts(levels[0]) / 2 << " " << 0.5 - volts(levels[0]) / 2 << "\n";
    for (size_t k = 1; k < count; ++k) {
        if (levels[k] == levels[k - 1])
            continue;
        const double late = levels[k] + levels[k - 1] < 0 ? 3e-12 : 0.0;
        const double edge = ui + static_cast<double>(k) * ui + delay + late;
        wave << edge - 5e-12 << " " << 0.5 + volts(levels[k - 1]) / 2 << " " << 0.5 - volts(levels[k - 1]) / 2 << "\n";
        wave << edge + 5e-12 << " " << 0.5 + volts(levels[k]) / 2 << " " << 0.5 - volts(levels[k]) / 2 << "\n";
    }
    wave << static_cast<double>(count + 2) * ui + delay << " " << 0.5 + volts(levels.back()) / 2 << " "
         << 0.5 - volts(levels.back()) / 2 << "\n";

    Scratch scratch;
    const auto symbols = scratch.write("run.symbols", listing.str());
    const auto file = scratch.write("run.txt", wave.str());
    const auto result = run("eye", "--wave " + file + " --plus outp --minus outn --symbols " + symbols);
    check(result.status == 0, "eye failed");
    near(figure(result, "eye_height_mv"), 160.0, 1e-3, "worse eye is the lower one");
    near(figure(result, "upper_height_mv"), 170.0, 1e-3, "upper eye");
    near(figure(result, "eye_width_ui"), 1.0, 0.25e-12 / ui, "ideal eye is one UI wide");
    near(figure(result, "latency_ui"), 4.0, 0.0, "centre at 264.25 ps is in UI 4");
    near(figure(result, "phase_ps"), 14.25, 0.25, "phase of the lower eye's centre");
    near(figure(result, "upper_phase_ps"), 11.25, 0.25, "phase of the upper eye's centre");
    near(figure(result, "level_zero_mv"), 10.0, 1e-3, "middle level");
    near(figure(result, "level_minus_mv"), -150.0, 1e-3, "lower level");

    const auto short_range =
        run("eye", "--wave " + file + " --plus outp --minus outn --symbols " + symbols + " --to-ui 500");
    check(short_range.status == 1, "a UI range past the symbols must fail");
}

TEST_CASE("bitcheck tool reads prbs7 from words") {
    const auto bits = gyre::prbs7(0x11).take(4 * 80);
    std::ostringstream wave;
    wave << " time v(clk2g) v(q0) v(q1) v(q2) v(q3)\n";
    for (size_t w = 0; w < 80; ++w) {
        const double start = static_cast<double>(w) * 500e-12;
        std::ostringstream held, next;
        for (size_t b = 0; b < 4; ++b) {
            held << " " << (w > 0 ? 0.7 * bits[4 * (w - 1) + b] : 0.0);
            next << " " << 0.7 * bits[4 * w + b];
        }
        wave << start << " 0" << held.str() << "\n" << start + 10e-12 << " 0.7" << held.str() << "\n";
        wave << start + 240e-12 << " 0.7" << held.str() << "\n" << start + 260e-12 << " 0" << next.str() << "\n";
    }

    Scratch scratch;
    const auto file = scratch.write("words.txt", wave.str());
    const std::string common = "--wave " + file + " --clock clk2g --vth 0.35 --skip-bits 4";
    const auto clean = run("bitcheck", common + " --bits q0,q1,q2,q3");
    check(clean.status == 0, "bitcheck failed");
    near(figure(clean, "errors"), 0.0, 0.0, "clean words");
    near(figure(clean, "bits"), 4.0 * 79, 0.0, "bits after the empty word");

    const auto reversed = run("bitcheck", common + " --bits q3,q2,q1,q0");
    check(reversed.status == 0 && figure(reversed, "errors") > 0, "reversed word order reads clean");

    const auto too_few = run("bitcheck", common + " --bits q0,q1,q2,q3 --min-bits 400");
    check(too_few.status == 1, "fewer bits than --min-bits must fail");
}

TEST_CASE("tools fail on bad options and input") {
    Scratch scratch;
    const auto wave = scratch.write("ramp.txt", ramp_wave());
    const auto garbled = scratch.write("garbled.txt", " time v(a)\n 0 0\n 1e-9 0.x\n");
    const auto empty = scratch.write("empty.txt", "");
    const std::string missing = (scratch.path / "missing.txt").string();

    const std::vector<std::string> bad = {
        "edges --wave " + wave + " --signal a --level 0.35",
        "edges --wave " + wave + " --signal a --level 0.35 --rising --falling",
        "edges --wave " + wave + " --signal a --level --rising",
        "edges --wave " + wave + " --signal a --level 0.35 --rising --speed 2",
        "edges --wave " + wave + " --signal c --level 0.35 --rising",
        "edges --wave " + garbled + " --signal a --level 0.35 --rising",
        "edges --wave " + empty + " --signal a --level 0.35 --rising",
        "edges --wave " + missing + " --signal a --level 0.35 --rising",
        "energy --wave " + wave + " --current 'i(vdd)' --vdd 0.7 --from 1e-9 --to 3e-9",
        "energy --wave " + wave + " --current 'i(vdd)' --vdd low --from 1e-9 --to 3e-9 --bitrate 16e9",
        "energy --wave " + missing + " --current 'i(vdd)' --vdd 0.7 --from 1e-9 --to 3e-9 --bitrate 16e9",
        "bitcheck --wave " + wave + " --clock a --bits b --vth 0.35 --min-bits 0 --extra",
        "bitcheck --wave " + wave + " --clock a --bits b, --vth 0.35 --min-bits 0",
        "bitcheck --wave " + garbled + " --clock a --bits a --vth 0.35 --min-bits 0",
        "eye --wave " + wave + " --plus a --minus b --symbols " + missing,
        "eye --wave " + missing + " --plus a --minus b",
    };
    for (const auto& line : bad) {
        const auto space = line.find(' ');
        const auto result = run(line.substr(0, space), line.substr(space + 1));
        check(result.status == 1, "should fail with status 1: " + line);
        check(result.figures.empty() && result.edges.empty(), "failed run printed figures: " + line);
    }
}

TEST_CASE("ci table prints only measured rows when asked") {
    Scratch scratch;
    const auto limits = scratch.write("limits.toml",
                                      "[[spec]]\nname = \"kept\"\nfigure = \"a.x_mv\"\nmax = 10\nunit = \"mV\"\nabout = \"transistors, kept\"\n\n"
                                      "[[spec]]\nname = \"absent\"\nfigure = \"b.y_mv\"\nmin = 1\nunit = \"mV\"\nabout = \"model, absent\"\n");
    const auto values = scratch.write("values.csv", "row,where,value,unit,netlist\nkept,tt,12.5,mV,schematic\n");
    const auto rows_printed = [&](const std::string& extra) {
        const std::string command = (tool_dir() / "ci_table").string() + " --limits " + limits + " --values " + values +
                                    extra + " 2>/dev/null";
        int status = 0;
        const auto lines = output_lines(command, status);
        check(status == 0, "ci_table failed");
        return lines;
    };

    const auto all = rows_printed("");
    check(all.size() == 4, "header, rule and both rows");
    check(all[2].find("12.5 (missed)") != std::string::npos, "a figure over its max is marked");
    const auto measured = rows_printed(" --measured");
    check(measured.size() == 3 && measured[2].find("| kept ") == 0, "only the measured row");

    const auto second = scratch.write("second.csv", "row,where,value,unit,netlist\nabsent,ss,2,mV,schematic\n");
    const auto both = rows_printed("," + second + " --measured");
    check(both.size() == 4 && both[3].find("| absent ") == 0, "rows from a second values file");
}

TEST_CASE("ci table holds restricted rows at the crossings that take their corners") {
    Scratch scratch;
    const auto limits = scratch.write("limits.toml",
                                      "[[spec]]\nname = \"step\"\nfigure = \"pi.max_step_ps\"\nmax = 4\nunit = \"ps\"\n"
                                      "about = \"transistors, largest step\"\ncorners = [\"ss\", \"ss_cold\"]\n\n"
                                      "[[spec]]\nname = \"loss\"\nfigure = \"rl.min_db\"\nmin = 10\nunit = \"dB\"\n"
                                      "about = \"transistors, return loss\"\n\n"
                                      "[[spec]]\nname = \"errors\"\nfigure = \"model.errors\"\nmax = 0\nunit = \"errors\"\n"
                                      "about = \"model, errors\"\n");
    const auto values = scratch.write("values.csv", "row,where,value,unit,netlist\n"
                                                    "step,slow_x,4.1,ps,schematic\nstep,fast_x,4.2,ps,schematic\n"
                                                    "loss,fast_x,9.5,dB,schematic\nloss,slow_x,11,dB,schematic\n");
    const auto table = [&](const std::string& extra, int& status) {
        const std::string command = (tool_dir() / "ci_table").string() + " --limits " + limits + " --values " + values +
                                    extra + " 2>/dev/null";
        return output_lines(command, status);
    };

    // Both orders of the columns
    int status = 0;
    const auto lines = table(" --corners slow_x=ss,fast_x=ff,cold_x=ss_cold --benches pi,rl", status);
    check(status == 0, "ci_table with crossings failed");
    check(lines.size() == 4, "header, rule and the two rows of pi and rl");
    check(lines[0].find("| slow_x | fast_x | cold_x |") != std::string::npos, "columns named after the crossings");
    check(lines[2].find("| 4.1 (missed) | 4.2 (not held) | missing |") != std::string::npos,
          "restricted row judged at the slow crossings only, and missing where it holds");
    check(lines[2].find("at most 4 ps, at ss, ss_cold") != std::string::npos, "limit names the row's corners");
    check(lines[3].find("| 11 | 9.5 (missed) | missing |") != std::string::npos, "unrestricted row judged everywhere");
    const auto swapped = table(" --corners fast_x=ff,slow_x=ss --benches rl,pi", status);
    check(status == 0 && swapped[2].find("| 4.2 (not held) | 4.1 (missed) |") != std::string::npos, "columns in the order given");

    // Bad options and figures at no listed corner
    for (const std::string extra : {" --corners slow_x=ss --benches flow", " --corners =ss --benches pi",
                                    " --corners slow_x= --benches pi", " --corners tt_x=tt --benches pi,rl"}) {
        table(extra, status);
        check(status != 0, "should fail:" + extra);
    }
}

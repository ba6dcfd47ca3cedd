// Block parameters of the link model
#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "cli.hpp"
#include "text.hpp"

namespace gyre::model {

const std::array<const char*, slicer_count> slicer_names{"even_hi", "even_lo", "even_err",
                                                         "odd_hi",  "odd_lo",  "odd_err"};

namespace {

// Whole word as a finite number; an underflow to zero or a denormal is taken as read
bool parse_value(const std::string& word, double& value) {
    if (word.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end == word.c_str() + word.size() && std::isfinite(value);
}

struct Entry {
    size_t line = 0;
    std::vector<std::string> words;
};

class Reader {
public:
    Reader(const std::string& text, const std::string& source) : source_(source) {
        std::istringstream stream(text);
        std::string line;
        size_t number = 0;
        while (std::getline(stream, line)) {
            ++number;
            const auto hash = line.find('#');
            if (hash != std::string::npos)
                line.erase(hash);
            const auto words = split(line);
            if (words.empty())
                continue;

            // Split key = values
            const auto equals = line.find('=');
            if (equals == std::string::npos)
                fail(number, "expected 'key = values', got '" + line + "'");
            const auto key = split(line.substr(0, equals));
            if (key.size() != 1)
                fail(number, "expected one key before '='");
            if (entries_.count(key[0]))
                fail(number, "key '" + key[0] + "' given twice (first on line " +
                                 std::to_string(entries_[key[0]].line) + ")");
            entries_[key[0]] = {number, split(line.substr(equals + 1))};
        }
        if (entries_.empty())
            throw std::runtime_error(source_ + ": no parameters in the file");
    }

    std::string word(const std::string& key) { return words(key, 1).front(); }

    double number(const std::string& key) { return numbers(key, 1).front(); }

    std::vector<double> numbers(const std::string& key, size_t count) { return numbers(key, count, 1); }

    template <size_t count>
    std::array<double, count> array(const std::string& key) {
        const auto values = numbers(key, count);
        std::array<double, count> out{};
        for (size_t i = 0; i < count; ++i)
            out[i] = values[i];
        return out;
    }

    // Any count of at least minimum
    std::vector<double> series(const std::string& key, size_t minimum) { return numbers(key, 0, minimum); }

    void positive(const std::string& key, double value) {
        if (!(value > 0.0))
            fail(entries_[key].line, "'" + key + "' must be positive");
    }

    void note_unknown(const std::vector<std::string>& known) {
        for (const auto& [key, entry] : entries_)
            if (std::find(known.begin(), known.end(), key) == known.end())
                progress("params", source_ + ":" + std::to_string(entry.line) + ": unknown key '" + key +
                                       "' ignored");
    }

    [[noreturn]] void fail(size_t line, const std::string& message) const {
        throw std::runtime_error(source_ + ":" + std::to_string(line) + ": " + message);
    }

    std::vector<std::string> used;

private:
    const std::vector<std::string>& words(const std::string& key, size_t count, size_t minimum = 1) {
        const auto found = entries_.find(key);
        if (found == entries_.end())
            throw std::runtime_error(source_ + ": missing key '" + key + "'");
        used.push_back(key);
        const auto& entry = found->second;
        const size_t given = entry.words.size();
        if (count > 0 && given != count)
            fail(entry.line, "'" + key + "' has " + std::to_string(given) + " values, expected " +
                                 std::to_string(count));
        if (count == 0 && given < minimum)
            fail(entry.line, "'" + key + "' has " + std::to_string(given) + " values, expected at least " +
                                 std::to_string(minimum));
        return entry.words;
    }

    std::vector<double> numbers(const std::string& key, size_t count, size_t minimum) {
        const auto& text = words(key, count, minimum);
        std::vector<double> values(text.size());
        for (size_t i = 0; i < text.size(); ++i)
            if (!parse_value(text[i], values[i]))
                fail(entries_[key].line, "value " + std::to_string(i + 1) + " of '" + key + "' ('" + text[i] +
                                             "') is not a number");
        return values;
    }

    std::string source_;
    std::map<std::string, Entry> entries_;
};

}  // namespace

Params Params::read(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open the parameter file");
    std::ostringstream text;
    text << file.rdbuf();
    return parse(text.str(), path);
}

Params Params::parse(const std::string& text, const std::string& source) {
    Reader reader(text, source);
    Params params;

    // Scalars
    params.corner = reader.word("corner");
    params.vdd_v = reader.number("vdd_v");
    params.ui_ps = reader.number("ui_ps");
    params.pulse_step_ps = reader.number("pulse_step_ps");
    reader.positive("vdd_v", params.vdd_v);
    reader.positive("ui_ps", params.ui_ps);
    reader.positive("pulse_step_ps", params.pulse_step_ps);

    // Pulse responses, each covering at least 48 UI
    const auto minimum = static_cast<size_t>(std::ceil(48.0 * params.ui_ps / params.pulse_step_ps - 1e-9));
    for (int code = 0; code < ctle_codes; ++code) {
        const std::string suffix = "_ctle" + std::to_string(code) + "_mv";
        params.pulse_victim[code] = reader.series("pulse_victim" + suffix, minimum);
        for (int n = 0; n < neighbour_count; ++n)
            params.pulse_neighbour[n][code] = reader.series("pulse_neighbour" + std::to_string(n + 1) + suffix, minimum);
    }

    // Front end and slicers
    params.ctle_offset_mv = reader.number("ctle_offset_mv");
    params.ctle_cal_offset_mv = reader.number("ctle_cal_offset_mv");
    params.slicer_offset_mv = reader.array<slicer_count>("slicer_offset_mv");
    params.slicer_sensitivity_mv = reader.array<slicer_count>("slicer_sensitivity_mv");
    params.slicer_aperture_ps = reader.array<slicer_count>("slicer_aperture_ps");
    for (int s = 0; s < slicer_count; ++s) {
        if (params.slicer_sensitivity_mv[s] < 0.0)
            throw std::runtime_error(source + ": slicer_sensitivity_mv of " + slicer_names[s] + " is negative");
        params.trim_mv[s] = reader.array<64>(std::string("trim_") + slicer_names[s] + "_mv");
    }

    // Threshold DAC and clock
    params.dac_d_mv = reader.array<64>("dac_d_mv");
    params.dac_e_mv = reader.array<128>("dac_e_mv");
    params.dac_e_tau_ns = reader.number("dac_e_tau_ns");
    reader.positive("dac_e_tau_ns", params.dac_e_tau_ns);
    params.pi_phase_ps = reader.array<64>("pi_phase_ps");
    params.ck180_delay_ps = reader.number("ck180_delay_ps");
    params.clock_i_phase_ps = reader.number("clock_i_phase_ps");

    reader.note_unknown(reader.used);
    return params;
}

}  // namespace gyre::model

// Figures of the routed logic
#include "flow.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <stdexcept>

#include "text.hpp"

namespace gyre {

long drc_violations(const std::string& report) {
    long count = 0;
    for (const auto& [line, words] : word_lines(report))
        if (words.size() >= 2 && words[0] == "violation" && words[1] == "type:")
            ++count;
    return count;
}

double derate_percent(const std::string& sdc) {
    std::map<std::string, double> whole;  // early/late x cell/net, from lines that name no subset
    double smallest = 1e9;
    bool found = false;

    for (const auto& [line, words] : word_lines(sdc)) {
        if (words[0] != "set_timing_derate")
            continue;
        std::string sense;
        std::set<std::string> types;
        bool partial = false;
        double factor = 0;
        bool has_factor = false;
        for (size_t i = 1; i < words.size(); ++i) {
            const auto& word = words[i];
            if (word == "-early" || word == "-late")
                sense = word.substr(1);
            else if (word == "-cell_delay" || word == "-net_delay" || word == "-cell_check")
                types.insert(word.substr(1));
            else if (word == "-clock" || word == "-data" || word == "-rise" || word == "-fall")
                partial = true;
            else if (!has_factor && parse_number(word, factor))
                has_factor = true;
            else
                partial = true;  // objects: a derate on some cells or nets only
        }
        if (sense.empty() || !has_factor)
            throw std::runtime_error("derate line not understood: " + line);
        if (types.empty())
            types = {"cell_delay", "net_delay"};

        // Deviation from 1 in the derate's own direction
        const double percent = sense == "early" ? (1.0 - factor) * 100.0 : (factor - 1.0) * 100.0;
        if (types.count("cell_delay") || types.count("net_delay")) {
            smallest = std::min(smallest, percent);
            found = true;
        }
        if (!partial)
            for (const auto& type : types)
                whole[sense + " " + type] = percent;
    }

    if (!found)
        throw std::runtime_error("no set_timing_derate on cell or net delays");
    for (const char* key : {"early cell_delay", "early net_delay", "late cell_delay", "late net_delay"})
        if (!whole.count(key))
            throw std::runtime_error(std::string("no derate covers every ") + key);
    for (const auto& [key, percent] : whole)
        smallest = std::min(smallest, percent);
    return smallest;
}

long standard_cells(const std::string& table) {
    long count = 0;
    bool found = false;
    for (const auto& [line, words] : word_lines(table)) {
        if (words[0] != "master")
            continue;
        long instances = 0;
        if (words.size() != 4 || !parse_integer(words[3], instances) || instances < 0)
            throw std::runtime_error("master line not understood: " + line);
        found = true;
        const auto& name = words[1];
        const auto& type = words[2];
        const bool physical = type == "CORE_SPACER" || type == "CORE_WELLTAP" || type.rfind("ENDCAP", 0) == 0 ||
                              name.rfind("DECAP", 0) == 0 || name.rfind("FILLER", 0) == 0 ||
                              name.rfind("TAPCELL", 0) == 0;
        if (!physical)
            count += instances;
    }
    if (!found)
        throw std::runtime_error("no master lines");
    return count;
}

}  // namespace gyre

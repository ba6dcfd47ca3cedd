// Rows and their figures at two wire loads
#include "wire_load.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "text.hpp"

namespace gyre {

namespace {

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

// Value of a TOML line, quotes removed, a trailing comment dropped
std::string toml_value(const std::string& raw, const std::string& where) {
    std::string value = trim(raw);
    if (!value.empty() && value.front() == '"') {
        const auto close = value.find('"', 1);
        if (close == std::string::npos)
            throw std::runtime_error(where + ": unclosed string");
        return value.substr(1, close - 1);
    }
    const auto hash = value.find('#');
    if (hash != std::string::npos)
        value = trim(value.substr(0, hash));
    return value;
}

double toml_number(const std::string& value, const std::string& where) {
    double number = 0.0;
    if (!parse_number(value, number))
        throw std::runtime_error(where + ": '" + value + "' is not a number");
    return number;
}

// One-line TOML array of strings, such as ["ss", "ss_cold"]
std::vector<std::string> toml_strings(const std::string& raw, const std::string& where) {
    const auto close = raw.find(']');
    const std::string value = trim(close == std::string::npos ? raw : raw.substr(0, close + 1));
    if (value.size() < 2 || value.front() != '[' || value.back() != ']')
        throw std::runtime_error(where + ": '" + trim(raw) + "' is not a one-line list");
    std::vector<std::string> words;
    for (const auto& item : split(value.substr(1, value.size() - 2), ',')) {
        const std::string word = trim(item);
        if (word.size() < 3 || word.front() != '"' || word.back() != '"')
            throw std::runtime_error(where + ": '" + word + "' is not a quoted name");
        words.push_back(word.substr(1, word.size() - 2));
    }
    if (words.empty())
        throw std::runtime_error(where + ": empty list");
    return words;
}

std::string format(double number) {
    std::ostringstream text;
    text << number;
    return text.str();
}

}  // namespace

std::vector<LimitRow> read_limit_rows(const std::vector<std::string>& paths) {
    std::vector<LimitRow> rows;
    for (const auto& path : paths) {
        std::istringstream file(read_text(path));
        std::string line;
        int number = 0;
        bool in_spec = false;
        while (std::getline(file, line)) {
            ++number;
            const std::string where = path + ":" + std::to_string(number);
            const std::string text = trim(line);
            if (text.empty() || text[0] == '#')
                continue;

            // Open or leave a table
            if (text[0] == '[') {
                in_spec = text == "[[spec]]";
                if (in_spec)
                    rows.push_back(LimitRow{});
                continue;
            }
            if (!in_spec)
                continue;

            // Read one key of a row
            const auto equals = text.find('=');
            if (equals == std::string::npos)
                throw std::runtime_error(where + ": no '=' in a [[spec]] line");
            const std::string key = trim(text.substr(0, equals));
            const std::string value = toml_value(text.substr(equals + 1), where);
            LimitRow& row = rows.back();
            if (key == "name")
                row.name = value;
            else if (key == "figure")
                row.figure = value;
            else if (key == "unit")
                row.unit = value;
            else if (key == "about")
                row.about = value;
            else if (key == "min") {
                row.has_min = true;
                row.min = toml_number(value, where);
            } else if (key == "max") {
                row.has_max = true;
                row.max = toml_number(value, where);
            } else if (key == "stretch")
                row.stretch = value == "true";
            else if (key == "corners")
                row.corners = toml_strings(text.substr(equals + 1), where);
        }
    }
    for (const auto& row : rows)
        if (row.name.empty() || row.figure.empty())
            throw std::runtime_error("a [[spec]] table has no name or figure");
    if (rows.empty())
        throw std::runtime_error("no [[spec]] rows read");
    return rows;
}

std::vector<RowValue> read_row_values(const std::string& path) {
    std::istringstream file(read_text(path));
    std::string line;
    if (!std::getline(file, line) || trim(line).rfind("row,where,value", 0) != 0)
        throw std::runtime_error(path + ": not a values.csv (header row,where,value,...)");
    std::vector<RowValue> values;
    int number = 1;
    while (std::getline(file, line)) {
        ++number;
        if (trim(line).empty())
            continue;
        const auto fields = split(line, ',');
        const std::string where = path + ":" + std::to_string(number);
        if (fields.size() < 3)
            throw std::runtime_error(where + ": fewer than three fields");

        // Split the place into its corner and wire setting
        RowValue entry;
        entry.row = fields[0];
        const auto words = split(fields[1]);
        if (words.empty())
            throw std::runtime_error(where + ": empty place");
        entry.corner = words[0];
        for (std::size_t k = 1; k < words.size(); ++k) {
            if (words[k].rfind("wire=", 0) == 0)
                entry.wire = toml_number(words[k].substr(5), where);
            else
                throw std::runtime_error(where + ": unknown setting '" + words[k] + "'");
        }
        entry.value = toml_number(fields[2], where);
        values.push_back(entry);
    }
    if (values.empty())
        throw std::runtime_error(path + ": no values");
    return values;
}

bool holds_at(const LimitRow& row, const std::string& corner) {
    return row.corners.empty() || std::find(row.corners.begin(), row.corners.end(), corner) != row.corners.end();
}

double row_margin(const LimitRow& row, double value) {
    double margin = std::numeric_limits<double>::infinity();
    if (row.has_min)
        margin = std::min(margin, value - row.min);
    if (row.has_max)
        margin = std::min(margin, row.max - value);
    if (!row.bounded())
        return std::numeric_limits<double>::quiet_NaN();
    return margin;
}

std::string limit_text(const LimitRow& row) {
    if (row.has_min && row.has_max)
        return format(row.min) + " to " + format(row.max);
    if (row.has_min)
        return "at least " + format(row.min);
    if (row.has_max)
        return "at most " + format(row.max);
    return "reported";
}

std::string row_source(const LimitRow& row) {
    // Read the words before the first comma, less any parenthesis
    const std::string lead = trim(row.about.substr(0, row.about.find(',')));
    const std::string kind = trim(lead.substr(0, lead.find('(')));

    // Name the transistor rows after their netlist, since nothing analog is laid out
    if (kind == "transistors")
        return "schematic";
    if (kind == "model against transistors")
        return "model against schematic";
    if (kind == "model" || kind == "logic RTL" || kind == "logic RTL in Icarus" || kind == "routed logic")
        return kind;
    throw std::runtime_error("row " + row.name + ": about does not begin with its source ('" + lead + "')");
}

}  // namespace gyre

// Text helpers for the readers and tools
#pragma once

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace gyre {

inline std::string lower(std::string text) {
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

inline std::vector<std::string> split(const std::string& line, char separator = ' ') {
    std::vector<std::string> words;
    if (separator == ' ') {
        std::istringstream stream(line);
        std::string word;
        while (stream >> word)
            words.push_back(word);
        return words;
    }
    std::string word;
    std::istringstream stream(line);
    while (std::getline(stream, word, separator))
        words.push_back(word);
    return words;
}

// One line of a table of words, kept whole for messages
struct WordLine {
    std::string text;
    std::vector<std::string> words;
};

// Every line of a text that holds at least one word
inline std::vector<WordLine> word_lines(const std::string& text) {
    std::vector<WordLine> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        auto words = split(line);
        if (!words.empty())
            lines.push_back({line, std::move(words)});
    }
    return lines;
}

// Whole word as a finite number, nothing left over
inline bool parse_number(const std::string& word, double& number) {
    if (word.empty())
        return false;
    errno = 0;
    char* end = nullptr;
    number = std::strtod(word.c_str(), &end);
    return end == word.c_str() + word.size() && errno == 0 && std::isfinite(number);
}

inline bool parse_integer(const std::string& word, long& number) {
    if (word.empty())
        return false;
    errno = 0;
    char* end = nullptr;
    number = std::strtol(word.c_str(), &end, 0);
    return end == word.c_str() + word.size() && errno == 0;
}

// Whole file as text, or write one
inline std::string read_text(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

inline void write_text(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    if (!file)
        throw std::runtime_error(path + ": cannot write");
}

}  // namespace gyre

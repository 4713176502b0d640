// Whole-file reads, case folding and number formats shared by the readers and writers
#pragma once

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace zoset {

// The file's bytes; a file that can't be read throws Error
template <class Error>
std::string read_text(const std::filesystem::path& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// The file's lines without their line ends; a file that can't be read throws Error
template <class Error>
std::vector<std::string> read_lines(const std::filesystem::path& path)
{
    std::istringstream text(read_text<Error>(path));
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(text, line))
        lines.push_back(line);
    return lines;
}

inline std::string upper(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::toupper(c)); });
    return text;
}

// A number with the given significant digits (%g), as decks and reports write it
inline std::string number(double value, int digits = 9)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

// A number with the given digits after the point, and n/a for a figure that is missing (NaN)
inline std::string fixed(double value, int digits)
{
    if (std::isnan(value))
        return "n/a";
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

}  // namespace zoset

// Whole-file reads and case folding shared by the readers
#pragma once

#include <algorithm>
#include <cctype>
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

}  // namespace zoset

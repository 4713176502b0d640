#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

std::vector<std::string> joined_lines(const fs::path& path)
{
    std::ifstream in(path);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line[0] == '+' && !lines.empty())
            lines.back() += " " + line.substr(1);
        else
            lines.push_back(line);
    }
    return lines;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

}  // namespace

TEST(CharacteriseNetlists, EveryCellIsSmallAndEveryDeviceHasItsDiffusion)
{
    fs::path folder = fs::path(ZOSET_SOURCE_DIR) / "cells" / "spice";
    ASSERT_TRUE(fs::is_directory(folder)) << folder;

    int files = 0;
    for (const auto& entry : fs::directory_iterator(folder)) {
        if (entry.path().extension() != ".sp")
            continue;
        ++files;
        EXPECT_LT(fs::file_size(entry.path()), 50u * 1024u) << entry.path();

        int devices = 0;
        for (const auto& line : joined_lines(entry.path())) {
            std::string text = lower(line);
            if (text.empty() || (text[0] != 'x' && text[0] != 'm') || text.find("fet") == std::string::npos)
                continue;
            ++devices;
            std::istringstream words(text);
            std::vector<std::string> keys;
            std::string word;
            while (words >> word)
                if (word.find('=') != std::string::npos)
                    keys.push_back(word.substr(0, word.find('=')));
            for (const char* key : {"ad", "as", "pd", "ps"})
                EXPECT_NE(std::find(keys.begin(), keys.end(), key), keys.end())
                    << entry.path().filename() << " has a device without " << key << ": " << line;
        }
        EXPECT_GT(devices, 0) << entry.path() << " has no device";
    }
    EXPECT_GT(files, 0) << "no netlist in " << folder;
}

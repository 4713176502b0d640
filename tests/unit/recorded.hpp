// A file's bytes, and the recorded characterisation session of zs_inv_1
#pragma once

#include "characterise/characterise.hpp"
#include "spice/runner.hpp"

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

inline std::string slurp(const std::filesystem::path& path)
{
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// tests/cases/char_inv_1_tt_025.txt, written by tests/cases/record_char_session.sh
inline zoset::model::CellData recorded_inverter()
{
    auto path = std::filesystem::path(ZOSET_SOURCE_DIR) / "tests" / "cases" / "char_inv_1_tt_025.txt";
    return zoset::characterise::parse_session(zoset::spice::parse_log(slurp(path)), "tt", ZOSET_SOURCE_DIR).at(0).data;
}

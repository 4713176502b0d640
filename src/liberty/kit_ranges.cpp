#include "liberty/kit_ranges.hpp"

#include "liberty/nldm_grid.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <vector>

namespace fs = std::filesystem;

namespace zoset::liberty {

namespace {

const char* kit_library_name(const std::string& kit)
{
    if (kit == "sky130")
        return "sky130_fd_sc_hd";
    throw LibertyError("unknown kit '" + kit + "' (this build knows sky130)");
}

double parse_number(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    while (end && (*end == ' ' || *end == '\t'))
        ++end;
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw LibertyError("garbled number '" + text + "' in " + what);
    return value;
}

std::vector<double> parse_list(const std::string& text, const std::string& what)
{
    std::vector<double> values;
    std::stringstream items(text);
    std::string item;
    while (std::getline(items, item, ','))
        values.push_back(parse_number(item, what));
    if (values.size() < 2)
        throw LibertyError(what + " has fewer than two values");
    return values;
}

// Text of the group that opens at the first '{' at or after start
std::string group_text(const std::string& text, std::size_t start, const std::string& what)
{
    std::size_t open = text.find('{', start);
    if (open == std::string::npos)
        throw LibertyError(what + " has no body");
    int depth = 0;
    for (std::size_t k = open; k < text.size(); ++k) {
        if (text[k] == '{')
            ++depth;
        else if (text[k] == '}' && --depth == 0)
            return text.substr(open, k - open + 1);
    }
    throw LibertyError(what + " is not closed");
}

// Position of 'cell ("NAME")', quoted or not, or npos
std::size_t find_cell(const std::string& text, const std::string& name)
{
    auto is_space = [](char c) { return c == ' ' || c == '\t' || c == '\n' || c == '\r'; };
    for (std::size_t at = text.find(name); at != std::string::npos; at = text.find(name, at + 1)) {
        std::size_t before = at;
        if (before > 0 && text[before - 1] == '"')
            --before;
        while (before > 0 && is_space(text[before - 1]))
            --before;
        if (before == 0 || text[before - 1] != '(')
            continue;
        --before;
        while (before > 0 && is_space(text[before - 1]))
            --before;
        if (before < 4 || text.compare(before - 4, 4, "cell") != 0)
            continue;
        if (before > 4 && (std::isalnum(static_cast<unsigned char>(text[before - 5])) || text[before - 5] == '_'))
            continue;
        std::size_t after = at + name.size();
        if (after < text.size() && text[after] == '"')
            ++after;
        while (after < text.size() && is_space(text[after]))
            ++after;
        if (after < text.size() && text[after] == ')')
            return before - 4;
    }
    return std::string::npos;
}

}  // namespace

std::string kit_counterpart(const std::string& kit, const std::string& cell)
{
    const std::string prefix = "zs_";
    if (cell.rfind(prefix, 0) != 0 || cell.size() == prefix.size())
        throw LibertyError("cell '" + cell + "' has no zs_ prefix, so it has no kit counterpart");
    return std::string(kit_library_name(kit)) + "__" + cell.substr(prefix.size());
}

std::string corner_name(const std::string& corner, double vdd, double temp_c)
{
    if (!(vdd > 0) || vdd >= 10 || std::fabs(temp_c) >= 1000 || std::round(temp_c) != temp_c)
        throw LibertyError("corner voltage or temperature cannot be named");
    long volts_hundredths = std::lround(vdd * 100);
    char name[64];
    long degrees = std::lround(temp_c);
    if (degrees < 0)
        std::snprintf(name, sizeof name, "%s_n%02ldC_%ldv%02ld", corner.c_str(), -degrees, volts_hundredths / 100,
                      volts_hundredths % 100);
    else
        std::snprintf(name, sizeof name, "%s_%03ldC_%ldv%02ld", corner.c_str(), degrees, volts_hundredths / 100,
                      volts_hundredths % 100);
    return name;
}

fs::path kit_liberty(const std::string& kit, const std::string& corner, double vdd, double temp_c)
{
    std::string library = kit_library_name(kit);
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw LibertyError("PDK_ROOT is not set");
    return fs::path(root) / "sky130A" / "libs.ref" / library / "lib" /
           (library + "__" + corner_name(corner, vdd, temp_c) + ".lib");
}

KitRanges read_kit_ranges(const fs::path& liberty, const std::string& kit_cell)
{
    std::ifstream in(liberty, std::ios::binary);
    if (!in)
        throw LibertyError("cannot read the kit Liberty " + liberty.string());
    std::ostringstream buffer;
    buffer << in.rdbuf();
    const std::string text = buffer.str();

    std::string what = kit_cell + " in " + liberty.filename().string();
    std::size_t head = find_cell(text, kit_cell);
    if (head == std::string::npos)
        throw LibertyError("cell " + what + " not found");
    std::string cell = group_text(text, head, what);

    std::smatch found;
    static const std::regex max_capacitance(R"(max_capacitance\s*:\s*([^;]*);)");
    if (!std::regex_search(cell, found, max_capacitance))
        throw LibertyError("no max_capacitance for " + what);
    double load_max_pf = parse_number(found[1].str(), "max_capacitance of " + what);

    std::size_t rise = cell.find("cell_rise");
    if (rise == std::string::npos)
        throw LibertyError("no cell_rise table for " + what);
    std::string table = group_text(cell, rise, "cell_rise of " + what);
    static const std::regex index_1(R"(index_1\s*\(\s*\"([^\"]*)\"\s*\))");
    static const std::regex index_2(R"(index_2\s*\(\s*\"([^\"]*)\"\s*\))");
    if (!std::regex_search(table, found, index_1))
        throw LibertyError("no index_1 in cell_rise of " + what);
    std::vector<double> transitions_ns = parse_list(found[1].str(), "index_1 of " + what);
    if (!std::regex_search(table, found, index_2))
        throw LibertyError("no index_2 in cell_rise of " + what);
    std::vector<double> loads_pf = parse_list(found[1].str(), "index_2 of " + what);

    KitRanges ranges;
    ranges.transition_min_ps = transitions_ns.front() * 1000;
    ranges.transition_max_ps = transitions_ns.back() * 1000;
    ranges.load_min_ff = loads_pf.front() * 1000;
    ranges.load_max_ff = load_max_pf * 1000;
    if (!(ranges.transition_min_ps > 0 && ranges.transition_max_ps > ranges.transition_min_ps &&
          ranges.load_min_ff > 0 && ranges.load_max_ff > ranges.load_min_ff))
        throw LibertyError("ranges of " + what + " are not increasing and positive");
    return ranges;
}

}  // namespace zoset::liberty

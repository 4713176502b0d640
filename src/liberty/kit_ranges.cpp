#include "liberty/kit_ranges.hpp"

#include "common/files.hpp"
#include "common/text.hpp"
#include "liberty/nldm_grid.hpp"
#include "liberty/reader.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <vector>

namespace fs = std::filesystem;

namespace zoset::liberty {

namespace {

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

}  // namespace

std::string kit_library_name(const std::string& kit)
{
    if (kit == "sky130")
        return "sky130_fd_sc_hd";
    throw LibertyError("unknown kit '" + kit + "' (this build knows sky130)");
}

bool is_kit_cell(const std::string& kit, const std::string& cell)
{
    std::string prefix = kit_library_name(kit) + "__";
    return cell.size() > prefix.size() && cell.compare(0, prefix.size(), prefix) == 0;
}

std::string kit_counterpart(const std::string& kit, const std::string& cell)
{
    if (is_kit_cell(kit, cell))
        return cell;
    const std::string prefix = "zs_";
    if (cell.rfind(prefix, 0) != 0 || cell.size() == prefix.size())
        throw LibertyError("cell '" + cell + "' has no zs_ prefix, so it has no kit counterpart");
    return kit_library_name(kit) + "__" + cell.substr(prefix.size());
}

std::string ranges_cell(const KitLiberty& kit_liberty, const std::string& kit, const std::string& cell)
{
    if (!is_kit_cell(kit, cell))
        return nearest_kit_cell(kit_liberty, kit_counterpart(kit, cell));
    if (find_cell(kit_liberty.text, cell) == std::string::npos)
        throw LibertyError("the kit Liberty " + kit_liberty.path.filename().string() + " has no cell " + cell +
                           ", whose own entry gives a kit cell its ranges");
    return cell;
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

fs::path kit_folder(const std::string& kit)
{
    std::string library = kit_library_name(kit);
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw LibertyError("PDK_ROOT is not set");
    return fs::path(root) / "sky130A" / "libs.ref" / library;
}

fs::path kit_liberty(const std::string& kit, const std::string& corner, double vdd, double temp_c)
{
    std::string library = kit_library_name(kit);
    return kit_folder(kit) / "lib" / (library + "__" + corner_name(corner, vdd, temp_c) + ".lib");
}

KitLiberty read_kit_liberty(const fs::path& path)
{
    try {
        check_input_file(path, "kit Liberty");
        return {path, read_text<LibertyError>(path)};
    } catch (const FileError& error) {
        throw LibertyError(error.what());
    }
}

// sky130_fd_sc_hd has nand3 at drives 1, 2 and 4 only, so zs_nand3_8 takes the
// ranges of nand3_4 and its largest load is that of nand3_4.
std::string nearest_kit_cell(const KitLiberty& kit, const std::string& counterpart)
{
    std::size_t cut = counterpart.rfind('_');
    std::string drive_text = cut == std::string::npos ? "" : counterpart.substr(cut + 1);
    if (drive_text.empty() || drive_text.size() > 3 ||
        drive_text.find_first_not_of("0123456789") != std::string::npos || drive_text == "0")
        throw LibertyError("kit cell name " + counterpart + " has no drive after its last '_'");
    if (find_cell(kit.text, counterpart) != std::string::npos)
        return counterpart;

    std::string prefix = counterpart.substr(0, cut + 1);
    double drive = std::stod(drive_text);
    std::set<std::string> seen;
    std::string nearest;
    double nearest_distance = 0, nearest_drive = 0;
    for (std::size_t at = kit.text.find(prefix); at != std::string::npos; at = kit.text.find(prefix, at + 1)) {
        std::size_t end = at + prefix.size();
        while (end < kit.text.size() && std::isdigit(static_cast<unsigned char>(kit.text[end])))
            ++end;
        if (end == at + prefix.size() || end - at - prefix.size() > 3 || kit.text[at + prefix.size()] == '0' ||
            (end < kit.text.size() && (std::isalnum(static_cast<unsigned char>(kit.text[end])) || kit.text[end] == '_')))
            continue;
        std::string name = kit.text.substr(at, end - at);
        if (!seen.insert(name).second || find_cell(kit.text, name) == std::string::npos)
            continue;
        double other = std::stod(name.substr(prefix.size()));
        double distance = std::fabs(std::log(other / drive));
        bool nearer = distance < nearest_distance - 1e-12;
        bool as_near_and_larger = std::fabs(distance - nearest_distance) <= 1e-12 && other > nearest_drive;
        if (nearest.empty() || nearer || as_near_and_larger) {
            nearest = name;
            nearest_distance = distance;
            nearest_drive = other;
        }
    }
    if (nearest.empty())
        throw LibertyError("the kit Liberty " + kit.path.filename().string() + " has neither " + counterpart +
                           " nor another drive of it");
    return nearest;
}

KitRanges read_kit_ranges(const fs::path& liberty, const std::string& kit_cell)
{
    return read_kit_ranges(read_kit_liberty(liberty), kit_cell);
}

KitRanges read_kit_ranges(const KitLiberty& kit, const std::string& kit_cell)
{
    const std::string& text = kit.text;
    const fs::path& liberty = kit.path;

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

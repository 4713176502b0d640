#include "liberty/area.hpp"

#include "common/files.hpp"
#include "common/text.hpp"
#include "liberty/kit_ranges.hpp"
#include "liberty/nldm_grid.hpp"

#include <cmath>
#include <cstdlib>
#include <regex>

namespace fs = std::filesystem;

namespace zoset::liberty {

namespace {

// Position of the line 'KEYWORD NAME' with nothing after the name but blanks, or npos
std::size_t find_line(const std::string& text, const std::string& keyword, const std::string& name, std::size_t from)
{
    const std::string head = keyword + " " + name;
    for (std::size_t at = text.find(head, from); at != std::string::npos; at = text.find(head, at + 1)) {
        bool line_start = at == 0 || text[at - 1] == '\n';
        std::size_t end = at + head.size();
        while (end < text.size() && (text[end] == ' ' || text[end] == '\t' || text[end] == '\r'))
            ++end;
        if (line_start && (end == text.size() || text[end] == '\n'))
            return at;
    }
    return std::string::npos;
}

double size_value(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value) || !(value > 0))
        throw LibertyError("garbled SIZE '" + text + "' of " + what);
    return value;
}

}  // namespace

fs::path kit_lef(const std::string& kit)
{
    return kit_folder(kit) / "lef" / (kit_library_name(kit) + ".lef");
}

KitLef read_kit_lef(const fs::path& path)
{
    try {
        check_input_file(path, "kit LEF");
        return {path, read_text<LibertyError>(path)};
    } catch (const FileError& error) {
        throw LibertyError(error.what());
    }
}

std::optional<double> footprint_um2(const KitLef& lef, const std::string& cell)
{
    std::string what = "MACRO " + cell + " in " + lef.path.filename().string();
    std::size_t start = find_line(lef.text, "MACRO", cell, 0);
    if (start == std::string::npos)
        return std::nullopt;
    std::size_t end = find_line(lef.text, "END", cell, start);
    if (end == std::string::npos)
        throw LibertyError(what + " is not closed");

    std::string macro = lef.text.substr(start, end - start);
    static const std::regex size(R"((^|\n)\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;)");
    std::smatch found;
    if (!std::regex_search(macro, found, size))
        throw LibertyError(what + " has no SIZE");
    return size_value(found[2].str(), what) * size_value(found[3].str(), what);
}

CellArea cell_area(const KitLef& lef, const cells::Netlist& netlist, const std::string& cell)
{
    if (auto footprint = footprint_um2(lef, cell))
        return {*footprint, AreaSource::layout};
    return {cells::device_area_um2(netlist, cell), AreaSource::devices};
}

}  // namespace zoset::liberty

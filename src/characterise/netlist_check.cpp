#include "characterise/characterise.hpp"
#include "characterise/detail.hpp"
#include "spice/runner.hpp"

#include <cstdio>
#include <string>
#include <system_error>

namespace fs = std::filesystem;

namespace zoset::characterise {

namespace {

bool is_sha256(const std::string& text)
{
    if (text.size() != 64)
        return false;
    for (char c : text)
        if (!((c >= '0' && c <= '9') || (c >= 'a' && c <= 'f')))
            return false;
    return true;
}

std::string short_hash(const std::string& hash) { return hash.substr(0, 12); }

}  // namespace

fs::path netlist_path(const fs::path& root, const std::string& cell)
{
    return root / "cells" / "spice" / (cell + ".sp");
}

std::string netlist_sha256(const fs::path& netlist)
{
    std::error_code error;
    if (!fs::is_regular_file(netlist, error))
        throw StaleError("netlist " + netlist.string() + " not found");
    try {
        return spice::sha256_hex(detail::read_text(netlist));
    } catch (const CharacteriseError& failure) {
        throw StaleError(failure.what());
    }
}

void check_netlist(const fs::path& file, const std::string& stored_sha256, const fs::path& netlist,
                   const std::string& renew)
{
    if (!is_sha256(stored_sha256))
        throw StaleError(file.string() + " holds the netlist hash '" + stored_sha256 +
                         "', which is not a SHA-256 (renew it with " + renew + ")");

    std::string current;
    try {
        current = netlist_sha256(netlist);
    } catch (const StaleError& error) {
        throw StaleError(file.string() + " can't be checked against its netlist: " + error.what() +
                         " (made from netlist " + short_hash(stored_sha256) + ")");
    }

    if (current != stored_sha256)
        throw StaleError(file.string() + " is stale, since it was made from netlist " + short_hash(stored_sha256) +
                         " and " + netlist.string() + " is now " + short_hash(current) + " (renew it with " + renew +
                         ")");
}

std::string characterise_command(const std::string& corner, const std::string& cell, double temp_c)
{
    char temp[32];
    std::snprintf(temp, sizeof temp, "%gC", temp_c);
    return "zoset characterise --corner " + corner + " --cells " + cell + " --temps " + temp;
}

std::string characterise_command(const std::string& corner, const cells::CellKind& kind, double temp_c)
{
    std::string command = characterise_command(corner, kind.cell, temp_c);
    return kind.default_description ? command : command + " --descriptions " + kind.description.string();
}

model::CellData read_current_cell_data(const fs::path& char_dir, const cells::CellKind& kind, const std::string& corner,
                                       double temp_c)
{
    fs::path path = cell_data_path(char_dir, corner, temp_c, kind.cell);
    if (!kind.default_description && !fs::exists(path))
        throw CharacteriseError("no device table for " + kind.cell + " (" + path.string() + "); run " +
                                characterise_command(corner, kind, temp_c));
    model::CellData data = read_cell_data(path);
    if (data.cell != kind.cell)
        throw CharacteriseError(path.string() + " holds cell " + data.cell + ", not " + kind.cell);
    if (data.drive != kind.drive)
        throw CharacteriseError(path.string() + " holds drive " + std::to_string(data.drive) + " where the description of " +
                                kind.cell + " gives " + std::to_string(kind.drive) + "; run " +
                                characterise_command(corner, kind, temp_c));
    check_netlist(path, data.netlist_sha256, kind.netlist, characterise_command(corner, kind, temp_c));
    return data;
}

model::CellData read_current_cell_data(const fs::path& char_dir, const fs::path& root, const std::string& corner,
                                       double temp_c, const std::string& cell)
{
    fs::path path = cell_data_path(char_dir, corner, temp_c, cell);
    model::CellData data = read_cell_data(path);
    if (data.cell != cell)
        throw CharacteriseError(path.string() + " holds cell " + data.cell + ", not " + cell);
    check_netlist(path, data.netlist_sha256, netlist_path(root, cell), characterise_command(corner, cell, temp_c));
    return data;
}

}  // namespace zoset::characterise

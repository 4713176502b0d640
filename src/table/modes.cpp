#include "table/modes.hpp"

#include "common/lists.hpp"

#include <stdexcept>
#include <vector>

namespace zoset::table {

CellModes read_cell_modes(const std::filesystem::path& list, const std::string& corner, const std::string& cell)
{
    CellModes result;
    std::set<std::string> seen;
    for (const auto& fields : read_list(list, "corner,cell,state,mode,reason", 5, "list of served states")) {
        if (fields[4].empty())
            throw std::runtime_error(list.string() + ": a served state has no reason");
        if (fields[2] == whole_cell && fields[3] != "none")
            throw std::runtime_error(list.string() + ": the whole cell " + fields[1] + " is given mode " + fields[3] +
                                     ", where only none can name a whole cell");
        if (fields[0] != corner || fields[1] != cell)
            continue;
        if (!seen.insert(fields[2]).second)
            throw std::runtime_error(list.string() + ": " + cell + " " + fields[2] + " is listed twice");
        if (fields[2] == whole_cell) {
            result.cell_left_out = true;
            result.cell_reason = fields[4];
        } else if (fields[3] == "none") {
            result.left_out[fields[2]] = fields[4];
        } else {
            result.modes[fields[2]] = model::mode_from_string(fields[3]);
        }
    }
    if (result.cell_left_out && seen.size() > 1)
        throw std::runtime_error(list.string() + ": " + cell + " is left out whole and listed by state as well");
    return result;
}

std::map<std::string, model::Mode> read_served_modes(const std::filesystem::path& list, const std::string& corner,
                                                     const std::string& cell, std::set<std::string>& left_out)
{
    CellModes modes = read_cell_modes(list, corner, cell);
    if (modes.cell_left_out)
        throw std::runtime_error(cell + " is left out of the SEU tables by " + list.string() + ": " +
                                 modes.cell_reason);
    for (const auto& entry : modes.left_out)
        left_out.insert(entry.first);
    return modes.modes;
}

void check_drives_alike(const std::filesystem::path& list, const std::string& corner,
                        const std::vector<std::string>& drives)
{
    auto listed = [&](const CellModes& modes) {
        std::map<std::string, std::string> states;
        if (modes.cell_left_out)
            states[whole_cell] = "none";
        for (const auto& entry : modes.left_out)
            states[entry.first] = "none";
        for (const auto& entry : modes.modes)
            states[entry.first] = model::to_string(entry.second);
        return states;
    };
    if (drives.empty())
        return;
    auto first = listed(read_cell_modes(list, corner, drives.front()));
    for (std::size_t i = 1; i < drives.size(); ++i) {
        auto other = listed(read_cell_modes(list, corner, drives[i]));
        if (other == first)
            continue;
        auto text = [](const std::map<std::string, std::string>& states) {
            std::string joined;
            for (const auto& [state, mode] : states)
                joined += (joined.empty() ? "" : ", ") + state + " " + mode;
            return joined.empty() ? std::string("every state in converged mode") : joined;
        };
        throw std::runtime_error(list.string() + " lists the drives of one kind unlike at " + corner + ": " +
                                 drives.front() + " has " + text(first) + " and " + drives[i] + " has " +
                                 text(other) + ", while a drive-k cell is the drive-1 netlist with m = k, so a "
                                 "state is left out or served alike on every drive");
    }
}

std::string left_out_note(const CellModes& modes, const std::filesystem::path& list, const std::string& cell,
                          const std::string& state)
{
    if (modes.cell_left_out)
        return cell + " is left out whole by " + list.string() + ": " + modes.cell_reason;
    auto entry = modes.left_out.find(state);
    if (entry == modes.left_out.end())
        return "";
    return cell + " " + state + " is left out by " + list.string() + ": " + entry->second;
}

}  // namespace zoset::table

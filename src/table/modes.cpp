#include "table/modes.hpp"

#include "common/lists.hpp"

#include <stdexcept>
#include <vector>

namespace zoset::table {

std::map<std::string, model::Mode> read_served_modes(const std::filesystem::path& list, const std::string& corner,
                                                     const std::string& cell, std::set<std::string>& left_out)
{
    std::map<std::string, model::Mode> modes;
    for (const auto& fields : read_list(list, "corner,cell,state,mode,reason", 5, "list of served states")) {
        if (fields[4].empty())
            throw std::runtime_error(list.string() + ": a served state has no reason");
        if (fields[0] != corner || fields[1] != cell)
            continue;
        if (fields[3] == "none")
            left_out.insert(fields[2]);
        else
            modes[fields[2]] = model::mode_from_string(fields[3]);
    }
    return modes;
}

}  // namespace zoset::table

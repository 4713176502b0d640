#include "table/modes.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace zoset::table {

std::map<std::string, model::Mode> read_served_modes(const std::filesystem::path& list, const std::string& corner,
                                                     const std::string& cell, std::set<std::string>& left_out)
{
    std::map<std::string, model::Mode> modes;
    std::ifstream in(list);
    if (!in)
        throw std::runtime_error("cannot read the list of served states " + list.string());
    std::string line;
    bool header = false;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        if (!header) {
            if (line != "corner,cell,state,mode,reason")
                throw std::runtime_error(list.string() + ": expected the column line corner,cell,state,mode,reason");
            header = true;
            continue;
        }
        std::vector<std::string> fields;
        std::istringstream parts(line);
        std::string field;
        for (int i = 0; i < 4 && std::getline(parts, field, ','); ++i)
            fields.push_back(field);
        std::string reason;
        std::getline(parts, reason);
        if (fields.size() != 4 || reason.empty())
            throw std::runtime_error(list.string() + ": garbled line '" + line + "'");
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

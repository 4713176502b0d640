#include "common/lists.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace zoset {

std::vector<std::vector<std::string>> read_list(const std::filesystem::path& path, const std::string& columns,
                                                std::size_t fields, const std::string& what)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read the " + what + " " + path.string());

    std::vector<std::vector<std::string>> rows;
    std::string line;
    bool header = false;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        if (!header) {
            if (line != columns)
                throw std::runtime_error(path.string() + ": expected the column line " + columns);
            header = true;
            continue;
        }
        std::vector<std::string> row;
        if (!split_csv_line(line, row) || row.size() != fields)
            throw std::runtime_error(path.string() + ": garbled line '" + line + "'");
        rows.push_back(row);
    }
    if (!header)
        throw std::runtime_error(path.string() + ": expected the column line " + columns);
    return rows;
}

bool split_csv_line(const std::string& line, std::vector<std::string>& fields)
{
    fields.clear();
    std::size_t i = 0;
    while (true) {
        std::string field;
        if (i < line.size() && line[i] == '"') {
            ++i;
            while (true) {
                if (i >= line.size())
                    return false;
                if (line[i] == '"') {
                    if (i + 1 < line.size() && line[i + 1] == '"') {
                        field += '"';
                        i += 2;
                        continue;
                    }
                    ++i;
                    break;
                }
                field += line[i++];
            }
            if (i < line.size() && line[i] != ',')
                return false;
        } else {
            while (i < line.size() && line[i] != ',') {
                if (line[i] == '"')
                    return false;
                field += line[i++];
            }
        }
        fields.push_back(field);
        if (i >= line.size())
            return true;
        ++i;
    }
}

std::string quote_csv(const std::string& field)
{
    if (field.find_first_of(",\"\n\r") == std::string::npos)
        return field;
    std::string text = "\"";
    for (char c : field) {
        if (c == '"')
            text += '"';
        text += c;
    }
    return text + "\"";
}

}  // namespace zoset

#include "common/project.hpp"

#include <fstream>
#include <regex>
#include <stdexcept>

namespace zoset {

Corner corner_of(const std::string& name)
{
    if (name == "tt")
        return {"tt", "tt", 1.80};
    if (name == "ss")
        return {"ss", "ss", 1.60};
    if (name == "ff")
        return {"ff", "ff", 1.95};
    throw std::runtime_error("unknown corner '" + name + "' (tt, ss or ff)");
}

double qcrit_delta(const std::filesystem::path& config)
{
    std::ifstream in(config);
    if (!in)
        throw std::runtime_error("cannot read " + config.string());

    static const std::regex table_line(R"(^\s*\[)");
    static const std::regex name_line(R"(^\s*name\s*=\s*"([^"]*)\")");
    static const std::regex max_line(R"(^\s*max\s*=\s*([-+0-9.eE]+)\s*(#.*)?$)");
    bool in_spec = false;
    std::string name;
    double max = -1;
    std::string line;
    std::smatch match;
    auto finish = [&]() -> bool { return in_spec && name == "qcrit_delta"; };

    while (std::getline(in, line)) {
        if (std::regex_search(line, table_line)) {
            if (finish())
                break;
            in_spec = line.find("[[spec]]") != std::string::npos;
            name.clear();
            max = -1;
            continue;
        }
        if (!in_spec)
            continue;
        if (std::regex_search(line, match, name_line))
            name = match[1];
        else if (std::regex_search(line, match, max_line))
            max = std::stod(match[1]);
    }
    if (!finish())
        throw std::runtime_error(config.string() + " has no [[spec]] row named qcrit_delta");
    if (!(max > 0 && max <= 5))
        throw std::runtime_error(config.string() + ": qcrit_delta needs a max in (0, 5] %");
    return max / 100;
}

}  // namespace zoset

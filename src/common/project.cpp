#include "common/project.hpp"

#include "common/text.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <regex>
#include <stdexcept>
#include <vector>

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

std::string temperature_tag(double temp_c)
{
    if (!std::isfinite(temp_c))
        throw std::invalid_argument("temperature is not a number");
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", std::fabs(temp_c));
    std::string magnitude = text;
    if (magnitude.find('e') != std::string::npos)
        throw std::invalid_argument("temperature " + magnitude + " C has no folder name");
    std::size_t point = magnitude.find('.');
    std::string whole = magnitude.substr(0, point);
    std::string fraction = point == std::string::npos ? "" : "p" + magnitude.substr(point + 1);
    bool negative = temp_c < 0;
    std::size_t width = negative ? 2 : 3;
    if (whole.size() < width)
        whole.insert(0, width - whole.size(), '0');
    return (negative ? "n" : "") + whole + fraction + "C";
}

std::string corner_folder(const std::string& corner, double temp_c)
{
    if (corner.empty())
        throw std::invalid_argument("a corner folder needs a corner");
    return corner + "_" + temperature_tag(temp_c);
}

bool parse_corner_folder(const std::string& name, std::string& corner, double& temp_c)
{
    static const std::regex folder(R"(^(.+)_(n?)([0-9]+)(p[0-9]+)?C$)");
    std::smatch match;
    if (!std::regex_match(name, match, folder))
        return false;
    std::string number = match[3].str() + (match[4].matched ? "." + match[4].str().substr(1) : "");
    double magnitude = std::stod(number);
    double value = match[2].length() ? -magnitude : magnitude;
    if (corner_folder(match[1], value) != name)
        return false;
    corner = match[1];
    temp_c = value;
    return true;
}

namespace {

const std::regex table_line(R"(^\s*\[)");

}  // namespace

double qcrit_delta(const std::filesystem::path& config)
{
    static const std::regex value_line(R"re(^\s*qcrit_delta_pct\s*=\s*"([^"]*)"\s*(#.*)?$)re");
    bool in_vars = false;
    std::smatch match;
    for (const auto& line : read_lines<std::runtime_error>(config)) {
        if (std::regex_search(line, table_line)) {
            in_vars = line.find("[vars]") != std::string::npos;
            continue;
        }
        if (!in_vars || !std::regex_search(line, match, value_line))
            continue;
        std::string text = match[1];
        std::size_t used = 0;
        double pct = -1;
        try {
            pct = std::stod(text, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || used != text.size())
            throw std::runtime_error(config.string() + ": qcrit_delta_pct '" + text + "' is not a number");
        if (!(pct > 0 && pct <= 5))
            throw std::runtime_error(config.string() + ": qcrit_delta_pct must lie in (0, 5] %");
        return pct / 100;
    }
    throw std::runtime_error(config.string() + " has no qcrit_delta_pct in [vars]");
}

double spec_max(const std::filesystem::path& config, const std::string& row)
{
    static const std::regex name_line(R"(^\s*name\s*=\s*"([^"]*)\")");
    static const std::regex max_line(R"(^\s*max\s*=\s*([-+0-9.eE]+)\s*(#.*)?$)");
    bool in_spec = false;
    std::string name;
    double max = std::numeric_limits<double>::quiet_NaN();
    std::smatch match;
    auto finish = [&]() { return in_spec && name == row; };

    for (const auto& line : read_lines<std::runtime_error>(config)) {
        if (std::regex_search(line, table_line)) {
            if (finish())
                break;
            in_spec = line.find("[[spec]]") != std::string::npos;
            name.clear();
            max = std::numeric_limits<double>::quiet_NaN();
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
        throw std::runtime_error(config.string() + " has no [[spec]] row named " + row);
    if (!std::isfinite(max))
        throw std::runtime_error(config.string() + ": the row " + row + " has no max");
    return max;
}

}  // namespace zoset

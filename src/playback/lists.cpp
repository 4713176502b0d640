#include "playback/lists.hpp"

#include "cells/netlist.hpp"

#include "common/lists.hpp"
#include "common/states.hpp"
#include "common/text.hpp"
#include "common/units.hpp"

#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace zoset::playback {

namespace {

void checked_state(const fs::path& path, const std::string& state)
{
    try {
        parse_state(state);
    } catch (const std::invalid_argument& error) {
        throw std::runtime_error(path.string() + ": " + error.what());
    }
}

// Names separated by commas, each matching the pattern after trimming spaces
std::vector<std::string> name_list(const std::string& text, const std::regex& item, const std::string& where)
{
    std::vector<std::string> names;
    std::set<std::string> seen;
    std::stringstream stream(text);
    std::string field;
    while (std::getline(stream, field, ',')) {
        std::smatch match;
        if (!std::regex_match(field, match, item))
            throw std::runtime_error(where + ": '" + field + "' is not a cell name");
        if (!seen.insert(match[1]).second)
            throw std::runtime_error(where + " names " + match[1].str() + " twice");
        names.push_back(match[1]);
    }
    if (names.empty())
        throw std::runtime_error(where + " is empty");
    return names;
}

}  // namespace

Ports read_ports(const fs::path& netlist, const std::string& cell)
{
    Ports ports;
    ports.all = cells::read_netlist(netlist, cell).ports;
    if (ports.all.size() < 6)
        throw std::runtime_error(netlist.string() + ": the subcircuit " + cell + " has too few ports");
    static const std::set<std::string> supplies = {"VGND", "VNB", "VPB", "VPWR"};
    for (std::size_t i = 0; i + 1 < ports.all.size(); ++i)
        if (!supplies.count(ports.all[i]))
            ports.inputs.push_back(ports.all[i]);
    ports.output = ports.all.back();
    return ports;
}

std::vector<FocusedPoint> read_points(const fs::path& path)
{
    std::vector<FocusedPoint> points;
    for (const auto& fields : read_list(path, "state,load,q,tau_alpha,tau_beta", 5, "point list")) {
        FocusedPoint point;
        point.state = fields[0];
        checked_state(path, point.state);
        point.load_ff = parse_quantity(fields[1], Dimension::Capacitance);
        point.q_fc = parse_quantity(fields[2], Dimension::Charge);
        point.tau_alpha_ps = parse_quantity(fields[3], Dimension::Time);
        point.tau_beta_ps = parse_quantity(fields[4], Dimension::Time);
        points.push_back(point);
    }
    if (points.empty())
        throw std::runtime_error(path.string() + " holds no points");
    return points;
}

std::vector<KeptPoint> read_kept_points(const fs::path& path)
{
    std::vector<KeptPoint> points;
    std::set<std::string> names;
    for (const auto& fields :
         read_list(path, "name,cell,source,load,q,tau_alpha,tau_beta,state", 8, "kept case list")) {
        KeptPoint point;
        point.name = fields[0];
        point.cell = fields[1];
        point.source = fields[2];
        if (point.name.empty() || point.cell.empty())
            throw std::runtime_error(path.string() + ": a kept case without a name or a cell");
        if (!names.insert(point.name).second)
            throw std::runtime_error(path.string() + ": kept case " + point.name + " is listed twice");
        if (point.source != "lookup" && point.source != "estimate")
            throw std::runtime_error(path.string() + ": unknown source '" + point.source + "' (lookup or estimate)");
        point.load_ff = parse_quantity(fields[3], Dimension::Capacitance);
        point.q_fc = parse_quantity(fields[4], Dimension::Charge);
        point.tau_alpha_ps = parse_quantity(fields[5], Dimension::Time);
        point.tau_beta_ps = parse_quantity(fields[6], Dimension::Time);
        point.state = fields[7];
        checked_state(path, point.state);
        points.push_back(point);
    }
    if (points.empty())
        throw std::runtime_error(path.string() + " holds no kept cases");
    return points;
}

std::vector<std::string> read_bench_cells(const fs::path& path, const std::string& bench)
{
    static const std::regex table_line(R"(^\s*\[)");
    static const std::regex name_line(R"re(^\s*name\s*=\s*"([^"]*)"\s*(#.*)?$)re");
    static const std::regex command_line(R"re(^\s*command\s*=\s*".*--cells\s+([^\s"]+))re");
    static const std::regex cell_line(R"re(^\s*cell\s*=\s*\[([^\]]*)\]\s*(#.*)?$)re");
    static const std::regex cell_start(R"(^\s*cell\s*=)");
    static const std::regex quoted(R"re(^\s*"([a-z0-9_]+)"\s*$)re");
    static const std::regex bare(R"(^\s*([a-z0-9_]+)\s*$)");

    // the named bench's own lines
    std::vector<std::string> lines;
    bool in_bench = false, found = false;
    for (const auto& line : read_lines<std::runtime_error>(path)) {
        if (std::regex_search(line, table_line)) {
            if (found)
                break;
            in_bench = line.find("[[bench]]") != std::string::npos;
            lines.clear();
            continue;
        }
        if (!in_bench)
            continue;
        lines.push_back(line);
        std::smatch match;
        if (std::regex_search(line, match, name_line) && match[1] == bench)
            found = true;
    }
    if (!found)
        throw std::runtime_error(path.string() + " has no [[bench]] named " + bench);

    std::string listed, command;
    bool has_list = false, has_command = false;
    for (const auto& line : lines) {
        std::smatch match;
        if (std::regex_search(line, match, cell_line)) {
            listed = match[1];
            has_list = true;
        } else if (std::regex_search(line, cell_start)) {
            throw std::runtime_error(path.string() + ": the cell list of bench " + bench + " is not one line");
        } else if (std::regex_search(line, match, command_line)) {
            command = match[1];
            has_command = true;
        }
    }
    if (!has_list)
        throw std::runtime_error(path.string() + ": bench " + bench + " has no cell list");
    if (!has_command)
        throw std::runtime_error(path.string() + ": the command of bench " + bench + " has no --cells");
    auto cells = name_list(listed, quoted, path.string() + ": the cell list of bench " + bench);
    if (name_list(command, bare, path.string() + ": the --cells of bench " + bench) != cells)
        throw std::runtime_error(path.string() + ": the --cells of bench " + bench + " differ from its cell list");
    return cells;
}

}  // namespace zoset::playback

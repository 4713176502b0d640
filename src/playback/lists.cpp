#include "playback/lists.hpp"

#include "common/lists.hpp"
#include "common/states.hpp"
#include "common/units.hpp"

#include <fstream>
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

}  // namespace

Ports read_ports(const fs::path& root, const std::string& cell)
{
    fs::path path = root / "cells" / "spice" / (cell + ".sp");
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read the netlist " + path.string());
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        if (keyword != ".subckt" || name != cell)
            continue;
        Ports ports;
        std::string port;
        while (words >> port)
            ports.all.push_back(port);
        if (ports.all.size() < 6)
            throw std::runtime_error(path.string() + ": the subcircuit has too few ports");
        static const std::set<std::string> supplies = {"VGND", "VNB", "VPB", "VPWR"};
        for (std::size_t i = 0; i + 1 < ports.all.size(); ++i)
            if (!supplies.count(ports.all[i]))
                ports.inputs.push_back(ports.all[i]);
        ports.output = ports.all.back();
        return ports;
    }
    throw std::runtime_error(path.string() + " has no .subckt " + cell);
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

}  // namespace zoset::playback

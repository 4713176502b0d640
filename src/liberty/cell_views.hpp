// What the Liberty takes from a cell's netlist, and its function's logic
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace zoset::liberty {

struct CellNetlist {
    std::string cell;
    std::vector<std::string> ports;     // in subcircuit order
    std::vector<std::string> inputs;    // ports before the supplies
    std::string output;                 // the port after the supplies
    double device_area_um2 = 0;         // sum of m * (w * l + ad + as)
};

// Reads the subcircuit. Ports must be inputs, then VGND VNB VPB VPWR, then one
// output. A device without w, l, ad, as or m, or a garbled value, throws.
CellNetlist read_netlist(const std::filesystem::path& path, const std::string& cell);

// Evaluates a Liberty function (! & ^ | and parentheses) for the given inputs.
// An unknown name or a garbled expression throws.
bool evaluate(const std::string& function, const std::map<std::string, bool>& inputs);

}  // namespace zoset::liberty

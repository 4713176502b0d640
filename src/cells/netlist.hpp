// A cell's subcircuit as the cell description and the Liberty read it
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace zoset::cells {

// A netlist or a description that can't be read, or that disagrees with itself
struct CellError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Device {
    std::string name;              // instance as in the netlist, e.g. XMNA
    char type = 'n';               // n or p, from the model's name
    std::string model, drain, gate, source, body;
    double w_um = 0, l_um = 0, m = 1;
    double ad_um2 = -1, as_um2 = -1;   // -1 when the line gives none
};

struct Netlist {
    std::string sha256;                          // of the whole file
    std::vector<std::string> ports;              // in subcircuit order
    std::map<std::string, Device> devices;       // by instance in upper case
};

// The cell's subcircuit in a file that may hold others, with continuation
// lines joined. A device needs four nodes, a model with nfet or pfet in its
// name, and a positive w and l; m is 1 when left out. A missing file or
// subcircuit, one defined twice or not closed, a device named twice and a
// garbled number throw CellError.
Netlist read_netlist(const std::filesystem::path& path, const std::string& cell);

// Gate and diffusion area, the sum of m * (w * l + ad + as). A device without
// ad or as throws CellError, since the kit's models then give no junction.
double device_area_um2(const Netlist& netlist, const std::string& cell);

// A SPICE number with an optional scale suffix (f p n u m k meg g t)
double spice_number(const std::string& text);

// Evaluates a Liberty function (! & ^ | and parentheses) for the given inputs.
// An unknown name or a garbled expression throws CellError.
bool evaluate(const std::string& function, const std::map<std::string, bool>& inputs);

}  // namespace zoset::cells

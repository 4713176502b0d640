// Cell ports, input states and the focused point list
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace zoset::playback {

// Ports of the cell's .subckt in a netlist file that may hold other cells:
// every port in order, the inputs (all but the supplies and the last port)
// and the output (the last port)
struct Ports {
    std::vector<std::string> all;
    std::vector<std::string> inputs;
    std::string output;
};

Ports read_ports(const std::filesystem::path& netlist, const std::string& cell);

// Units: fF, fC, ps
struct FocusedPoint {
    std::string state;
    double load_ff, q_fc, tau_alpha_ps, tau_beta_ps;
};

// The column line state,load,q,tau_alpha,tau_beta, then one point a line with
// units (A&!B,5fF,150fC,150ps,50ps); lines starting with '#' are comments. A
// missing file, a garbled line, a value without its unit or no points throws.
std::vector<FocusedPoint> read_points(const std::filesystem::path& path);

// A known miss kept as a case, played back on every run by the given source
// (lookup or estimate). Units: fF, fC, ps.
struct KeptPoint {
    std::string name, cell, source, state;
    double load_ff, q_fc, tau_alpha_ps, tau_beta_ps;
};

// The column line name,cell,source,load,q,tau_alpha,tau_beta,state, then one
// case a line with units, the state spelled as Liberty's when. A missing
// file, a garbled line, an unknown source, a name used twice or no cases throws.
std::vector<KeptPoint> read_kept_points(const std::filesystem::path& path);

// The cells of the named [[bench]] of a signoff configuration: its list
// cell = ["zs_inv_1", ...] on one line, which must equal the --cells of its
// command. A missing file or bench, a list that is empty, unclosed, unquoted
// or names a cell twice, or a command whose --cells differ throws.
std::vector<std::string> read_bench_cells(const std::filesystem::path& path, const std::string& bench);

}  // namespace zoset::playback

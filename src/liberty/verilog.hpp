// zoset verilog: Verilog views of the cells from their descriptions and the Liberty
#pragma once

#include "cells/description.hpp"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace zoset::liberty {

// Units: ns, as the Liberty writes them
struct FastestDelay {
    double rise_ns = 0;
    double fall_ns = 0;
};

struct LibertyCell {
    std::string function;                          // of the output pin
    std::map<std::string, FastestDelay> arcs;      // by related pin
};

// The output pin's function and, for each timing group, the first entry
// (least transition and load) of its cell_rise and cell_fall. A missing cell,
// pin, function, table or related pin, a garbled number and a related pin
// with two timing groups throw LibertyError.
LibertyCell read_liberty_cell(const std::string& liberty_text, const std::string& cell, const std::string& output);

// Liberty's function in Verilog, !(A&B) becoming ~(A & B). Any operator
// other than ! & | ^ and parentheses throws LibertyError.
std::string verilog_expression(const std::string& function);

// The module of one cell. Every input must have an arc, and the Liberty's
// function must give the description's output in every input state.
std::string verilog_text(const cells::CellKind& kind, const LibertyCell& liberty,
                         const std::string& generator);

struct VerilogOptions {
    std::filesystem::path root;          // project root
    std::string liberty;                 // relative to root, and so in each file's first line
    std::string out_dir;                 // relative to root
    std::vector<std::string> cells;
};

// Writes OUT_DIR/CELL.v of every cell, or no file at all when any cell
// fails, and then throws naming each such cell
std::vector<std::filesystem::path> write_verilog(const VerilogOptions& options);

}  // namespace zoset::liberty

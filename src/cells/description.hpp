// A cell read through its function, its pins and the device instances of each stack
#pragma once

#include "cells/netlist.hpp"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace zoset::cells {

// A stack as series (&) and parallel (|) groups of device instances
struct Stack {
    enum class Join { device, series, parallel };
    Join join = Join::device;
    std::string device;
    std::vector<Stack> parts;
};

struct KindState {
    std::vector<int> levels;       // input levels in pin order
    std::string name;              // Liberty's when, e.g. A&!B
    int output_level = 0;
    std::string restoring;         // conducting device of the restoring stack at the output
    std::string opposing;          // device of the opposing stack at the output
    double width_rule_size = 0;    // restoring stack by the paper's width rule, in zs_inv_1 devices
};

struct KindSwing {
    std::string pin;               // the input that swings from 0 to 1
    std::vector<int> levels;       // levels of every input, the swinging pin's entry unused
};

struct CellKind {
    std::string cell, kind;
    std::string function;          // Liberty syntax, e.g. !(A&B)
    int drive = 1;
    std::vector<std::string> drives;     // every cell of the kind in its descriptions file, this one included
    std::filesystem::path netlist;
    std::filesystem::path description;   // the descriptions file that holds the cell
    bool default_description = true;     // that file is root/cells/cells.json
    std::vector<std::string> inputs;
    std::string output;
    Stack pulldown, pullup;
    std::map<std::string, Device> devices;
    std::vector<KindState> states;   // every input state, counted with the first pin as the high bit
    std::vector<KindSwing> swings;   // one per input, at the first side state where the output follows it
};

// root/cells/cells.json, the descriptions of the zs cells
std::filesystem::path descriptions_path(const std::filesystem::path& root);

// The cell's description, read from the descriptions files (the default one
// when none is given) with its netlist. Every file is read, and the cell must
// be described in exactly one of them. Netlist paths are relative to root and
// may hold $PDK_ROOT. A missing or garbled file, a cell that is not described
// or is described twice, a stack that names a device twice, leaves one out or
// disagrees with the netlist's connections, and a function that disagrees with
// the stacks throw CellError.
CellKind describe_cell(const std::filesystem::path& root, const std::string& cell,
                       const std::vector<std::filesystem::path>& descriptions);

// The same with one descriptions file, the default one when empty
CellKind describe_cell(const std::filesystem::path& root, const std::string& cell,
                       const std::filesystem::path& descriptions = {});

// The netlist files of the cells, each once, in the order of the cells
std::vector<std::filesystem::path> netlist_files(const std::filesystem::path& root,
                                                 const std::vector<std::string>& cells,
                                                 const std::vector<std::filesystem::path>& descriptions);

// Whether the stack conducts with the given devices on
bool conducts(const Stack& stack, const std::map<std::string, bool>& on);

// Series sizes added as reciprocals, parallel sizes added, over the devices
// that are on (every device when on is empty); 0 where the stack is off
double stack_size(const Stack& stack, const std::map<std::string, double>& sizes,
                  const std::map<std::string, bool>& on = {});

// Where a stack starts to conduct, from each device's turn-on: the last
// device of a series group and the first branch of a parallel group
double stack_turn_on(const Stack& stack, const std::map<std::string, double>& device_turn_on);

}  // namespace zoset::cells

// zoset liberty: NLDM characterisation of cells and their Liberty file
#pragma once

#include "spice/runner.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace zoset::liberty {

struct Options {
    std::filesystem::path root;            // project root
    std::string kit = "sky130";
    std::string corner = "tt";             // process corner
    double vdd = 1.8;
    double temp_c = 25;
    std::vector<std::string> cells;        // e.g. zs_inv_1 ...
    std::vector<std::filesystem::path> descriptions;   // cell description files, root/cells/cells.json when empty
    std::filesystem::path out;             // the .lib to write
    std::string command_line;              // written into the header
};

// Characterises every cell and writes the library. Any failed run, a table
// whose between-point check still misses after the last refinement and a
// power table that misses the fresh energy runs throw, and then nothing is
// written.
void characterise_and_write(const Options& options, spice::Runner& runner);

// What characterise_and_write() checks before its first ngspice run: the
// output file (not an existing folder, in a writable place), the kit's
// Liberty and models, the deck templates, and each cell's description,
// netlist, arcs, area and kit counterpart. Every cell that fails is named in
// one LibertyError, and a list that mixes zs cells with the kit's own is refused.
void check_inputs(const Options& options);

}  // namespace zoset::liberty

// Playback of SEU tables and estimates against direct ngspice strike runs
#pragma once

#include "spice/runner.hpp"

#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

namespace zoset::playback {

// CI's seed and the playback's default. The calibration refuses a run on it,
// because this seed judges the stated figures.
constexpr unsigned ci_seed = 1;

struct Options {
    std::filesystem::path root;            // project root
    std::string corner = "tt";
    double vdd = 1.8;
    double temp_c = 25;                    // temperature the direct runs are made at
    std::filesystem::path header;          // models, temperature and vdd for every direct run
    std::filesystem::path netlist;         // the cell netlists every direct run includes
    std::vector<std::string> cells;
    std::vector<std::filesystem::path> descriptions;   // cell descriptions, root/cells/cells.json when empty
    std::filesystem::path char_dir;        // device tables (build/char)
    std::filesystem::path table_dir;       // SEU tables (build/seu)
    std::filesystem::path out_dir;         // points.csv and report.md
    double delta = 0;                      // stated Qcrit accuracy, a fraction
    unsigned seed = ci_seed;
    int lookup_shapes = 2;                 // drawn shapes per cell, shared by its states
    int estimate_shapes = 2;               // besides the paper's stimulus
    std::filesystem::path kept_points;     // committed known misses; empty for none
    std::filesystem::path config;          // signoff configuration with the stated bounds
    std::filesystem::path pending;         // signoff/pending, which must list kept cases that miss
    std::filesystem::path full_playback;   // signoff configuration of the full playback, whose cells it covers
    bool own_header = false;               // the header is zoset's, not signoff's
    bool own_netlist = false;
    std::string command_line;              // the command that ran the playback, for summary.md
    std::string made_by;                   // what ran that command, e.g. a make target and its commit
};

// The whole bench: returns the exit status (0 only when every run finished and
// every case that exists got its points). Figures go to out as "name = value".
int run_bench(const Options& options, spice::Runner& runner, std::ostream& out);

// Focused check on one cell: each point of the list is read from the committed
// table, estimated again in that table's mode and run directly. Prints
// "focused playback: PASS" or "focused playback: FAIL ..." and returns 0 or 1.
struct FocusedOptions {
    std::filesystem::path root;
    std::string corner = "tt";
    double vdd = 1.8;
    double temp_c = 25;
    std::filesystem::path header;
    std::string cell;
    std::vector<std::filesystem::path> descriptions;
    std::filesystem::path char_dir;
    std::filesystem::path reference_table;  // the committed sample table
    std::filesystem::path points;           // tests/cases point list
    std::filesystem::path out_dir;
};
int run_focused(const FocusedOptions& options, spice::Runner& runner, std::ostream& out);

// Files that zoset writes itself outside signoff, once the checks pass
struct OwnFiles {
    bool header = false;
    bool netlist = false;
};

// What run_bench() reads, checked before anything is written or run: each
// cell's description, netlist, device table and SEU table (at the run's corner,
// temperature and supply), the stated accuracy, the kept points, the pending
// list and stated bounds, the header and netlist list (inputs, or outputs where
// own says so) and the output folder. Every cell that fails is named in one
// error.
void check_inputs(const Options& options, const OwnFiles& own);

// The same for run_focused()
void check_inputs(const FocusedOptions& options, const OwnFiles& own);

// The netlist list that the direct runs include outside signoff: one
// .include of each cell description's netlist file, each file once
void write_netlist_list(const Options& options);

}  // namespace zoset::playback

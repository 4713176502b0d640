// Device tables of the zs cells from ngspice sessions
#pragma once

#include "cells/description.hpp"
#include "model/state_data.hpp"
#include "spice/runner.hpp"

#include <filesystem>
#include <map>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace zoset::characterise {

struct CharacteriseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Ramp rate of the charge curves in V/ns. At 18 V/ns the static current of a
// conducting stack stays below 50 times C times the rate up to 1.0 V past the
// far rail in every state of the 16 cells, so C is resolved over the whole
// swing, where at the CD ramp's 1.8 V/ns it is held from 0.1 V off the rail in
// some states. The node between series devices lags the output by an amount
// that depends on the rate, and 18 V/ns lies inside the range of the glitches'
// own slews (9 V/ns to VDD/2 near Qcrit for zs_inv_1 with 5 fF and the paper's
// pulse shape, 22 V/ns at 150 fC, in node mode).
constexpr double default_curve_rate_v_per_ns = 18;

struct Options {
    std::filesystem::path root;          // project root
    std::string kit = "sky130";
    std::string corner = "tt";
    std::string process = "tt";
    double vdd = 1.8;
    std::vector<double> temps_c = {25};
    std::vector<std::string> cells;
    std::vector<std::filesystem::path> descriptions;  // cell descriptions, root/cells/cells.json when empty
    std::filesystem::path out_dir;       // writes out_dir/CORNER_TEMP/CELL.json (tt_025C, ss_n40C)
    std::ostream* log = nullptr;         // one summary line per state when set
    double curve_rate_v_per_ns = default_curve_rate_v_per_ns;
};

// Runs one ngspice session per cell and temperature and writes
// one JSON file for each. A cell whose lines are missing or
// wrong is not written, and the call then throws naming it.
std::vector<model::CellData> run(const Options& options, spice::Runner& runner);

// What run() checks before its first ngspice run: the temperatures, each
// cell's kind, drive, netlist and ports, the deck templates, the kit's models
// and the output folder. Every cell that fails is named in one
// CharacteriseError.
void check_inputs(const Options& options);

// Missing file, garbled JSON, missing key, wrong-length arrays or a unit that
// is missing or differs: throws CharacteriseError. A missing file at the place
// that cell_data_path gives is named with the characterise command that writes it.
model::CellData read_cell_data(const std::filesystem::path& path);
void write_cell_data(const std::filesystem::path& path, const model::CellData& data);

std::filesystem::path cell_data_path(const std::filesystem::path& out_dir, const std::string& corner, double temp_c,
                                     const std::string& cell);

// A device table or SEU table made from a netlist other than the one in use
struct StaleError : CharacteriseError {
    using CharacteriseError::CharacteriseError;
};

// The netlist of a cell below the project root (root/cells/spice/CELL.sp)
std::filesystem::path netlist_path(const std::filesystem::path& root, const std::string& cell);

// SHA-256 of a netlist's bytes, the hash that the characteriser stores. A
// netlist that can't be read throws StaleError.
std::string netlist_sha256(const std::filesystem::path& netlist);

// Refuses the file unless its stored hash is that of the netlist. The message
// names the file, both hashes (short) and the command that renews the file. A
// stored hash that is not a SHA-256 and a missing netlist are refused too.
void check_netlist(const std::filesystem::path& file, const std::string& stored_sha256,
                   const std::filesystem::path& netlist, const std::string& renew);

// The command that renews a cell's device table, naming the descriptions
// file where the cell is not described in root/cells/cells.json
std::string characterise_command(const std::string& corner, const std::string& cell, double temp_c);
std::string characterise_command(const std::string& corner, const cells::CellKind& kind, double temp_c);

// read_cell_data of the cell's device table in char_dir, refused as above
// when it was made from another netlist than root/cells/spice/CELL.sp
model::CellData read_current_cell_data(const std::filesystem::path& char_dir, const std::filesystem::path& root,
                                       const std::string& corner, double temp_c, const std::string& cell);

// The same against the netlist of the cell's description
model::CellData read_current_cell_data(const std::filesystem::path& char_dir, const cells::CellKind& kind,
                                       const std::string& corner, double temp_c);

// Outside -40 to 125 C, the temperature grid's span, every file and line that
// uses a temperature says extrapolated
constexpr double grid_temp_min_c = -40;
constexpr double grid_temp_max_c = 125;
bool temperature_extrapolated(double temp_c);

// Temperature interpolation between the two nearest grid tables, current by
// current. Outside the grid the two nearest tables are extrapolated and the
// result is marked extrapolated.
model::CellData at_temperature(const std::vector<model::CellData>& grid, double temp_c);

// Current in mA that the clamp must carry at each end of the cell's stack
// tables: the peak of the largest strike of its default SEU grid
double clamp_target_ma(int drive);

// Figures printed beside the stored ones, kept in the JSON's debug fields
struct StateDebug {
    double opposing_knee = 0;      // V past the rail where the opposing channel reaches 100 nA * m * W/L
    double vt_at_rail = 0;         // |VT| of the opposing device with the node held at the rail
    double vdsat_other_rail = 0;   // model vdsat of the restoring device with the output at the other rail
    double curve_held_from = 0;    // u where the charge curves' C is first held constant
};

struct CellResult {
    model::CellData data;
    std::vector<StateDebug> debug;   // one per state
};

// A session deck for a list of cells at one temperature
spice::Deck session_deck(const Options& options, double temp_c);

// One cell of a session from its zs records. Lines that are missing, repeated
// or out of range throw CharacteriseError naming the cell.
CellResult parse_cell(const std::vector<spice::Record>& records, const cells::CellKind& kind, const std::string& process);

// Every cell that the session's records announce, in order, each described below root
std::vector<CellResult> parse_session(const std::vector<spice::Record>& records, const std::string& process,
                                      const std::filesystem::path& root,
                                      const std::vector<std::filesystem::path>& descriptions = {});

void write_cell_data(const std::filesystem::path& path, const CellResult& result);
std::string summary(const CellResult& result);

}  // namespace zoset::characterise

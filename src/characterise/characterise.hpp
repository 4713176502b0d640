// Device tables of the zs cells from ngspice sessions
#pragma once

#include "model/state_data.hpp"
#include "spice/runner.hpp"

#include <filesystem>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace zoset::characterise {

struct CharacteriseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Options {
    std::filesystem::path root;          // project root
    std::string kit = "sky130";
    std::string corner = "tt";
    std::string process = "tt";
    double vdd = 1.8;
    std::vector<double> temps_c = {25};
    std::vector<std::string> cells;
    std::filesystem::path out_dir;       // writes out_dir/CORNER_TEMP/CELL.json (tt_025C, ss_n40C)
    std::ostream* log = nullptr;         // one summary line per state when set
};

// Runs one ngspice session per temperature over every listed cell and writes
// one JSON file per cell and temperature. A cell whose lines are missing or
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

// The command that renews a cell's device table
std::string characterise_command(const std::string& corner, const std::string& cell, double temp_c);

// read_cell_data of the cell's device table in char_dir, refused as above
// when it was made from another netlist than root's
model::CellData read_current_cell_data(const std::filesystem::path& char_dir, const std::filesystem::path& root,
                                       const std::string& corner, double temp_c, const std::string& cell);

// Outside -40 to 125 C, the temperature grid's span, every file and line that
// uses a temperature says extrapolated
constexpr double grid_temp_min_c = -40;
constexpr double grid_temp_max_c = 125;
bool temperature_extrapolated(double temp_c);

// Temperature interpolation between the two nearest grid tables, current by
// current. Outside the grid the two nearest tables are extrapolated and the
// result is marked extrapolated.
model::CellData at_temperature(const std::vector<model::CellData>& grid, double temp_c);

// Cell kinds. The input states and the devices that restore and oppose the
// output in each state are data, so a new kind is a new table entry.
struct KindState {
    std::vector<int> levels;     // input levels in pin order
    int output_level = 0;
    std::string restoring;       // device instance in the netlist, e.g. XMN
    std::string opposing;
};

struct KindSwing {
    std::string pin;             // the input that swings from 0 to 1
    std::vector<int> levels;     // levels of every input, the swinging pin's entry unused
};

struct CellKind {
    std::string name;
    std::vector<std::string> inputs;
    std::string output;
    std::vector<KindState> states;
    std::vector<KindSwing> swings;
};

// The kind of a cell named zs_KIND_DRIVE; an unknown kind throws
const CellKind& cell_kind(const std::string& cell);
int cell_drive(const std::string& cell);

// Current in mA that the clamp must carry at each end of the cell's stack
// tables: the peak of the largest strike of its default SEU grid
double clamp_target_ma(const std::string& cell);
std::string state_name(const CellKind& kind, const KindState& state);

// Figures printed beside the stored ones, kept in the JSON's debug fields
struct StateDebug {
    double opposing_knee = 0;      // V past the rail where the opposing channel reaches 100 nA * m * W/L
    double vt_at_rail = 0;         // |VT| of the opposing device with the node held at the rail
    double vdsat_other_rail = 0;   // model vdsat of the restoring device with the output at the other rail
};

struct CellResult {
    model::CellData data;
    std::vector<StateDebug> debug;   // one per state
};

// A session deck for a list of cells at one temperature
spice::Deck session_deck(const Options& options, double temp_c);

// One cell of a session from its zs records. Lines that are missing, repeated
// or out of range throw CharacteriseError naming the cell.
CellResult parse_cell(const std::vector<spice::Record>& records, const std::string& cell, const std::string& process);

// Every cell that the session's records announce, in order
std::vector<CellResult> parse_session(const std::vector<spice::Record>& records, const std::string& process);

void write_cell_data(const std::filesystem::path& path, const CellResult& result);
std::string summary(const CellResult& result);

}  // namespace zoset::characterise

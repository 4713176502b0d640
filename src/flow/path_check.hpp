// zoset paths: OpenSTA's worst paths of a mapped design against ngspice runs of the whole netlist
#pragma once

#include "flow/design.hpp"
#include "flow/report.hpp"
#include "flow/sdc.hpp"
#include "liberty/nldm_grid.hpp"
#include "spice/runner.hpp"

#include <filesystem>
#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

namespace zoset::flow {

struct PathOptions {
    std::filesystem::path root;          // project root
    std::filesystem::path liberty;
    std::filesystem::path run_dir;       // the flow's run folder of one design on one Liberty
    std::filesystem::path sdc;
    std::string top;
    std::string process = "tt";
    std::optional<double> vdd;           // signoff's, else the Liberty's nom_voltage
    std::optional<double> temp_c;        // signoff's, else the Liberty's nom_temperature
    std::filesystem::path header;        // signoff's models, temperature and supply, else written in the run folder
    std::filesystem::path netlist;       // signoff's cell subcircuits, else a list written in the run folder
    std::string command_line;
};

// The Liberty's thresholds, in shares of the supply
struct Thresholds {
    double input = 0.5;
    double output = 0.5;
    double slew_low = 0.2;
    double slew_high = 0.8;
};

// Reads the eight threshold attributes and slew_derate_from_library. Rise and
// fall must agree, the input and output thresholds must be equal, and the
// derate must be 1, since the deck's ramp is drawn from them; anything else,
// or a missing attribute, throws FlowError.
Thresholds read_thresholds(const std::string& liberty_text);

// One path of a report, traced and judged
struct CheckedPath {
    TimedPath timed;
    Trace trace;
    std::vector<bool> vector;            // empty when no vector sensitises it
    double sta_ps = 0;                   // endpoint arrival less the launch arrival
    double spice_ps = 0;
    std::vector<double> spice_stage_ps; // each stage's output crossing after the launch
    double error_pct = 0;               // (sta - spice) / spice
};

// "a rise to y fall"
std::string path_name(const CheckedPath& path);

// The measured path with the largest error either way, the first of equals;
// paths with no vector or no ngspice result are passed over
std::optional<std::size_t> worst_path(const std::vector<CheckedPath>& paths);

// Each stage delay of the report against the Liberty's table interpolated at
// the report's input slew and load, and the output slew where the cell has
// one input (OpenSTA keeps the worst slew over every arc into a pin). The
// reports keep six digits after the point (report_checks and write_sdf
// -digits 6), so a stage may differ by what half a step in its slew, load
// and delay makes of the table, and by no more. A stage whose table point
// lies outside the table's axes throws.
constexpr double report_step_ns = 1e-6;

struct StageTableCheck {
    double worst_ps = 0;          // largest difference
    double worst_excess_ps = 0;   // largest difference past its rounding, 0 when every stage is within it
    std::string worst_stage;      // the stage of the largest excess, else of the largest difference
};
StageTableCheck check_stage_tables(const std::vector<CheckedPath>& paths, const MappedDesign& design,
                                   const std::map<std::string, CellLogic>& logic, const std::string& liberty_text);

// Largest change of the table over the rounding box of a point: half a
// report step either way in transition and in load
double rounding_ps(const liberty::Table& table, double transition_ps, double load_ff);

// Half a step of rounding in each SDF entry of the longest path and in both
// arrivals that are compared
double sdf_tolerance_ps(std::size_t stages);

// Every path of the first report that the second holds with the same pins
// and edges must arrive within the tolerance; the worst arrival of both must
// agree too. Returns the largest difference in ps.
double check_sdf_round_trip(const std::vector<TimedPath>& before, const std::vector<TimedPath>& after,
                            double tolerance_ps, const std::string& what);

// The deck of one sensitised path. The options' header, netlist and supply
// must be set.
spice::Deck path_deck(const CheckedPath& path, const MappedDesign& design, const std::map<std::string, CellLogic>& logic,
                      const Constraints& sdc, const Thresholds& thresholds, const PathOptions& options,
                      const std::string& title);

// Runs the check and prints its figures. Returns 1 when a check could not
// be made (a tool's complaint, a report or netlist that disagree, a stage
// or SDF check missed, no sensitised path); the path error itself is printed
// as path_error_pct for signoff's row to judge.
int check_paths(const PathOptions& options, spice::Runner& runner, std::ostream& out);

}  // namespace zoset::flow

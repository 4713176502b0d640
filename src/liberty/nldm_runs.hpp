// Arc and leakage runs of one cell: the filled decks and their zs lines
#pragma once

#include "liberty/nldm_grid.hpp"
#include "spice/runner.hpp"

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace zoset::liberty {

// Units: ps, fC, fJ, nW and V. The charge is what the input source delivers
// over the whole run, so charge over swing is the input's capacitance. The
// supply energy is what VPWR and VPB deliver over the run's window, and the
// load energy is the load capacitance times vdd times the output's change.
struct EdgeSample {
    double delay_ps = 0;
    double slew_ps = 0;
    double charge_fc = 0;
    double input_mid_ps = 0;        // the input's 50% crossing
    double window_ps = 0;
    double supply_fj = 0;
    double load_fj = 0;
    double start_power_nw = 0;      // supply power before the input moves
    double output_end_v = 0;
};

struct ArcSample {
    EdgeSample input_rise;
    EdgeSample input_fall;
};

struct ArcDeckInputs {
    std::string cell;
    std::filesystem::path netlist;          // absolute
    std::vector<std::string> ports;
    std::string input;
    std::vector<std::pair<std::string, int>> side_levels;   // side inputs held at 0 or 1
    std::string output;
    bool output_follows_input = false;      // positive unate
    std::string models;                     // the .lib line
    double vdd = 0;
    double temp_c = 0;
    double load_max_ff = 0;                 // sets the settling window
    std::vector<Point> points;
    double window_scale = 1;                // settling time, in parts of the usual one
    int steps = 500;                        // least number of time steps in a run
};

// Fills decks/nldm_arcs.sp
std::string arc_deck(const std::string& deck_template, const ArcDeckInputs& inputs);

// Two arc records per point (input=rise and input=fall), each point exactly
// once, a positive slew and the input's 50% crossing inside the window.
// Anything else throws LibertyError.
std::vector<ArcSample> read_arcs(const spice::Result& result, std::size_t points);

struct LeakageDeckInputs {
    std::string cell;
    std::filesystem::path netlist;          // absolute
    std::vector<std::string> ports;
    std::vector<std::string> inputs;
    std::vector<std::vector<int>> states;   // levels of every input, in the order of the records
    std::string models;
    double vdd = 0;
    double temp_c = 0;
};

// Fills decks/nldm_leakage.sp
std::string leakage_deck(const std::string& deck_template, const LeakageDeckInputs& inputs);

// Leakage power in nW of each state, one record for each. A missing,
// repeated or unknown state throws LibertyError.
std::vector<double> read_leakage(const spice::Result& result, std::size_t states);

}  // namespace zoset::liberty

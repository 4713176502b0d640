// Arc and leakage runs of one cell: the filled deck and its zs lines
#pragma once

#include "liberty/nldm_grid.hpp"
#include "spice/runner.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace zoset::liberty {

// Units: ps, fC. The charge is what the input source delivers over the whole
// run, so charge over swing is the input's capacitance.
struct EdgeSample {
    double delay_ps = 0;
    double slew_ps = 0;
    double charge_fc = 0;
};

struct ArcSample {
    EdgeSample input_rise;
    EdgeSample input_fall;
};

struct LeakageSample {
    double input_level_v = 0;
    double power_nw = 0;
};

struct ArcDeckInputs {
    std::string cell;
    std::filesystem::path netlist;          // absolute
    std::vector<std::string> ports;
    std::string input;
    std::string output;
    bool output_follows_input = false;      // positive unate
    std::string models;                     // the .lib line
    double vdd = 0;
    double temp_c = 0;
    double load_max_ff = 0;                 // sets the settling window
    std::vector<Point> points;
};

// Fills decks/nldm_arcs.sp
std::string arc_deck(const std::string& deck_template, const ArcDeckInputs& inputs);

// Two arc records per point (input=rise and input=fall), each point exactly
// once, and a positive slew. Anything else throws LibertyError.
std::vector<ArcSample> read_arcs(const spice::Result& result, std::size_t points);

// One leakage record at 0 V and one at vdd, in that order
std::vector<LeakageSample> read_leakage(const spice::Result& result, double vdd);

}  // namespace zoset::liberty

// Liberty text of characterised cells
#pragma once

#include "liberty/nldm_grid.hpp"

#include <string>
#include <vector>

namespace zoset::liberty {

// Units: ps, fF, fJ and nW here; the text is written in ns, pF, pJ and nW
struct Arc {
    std::string related_pin;
    std::string timing_sense;       // negative_unate, positive_unate
    Table cell_rise, cell_fall, rise_transition, fall_transition;
    std::string when;               // levels of the side inputs, empty for one input
    Table rise_power, fall_power;   // internal energy in fJ, held in values_ps
};

struct InputPin {
    std::string name;
    double rise_capacitance_ff = 0;
    double fall_capacitance_ff = 0;
    double max_transition_ps = 0;
};

struct OutputPin {
    std::string name;
    std::string function;
    double max_capacitance_ff = 0;
    std::vector<Arc> arcs;
};

struct Leakage {
    std::string when;
    double power_nw = 0;
};

struct CellView {
    std::string name;
    double area_um2 = 0;
    std::vector<InputPin> inputs;
    OutputPin output;
    std::vector<Leakage> leakage;
};

struct LibraryView {
    std::string name;                   // zoset_tt_025C_1v80
    std::string operating_conditions;   // tt_025C_1v80
    std::vector<std::string> header;    // comment lines at the top
    double vdd = 0;
    double temp_c = 0;
    std::vector<CellView> cells;
};

// The library's defaults, from the cells' own figures
struct LibraryDefaults {
    double max_transition_ps = 0;       // the least top of the cells' transition indices
    double input_pin_cap_ff = 0;        // median of the input pins' capacitance
    double inout_pin_cap_ff = 0;        // an inout pin loads its net as an input does
    double output_pin_cap_ff = 0;       // none, as the tables hold the output's own capacitance
    double fanout_load = 1;             // one unit per input, as no pin sets a max_fanout
    double cell_leakage_power_nw = 0;   // median of the cells' cell_leakage_power
    double leakage_power_density_nw_per_um2 = 0;   // median of the cells' leakage over area
};

// A library without cells, pins or leakage states throws LibertyError
LibraryDefaults library_defaults(const LibraryView& library);

// Every arc's six tables must share one grid, which becomes the cell's
// lu_table_template and power_lut_template. A table that fails check_table
// throws.
std::string liberty_text(const LibraryView& library);

}  // namespace zoset::liberty

// Liberty text of characterised cells
#pragma once

#include "liberty/nldm_grid.hpp"

#include <string>
#include <vector>

namespace zoset::liberty {

// Units: ps, fF and nW here; the text is written in ns, pF and nW
struct Arc {
    std::string related_pin;
    std::string timing_sense;       // negative_unate, positive_unate
    Table cell_rise, cell_fall, rise_transition, fall_transition;
    std::string when;               // levels of the side inputs, empty for one input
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

// Every arc's four tables must share one grid, which becomes the cell's
// lu_table_template. A table that fails check_table throws.
std::string liberty_text(const LibraryView& library);

}  // namespace zoset::liberty

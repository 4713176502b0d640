// Table ranges of a cell's counterpart in the kit's own Liberty
#pragma once

#include <filesystem>
#include <string>

namespace zoset::liberty {

// Units: ps and fF
struct KitRanges {
    double transition_min_ps = 0;
    double transition_max_ps = 0;
    double load_min_ff = 0;
    double load_max_ff = 0;     // the output's max_capacitance
};

// The text of a kit Liberty, read once for every cell
struct KitLiberty {
    std::filesystem::path path;
    std::string text;
};

// A missing or unreadable file throws LibertyError
KitLiberty read_kit_liberty(const std::filesystem::path& path);

// sky130 -> sky130_fd_sc_hd; an unknown kit throws LibertyError
std::string kit_library_name(const std::string& kit);

// Whether the cell is one of the kit's own, named with its library's prefix
// (sky130_fd_sc_hd__inv_1)
bool is_kit_cell(const std::string& kit, const std::string& cell);

// zs_inv_1 -> sky130_fd_sc_hd__inv_1, and a kit cell is its own counterpart
std::string kit_counterpart(const std::string& kit, const std::string& cell);

// The kit cell whose ranges a cell takes. A kit cell takes its own entry,
// which the kit's Liberty must hold; a zs cell takes its counterpart, or
// where the kit lacks it the nearest drive (nearest_kit_cell).
std::string ranges_cell(const KitLiberty& kit_liberty, const std::string& kit, const std::string& cell);

// The counterpart where the kit has it, else the kit's cell of the same kind
// whose drive is nearest by ratio (the larger of two as near). A name without
// a drive after its last '_', or a kind that the kit lacks, throws.
std::string nearest_kit_cell(const KitLiberty& kit, const std::string& counterpart);

// $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd, which throws LibertyError where PDK_ROOT is not set
std::filesystem::path kit_folder(const std::string& kit);

// $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
std::filesystem::path kit_liberty(const std::string& kit, const std::string& corner, double vdd, double temp_c);

// Corner name in the kit's style: tt_025C_1v80, ss_n40C_1v60
std::string corner_name(const std::string& corner, double vdd, double temp_c);

// Reads the first cell_rise table's index ranges and the max_capacitance of
// the named cell. Only ranges are read, never table values. A missing file,
// cell or key, or a garbled number, throws LibertyError.
KitRanges read_kit_ranges(const KitLiberty& kit, const std::string& kit_cell);
KitRanges read_kit_ranges(const std::filesystem::path& liberty, const std::string& kit_cell);

}  // namespace zoset::liberty

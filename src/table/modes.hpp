// The committed list of states served by another mode or left out
#pragma once

#include "model/cases.hpp"

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace zoset::table {

// The state that names a whole cell in the list
inline const std::string whole_cell = "*";

// One cell's entries of the list at one corner. A state or a whole cell whose
// mode is `none` is left out, with the reason that the list gives.
struct CellModes {
    std::map<std::string, model::Mode> modes;
    std::map<std::string, std::string> left_out;
    bool cell_left_out = false;
    std::string cell_reason;
};

// Reads the list (column line corner,cell,state,mode,reason, then one state a
// line; '#' starts a comment line). The state `*` with mode `none` leaves the
// whole cell out. Rows of other corners and cells are skipped. A missing
// file, a wrong column line, a garbled row, an unknown mode, a state listed
// twice, a `*` row with a mode other than none, and a cell listed both whole
// and by state throw.
CellModes read_cell_modes(const std::filesystem::path& list, const std::string& corner, const std::string& cell);

// The same, with the left-out states put into left_out. A cell that is left
// out whole throws, because no table serves any of its states.
std::map<std::string, model::Mode> read_served_modes(const std::filesystem::path& list, const std::string& corner,
                                                     const std::string& cell, std::set<std::string>& left_out);

// Throws unless every cell of drives is listed alike: the same states left out,
// each with the same mode, or left out whole alike. A drive-k cell is the drive-1
// netlist with m = k and its table is the drive-1 table scaled, so a state that
// misses on one drive misses on every drive. The reasons may differ.
void check_drives_alike(const std::filesystem::path& list, const std::string& corner,
                        const std::vector<std::string>& drives);

// "zs_nor2_1 A&!B is left out by lib/seu/modes.csv: REASON", or the same of
// the whole cell; empty where the list leaves the state in
std::string left_out_note(const CellModes& modes, const std::filesystem::path& list, const std::string& cell,
                          const std::string& state);

}  // namespace zoset::table

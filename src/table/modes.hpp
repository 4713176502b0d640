// The committed list of states served by another mode or left out
#pragma once

#include "model/cases.hpp"

#include <filesystem>
#include <map>
#include <set>
#include <string>

namespace zoset::table {

// Reads the list (column line corner,cell,state,mode,reason, then one state a
// line; '#' starts a comment line) and returns the mode of each listed state
// of the cell at the corner. A state whose mode is `none` goes into left_out
// instead. Rows of other corners and cells are skipped. A missing file, a
// wrong column line, a garbled row or an unknown mode throws.
std::map<std::string, model::Mode> read_served_modes(const std::filesystem::path& list, const std::string& corner,
                                                     const std::string& cell, std::set<std::string>& left_out);

}  // namespace zoset::table

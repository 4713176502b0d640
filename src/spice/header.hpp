// Deck headers and netlist lists for runs outside signoff
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace zoset::spice {

// The kit's models at a corner, the temperature and the supply
void write_header(const std::filesystem::path& path, const std::string& kit, const std::string& corner,
                  double temp_c, double vdd);

// One .include of cells/spice/CELL.sp below root per cell
void write_netlists(const std::filesystem::path& path, const std::filesystem::path& root,
                    const std::vector<std::string>& cells);

}  // namespace zoset::spice

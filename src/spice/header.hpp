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

// One .include per netlist file, each file once, as absolute paths. No file is
// refused, since a file that is missing when ngspice reads the list fails its run.
void write_netlist_list(const std::filesystem::path& path, const std::vector<std::filesystem::path>& netlists);

}  // namespace zoset::spice

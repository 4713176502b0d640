// Corners and project settings shared by the subcommands
#pragma once

#include <filesystem>
#include <string>

namespace zoset {

struct Corner {
    std::string name;
    std::string process;
    double vdd;
};

// The kit Liberty's voltages for tt, ss and ff. An unknown corner throws.
Corner corner_of(const std::string& name);

// The stated Qcrit accuracy, as a fraction, from the `max` of the [[spec]] row
// named qcrit_delta in the project's signoff configuration. A missing file,
// row or value throws.
double qcrit_delta(const std::filesystem::path& config);

}  // namespace zoset

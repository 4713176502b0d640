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

// The stated Qcrit accuracy, as a fraction, from qcrit_delta_pct in the [vars]
// table of the project's signoff configuration. A missing file, table or
// value, or a value outside (0, 5] %, throws.
double qcrit_delta(const std::filesystem::path& config);

// The `max` of the named [[spec]] row. A missing file, row or value throws.
double spec_max(const std::filesystem::path& config, const std::string& row);

}  // namespace zoset

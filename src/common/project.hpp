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

// Temperature as the device-table and SEU-table folders spell it: 025C, n40C,
// 037p5C. A temperature that is not finite or would need an exponent throws
// std::invalid_argument.
std::string temperature_tag(double temp_c);

// Folder of one corner and temperature, e.g. tt_025C
std::string corner_folder(const std::string& corner, double temp_c);

// The corner and temperature of a folder name that corner_folder writes, or
// false for any other name
bool parse_corner_folder(const std::string& name, std::string& corner, double& temp_c);

// The stated Qcrit accuracy, as a fraction, from qcrit_delta_pct in the [vars]
// table of the project's signoff configuration. A missing file, table or
// value, or a value outside (0, 5] %, throws.
double qcrit_delta(const std::filesystem::path& config);

// The `max` of the named [[spec]] row. A missing file, row or value throws.
double spec_max(const std::filesystem::path& config, const std::string& row);

}  // namespace zoset

// Points files of zoset estimate and zoset lookup
#pragma once

#include "common/lists.hpp"

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace zoset::cli {

struct PointsError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Units: fF, fC, ps. The cell is empty where the file has no cell column.
struct Point {
    std::string cell, state;
    double load_ff = 0, q_fc = 0, tau_alpha_ps = 0, tau_beta_ps = 0;
};

// A CSV with a column line and one point a row, in any column order. The
// columns are state, load, q, tau_alpha and tau_beta, each quantity with its
// unit after an underscore (load_fF, q_pC, tau_alpha_ns), and cell where
// need_cell is set (lookup takes it too). Lines starting with '#' and blank
// lines are skipped, and a field that holds a comma is quoted. A file that
// can't be read, a column that is missing, unknown, repeated or without a unit,
// a row of another length, a number that doesn't parse or a file without
// points throws PointsError naming the line. A value that parses but can't be
// a point (a negative load) is read as it is, and point_fault refuses it.
std::vector<Point> read_points(const std::filesystem::path& path, bool need_cell);

// Why the point's values can't be answered (a negative or non-finite load, a
// charge or tau that isn't positive), empty where they can. The same rule holds
// for a point from the options and from a points file.
std::string point_fault(const Point& point);

}  // namespace zoset::cli

// NLDM table grids, bilinear lookup and the between-point check
#pragma once

#include <cstddef>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace zoset::liberty {

struct LibertyError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Units: ps and fF. values_ps[i][j] belongs to transitions_ps[i] and loads_ff[j].
struct Table {
    std::vector<double> transitions_ps;
    std::vector<double> loads_ff;
    std::vector<std::vector<double>> values_ps;
};

// Throws LibertyError unless both axes hold at least two strictly increasing
// finite values and every value is finite and in place.
void check_table(const Table& table);

// Bilinear interpolation. A point outside the axes is refused.
double interpolate(const Table& table, double transition_ps, double load_ff);

// count values spaced evenly in log from first to last, each rounded to six
// significant digits so that the simulated point equals the written index
std::vector<double> geometric_axis(double first, double last, int count);
double round_significant(double value, int digits);

struct Limits {
    double percent = 5.0;
    double ps = 2.0;
};

// The larger of percent of the simulated value and the absolute bound
double allowed_error(double simulated_ps, const Limits& limits);

struct Point {
    double transition_ps = 0;
    double load_ff = 0;
    bool operator<(const Point& other) const;
    bool operator==(const Point& other) const;
};

// Centre of every grid cell, the arithmetic middle of both intervals
std::vector<Point> cell_centres(const std::vector<double>& transitions_ps, const std::vector<double>& loads_ff);

// The geometric mean of both intervals of cell (i, j). The index axes are
// geometric, and the error of bilinear interpolation on them peaks near this
// point rather than at the centre.
Point geometric_centre(const std::vector<double>& transitions_ps, const std::vector<double>& loads_ff, std::size_t i,
                       std::size_t j);

// A cell whose centre error is past this part of its bound is also checked at
// its geometric centre
constexpr double off_centre_share = 0.5;

struct BetweenMiss {
    std::size_t i = 0;      // transition interval
    std::size_t j = 0;      // load interval
    Point centre;
    double table_ps = 0;
    double simulated_ps = 0;
    double allowed_ps = 0;
};

struct BetweenReport {
    std::vector<BetweenMiss> misses;
    double worst_ratio = 0;     // largest error over its allowed error
    std::vector<Point> wanted;  // geometric centres that the check needs and simulated lacks
};

// Compares the table at every cell centre with the simulated value there, and
// in each cell whose centre is within its bound but past off_centre_share of
// it also at the cell's geometric centre. A geometric centre that simulated lacks is put
// in wanted, and the report is complete only when wanted is empty. A centre
// with no simulated value, or a value that is not finite, throws.
BetweenReport check_between(const Table& table, const std::map<Point, double>& simulated, const Limits& limits);

struct Axes {
    std::vector<double> transitions_ps;
    std::vector<double> loads_ff;
};

// Splits every interval of either axis that holds a miss at its middle,
// rounded as geometric_axis rounds
Axes refine(const Axes& axes, const std::vector<BetweenMiss>& misses);

}  // namespace zoset::liberty

// Internal energy of an arc's output edges and its check against fresh runs
#pragma once

#include "liberty/nldm_grid.hpp"
#include "liberty/nldm_runs.hpp"

#include <map>
#include <utility>
#include <vector>

namespace zoset::liberty {

// Units: fJ. The internal energy of the output rising and of it falling at one point.
struct EdgeEnergies {
    double rise_fj = 0;
    double fall_fj = 0;
};

// The output must end within this share of vdd of its rail, so that the
// window holds the whole edge
constexpr double settled_share = 0.02;

// Each input edge's supply energy less its leakage and, where the output
// rises, less the load energy. The leakage is the supply power before the
// input moves, up to the input's 50% crossing, and the settled power of the
// new input level over the rest of the window. The settled power is the start
// power of the other edge's run, which starts from that level's operating
// point. An output farther than settled_share of vdd from its rail at the
// window's end throws LibertyError.
EdgeEnergies internal_energies(const ArcSample& sample, bool output_follows_input, double vdd);

// The larger of percent of the ngspice value and an absolute floor in fJ
struct EnergyBound {
    double percent = 10.0;
    double fj = 1.0;
};

double allowed_energy(double simulated_fj, const EnergyBound& bound);

struct EnergyComparison {
    Point point;
    double table_fj = 0;
    double simulated_fj = 0;
    double allowed_fj = 0;
    double ratio() const;       // error over its allowed error
};

// The table interpolated at every point against the fresh value there. No
// point, a point outside the table's axes and a value that is not finite
// throw LibertyError.
std::vector<EnergyComparison> compare_energy(const Table& table, const std::map<Point, double>& fresh,
                                             const EnergyBound& bound);

// The two points of an arc's fresh check. The grid point is the far corner
// (largest transition and load), where the load's energy outweighs the
// internal energy most. The centre is the cell centre whose arc-run energy
// lies farthest from either table in parts of the bound, the first of equals.
// A centre missing from the map throws LibertyError.
std::pair<Point, Point> energy_check_points(const Table& rise_power, const Table& fall_power,
                                            const std::map<Point, EdgeEnergies>& centres, const EnergyBound& bound);

}  // namespace zoset::liberty

// The strike grids of the SEU tables
#pragma once

#include <vector>

namespace zoset::model {

// Units: fF, fC, ps
struct Grid {
    std::vector<double> loads_ff, charges_fc, tau_alpha_ps, tau_beta_ps;
};

// Loads and charges scale with the drive. A drive below 1 throws ModelError.
Grid default_grid(int drive);
Grid sample_grid(int drive);

// Peak current in mA of the grid's largest strike (its largest charge at the
// fastest pulse shape)
double largest_strike_peak_ma(const Grid& grid);

// An empty axis, a value that is not finite, negative or (when positive is
// set) zero, and an axis that does not rise throw ModelError
void check_axis(const std::vector<double>& axis, const char* name, bool positive);

}  // namespace zoset::model

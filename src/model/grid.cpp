#include "model/grid.hpp"

#include "model/errors.hpp"
#include "model/strike.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace zoset::model {

namespace {

const std::vector<double> load_series = {1, 1.5, 2, 3, 5, 7, 10, 15, 20, 30, 40, 50};
// The E24 series from 10 to 1000 fC: steps of about 10% in charge, so that the knee where
// the clamp takes over spans several of them
const std::vector<double> charge_series = {10,  11,  12,  13,  15,  16,  18,  20,  22,  24,  27,  30,  33,
                                           36,  39,  43,  47,  51,  56,  62,  68,  75,  82,  91,  100, 110,
                                           120, 130, 150, 160, 180, 200, 220, 240, 270, 300, 330, 360, 390,
                                           430, 470, 510, 560, 620, 680, 750, 820, 910, 1000};
const std::vector<double> tau_series = {10, 15, 20, 30, 50, 65, 80, 100, 125, 150, 200, 250, 300};

void check_drive(int drive)
{
    if (drive < 1)
        throw ModelError("drive " + std::to_string(drive) + " is not a positive integer");
}

}  // namespace

Grid default_grid(int drive)
{
    check_drive(drive);
    Grid grid;
    for (double load : load_series)
        grid.loads_ff.push_back(drive * load);
    for (double charge : charge_series)
        grid.charges_fc.push_back(drive * charge);
    grid.tau_alpha_ps = tau_series;
    grid.tau_beta_ps = tau_series;
    return grid;
}

Grid sample_grid(int drive)
{
    check_drive(drive);
    Grid grid;
    for (double load : {1.0, 5.0, 20.0})
        grid.loads_ff.push_back(drive * load);
    for (double charge : charge_series)
        grid.charges_fc.push_back(drive * charge);
    grid.tau_alpha_ps = {50, 150, 300};
    grid.tau_beta_ps = {50, 150, 300};
    return grid;
}

double largest_strike_peak_ma(const Grid& grid)
{
    check_axis(grid.charges_fc, "charge", true);
    check_axis(grid.tau_alpha_ps, "tau_alpha", true);
    check_axis(grid.tau_beta_ps, "tau_beta", true);
    double largest = 0;
    for (double tau_alpha : grid.tau_alpha_ps)
        for (double tau_beta : grid.tau_beta_ps)
            largest = std::max(largest, strike_peak({grid.charges_fc.back(), tau_alpha, tau_beta}));
    return largest;
}

void check_axis(const std::vector<double>& axis, const char* name, bool positive)
{
    if (axis.empty())
        throw ModelError(std::string("grid axis ") + name + " is empty");
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]) || axis[i] < 0 || (positive && axis[i] == 0))
            throw ModelError(std::string("grid axis ") + name + " holds " + std::to_string(axis[i]));
        if (i > 0 && axis[i] <= axis[i - 1])
            throw ModelError(std::string("grid axis ") + name + " is not strictly increasing");
    }
}

}  // namespace zoset::model

#include "playback/figures.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace zoset::playback {

double width_bound_ratio(double model_ps, double spice_ps)
{
    return std::abs(model_ps - spice_ps) / std::max(0.05 * spice_ps, 2.0);
}

double width_error_percent(double model_ps, double spice_ps)
{
    return std::abs(model_ps - spice_ps) / spice_ps * 100;
}

double qcrit_bound_ratio(double model_fc, double spice_fc)
{
    return std::abs(model_fc - spice_fc) / std::max(0.05 * spice_fc, 1.0);
}

double qcrit_error_percent(double model_fc, double spice_fc)
{
    return std::abs(model_fc - spice_fc) / spice_fc * 100;
}

void Stats::add(double value, const std::string& name)
{
    if (std::isnan(value))
        throw std::invalid_argument("no figure (NaN) for " + name);
    ++count;
    if (std::isnan(worst) || value > worst) {
        worst = value;
        worst_name = name;
    }
}

}  // namespace zoset::playback

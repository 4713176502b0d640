#include "model/figures.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace zoset::model {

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

double qcrit_delta_ratio(double model_fc, double spice_fc, double delta)
{
    if (!(delta > 0))
        throw std::invalid_argument("the stated Qcrit accuracy must be positive");
    return std::abs(model_fc - spice_fc) / std::max(delta * spice_fc, 1.0);
}

std::vector<int> bin_counts(const std::vector<double>& values, const std::vector<double>& edges)
{
    for (std::size_t k = 1; k < edges.size(); ++k)
        if (!(edges[k] > edges[k - 1]))
            throw std::invalid_argument("histogram edges must rise");
    std::vector<int> counts(edges.size() + 1, 0);
    for (double value : values) {
        if (std::isnan(value))
            throw std::invalid_argument("a histogram value is NaN");
        std::size_t bin = 0;
        while (bin < edges.size() && value > edges[bin])
            ++bin;
        ++counts[bin];
    }
    return counts;
}

void Mean::add(double value, const std::string& name)
{
    if (std::isnan(value))
        throw std::invalid_argument("no figure (NaN) for " + name);
    sum += value;
    ++count;
}

double Mean::value() const
{
    return count ? sum / count : std::numeric_limits<double>::quiet_NaN();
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

}  // namespace zoset::model

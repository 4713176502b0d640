// Error figures of the model against direct ngspice runs
#pragma once

#include <limits>
#include <string>

namespace zoset::playback {

// Width error in Cases 3 and 4, as a ratio of the bound max(5% of the ngspice width, 2 ps)
double width_bound_ratio(double model_ps, double spice_ps);

// Width error in Cases 1 and 2, in percent of the ngspice width
double width_error_percent(double model_ps, double spice_ps);

// Qcrit error as a ratio of the bound max(5% of the ngspice Qcrit, 1 fC)
double qcrit_bound_ratio(double model_fc, double spice_fc);

// Qcrit error in percent of the ngspice Qcrit
double qcrit_error_percent(double model_fc, double spice_fc);

// The worst of a figure over points, with the name of the point behind it.
// Of equal values the first is kept. A NaN value throws std::invalid_argument
// rather than pass unseen.
struct Stats {
    double worst = std::numeric_limits<double>::quiet_NaN();
    std::string worst_name;
    int count = 0;

    void add(double value, const std::string& name);
};

}  // namespace zoset::playback

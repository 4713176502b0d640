// Error figures of the model against direct ngspice runs
#pragma once

#include <limits>
#include <string>
#include <vector>

namespace zoset::model {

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

// The mean of a figure over points. A NaN value throws std::invalid_argument,
// and the mean of no points is NaN.
struct Mean {
    double sum = 0;
    int count = 0;

    void add(double value, const std::string& name);
    double value() const;
};

// Qcrit error as a ratio of the stated accuracy max(delta * ngspice Qcrit, 1 fC)
double qcrit_delta_ratio(double model_fc, double spice_fc, double delta);

// Points per histogram bin: bin 0 holds values up to edges[0], bin k values
// above edges[k - 1] up to edges[k], and the last bin values above the last edge.
// Edges must rise; a NaN value throws.
std::vector<int> bin_counts(const std::vector<double>& values, const std::vector<double>& edges);

}  // namespace zoset::model

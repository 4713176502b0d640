#include "table/cubic.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace zoset::table {

namespace {

int sign(double value)
{
    return (value > 0) - (value < 0);
}

// Slope at an end node from the end step h0 with secant d0 and the next step h1 with secant d1
double end_slope(double h0, double h1, double d0, double d1)
{
    double slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
    if (sign(slope) != sign(d0))
        return 0;
    if (sign(d0) != sign(d1) && std::abs(slope) > std::abs(3 * d0))
        return 3 * d0;
    return slope;
}

// Slope at node k of nodes x, y, whose secants are d
double node_slope(const std::vector<double>& x, const std::vector<double>& d, std::size_t k)
{
    std::size_t last = x.size() - 1;
    if (last == 1)
        return d[0];
    if (k == 0)
        return end_slope(x[1] - x[0], x[2] - x[1], d[0], d[1]);
    if (k == last)
        return end_slope(x[last] - x[last - 1], x[last - 1] - x[last - 2], d[last - 1], d[last - 2]);
    double before = d[k - 1], after = d[k];
    if (before * after <= 0)
        return 0;
    double h_before = x[k] - x[k - 1], h_after = x[k + 1] - x[k];
    double w1 = 2 * h_after + h_before, w2 = h_after + 2 * h_before;
    return (w1 + w2) / (w1 / before + w2 / after);
}

}  // namespace

double monotone_cubic(const std::vector<double>& x, const std::vector<double>& y, std::size_t interval, double at)
{
    if (x.size() < 2 || x.size() != y.size())
        throw std::invalid_argument("monotone cubic: " + std::to_string(x.size()) + " abscissae and " +
                                    std::to_string(y.size()) + " values, at least two of each and as many");
    for (std::size_t k = 0; k < x.size(); ++k) {
        if (!std::isfinite(x[k]) || !std::isfinite(y[k]))
            throw std::invalid_argument("monotone cubic: node " + std::to_string(k) + " is not finite");
        if (k > 0 && !(x[k] > x[k - 1]))
            throw std::invalid_argument("monotone cubic: abscissae not strictly increasing at node " +
                                        std::to_string(k));
    }
    if (interval + 1 >= x.size())
        throw std::invalid_argument("monotone cubic: interval " + std::to_string(interval) + " past the last node");
    if (!(at >= x[interval] && at <= x[interval + 1]))
        throw std::invalid_argument("monotone cubic: the value's abscissa lies outside its interval");
    std::vector<double> d(x.size() - 1);
    for (std::size_t k = 0; k + 1 < x.size(); ++k)
        d[k] = (y[k + 1] - y[k]) / (x[k + 1] - x[k]);
    double h = x[interval + 1] - x[interval];
    double t = (at - x[interval]) / h;
    double m0 = node_slope(x, d, interval), m1 = node_slope(x, d, interval + 1);
    double t2 = t * t, t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y[interval] + (t3 - 2 * t2 + t) * h * m0 + (-2 * t3 + 3 * t2) * y[interval + 1] +
           (t3 - t2) * h * m1;
}

}  // namespace zoset::table

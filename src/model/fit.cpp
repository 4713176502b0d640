#include "model/fit.hpp"

#include "model/cases.hpp"
#include "model/errors.hpp"

#include <Eigen/Dense>

#include <cmath>
#include <string>
#include <utility>
#include <vector>

namespace zoset::model {

namespace {

constexpr int kMaxPasses = 20;
constexpr double kGridSlack = 1e-9;   // V, table voltages carry rounding from the sweep

struct Split {
    std::vector<double> u_linear, i_linear, u_saturated, i_saturated;
};

Split split_at(const Node& node, double knee)
{
    Split split;
    double top = node.vdd + kDiodeTurnOn + kGridSlack;
    for (size_t k = 0; k < node.u.size(); ++k) {
        double u = node.u[k];
        if (u <= kGridSlack || u > top)
            continue;
        if (u <= knee + kGridSlack) {
            split.u_linear.push_back(u);
            split.i_linear.push_back(node.i_restore[k]);
        }
        if (u >= knee - kGridSlack) {
            split.u_saturated.push_back(u);
            split.i_saturated.push_back(node.i_restore[k]);
        }
    }
    return split;
}

Eigen::VectorXd to_vector(const std::vector<double>& values)
{
    return Eigen::Map<const Eigen::VectorXd>(values.data(), static_cast<Eigen::Index>(values.size()));
}

}  // namespace

StackFit fit_stack(const Node& node)
{
    check_node(node);
    double split_voltage = 0.25 * node.vdd;
    Split split = split_at(node, split_voltage);

    for (int pass = 1; pass <= kMaxPasses; ++pass) {
        if (split.u_linear.empty() || split.u_saturated.size() < 2)
            throw ModelError("stack fit: too few table points on one side of the split at "
                             + std::to_string(split_voltage) + " V");

        // Slope through the origin
        Eigen::VectorXd u_lin = to_vector(split.u_linear);
        Eigen::VectorXd i_lin = to_vector(split.i_linear);
        double conductance = u_lin.dot(i_lin) / u_lin.dot(u_lin);

        // Saturation line
        Eigen::MatrixXd design(split.u_saturated.size(), 2);
        design.col(0).setOnes();
        design.col(1) = to_vector(split.u_saturated);
        Eigen::Vector2d line = design.colPivHouseholderQr().solve(to_vector(split.i_saturated));

        StackFit fit;
        fit.rn_kohm = 1 / conductance;
        fit.k3_ma = line(0);
        fit.k4_ma_per_v = line(1);
        fit.passes = pass;
        if (!(conductance > 0) || !(conductance > fit.k4_ma_per_v) || !(fit.k3_ma > 0))
            throw ModelError("stack fit: the linear and saturation lines don't meet at a positive voltage");
        fit.vdsat = fit.k3_ma / (conductance - fit.k4_ma_per_v);
        if (!(fit.vdsat > 0) || !(fit.vdsat < node.vdd + kDiodeTurnOn))
            throw ModelError("stack fit: knee at " + std::to_string(fit.vdsat) + " V lies outside the fitted range");

        Split next = split_at(node, fit.vdsat);
        if (next.u_linear == split.u_linear && next.u_saturated == split.u_saturated)
            return fit;
        split = std::move(next);
        split_voltage = fit.vdsat;
    }
    throw ModelError("stack fit: the knee did not settle within 20 passes");
}

double fitted_current(const StackFit& fit, double u)
{
    return u < fit.vdsat ? u / fit.rn_kohm : fit.k3_ma + fit.k4_ma_per_v * u;
}

}  // namespace zoset::model

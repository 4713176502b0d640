#include "model/fit.hpp"

#include "model/cases.hpp"
#include "model/errors.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <limits>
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

// Continuous three-piece fit I = a*u + b*max(u - v1, 0) + c*max(u - v2, 0) for
// fixed knees, least squares in a, b, c. Sums over the points above a knee come
// from suffix sums, so each trial costs the same whatever the table length.
struct Hinge {
    double a = 0, b = 0, c = 0, sse = std::numeric_limits<double>::infinity();
};

class HingeSums {
public:
    HingeSums(const std::vector<double>& u, const std::vector<double>& i) : u_(u)
    {
        size_t n = u.size();
        s0_.assign(n + 1, 0);
        s1_.assign(n + 1, 0);
        s2_.assign(n + 1, 0);
        sy_.assign(n + 1, 0);
        suy_.assign(n + 1, 0);
        for (size_t k = n; k-- > 0;) {
            s0_[k] = s0_[k + 1] + 1;
            s1_[k] = s1_[k + 1] + u[k];
            s2_[k] = s2_[k + 1] + u[k] * u[k];
            sy_[k] = sy_[k + 1] + i[k];
            suy_[k] = suy_[k + 1] + u[k] * i[k];
            syy_ += i[k] * i[k];
        }
    }

    // Index of the first table point above v, searched from a nearby index
    size_t above(double v, size_t hint) const
    {
        size_t k = std::min(hint, u_.size());
        while (k > 0 && u_[k - 1] > v)
            --k;
        while (k < u_.size() && u_[k] <= v)
            ++k;
        return k;
    }

    // Knees anywhere, with table indices near the first points above them
    Hinge near(double v1, size_t hint1, double v2, size_t hint2) const
    {
        return at(v1, above(v1, hint1), v2, above(v2, hint2));
    }

    // k1 and k2 index the first table points above v1 and v2
    Hinge at(double v1, size_t k1, double v2, size_t k2) const
    {
        Hinge h;
        if (!(v1 > 0) || !(v2 > v1) || u_.size() - k2 < 2)
            return h;
        double m00 = s2_[0];
        double m01 = s2_[k1] - v1 * s1_[k1];
        double m02 = s2_[k2] - v2 * s1_[k2];
        double m11 = s2_[k1] - 2 * v1 * s1_[k1] + v1 * v1 * s0_[k1];
        double m12 = s2_[k2] - (v1 + v2) * s1_[k2] + v1 * v2 * s0_[k2];
        double m22 = s2_[k2] - 2 * v2 * s1_[k2] + v2 * v2 * s0_[k2];
        double r0 = suy_[0];
        double r1 = suy_[k1] - v1 * sy_[k1];
        double r2 = suy_[k2] - v2 * sy_[k2];
        // Cramer's rule on the symmetric normal equations
        double c00 = m11 * m22 - m12 * m12;
        double c01 = m02 * m12 - m01 * m22;
        double c02 = m01 * m12 - m02 * m11;
        double det = m00 * c00 + m01 * c01 + m02 * c02;
        if (!(std::fabs(det) > 1e-12 * m00 * m11 * m22))
            return h;
        double c11 = m00 * m22 - m02 * m02;
        double c12 = m01 * m02 - m00 * m12;
        double c22 = m00 * m11 - m01 * m01;
        double inverse = 1 / det;
        h.a = (c00 * r0 + c01 * r1 + c02 * r2) * inverse;
        h.b = (c01 * r0 + c11 * r1 + c12 * r2) * inverse;
        h.c = (c02 * r0 + c12 * r1 + c22 * r2) * inverse;
        h.sse = syy_ - h.a * r0 - h.b * r1 - h.c * r2;
        return h;
    }

private:
    const std::vector<double>& u_;
    std::vector<double> s0_, s1_, s2_, sy_, suy_;
    double syy_ = 0;
};

// Golden-section minimum of f on [lo, hi] to 0.5 mV
template <typename F>
double golden_minimum(double lo, double hi, F f)
{
    constexpr double golden = 0.6180339887498949;
    double a = hi - golden * (hi - lo), b = lo + golden * (hi - lo);
    double fa = f(a), fb = f(b);
    while (hi - lo > 5e-4) {
        if (fa < fb) {
            hi = b;
            b = a;
            fb = fa;
            a = hi - golden * (hi - lo);
            fa = f(a);
        } else {
            lo = a;
            a = b;
            fa = fb;
            b = lo + golden * (hi - lo);
            fb = f(b);
        }
    }
    return fa < fb ? a : b;
}

void fit_two_piece(const Node& node, StackFit& fit)
{
    StackFit::TwoPiece& t = fit.two_piece;
    t = {fit.rn_kohm, fit.vdsat, fit.k3_ma, fit.k4_ma_per_v, node.vdd + kDiodeTurnOn, fit.k3_ma, fit.k4_ma_per_v};

    Split split = split_at(node, node.vdd + kDiodeTurnOn);
    const std::vector<double>& u = split.u_linear;
    HingeSums sums(u, split.i_linear);

    // Both knees over all pairs of table points, then each refined in turn
    // between the neighbouring table points
    size_t n = u.size();
    size_t best1 = n, best2 = n;
    double best_sse = std::numeric_limits<double>::infinity();
    for (size_t k1 = 0; k1 + 1 < n; ++k1)
        for (size_t k2 = k1 + 1; k2 + 1 < n; ++k2) {
            double e = sums.at(u[k1], k1 + 1, u[k2], k2 + 1).sse;
            if (e < best_sse) {
                best_sse = e;
                best1 = k1;
                best2 = k2;
            }
        }
    if (best1 == n)
        return;
    double v1 = u[best1], v2 = u[best2];
    double lo1 = best1 > 0 ? u[best1 - 1] : 0.0, hi1 = u[best1 + 1];
    double lo2 = u[best2 - 1], hi2 = u[best2 + 1];
    for (int round = 0; round < 4; ++round) {
        auto lower = [&](double v) { return sums.near(v, best1, v2, best2).sse; };
        double next1 = golden_minimum(lo1, std::min(hi1, v2), lower);
        auto upper = [&](double v) { return sums.near(next1, best1, v, best2).sse; };
        double next2 = golden_minimum(std::max(lo2, next1), hi2, upper);
        double e = sums.near(next1, best1, next2, best2).sse;
        if (!(e <= best_sse))
            break;
        bool settled = std::fabs(next1 - v1) < 1e-3 && std::fabs(next2 - v2) < 1e-3;
        v1 = next1;
        v2 = next2;
        best_sse = e;
        if (settled)
            break;
    }
    Hinge h = sums.near(v1, best1, v2, best2);
    // Only a current that rises on every piece replaces the paper's fit
    if (!std::isfinite(h.sse) || !(h.a > 0) || !(h.a + h.b > 0) || !(h.a + h.b + h.c >= 0))
        return;
    t.rn_kohm = 1 / h.a;
    t.vdsat = v1;
    t.k4_ma_per_v = h.a + h.b;
    t.k3_ma = -h.b * v1;
    t.knee = v2;
    t.k6_ma_per_v = h.a + h.b + h.c;
    t.k5_ma = t.k3_ma - h.c * v2;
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
        if (next.u_linear == split.u_linear && next.u_saturated == split.u_saturated) {
            fit_two_piece(node, fit);
            return fit;
        }
        split = std::move(next);
        split_voltage = fit.vdsat;
    }
    throw ModelError("stack fit: the knee did not settle within 20 passes");
}

double fitted_current(const StackFit& fit, double u)
{
    return u < fit.vdsat ? u / fit.rn_kohm : fit.k3_ma + fit.k4_ma_per_v * u;
}

double fitted_current_two_piece(const StackFit& fit, double u)
{
    const StackFit::TwoPiece& t = fit.two_piece;
    if (u < t.vdsat)
        return u / t.rn_kohm;
    return u < t.knee ? t.k3_ma + t.k4_ma_per_v * u : t.k5_ma + t.k6_ma_per_v * u;
}

}  // namespace zoset::model

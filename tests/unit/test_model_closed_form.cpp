#include "model/closed_form.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>

using namespace zoset::model;

namespace {

// RK4 with 20000 steps is good to about 1e-9 here, so the closed forms are held
// to a relative 1e-6
constexpr double kTolerance = 1e-6;

// C du/dt = i_seu(t) - stack(u) with classic RK4 and a fine fixed step
double rk4(const Strike& s, double c, const std::function<double(double)>& stack, double t0, double u0, double t,
           int steps = 20000)
{
    double h = (t - t0) / steps;
    double u = u0;
    for (int n = 0; n < steps; ++n) {
        double tn = t0 + n * h;
        auto rate = [&](double tt, double uu) { return (strike_current(s, tt) - stack(uu)) / c; };
        double k1 = rate(tn, u);
        double k2 = rate(tn + 0.5 * h, u + 0.5 * h * k1);
        double k3 = rate(tn + 0.5 * h, u + 0.5 * h * k2);
        double k4 = rate(tn + h, u + h * k3);
        u += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4);
    }
    return u;
}

// First time a piece reaches level, by bisection on [lo, hi]
double crossing(const Piece& p, const Strike& s, double level, double lo, double hi)
{
    for (int n = 0; n < 200; ++n) {
        double mid = 0.5 * (lo + hi);
        (piece_voltage(p, s, mid) < level ? lo : hi) = mid;
    }
    return 0.5 * (lo + hi);
}

}  // namespace

// Equation 3 until the node reaches Vdsat, then equation 6 while it stays above,
// against RK4 on the same piecewise-linear stack current (Rn = 2 kohm, knee 0.4 V,
// K3 = 0.184 mA, K4 = 0.04 mA/V, 5 fF, paper pulse of 100 fC)
TEST(ModelClosedForm, Equations3And6MatchRk4)
{
    Strike s{100, 150, 50};
    const double rn = 2, vdsat = 0.4, k3 = 0.184, k4 = 0.04, c = 5;
    auto stack = [&](double u) { return u < vdsat ? u / rn : k3 + k4 * u; };

    Piece linear{c, 0, 1 / rn, 0, 0};
    double t_sat = crossing(linear, s, vdsat, 0, 82.4);
    Piece saturated{c, k3, k4, t_sat, vdsat};

    for (double t : {5.0, 20.0, t_sat - 1}) {
        double expected = rk4(s, c, stack, 0, 0, t);
        EXPECT_NEAR(piece_voltage(linear, s, t), expected, kTolerance * expected) << "t = " << t;
    }
    for (double t : {t_sat + 1, 80.0, 160.0, 250.0, 300.0}) {
        double expected = rk4(s, c, stack, 0, 0, t);
        ASSERT_GT(expected, vdsat) << "t = " << t;
        EXPECT_NEAR(piece_voltage(saturated, s, t), expected, kTolerance * expected) << "t = " << t;
    }
}

// The same function as the paper's X, Y, Z form of equations 3 and 6
TEST(ModelClosedForm, SameAsThePaperForm)
{
    const double q = 100, ta = 150, tb = 50, c = 5, rn = 2, k3 = 0.184, k4 = 0.04;
    const double in = q / (ta - tb);
    Strike s{q, ta, tb};

    double x = 1 / (rn * c) - 1 / ta, y = 1 / (rn * c) - 1 / tb, z = 1 / y - 1 / x;
    auto eq3 = [&](double t) { return in / c * (std::exp(-t / ta) / x - std::exp(-t / tb) / y + z * std::exp(-t / (rn * c))); };

    const double t_sat = 30, v_sat = 0.4;
    double x6 = k4 / c - 1 / ta, y6 = k4 / c - 1 / tb;
    double grow = std::exp(k4 * t_sat / c);
    double z6 = v_sat * grow - in / c * grow * (std::exp(-t_sat / ta) / x6 - std::exp(-t_sat / tb) / y6) + k3 / k4 * grow;
    auto eq6 = [&](double t) {
        return in / c * (std::exp(-t / ta) / x6 - std::exp(-t / tb) / y6) - k3 / k4 + z6 * std::exp(-k4 * t / c);
    };

    Piece linear{c, 0, 1 / rn, 0, 0};
    Piece saturated{c, k3, k4, t_sat, v_sat};
    for (double t : {3.0, 30.0, 90.0, 400.0}) {
        EXPECT_NEAR(piece_voltage(linear, s, t), eq3(t), 1e-12) << "t = " << t;
        EXPECT_NEAR(piece_voltage(saturated, s, t), eq6(t), 1e-11) << "t = " << t;
    }
}

// Where g/C equals 1/tau_alpha the paper's X is zero. The closed form must stay
// finite and still match RK4.
TEST(ModelClosedForm, FiniteWhereThePoleMeetsTauAlpha)
{
    Strike s{100, 200, 100};
    const double c = 10, k3 = 0.184, k4 = 0.05;   // k4/c = 1/200 per ps
    Piece saturated{c, k3, k4, 40, 0.4};
    auto stack = [&](double u) { return k3 + k4 * u; };
    for (double t : {80.0, 200.0, 500.0}) {
        double u = piece_voltage(saturated, s, t);
        ASSERT_TRUE(std::isfinite(u));
        double expected = rk4(s, c, stack, 40, 0.4, t);
        EXPECT_NEAR(u, expected, kTolerance * std::fabs(expected)) << "t = " << t;
    }
}

// tau_alpha = tau_beta uses the limit, within 1% the series, and both match RK4
TEST(ModelClosedForm, EqualAndNearlyEqualTausMatchRk4)
{
    const double c = 5, k3 = 0.184, k4 = 0.04;
    auto stack = [&](double u) { return k3 + k4 * u; };
    for (Strike s : {Strike{100, 100, 100}, Strike{100, 100, 99.4}, Strike{100, 99.4, 100}}) {
        Piece saturated{c, k3, k4, 30, 0.4};
        for (double t : {60.0, 150.0, 400.0}) {
            double expected = rk4(s, c, stack, 30, 0.4, t);
            EXPECT_NEAR(piece_voltage(saturated, s, t), expected, kTolerance * std::fabs(expected))
                << "tau " << s.tau_alpha_ps << "/" << s.tau_beta_ps << ", t = " << t;
        }
    }
}

// du/dt and d2u/dt2 from the node equation agree with differences of the closed form
TEST(ModelClosedForm, SlopeAndCurvatureMatchDifferences)
{
    Strike s{100, 150, 50};
    Piece saturated{5, 0.184, 0.04, 30, 0.4};
    const double h = 1e-3;
    for (double t : {50.0, 120.0}) {
        double up = piece_voltage(saturated, s, t + h), mid = piece_voltage(saturated, s, t),
               down = piece_voltage(saturated, s, t - h);
        EXPECT_NEAR(piece_slope(saturated, s, t), (up - down) / (2 * h), 1e-8);
        EXPECT_NEAR(piece_curvature(saturated, s, t), (up - 2 * mid + down) / (h * h), 1e-6);
    }
}

#include "model/closed_form.hpp"

#include "model/series.hpp"

#include <array>
#include <cmath>

namespace zoset::model {

namespace {

// Strike current filtered by the node pole, integrated over [t0, t]. With
// theta = (tau - t0)/(t - t0), every term is a sum of the moments of theta with
// p = pole*(t - t0) and q = rate*(t - t0).
double filtered_strike(const Strike& s, double pole, double t0, double dt)
{
    Rates r(s);
    double m[kMaxMomentOrder + 1];
    if (!near_equal_taus(s)) {
        moments(0, pole * dt, r.a * dt, m);
        double slow = std::exp(-r.a * t0) * m[0];
        moments(0, pole * dt, r.b * dt, m);
        double fast = std::exp(-r.b * t0) * m[0];
        return s.q_fc / (s.tau_alpha_ps - s.tau_beta_ps) * dt * (slow - fast);
    }

    // Term k of the sinhc series filters tau^n*exp(-m*tau) with n = 2k + 1, and
    // (t0 + theta*dt)^n is expanded binomially
    constexpr int order = 2 * kSinhcTerms - 1;
    static const auto binomial = [] {
        std::array<std::array<double, order + 1>, order + 1> table{};
        for (int n = 0; n <= order; ++n) {
            table[n][0] = 1;
            for (int j = 1; j <= n; ++j)
                table[n][j] = table[n - 1][j - 1] + (j < n ? table[n - 1][j] : 0);
        }
        return table;
    }();
    moments(order, pole * dt, r.m * dt, m);
    double scaled[order + 1];
    double t0_power[order + 1];
    double dt_power = 1;
    t0_power[0] = 1;
    for (int j = 0; j <= order; ++j) {
        scaled[j] = dt_power * m[j];
        dt_power *= dt;
        if (j > 0)
            t0_power[j] = t0_power[j - 1] * t0;
    }
    double sum = 0;
    double d_power = 1;
    for (int k = 0; k < kSinhcTerms; ++k) {
        int n = 2 * k + 1;
        double term = 0;
        for (int j = 0; j <= n; ++j)
            term += binomial[n][j] * t0_power[n - j] * scaled[j];
        sum += sinhc_coefficient(k) * d_power * term;
        d_power *= r.d * r.d;
    }
    return s.q_fc * r.a * r.b * dt * std::exp(-r.m * t0) * sum;
}

}  // namespace

double piece_voltage(const Piece& piece, const Strike& strike, double t_ps)
{
    Strike s = normalised(strike);
    double pole = piece.g_ms / piece.c_ff;
    double dt = t_ps - piece.t0_ps;
    return piece.u0 * std::exp(-pole * dt) - piece.i0_ma / piece.c_ff * dt * phi1(pole * dt)
           + filtered_strike(s, pole, piece.t0_ps, dt) / piece.c_ff;
}

double piece_slope_at(const Piece& piece, const Strike& strike, double t_ps, double u)
{
    return (strike_current(strike, t_ps) - piece.i0_ma - piece.g_ms * u) / piece.c_ff;
}

double piece_curvature_at(const Piece& piece, const Strike& strike, double t_ps, double slope)
{
    return (strike_slope(strike, t_ps) - piece.g_ms * slope) / piece.c_ff;
}

double piece_slope(const Piece& piece, const Strike& strike, double t_ps)
{
    return piece_slope_at(piece, strike, t_ps, piece_voltage(piece, strike, t_ps));
}

double piece_curvature(const Piece& piece, const Strike& strike, double t_ps)
{
    return piece_curvature_at(piece, strike, t_ps, piece_slope(piece, strike, t_ps));
}

}  // namespace zoset::model

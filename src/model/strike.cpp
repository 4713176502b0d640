#include "model/strike.hpp"

#include "model/errors.hpp"
#include "model/series.hpp"
#include "model/solve.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <utility>

namespace zoset::model {

namespace {

bool positive_finite(double value)
{
    return std::isfinite(value) && value > 0;
}

}  // namespace

std::string point_fault(double load_ff, const Strike& strike)
{
    const double values[] = {load_ff, strike.q_fc, strike.tau_alpha_ps, strike.tau_beta_ps};
    const char* const names[] = {"load", "charge", "tau_alpha", "tau_beta"};
    const char* const units[] = {"fF", "fC", "ps", "ps"};
    for (int k = 0; k < 4; ++k) {
        if (!std::isfinite(values[k]))
            return std::string(names[k]) + " is not a number";
        char text[32];
        std::snprintf(text, sizeof text, "%.6g", values[k]);
        std::string what = std::string(names[k]) + " " + text + " " + units[k];
        if (k == 0 ? values[k] < 0 : values[k] <= 0)
            return what + (k == 0 ? " is negative" : " is not positive");
    }
    return "";
}

Strike normalised(const Strike& strike)
{
    if (!positive_finite(strike.q_fc) || !positive_finite(strike.tau_alpha_ps)
        || !positive_finite(strike.tau_beta_ps))
        throw std::invalid_argument("strike charge and time constants must be positive and finite");
    Strike result = strike;
    if (result.tau_beta_ps > result.tau_alpha_ps)
        std::swap(result.tau_alpha_ps, result.tau_beta_ps);
    return result;
}

bool near_equal_taus(const Strike& strike)
{
    Strike s = normalised(strike);
    return s.tau_alpha_ps - s.tau_beta_ps < 0.01 * s.tau_alpha_ps;
}

// Near equal time constants the current is written with the mean rate m and the
// rate difference d as Q*a*b*t*exp(-m*t)*sinhc(d*t/2), which has no 0/0.
double strike_current(const Strike& strike, double t_ps)
{
    Strike s = normalised(strike);
    if (t_ps <= 0)
        return 0;
    if (near_equal_taus(s)) {
        Rates r(s);
        return s.q_fc * r.a * r.b * t_ps * std::exp(-r.m * t_ps) * sinhc(0.5 * r.d * t_ps);
    }
    double i_n = s.q_fc / (s.tau_alpha_ps - s.tau_beta_ps);
    return i_n * (std::exp(-t_ps / s.tau_alpha_ps) - std::exp(-t_ps / s.tau_beta_ps));
}

double strike_slope(const Strike& strike, double t_ps)
{
    Strike s = normalised(strike);
    if (t_ps < 0)
        return 0;
    if (near_equal_taus(s)) {
        Rates r(s);
        double y = 0.5 * r.d * t_ps;
        return s.q_fc * r.a * r.b * std::exp(-r.m * t_ps)
               * ((1 - r.m * t_ps) * sinhc(y) + t_ps * 0.5 * r.d * sinhc_slope(y));
    }
    double i_n = s.q_fc / (s.tau_alpha_ps - s.tau_beta_ps);
    return i_n * (std::exp(-t_ps / s.tau_beta_ps) / s.tau_beta_ps
                  - std::exp(-t_ps / s.tau_alpha_ps) / s.tau_alpha_ps);
}

// Peak time tau_alpha*tau_beta/(tau_alpha - tau_beta)*ln(tau_alpha/tau_beta), which is
// (1/m)*atanh(x)/x with x = d/(2m), so tau itself at equality.
double strike_peak(const Strike& strike, double* t_peak_ps)
{
    Strike s = normalised(strike);
    double t_peak;
    if (near_equal_taus(s)) {
        Rates r(s);
        double x = r.d / (2 * r.m);
        double sum = 0;
        double power = 1;
        for (int k = 0; k < 12; ++k) {
            sum += power / (2 * k + 1);
            power *= x * x;
        }
        t_peak = sum / r.m;
    } else {
        t_peak = s.tau_alpha_ps * s.tau_beta_ps / (s.tau_alpha_ps - s.tau_beta_ps)
                 * std::log(s.tau_alpha_ps / s.tau_beta_ps);
    }
    if (t_peak_ps)
        *t_peak_ps = t_peak;
    return strike_current(s, t_peak);
}

double strike_charge_after(const Strike& strike, double t_ps)
{
    Strike s = normalised(strike);
    if (t_ps <= 0)
        return s.q_fc;
    if (near_equal_taus(s)) {
        // Integral of the sinhc series term by term, each an upper incomplete gamma
        Rates r(s);
        double sum = 0;
        for (int k = 0; k < kSinhcTerms; ++k)
            sum += sinhc_coefficient(k) * std::pow(r.d, 2 * k) * tail_moment(2 * k + 1, r.m, t_ps);
        return s.q_fc * r.a * r.b * sum;
    }
    return s.q_fc / (s.tau_alpha_ps - s.tau_beta_ps)
           * (s.tau_alpha_ps * std::exp(-t_ps / s.tau_alpha_ps)
              - s.tau_beta_ps * std::exp(-t_ps / s.tau_beta_ps));
}

double strike_fall_time(const Strike& strike, double level_ma)
{
    Strike s = normalised(strike);
    double t_peak = 0;
    double peak = strike_peak(s, &t_peak);
    if (!(level_ma > 0) || !(level_ma < peak))
        throw std::invalid_argument("fall time asked for a level that is not between zero and the peak current");

    double hi = t_peak + s.tau_alpha_ps;
    int doublings = 0;
    while (strike_current(s, hi) >= level_ma) {
        if (++doublings > 64)
            throw ModelError("strike fall time: no bracket found");
        hi = t_peak + 2 * (hi - t_peak);
    }
    auto above = [&](double t) { return std::pair{strike_current(s, t) - level_ma, strike_slope(s, t)}; };
    return bracketed_newton(above, t_peak, hi, 0.5 * (t_peak + hi), 1e-9 * s.tau_alpha_ps, 200, "strike fall time").x;
}

double strike_fall_time_paper(const Strike& strike, double level_ma)
{
    Strike s = normalised(strike);
    if (near_equal_taus(s))
        return strike_fall_time(s, level_ma);
    double i_n = s.q_fc / (s.tau_alpha_ps - s.tau_beta_ps);
    if (!(level_ma > 0) || !(i_n > level_ma))
        throw ModelError("equation 9/14: the level is not below Q/(tau_alpha - tau_beta)");
    return s.tau_alpha_ps * std::log(i_n / level_ma);
}

}  // namespace zoset::model

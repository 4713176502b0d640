// Double-exponential strike current of the paper's equation 1
#pragma once

#include <string>

namespace zoset::model {

// Units: fC, ps, mA. The pulse is symmetric in the two time constants, so the
// functions below work on the normalised strike with tau_alpha >= tau_beta.
struct Strike {
    double q_fc = 0;
    double tau_alpha_ps = 0;
    double tau_beta_ps = 0;
};

// Why a point can't be answered: a value that is not a number, a load below
// zero, or a charge or time constant at or below zero, e.g. "load -5 fF is
// negative"; empty for a point that can be
std::string point_fault(double load_ff, const Strike& strike);

// Swaps the time constants where needed. A charge or time constant that is not
// positive and finite throws std::invalid_argument.
Strike normalised(const Strike& strike);

// True where |tau_alpha - tau_beta| is below 1% of tau_alpha. The closed forms
// divide by the difference, so there we use the limit and its series.
bool near_equal_taus(const Strike& strike);

double strike_current(const Strike& strike, double t_ps);
double strike_slope(const Strike& strike, double t_ps);   // mA/ps
double strike_peak(const Strike& strike, double* t_peak_ps = nullptr);

// Charge delivered after t_ps, in fC
double strike_charge_after(const Strike& strike, double t_ps);

// Time after the peak at which the current has fallen to level_ma. Throws
// std::invalid_argument for a level that is not below the peak current.
double strike_fall_time(const Strike& strike, double level_ma);

// The paper's estimate of that time (equations 9 and 14), tau_alpha * ln(In / level)
// with In = Q / (tau_alpha - tau_beta), which drops the tau_beta term. Where the
// time constants are nearly equal the dropped term is as large as the kept one
// and In diverges, so the exact fall time is returned there.
double strike_fall_time_paper(const Strike& strike, double level_ma);

}  // namespace zoset::model

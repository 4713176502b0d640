// Exponential integrals without cancellation, for the strike and the closed forms
#pragma once

#include "model/strike.hpp"

namespace zoset::model {

// Rates of a normalised strike, a = 1/tau_alpha <= b = 1/tau_beta
struct Rates {
    double a, b, m, d;
    explicit Rates(const Strike& s)
        : a(1 / s.tau_alpha_ps), b(1 / s.tau_beta_ps), m(0.5 * (a + b)), d(b - a)
    {
    }
};

// sinh(y)/y and its derivative
double sinhc(double y);
double sinhc_slope(double y);

// t*sinhc(d*t/2) = sum over k of sinhc_coefficient(k) * d^(2k) * t^(2k+1). Within 1%
// of equal time constants, d*t/2 stays below about 0.2 over any horizon we use, so
// four terms leave a relative error below 1e-11.
constexpr int kSinhcTerms = 4;
double sinhc_coefficient(int k);

// (1 - exp(-z))/z, 1 at z = 0
double phi1(double z);

// Integrals of theta^j * exp(-p*(1 - theta) - q*theta) over theta from 0 to 1, for
// j from 0 to n (at most 11) and any real p and q, written to out[0..n]
constexpr int kMaxMomentOrder = 11;
void moments(int n, double p, double q, double* out);

// Integral of tau^n * exp(-m*tau) from t to infinity
double tail_moment(int n, double m, double t);

}  // namespace zoset::model

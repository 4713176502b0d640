// Safeguarded Newton iteration on a bracket
#pragma once

#include "model/errors.hpp"

#include <cmath>
#include <string>
#include <utility>

namespace zoset::model {

struct Root {
    double x = 0;
    int steps = 0;
};

// Newton steps from the guess, kept inside [lo, hi] where the function changes
// sign. f(x) returns the value and its derivative. A step that would leave the
// bracket is replaced by bisection, so the count is bounded. Stops when a step is
// below the tolerance and throws ModelError when it isn't reached within max_steps.
template <typename Function>
Root bracketed_newton(Function f, double lo, double hi, double guess, double tolerance, int max_steps,
                      const char* what)
{
    double f_lo = f(lo).first;
    double f_hi = f(hi).first;
    if (!std::isfinite(f_lo) || !std::isfinite(f_hi) || (f_lo > 0 && f_hi > 0) || (f_lo < 0 && f_hi < 0))
        throw ModelError(std::string(what) + ": no sign change on the bracket");
    if (f_lo == 0)
        return {lo, 0};
    if (f_hi == 0)
        return {hi, 0};
    bool rising = f_lo < 0;

    double x = (guess > lo && guess < hi) ? guess : 0.5 * (lo + hi);
    for (int step = 1; step <= max_steps; ++step) {
        auto [value, slope] = f(x);
        if (!std::isfinite(value))
            throw ModelError(std::string(what) + ": value is not finite");
        if (value == 0)
            return {x, step};
        if ((value < 0) == rising)
            lo = x;
        else
            hi = x;

        double next = (slope != 0 && std::isfinite(slope)) ? x - value / slope : lo - 1;
        if (!(next > lo && next < hi))
            next = 0.5 * (lo + hi);
        double change = std::fabs(next - x);
        x = next;
        if (change < tolerance)
            return {x, step};
    }
    throw ModelError(std::string(what) + ": no convergence within the step limit");
}

}  // namespace zoset::model

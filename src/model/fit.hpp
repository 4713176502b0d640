// Piecewise-linear fit of the restoring stack (paper section 3.4)
#pragma once

#include "model/node.hpp"

namespace zoset::model {

// I = u/Rn below vdsat and K3 + K4*u from vdsat to vdd + 0.6 V. Rn is the
// least-squares slope through the origin, K3 and K4 the least-squares line, and
// vdsat is the knee where the two meet.
struct StackFit {
    double rn_kohm = 0;
    double k3_ma = 0;
    double k4_ma_per_v = 0;
    double vdsat = 0;
    int passes = 0;   // refinements of the split until it agreed with the knee

    // Converged mode's fit: u/Rn below vdsat, K3 + K4*u up to the upper knee and
    // K5 + K6*u above it, continuous at both knees. Slopes and knees are least
    // squares over the table points from 0 to vdd + 0.6 V. Without a fit of that
    // form it holds the paper's fit with the upper knee at vdd + 0.6 V.
    struct TwoPiece {
        double rn_kohm = 0;
        double vdsat = 0;
        double k3_ma = 0;
        double k4_ma_per_v = 0;
        double knee = 0;
        double k5_ma = 0;
        double k6_ma_per_v = 0;
    } two_piece;
};

// The split starts at vdd/4 and moves to the knee until both select the same
// table points, at most 20 passes. A fit that doesn't settle, or that has no knee
// inside the fitted range, throws ModelError.
StackFit fit_stack(const Node& node);

// Current of the fitted stack at u, and of its two-piece saturation
double fitted_current(const StackFit& fit, double u);
double fitted_current_two_piece(const StackFit& fit, double u);

}  // namespace zoset::model

// Closed-form node voltage on one linear piece of the stack current
#pragma once

#include "model/strike.hpp"

namespace zoset::model {

// C du/dt = i_seu(t) - (i0 + g*u) from u(t0) = u0. With i0 = 0, g = 1/Rn and
// u(0) = 0 this is the paper's equation 3, with i0 = K3, g = K4 from
// u(Tsat) = Vdsat its equation 6, and from u(t3) = vdd + |VT| its equation 13.
struct Piece {
    double c_ff = 0;
    double i0_ma = 0;
    double g_ms = 0;
    double t0_ps = 0;
    double u0 = 0;
};

// The solution is evaluated as u0*exp(-s*dt) - (i0/C)*dt*phi1(s*dt) + J/C with
// s = g/C, where J, the strike current filtered by the node, is an integral of
// exponentials over [t0, t]. This is the same function as the paper's X, Y, Z
// form, but it stays finite where g/C equals 1/tau_alpha or 1/tau_beta, and near
// equal time constants it uses the sinhc series of the strike.
double piece_voltage(const Piece& piece, const Strike& strike, double t_ps);
double piece_slope(const Piece& piece, const Strike& strike, double t_ps);       // V/ps
double piece_curvature(const Piece& piece, const Strike& strike, double t_ps);   // V/ps^2

// Slope and curvature from a voltage already evaluated at t_ps
double piece_slope_at(const Piece& piece, const Strike& strike, double t_ps, double u);
double piece_curvature_at(const Piece& piece, const Strike& strike, double t_ps, double slope);

}  // namespace zoset::model

// Shared settings and helpers of the characteriser
#pragma once

#include "characterise/characterise.hpp"
#include "model/node.hpp"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace zoset::characterise::detail {

// Stack tables span at least -2.0 V to vdd + 2.0 V. The session sweeps up to
// 200 steps further past each end, and each cell's tables are then cut where
// the clamp first carries the largest strike current of the cell's grid.
constexpr double sweep_floor = -2.0;
constexpr double sweep_margin = 2.0;
constexpr double sweep_step = 0.1;
constexpr int sweep_extension_steps = 200;
constexpr double sweep_start = sweep_floor - sweep_extension_steps * sweep_step;

// CD ramp: 0 to vdd in 1 ns on 10 mV steps
constexpr double ramp_time = 1e-9;
constexpr double ramp_voltage_step = 0.01;

// Charge curves: each 0.1 V step of the curve is the charge of the ramp less the
// static current over ten fine steps, both taken on the same voltages
constexpr double curve_step = model::kChargeCurveStep;
constexpr int curve_substeps = 10;
constexpr double curve_fine_step = curve_step / curve_substeps;

// C is held at its last value from the first step whose static current exceeds
// this many times C times the ramp rate, because there C hardly moves the node
// and the difference of the two currents is mostly error
constexpr double curve_hold_ratio = 50;

// CG swing: 100 ps edges into 5 fF per unit of drive, settled by 600 ps
constexpr double gate_load_per_drive = 5e-15;
constexpr double swing_delay = 20e-12;
constexpr double swing_edge = 100e-12;
constexpr double swing_time = 600e-12;
constexpr double swing_step = 0.5e-12;

// Channel current that marks the opposing device's knee, per unit of m * W/L
constexpr double knee_current_ma = 1e-4;

std::string number(double value);
int sweep_points(double vdd);  // points of the session's whole sweep
double sweep_voltage(int k);   // the session's k-th voltage, rounded to the nearest nV
int sweep_index(double v);     // the session's point nearest to v
bool on_sweep_grid(double v);  // a multiple of the step, within 1 uV

// The stretch of a cell's stack tables that it keeps. Each state's total current
// (pull-down plus pull-up, positive out of the node) is given on the session's
// voltages. The stretch runs from the last point at or below -2.0 V where every
// state's total is at most -target_ma to the first point at or above vdd + 2.0 V
// where every state's total is at least target_ma. Throws when either end is
// not reached inside the sweep.
struct Stretch {
    std::size_t first = 0, last = 0;   // inclusive
};
Stretch clamp_stretch(const std::vector<double>& v, const std::vector<std::vector<double>>& totals, double vdd,
                      double target_ma);
int ramp_steps(double vdd);

// The curve's 0.1 V steps from the held rail to the sweep's end in the strike's direction
int curve_steps(double vdd, int output_level);

// A state's charge curves from the session's charge lines. Line k holds the
// voltage rail + direction * 0.1 V * k, the static current there (mA) and the
// charge (fC) that the ramp less that current put into the node over the step
// ending there, away from the rail and on the way back. The curves are cut at
// the first point at or past u_end. C is held at its last value from the first
// step whose static current exceeds curve_hold_ratio times C times the rate.
// Throws where a line is off its voltage, where C of a step that is not held
// is not positive, or where the lines end before u_end.
struct ChargeLine {
    double v = 0, v_back = 0, idc_ma = 0, falling_fc = 0, returning_fc = 0;
};
struct ChargeCurves {
    std::vector<double> u, falling, returning;
    double held_from_u = 0;   // u where C is first held, or the curve's end
};
ChargeCurves charge_curves(const std::vector<ChargeLine>& lines, double rail, int direction, double rate_v_per_ns,
                           double u_end);

// Where a device's gate overdrive, max(vgs, vgs - vds) - |VT| with vgs and vds
// signed for its type, first reaches zero as the node passes the rail, in volts
// of the node past the rail; 0 for a device already on at the rail. The
// overdrive is taken from the terminal that acts as the source, so a device
// deeper in a series stack turns on as the node between follows the output.
// Throws when it never does inside the table.
double device_turn_on(const std::vector<double>& v, const std::vector<double>& vgs, const std::vector<double>& vds,
                      const std::vector<double>& vth, double rail, int direction);
std::string read_text(const std::filesystem::path& path);
std::string upper(std::string text);
std::string lower(std::string text);

std::map<std::string, std::string> split_sections(const std::string& text);

}  // namespace zoset::characterise::detail

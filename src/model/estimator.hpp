// Glitch width and critical charge at a gate output (paper sections 3.2 to 3.4)
#pragma once

#include "model/cases.hpp"
#include "model/closed_form.hpp"
#include "model/errors.hpp"
#include "model/fit.hpp"
#include "model/node.hpp"
#include "model/strike.hpp"

#include <string>
#include <vector>

namespace zoset::model {

struct Estimate {
    Case kase = Case::Case4;
    bool glitch = false;   // the peak reaches vdd/2
    double vgm = 0;        // peak in u
    double t1_ps = 0;      // crossings of vdd/2, all three zero in case 4
    double t2_ps = 0;
    double pw_ps = 0;
    int steps_t1 = 0;      // expansion steps at each crossing (RK4 step index in node mode)
    int steps_t2 = 0;
    double t_vgm_ps = 0;   // time of the peak

    // Paper mode only. Equation 7's single step can land far past the peak (C/K4
    // after the strike's peak on the saturation branch), where the node has
    // fallen again. The flag is set when that step's peak, before the cap, lies
    // below the paper's own node voltage at the strike current's peak, because
    // a maximum can never lie below another point of the same curve. The reason
    // gives both voltages and times.
    bool peak_unconverged = false;
    std::string peak_reason;
};

// Paper mode follows the paper with one expansion step at each crossing and caps
// the peak at vdd + 0.6 V. Converged mode repeats each expansion until the step
// is below 0.01 ps, uses the fit's two-piece saturation and carries the node
// above case 3 on the opposing stack's table. Node mode integrates the node equation on the tables with RK4. Converged
// and node mode throw PeakOutsideTable when the node would leave the stack table.
// ModelError is thrown when a fit, a root or a crossing can't be found.
Estimate estimate(const Node& node, const Strike& strike, Mode mode);
Estimate estimate(const Node& node, const StackFit& fit, const Strike& strike, Mode mode);

// Least Q whose glitch reaches vdd/2, by bisection on the model to a bracket of
// 0.01 fC (at most 60 steps). The upper end of the final bracket is returned. A
// bracket that can't be found throws ModelError.
double qcrit(const Node& node, double tau_alpha_ps, double tau_beta_ps, Mode mode);
double qcrit(const Node& node, const StackFit& fit, double tau_alpha_ps, double tau_beta_ps, Mode mode);

struct StateQcrit {
    std::string state;
    double qcrit_fc = 0;
};

// With a state of all_states missing from found, complete is false and missing
// names it. qcrit_fc and state then hold only the least of the states found,
// which is an upper bound and never the gate's minimum.
struct GateQcrit {
    double qcrit_fc = 0;
    std::string state;
    bool complete = false;
    std::vector<std::string> missing;
};

// Throws std::invalid_argument when found is empty, holds a state twice or a
// state that all_states doesn't name, or a Qcrit that isn't positive and finite
GateQcrit gate_minimum(const std::vector<StateQcrit>& found, const std::vector<std::string>& all_states);

}  // namespace zoset::model

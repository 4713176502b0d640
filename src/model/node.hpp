// The struck node, mirrored so that the glitch is always positive
#pragma once

#include "model/state_data.hpp"

#include <vector>

namespace zoset::model {

// For an output held low u = v and the restoring stack is the pull-down. For an
// output held high u = vdd - v, the restoring stack is the pull-up, and both
// currents are negated so that the restoring current is positive for u > 0.
struct Node {
    double vdd = 0;
    std::vector<double> u;            // V, ascending
    std::vector<double> i_restore;    // mA, restoring stack
    std::vector<double> i_opposing;   // mA, opposing stack, junction diodes included
    double c_ff = 0;                  // cd of the state plus the load
    double vt_opposing = 0;           // |VT| of the opposing device
};

// Throws std::invalid_argument on a table that is empty, unsorted, of unequal
// lengths, not finite, or that doesn't span 0 to vdd + 0.6 V
Node make_node(const StateData& state, double vdd, double load_ff);

// Same checks on a node built elsewhere
void check_node(const Node& node);

// Linear interpolation in a node table. A voltage outside the table throws
// PeakOutsideTable.
double table_current(const std::vector<double>& u, const std::vector<double>& current, double at_u);

double restoring_current(const Node& node, double at_u);
double total_current(const Node& node, double at_u);   // restoring plus opposing

}  // namespace zoset::model

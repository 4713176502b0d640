// Characterised data of one cell, corner and temperature, as the estimator reads it
#pragma once

#include <map>
#include <string>
#include <vector>

namespace zoset::model {

// Units: V, mA, fF. A stack current is the current that flows from the output
// node into that network's supply and body terminals, so it is positive when
// the network removes charge from the node.
struct StateData {
    std::string state;              // input state as Liberty's when, e.g. A or A&!B
    int output_level = 0;           // logic level of the output in this state
    std::vector<double> v;          // forced output voltage, uniform 0.1 V steps, -2.0 or below to vdd + 2.0 or above
    std::vector<double> i_pulldown; // mA, pull-down network (VGND and VNB)
    std::vector<double> i_pullup;   // mA, pull-up network (VPWR and VPB)
    double cd_ff = 0;               // diffusion capacitance at the output, averaged over 0 to vdd

    // Output charge curves in u, the node's distance from its held rail in the
    // strike's direction, 0.1 V apart from 0 to at least the table's end. Each
    // is the charge in fC that a forced ramp puts into the node from u = 0,
    // less the static current of both stacks: falling away from the rail and
    // returning towards it from the sweep's end.
    std::vector<double> charge_u;
    std::vector<double> charge_falling;
    std::vector<double> charge_returning;
    double vt_opposing = 0;         // |VT| of the opposing stack's device where the node passes the rail
    double vdsat_model = 0;         // device model vdsat of the restoring stack, printed beside the knee
    double width_rule_size = 0;     // restoring stack by the paper's width rule, in zs_inv_1 devices
};

struct CellData {
    std::string cell;
    std::string corner;             // tt, ss, ff
    std::string process;
    double vdd = 0;
    double temp_c = 0;
    bool extrapolated = false;
    std::string netlist_sha256;
    int drive = 0;                  // the description's drive, which scales the threshold band's floor; 0 unset
    std::map<std::string, double> cg_ff;   // gate capacitance per input pin
    std::vector<StateData> states;
};

}  // namespace zoset::model

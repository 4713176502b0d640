// Size of a state's equivalent inverter, measured from its restoring stack
#pragma once

#include "model/state_data.hpp"

namespace zoset::model {

// The restoring stack's current in mA with the node at the other rail (the
// pull-down at vdd for an output held low, the pull-up at 0 V for one held
// high), positive when it restores. A table that doesn't reach the rail, or a
// current that isn't positive, throws std::invalid_argument.
double restoring_current_at_other_rail(const StateData& state, double vdd);

// The state of zs_inv_1 whose output has the given level. Throws
// std::invalid_argument unless exactly one state has it.
const StateData& inverter_state(const CellData& inverter, int output_level);

// Restoring current at the other rail over that of the reference inverter's
// state with the same output level. A reference of the other level throws.
double equivalent_size(const StateData& state, const StateData& reference, double vdd);

}  // namespace zoset::model

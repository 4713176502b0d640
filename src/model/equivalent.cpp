#include "model/equivalent.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace zoset::model {

namespace {

double at_voltage(const std::vector<double>& v, const std::vector<double>& current, double at, const std::string& state)
{
    if (v.size() < 2 || current.size() != v.size())
        throw std::invalid_argument("state " + state + ": the stack table is empty or of unequal lengths");
    if (!(at >= v.front() && at <= v.back()))
        throw std::invalid_argument("state " + state + ": the stack table does not reach " + std::to_string(at) +
                                    " V");
    for (std::size_t k = 1; k < v.size(); ++k) {
        if (!(v[k] > v[k - 1]))
            throw std::invalid_argument("state " + state + ": the stack table voltages are not ascending");
        if (at <= v[k])
            return current[k - 1] + (at - v[k - 1]) / (v[k] - v[k - 1]) * (current[k] - current[k - 1]);
    }
    return current.back();
}

}  // namespace

double restoring_current_at_other_rail(const StateData& state, double vdd)
{
    double current = 0;
    if (state.output_level == 0)
        current = at_voltage(state.v, state.i_pulldown, vdd, state.state);
    else if (state.output_level == 1)
        current = -at_voltage(state.v, state.i_pullup, 0.0, state.state);
    else
        throw std::invalid_argument("state " + state.state + " has output level " +
                                    std::to_string(state.output_level));
    if (!std::isfinite(current) || current <= 0)
        throw std::invalid_argument("state " + state.state +
                                    ": the restoring stack carries no restoring current at the other rail");
    return current;
}

const StateData& inverter_state(const CellData& inverter, int output_level)
{
    const StateData* found = nullptr;
    for (const auto& state : inverter.states) {
        if (state.output_level != output_level)
            continue;
        if (found)
            throw std::invalid_argument(inverter.cell + " has more than one state with output " +
                                        std::to_string(output_level));
        found = &state;
    }
    if (!found)
        throw std::invalid_argument(inverter.cell + " has no state with output " + std::to_string(output_level));
    return *found;
}

double equivalent_size(const StateData& state, const StateData& reference, double vdd)
{
    if (reference.output_level != state.output_level)
        throw std::invalid_argument("state " + state.state + " is compared with reference state " + reference.state +
                                    " of the other output level");
    return restoring_current_at_other_rail(state, vdd) / restoring_current_at_other_rail(reference, vdd);
}

}  // namespace zoset::model

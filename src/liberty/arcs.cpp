#include "liberty/arcs.hpp"

#include "cells/netlist.hpp"
#include "common/states.hpp"

#include <map>

namespace zoset::liberty {

bool evaluate(const std::string& function, const std::map<std::string, bool>& inputs)
{
    try {
        return cells::evaluate(function, inputs);
    } catch (const cells::CellError& error) {
        throw LibertyError(error.what());
    }
}

std::vector<ArcPlan> plan_arcs(const std::string& function, const std::vector<std::string>& inputs)
{
    if (inputs.empty())
        throw LibertyError("function '" + function + "' has no inputs");

    std::vector<ArcPlan> arcs;
    for (std::size_t p = 0; p < inputs.size(); ++p) {
        ArcPlan arc;
        arc.pin = inputs[p];
        std::vector<std::string> side_pins;
        for (std::size_t k = 0; k < inputs.size(); ++k)
            if (k != p)
                side_pins.push_back(inputs[k]);

        bool positive = false, negative = false;
        std::size_t count = std::size_t(1) << side_pins.size();
        for (std::size_t bits = 0; bits < count; ++bits) {
            SideState side;
            std::vector<int> side_levels;
            std::map<std::string, bool> logic;
            for (std::size_t k = 0, s = 0; k < inputs.size(); ++k) {
                int level = 0;
                if (k != p)
                    level = static_cast<int>((bits >> (side_pins.size() - 1 - s++)) & 1);
                side.levels.push_back(level);
                if (k != p)
                    side_levels.push_back(level);
                logic[inputs[k]] = level != 0;
            }
            bool low = evaluate(function, logic);
            logic[arc.pin] = true;
            bool high = evaluate(function, logic);
            if (low == high)
                continue;
            (high ? positive : negative) = true;
            if (!side_pins.empty())
                side.when = state_name(side_pins, side_levels);
            arc.sides.push_back(side);
        }
        if (arc.sides.empty())
            throw LibertyError("the output of '" + function + "' never follows input " + arc.pin);
        if (positive && negative)
            throw LibertyError("the output of '" + function + "' follows input " + arc.pin +
                               " in some side states and inverts it in others, and one timing group holds one sense");
        arc.output_follows_input = positive;
        arcs.push_back(arc);
    }
    return arcs;
}

std::size_t slowest_side(const std::vector<Arc>& candidates)
{
    if (candidates.empty())
        throw LibertyError("no side state to choose from");
    std::size_t slowest = 0;
    double slowest_sum = 0;
    for (std::size_t k = 0; k < candidates.size(); ++k) {
        const Arc& arc = candidates[k];
        check_table(arc.cell_rise);
        check_table(arc.cell_fall);
        for (const Table* table : {&arc.cell_rise, &arc.cell_fall})
            if (table->transitions_ps != candidates[0].cell_rise.transitions_ps ||
                table->loads_ff != candidates[0].cell_rise.loads_ff)
                throw LibertyError("the side states of pin " + arc.related_pin + " do not share one grid");

        double sum = 0;
        for (const Table* table : {&arc.cell_rise, &arc.cell_fall})
            for (const auto& row : table->values_ps)
                for (double value : row)
                    sum += value;
        if (k == 0 || sum > slowest_sum) {
            slowest = k;
            slowest_sum = sum;
        }
    }
    return slowest;
}

}  // namespace zoset::liberty

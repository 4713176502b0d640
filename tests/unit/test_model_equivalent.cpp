#include "model/equivalent.hpp"

#include <gtest/gtest.h>

#include <stdexcept>
#include <string>
#include <utility>

using namespace zoset::model;

namespace {

// A made-up state: the restoring stack a straight line through the rail it holds,
// the other stack zero, on -0.5 to 2.5 V in 0.1 V steps
StateData line_state(const std::string& name, int output_level, double ma_per_volt)
{
    StateData state;
    state.state = name;
    state.output_level = output_level;
    for (int k = -5; k <= 25; ++k) {
        double v = 0.1 * k;
        state.v.push_back(v);
        state.i_pulldown.push_back(output_level == 0 ? ma_per_volt * v : 0.0);
        state.i_pullup.push_back(output_level == 1 ? -ma_per_volt * (1.8 - v) : 0.0);
    }
    return state;
}

}  // namespace

TEST(ModelEquivalent, SizeOfAnOutputHeldLowByHand)
{
    // 0.45 mA/V against 0.3 mA/V at 1.8 V: 0.81 mA over 0.54 mA
    StateData reference = line_state("A", 0, 0.3);
    StateData state = line_state("A&B", 0, 0.45);
    EXPECT_NEAR(restoring_current_at_other_rail(reference, 1.8), 0.54, 1e-12);
    EXPECT_NEAR(equivalent_size(state, reference, 1.8), 1.5, 1e-12);
}

TEST(ModelEquivalent, SizeOfAnOutputHeldHighByHand)
{
    // The pull-up at 0 V: 0.2 mA/V gives 0.36 mA, 0.09 mA/V gives 0.162 mA
    StateData reference = line_state("!A", 1, 0.2);
    StateData state = line_state("!A&!B", 1, 0.09);
    EXPECT_NEAR(restoring_current_at_other_rail(reference, 1.8), 0.36, 1e-12);
    EXPECT_NEAR(equivalent_size(state, reference, 1.8), 0.45, 1e-12);
}

TEST(ModelEquivalent, RailBetweenTableVoltagesIsInterpolated)
{
    // A bend between 1.7 and 1.8 V: 1.75 V lies halfway between 0.51 and 0.60 mA
    StateData reference = line_state("A", 0, 0.3);
    StateData state = reference;
    state.state = "A&B";
    state.i_pulldown[23] = 0.60;
    EXPECT_NEAR(restoring_current_at_other_rail(reference, 1.75), 0.525, 1e-12);
    EXPECT_NEAR(restoring_current_at_other_rail(state, 1.75), 0.555, 1e-12);
    EXPECT_NEAR(equivalent_size(state, reference, 1.75), 0.555 / 0.525, 1e-12);
}

TEST(ModelEquivalent, ReferenceOfTheOtherLevelThrows)
{
    EXPECT_THROW(equivalent_size(line_state("A&B", 0, 0.45), line_state("!A", 1, 0.2), 1.8), std::invalid_argument);
}

TEST(ModelEquivalent, TableShortOfTheRailThrows)
{
    StateData state = line_state("A", 0, 0.3);
    state.v.resize(20);
    state.i_pulldown.resize(20);
    state.i_pullup.resize(20);
    try {
        restoring_current_at_other_rail(state, 1.8);
        ADD_FAILURE() << "a table ending at 1.4 V gave a current at 1.8 V";
    } catch (const std::invalid_argument& error) {
        EXPECT_NE(std::string(error.what()).find("does not reach"), std::string::npos) << error.what();
    }
}

TEST(ModelEquivalent, GarbledTableThrows)
{
    StateData unequal = line_state("A", 0, 0.3);
    unequal.i_pulldown.pop_back();
    EXPECT_THROW(restoring_current_at_other_rail(unequal, 1.8), std::invalid_argument);

    StateData unsorted = line_state("A", 0, 0.3);
    std::swap(unsorted.v[3], unsorted.v[4]);
    EXPECT_THROW(restoring_current_at_other_rail(unsorted, 1.8), std::invalid_argument);

    StateData level = line_state("A", 0, 0.3);
    level.output_level = 2;
    EXPECT_THROW(restoring_current_at_other_rail(level, 1.8), std::invalid_argument);
}

TEST(ModelEquivalent, StackThatDoesNotRestoreThrows)
{
    // The stack pushes the node away from its rail, or carries nothing
    EXPECT_THROW(restoring_current_at_other_rail(line_state("A", 0, -0.3), 1.8), std::invalid_argument);
    EXPECT_THROW(restoring_current_at_other_rail(line_state("A", 0, 0.0), 1.8), std::invalid_argument);
}

TEST(ModelEquivalent, InverterStateOfEachLevelInEitherOrder)
{
    for (bool reversed : {false, true}) {
        CellData inverter;
        inverter.cell = "zs_inv_1";
        inverter.states = {line_state("!A", 1, 0.2), line_state("A", 0, 0.3)};
        if (reversed)
            std::swap(inverter.states[0], inverter.states[1]);
        EXPECT_EQ(inverter_state(inverter, 0).state, "A") << reversed;
        EXPECT_EQ(inverter_state(inverter, 1).state, "!A") << reversed;
    }
}

TEST(ModelEquivalent, InverterWithoutOrWithTwoStatesOfALevelThrows)
{
    CellData inverter;
    inverter.cell = "zs_inv_1";
    inverter.states = {line_state("A", 0, 0.3)};
    EXPECT_THROW(inverter_state(inverter, 1), std::invalid_argument);
    inverter.states.push_back(line_state("B", 0, 0.3));
    EXPECT_THROW(inverter_state(inverter, 0), std::invalid_argument);
}

#include "common/states.hpp"

#include <gtest/gtest.h>

#include <stdexcept>

using namespace zoset;

TEST(CommonStates, NamesAreLibertyWhen)
{
    EXPECT_EQ(state_name({"A"}, {1}), "A");
    EXPECT_EQ(state_name({"A"}, {0}), "!A");
    EXPECT_EQ(state_name({"A", "B"}, {1, 0}), "A&!B");
    EXPECT_EQ(state_name({"A", "B", "C"}, {0, 1, 1}), "!A&B&C");
    EXPECT_THROW(state_name({"A", "B"}, {1}), std::invalid_argument);
    EXPECT_THROW(state_name({"A"}, {2}), std::invalid_argument);
    EXPECT_THROW(state_name({}, {}), std::invalid_argument);
}

TEST(CommonStates, LevelsPerPin)
{
    auto levels = parse_state("A&!B");
    ASSERT_EQ(levels.size(), 2u);
    EXPECT_EQ(levels.at("A"), 1);
    EXPECT_EQ(levels.at("B"), 0);
    EXPECT_EQ(parse_state("!A").at("A"), 0);
    EXPECT_EQ(parse_state("A1&!A2&B1").at("A2"), 0);
    EXPECT_EQ(parse_state(state_name({"A", "B", "C"}, {1, 0, 1})), (std::map<std::string, int>{{"A", 1}, {"B", 0}, {"C", 1}}));
}

TEST(CommonStates, GarbledStateThrows)
{
    for (const char* state : {"", "!", "A&", "&B", "A&&B", "!!A", "A=1", "A=1,B=0", "A,B", "A|B", "A&A", "A&!A", "A B"})
        EXPECT_THROW(parse_state(state), std::invalid_argument) << state;
}

#include "liberty/arcs.hpp"

#include <gtest/gtest.h>

using namespace zoset::liberty;

namespace {

std::vector<std::string> whens(const ArcPlan& arc)
{
    std::vector<std::string> names;
    for (const auto& side : arc.sides)
        names.push_back(side.when);
    return names;
}

using Names = std::vector<std::string>;

Table table(double base)
{
    return {{10, 100}, {0.5, 20}, {{base, base + 1}, {base + 2, base + 3}}};
}

Arc candidate(const std::string& when, double rise, double fall)
{
    return {"B1", "negative_unate", table(rise), table(fall), table(1), table(1), when, table(2), table(3)};
}

}  // namespace

TEST(LibertyArcs, InverterHasOneArcWithoutWhen)
{
    auto arcs = plan_arcs("!A", {"A"});
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].pin, "A");
    EXPECT_FALSE(arcs[0].output_follows_input);
    EXPECT_EQ(whens(arcs[0]), Names{""});
    EXPECT_EQ(arcs[0].sides[0].levels, std::vector<int>{0});
}

TEST(LibertyArcs, WhenNamesTheSideInputsOfEachKind)
{
    auto nand2 = plan_arcs("!(A&B)", {"A", "B"});
    ASSERT_EQ(nand2.size(), 2u);
    EXPECT_EQ(whens(nand2[0]), Names{"B"});
    EXPECT_EQ(whens(nand2[1]), Names{"A"});
    EXPECT_EQ(nand2[1].sides[0].levels, (std::vector<int>{1, 0}));

    auto nor2 = plan_arcs("!(A|B)", {"A", "B"});
    EXPECT_EQ(whens(nor2[0]), Names{"!B"});
    EXPECT_EQ(whens(nor2[1]), Names{"!A"});
    EXPECT_EQ(nor2[0].sides[0].levels, (std::vector<int>{0, 0}));

    auto nand3 = plan_arcs("!(A&B&C)", {"A", "B", "C"});
    ASSERT_EQ(nand3.size(), 3u);
    EXPECT_EQ(whens(nand3[0]), Names{"B&C"});
    EXPECT_EQ(whens(nand3[1]), Names{"A&C"});
    EXPECT_EQ(whens(nand3[2]), Names{"A&B"});
    EXPECT_EQ(nand3[1].sides[0].levels, (std::vector<int>{1, 0, 1}));
    for (const auto& arc : nand3)
        EXPECT_FALSE(arc.output_follows_input);
}

TEST(LibertyArcs, EverySideStateWhereTheOutputFollowsThePin)
{
    auto arcs = plan_arcs("!((A1&A2)|B1)", {"A1", "A2", "B1"});
    ASSERT_EQ(arcs.size(), 3u);
    EXPECT_EQ(whens(arcs[0]), Names{"A2&!B1"});
    EXPECT_EQ(whens(arcs[1]), Names{"A1&!B1"});
    EXPECT_EQ(whens(arcs[2]), (Names{"!A1&!A2", "!A1&A2", "A1&!A2"}));
    EXPECT_EQ(arcs[2].sides[2].levels, (std::vector<int>{1, 0, 0}));
}

TEST(LibertyArcs, PositiveUnateFollowsThePin)
{
    auto arcs = plan_arcs("A&B", {"A", "B"});
    EXPECT_TRUE(arcs[0].output_follows_input);
    EXPECT_TRUE(arcs[1].output_follows_input);
}

TEST(LibertyArcs, PinOfBothSensesOrOfNoEffectOrAGarbledFunctionFails)
{
    EXPECT_THROW(plan_arcs("A^B", {"A", "B"}), LibertyError);
    EXPECT_THROW(plan_arcs("(A&!S)|(B&S)", {"A", "B", "S"}), LibertyError);
    EXPECT_THROW(plan_arcs("(A&B)|(A&!B)", {"A", "B"}), LibertyError);
    EXPECT_THROW(plan_arcs("!(A&", {"A", "B"}), LibertyError);
    EXPECT_THROW(plan_arcs("!C", {"A"}), LibertyError);
    EXPECT_THROW(plan_arcs("!A", {}), LibertyError);
}

TEST(LibertyArcs, SlowestSideStateInEitherOrder)
{
    // Rise and fall add to 252 ps on the faster and 272 ps on the slower, whose fall alone is faster
    Arc faster = candidate("!A1&!A2", 30, 30);
    Arc slower = candidate("A1&!A2", 40, 25);
    EXPECT_EQ(slowest_side({faster, slower}), 1u);
    EXPECT_EQ(slowest_side({slower, faster}), 0u);
    EXPECT_EQ(slowest_side({faster, candidate("!A1&A2", 29, 30), slower}), 2u);
}

TEST(LibertyArcs, EqualSideStatesGiveTheFirst)
{
    EXPECT_EQ(slowest_side({candidate("!A1&!A2", 30, 30), candidate("A1&!A2", 20, 40)}), 0u);
    EXPECT_EQ(slowest_side({candidate("A1&!A2", 20, 40), candidate("!A1&!A2", 30, 30)}), 0u);
}

TEST(LibertyArcs, NoSideStateOrTwoGridsFails)
{
    EXPECT_THROW(slowest_side({}), LibertyError);
    Arc other = candidate("A1&!A2", 40, 20);
    other.cell_fall.loads_ff = {0.5, 30};
    EXPECT_THROW(slowest_side({candidate("!A1&!A2", 30, 30), other}), LibertyError);
    Arc broken = candidate("A1&!A2", 40, 20);
    broken.cell_rise.values_ps[0].pop_back();
    EXPECT_THROW(slowest_side({broken}), LibertyError);
}

#include "liberty/nldm_grid.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

using namespace zoset::liberty;

namespace {

// Corners all differ, and the xy term makes the surface bilinear rather than planar
Table sloped_table()
{
    Table table;
    table.transitions_ps = {10, 30, 100};
    table.loads_ff = {1, 4, 20};
    for (double x : table.transitions_ps) {
        std::vector<double> row;
        for (double y : table.loads_ff)
            row.push_back(5 + 2 * x + 3 * y + 0.5 * x * y);
        table.values_ps.push_back(row);
    }
    return table;
}

Table flat_table(double value)
{
    return {{10, 20}, {1, 2}, {{value, value}, {value, value}}};
}

}  // namespace

TEST(LibertyGrid, InterpolatesOffTheGridInBothAxes)
{
    Table table = sloped_table();
    EXPECT_NEAR(interpolate(table, 17, 2.5), 5 + 2 * 17 + 3 * 2.5 + 0.5 * 17 * 2.5, 1e-9);
    EXPECT_NEAR(interpolate(table, 64, 11), 5 + 2 * 64 + 3 * 11 + 0.5 * 64 * 11, 1e-9);
}

TEST(LibertyGrid, InterpolatesInTheLastIntervalAndAtTheEnds)
{
    Table table = sloped_table();
    EXPECT_NEAR(interpolate(table, 99, 19), 5 + 2 * 99 + 3 * 19 + 0.5 * 99 * 19, 1e-9);
    EXPECT_DOUBLE_EQ(interpolate(table, 100, 20), table.values_ps[2][2]);
    EXPECT_DOUBLE_EQ(interpolate(table, 10, 1), table.values_ps[0][0]);
}

TEST(LibertyGrid, CentreIsTheMeanOfTheFourCorners)
{
    Table table{{10, 20}, {1, 3}, {{1, 7}, {2, 50}}};
    EXPECT_DOUBLE_EQ(interpolate(table, 15, 2), (1 + 7 + 2 + 50) / 4.0);
}

TEST(LibertyGrid, PointOutsideTheTableIsRefused)
{
    Table table = sloped_table();
    EXPECT_THROW(interpolate(table, 9.99, 2), LibertyError);
    EXPECT_THROW(interpolate(table, 50, 20.01), LibertyError);
}

TEST(LibertyGrid, GarbledTableFails)
{
    Table unordered = sloped_table();
    unordered.loads_ff = {1, 20, 4};
    EXPECT_THROW(check_table(unordered), LibertyError);

    Table short_row = sloped_table();
    short_row.values_ps[1].pop_back();
    EXPECT_THROW(check_table(short_row), LibertyError);

    Table missing_row = sloped_table();
    missing_row.values_ps.pop_back();
    EXPECT_THROW(check_table(missing_row), LibertyError);

    Table not_a_number = sloped_table();
    not_a_number.values_ps[0][1] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(check_table(not_a_number), LibertyError);

    Table one_point{{10}, {1, 2}, {{1, 2}}};
    EXPECT_THROW(check_table(one_point), LibertyError);
}

TEST(LibertyGrid, AllowedErrorIsTheLargerOfPercentAndPicoseconds)
{
    Limits limits;
    EXPECT_DOUBLE_EQ(allowed_error(100, limits), 5);
    EXPECT_DOUBLE_EQ(allowed_error(10, limits), 2);
    EXPECT_DOUBLE_EQ(allowed_error(-100, limits), 5);
}

TEST(LibertyGrid, JustPastFivePercentIsAMiss)
{
    Table table = flat_table(100);
    Point centre{15, 1.5};

    BetweenReport outside = check_between(table, {{centre, 100 / 1.0501}}, Limits{});
    ASSERT_EQ(outside.misses.size(), 1u);
    EXPECT_EQ(outside.misses[0].i, 0u);
    EXPECT_EQ(outside.misses[0].j, 0u);
    EXPECT_GT(outside.worst_ratio, 1.0);

    BetweenReport inside = check_between(table, {{centre, 100 / 1.0499}}, Limits{});
    EXPECT_TRUE(inside.misses.empty());
    EXPECT_LT(inside.worst_ratio, 1.0);
}

TEST(LibertyGrid, JustPastTwoPicosecondsIsAMiss)
{
    Table table = flat_table(10);
    Point centre{15, 1.5};
    EXPECT_EQ(check_between(table, {{centre, 12.01}}, Limits{}).misses.size(), 1u);
    EXPECT_TRUE(check_between(table, {{centre, 11.99}}, Limits{}).misses.empty());
    EXPECT_EQ(check_between(table, {{centre, 7.99}}, Limits{}).misses.size(), 1u);
}

// The table reads 100 ps, so a simulated value of 100 / (1 + 0.05 r) ps puts the
// error at r times the 5% bound
double at_ratio(double ratio)
{
    return 100 / (1 + 0.05 * ratio);
}

TEST(LibertyGrid, GeometricCentreIsTheGeometricMeanOfBothIntervals)
{
    Table table = sloped_table();
    Point off = geometric_centre(table.transitions_ps, table.loads_ff, 1, 1);
    EXPECT_NEAR(off.transition_ps, std::sqrt(3000.0), 1e-12);
    EXPECT_NEAR(off.load_ff, std::sqrt(80.0), 1e-12);
    EXPECT_THROW(geometric_centre(table.transitions_ps, table.loads_ff, 2, 0), std::out_of_range);
}

// A centre within its bound but past half of it asks for the geometric centre,
// just either side of half, and a centre past its bound is a miss that asks for none
TEST(LibertyGrid, CentrePastHalfItsBoundAsksForTheGeometricCentre)
{
    Table table = flat_table(100);
    Point centre{15, 1.5};
    Point off = geometric_centre(table.transitions_ps, table.loads_ff, 0, 0);

    BetweenReport below = check_between(table, {{centre, at_ratio(0.49)}}, Limits{});
    EXPECT_TRUE(below.wanted.empty());
    EXPECT_TRUE(below.misses.empty());

    BetweenReport above = check_between(table, {{centre, at_ratio(0.51)}}, Limits{});
    ASSERT_EQ(above.wanted.size(), 1u);
    EXPECT_EQ(above.wanted[0], off);
    EXPECT_TRUE(above.misses.empty());

    BetweenReport missed = check_between(table, {{centre, at_ratio(1.01)}}, Limits{});
    EXPECT_TRUE(missed.wanted.empty());
    EXPECT_EQ(missed.misses.size(), 1u);
}

// Once run, the geometric centre is judged as the centre is, and the worst of
// the two is reported whichever is larger
TEST(LibertyGrid, GeometricCentreIsJudgedOnceRun)
{
    Table table = flat_table(100);
    Point centre{15, 1.5};
    Point off = geometric_centre(table.transitions_ps, table.loads_ff, 0, 0);

    BetweenReport held = check_between(table, {{centre, at_ratio(0.9)}, {off, at_ratio(0.7)}}, Limits{});
    EXPECT_TRUE(held.wanted.empty());
    EXPECT_TRUE(held.misses.empty());
    EXPECT_NEAR(held.worst_ratio, 0.9, 1e-9);

    BetweenReport worse = check_between(table, {{centre, at_ratio(0.7)}, {off, at_ratio(0.95)}}, Limits{});
    EXPECT_TRUE(worse.misses.empty());
    EXPECT_NEAR(worse.worst_ratio, 0.95, 1e-9);

    BetweenReport missed = check_between(table, {{centre, at_ratio(0.98)}, {off, at_ratio(1.02)}}, Limits{});
    ASSERT_EQ(missed.misses.size(), 1u);
    EXPECT_EQ(missed.misses[0].centre, off);
    EXPECT_NEAR(missed.worst_ratio, 1.02, 1e-9);

    EXPECT_THROW(check_between(table, {{centre, at_ratio(0.7)}, {off, std::nan("")}}, Limits{}), LibertyError);
}

TEST(LibertyGrid, MissingOrGarbledCentreFails)
{
    Table table = sloped_table();
    std::map<Point, double> centres;
    for (const auto& centre : cell_centres(table.transitions_ps, table.loads_ff))
        centres[centre] = interpolate(table, centre.transition_ps, centre.load_ff);
    EXPECT_TRUE(check_between(table, centres, Limits{}).misses.empty());

    auto missing = centres;
    missing.erase(missing.begin());
    EXPECT_THROW(check_between(table, missing, Limits{}), LibertyError);

    auto garbled = centres;
    garbled.begin()->second = std::numeric_limits<double>::infinity();
    EXPECT_THROW(check_between(table, garbled, Limits{}), LibertyError);
}

TEST(LibertyGrid, RefinementSplitsTheIntervalsOfAMissInBothAxes)
{
    Axes axes{{10, 20, 40}, {1, 2, 4}};
    BetweenMiss miss;
    miss.i = 1;
    miss.j = 0;
    Axes refined = refine(axes, {miss});
    EXPECT_EQ(refined.transitions_ps, (std::vector<double>{10, 20, 30, 40}));
    EXPECT_EQ(refined.loads_ff, (std::vector<double>{1, 1.5, 2, 4}));

    EXPECT_EQ(refine(axes, {}).transitions_ps, axes.transitions_ps);

    BetweenMiss outside;
    outside.i = 2;
    EXPECT_THROW(refine(axes, {outside}), LibertyError);
}

TEST(LibertyGrid, GeometricAxisIsRoundedAndKeepsItsEnds)
{
    auto axis = geometric_axis(10, 1500, 7);
    ASSERT_EQ(axis.size(), 7u);
    EXPECT_DOUBLE_EQ(axis.front(), 10);
    EXPECT_DOUBLE_EQ(axis.back(), 1500);
    EXPECT_DOUBLE_EQ(axis[1], 23.0506);
    for (std::size_t k = 1; k < axis.size(); ++k)
        EXPECT_GT(axis[k], axis[k - 1]);
    EXPECT_THROW(geometric_axis(10, 10, 7), LibertyError);
    EXPECT_THROW(geometric_axis(0, 10, 7), LibertyError);
    EXPECT_THROW(geometric_axis(1, 10, 1), LibertyError);
}

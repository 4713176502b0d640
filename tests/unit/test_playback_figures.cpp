#include "playback/figures.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>

using namespace zoset::playback;

namespace {

constexpr double nan = std::numeric_limits<double>::quiet_NaN();

TEST(PlaybackFigures, WidthRatioBoundIsFivePercentAbove40ps)
{
    EXPECT_DOUBLE_EQ(width_bound_ratio(105, 100), 1.0);
    EXPECT_GT(width_bound_ratio(105.01, 100), 1.0);
    EXPECT_LT(width_bound_ratio(104.99, 100), 1.0);
    EXPECT_GT(width_bound_ratio(94.99, 100), 1.0);
    EXPECT_LT(width_bound_ratio(95.01, 100), 1.0);
}

TEST(PlaybackFigures, WidthRatioBoundIsTwoPicosecondsBelow40ps)
{
    EXPECT_GT(width_bound_ratio(12.01, 10), 1.0);
    EXPECT_LT(width_bound_ratio(11.99, 10), 1.0);
    EXPECT_GT(width_bound_ratio(7.99, 10), 1.0);

    // 5% of 30 ps would be 1.5 ps, but the 2 ps floor holds
    EXPECT_NEAR(width_bound_ratio(31.9, 30), 0.95, 1e-12);

    // both bounds meet at 40 ps
    EXPECT_GT(width_bound_ratio(42.01, 40), 1.0);
    EXPECT_LT(width_bound_ratio(41.99, 40), 1.0);
}

TEST(PlaybackFigures, WidthPercentAgainstTenPercent)
{
    EXPECT_NEAR(width_error_percent(110, 100), 10.0, 1e-12);
    EXPECT_NEAR(width_error_percent(90, 100), 10.0, 1e-12);
    EXPECT_GT(width_error_percent(110.01, 100), 10.0);
    EXPECT_LT(width_error_percent(109.99, 100), 10.0);
    EXPECT_EQ(width_error_percent(250, 250), 0.0);
}

TEST(PlaybackFigures, QcritRatioBoundIsFivePercentAbove20fC)
{
    EXPECT_GT(qcrit_bound_ratio(105.01, 100), 1.0);
    EXPECT_LT(qcrit_bound_ratio(104.99, 100), 1.0);
    EXPECT_GT(qcrit_bound_ratio(94.99, 100), 1.0);
    EXPECT_GT(qcrit_bound_ratio(21.01, 20), 1.0);
    EXPECT_LT(qcrit_bound_ratio(20.99, 20), 1.0);
}

TEST(PlaybackFigures, QcritRatioBoundIsOneFemtocoulombBelow20fC)
{
    EXPECT_GT(qcrit_bound_ratio(11.01, 10), 1.0);
    EXPECT_LT(qcrit_bound_ratio(10.99, 10), 1.0);
    EXPECT_GT(qcrit_bound_ratio(8.99, 10), 1.0);

    // 5% of 10 fC would be 0.5 fC, but the 1 fC floor holds
    EXPECT_NEAR(qcrit_bound_ratio(10.6, 10), 0.6, 1e-12);
}

TEST(PlaybackFigures, QcritPercent)
{
    EXPECT_NEAR(qcrit_error_percent(101.5, 100), 1.5, 1e-12);
    EXPECT_NEAR(qcrit_error_percent(49, 50), 2.0, 1e-12);
    EXPECT_EQ(qcrit_error_percent(76.5, 76.5), 0.0);
}

TEST(PlaybackFigures, EmptyStatsHaveNoWorst)
{
    Stats stats;
    EXPECT_TRUE(std::isnan(stats.worst));
    EXPECT_EQ(stats.worst_name, "");
    EXPECT_EQ(stats.count, 0);
}

TEST(PlaybackFigures, WorstKeptInEitherOrder)
{
    Stats rising;
    rising.add(0.5, "low");
    rising.add(0.9, "high");
    EXPECT_EQ(rising.worst, 0.9);
    EXPECT_EQ(rising.worst_name, "high");
    EXPECT_EQ(rising.count, 2);

    Stats falling;
    falling.add(0.9, "high");
    falling.add(0.5, "low");
    EXPECT_EQ(falling.worst, 0.9);
    EXPECT_EQ(falling.worst_name, "high");
    EXPECT_EQ(falling.count, 2);
}

TEST(PlaybackFigures, EqualValuesKeepTheFirstName)
{
    Stats stats;
    stats.add(0.7, "first");
    stats.add(0.7, "second");
    EXPECT_EQ(stats.worst, 0.7);
    EXPECT_EQ(stats.worst_name, "first");
    EXPECT_EQ(stats.count, 2);
}

TEST(PlaybackFigures, NanIsRefused)
{
    Stats empty;
    EXPECT_THROW(empty.add(nan, "nan first"), std::invalid_argument);
    EXPECT_TRUE(std::isnan(empty.worst));
    EXPECT_EQ(empty.count, 0);

    Stats stats;
    stats.add(0.4, "kept");
    EXPECT_THROW(stats.add(nan, "nan later"), std::invalid_argument);
    EXPECT_EQ(stats.worst, 0.4);
    EXPECT_EQ(stats.worst_name, "kept");
    EXPECT_EQ(stats.count, 1);

    // a NaN width ratio from a missing model width
    EXPECT_THROW(stats.add(width_bound_ratio(nan, 100), "no model width"), std::invalid_argument);
}

TEST(PlaybackFigures, InfinityIsKeptAsTheWorst)
{
    // a zero ngspice width in Cases 1 and 2 gives an infinite percent, which stays the worst
    Stats stats;
    stats.add(3.0, "finite");
    stats.add(width_error_percent(50, 0), "zero width");
    EXPECT_TRUE(std::isinf(stats.worst));
    EXPECT_EQ(stats.worst_name, "zero width");
}

}  // namespace

#include "model/figures.hpp"
#include "playback/figures.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using namespace zoset;
using namespace zoset::playback;

namespace {

constexpr double nan = std::numeric_limits<double>::quiet_NaN();

TEST(PlaybackFigures, WidthRatioBoundIsFivePercentAbove40ps)
{
    EXPECT_DOUBLE_EQ(model::width_bound_ratio(105, 100), 1.0);
    EXPECT_GT(model::width_bound_ratio(105.01, 100), 1.0);
    EXPECT_LT(model::width_bound_ratio(104.99, 100), 1.0);
    EXPECT_GT(model::width_bound_ratio(94.99, 100), 1.0);
    EXPECT_LT(model::width_bound_ratio(95.01, 100), 1.0);
}

TEST(PlaybackFigures, WidthRatioBoundIsTwoPicosecondsBelow40ps)
{
    EXPECT_GT(model::width_bound_ratio(12.01, 10), 1.0);
    EXPECT_LT(model::width_bound_ratio(11.99, 10), 1.0);
    EXPECT_GT(model::width_bound_ratio(7.99, 10), 1.0);

    // 5% of 30 ps would be 1.5 ps, but the 2 ps floor holds
    EXPECT_NEAR(model::width_bound_ratio(31.9, 30), 0.95, 1e-12);

    // both bounds meet at 40 ps
    EXPECT_GT(model::width_bound_ratio(42.01, 40), 1.0);
    EXPECT_LT(model::width_bound_ratio(41.99, 40), 1.0);
}

TEST(PlaybackFigures, WidthPercentAgainstTenPercent)
{
    EXPECT_NEAR(model::width_error_percent(110, 100), 10.0, 1e-12);
    EXPECT_NEAR(model::width_error_percent(90, 100), 10.0, 1e-12);
    EXPECT_GT(model::width_error_percent(110.01, 100), 10.0);
    EXPECT_LT(model::width_error_percent(109.99, 100), 10.0);
    EXPECT_EQ(model::width_error_percent(250, 250), 0.0);
}

TEST(PlaybackFigures, QcritRatioBoundIsFivePercentAbove20fC)
{
    EXPECT_GT(model::qcrit_bound_ratio(105.01, 100), 1.0);
    EXPECT_LT(model::qcrit_bound_ratio(104.99, 100), 1.0);
    EXPECT_GT(model::qcrit_bound_ratio(94.99, 100), 1.0);
    EXPECT_GT(model::qcrit_bound_ratio(21.01, 20), 1.0);
    EXPECT_LT(model::qcrit_bound_ratio(20.99, 20), 1.0);
}

TEST(PlaybackFigures, QcritRatioBoundIsOneFemtocoulombBelow20fC)
{
    EXPECT_GT(model::qcrit_bound_ratio(11.01, 10), 1.0);
    EXPECT_LT(model::qcrit_bound_ratio(10.99, 10), 1.0);
    EXPECT_GT(model::qcrit_bound_ratio(8.99, 10), 1.0);

    // 5% of 10 fC would be 0.5 fC, but the 1 fC floor holds
    EXPECT_NEAR(model::qcrit_bound_ratio(10.6, 10), 0.6, 1e-12);
}

TEST(PlaybackFigures, QcritPercent)
{
    EXPECT_NEAR(model::qcrit_error_percent(101.5, 100), 1.5, 1e-12);
    EXPECT_NEAR(model::qcrit_error_percent(49, 50), 2.0, 1e-12);
    EXPECT_EQ(model::qcrit_error_percent(76.5, 76.5), 0.0);
}

TEST(PlaybackFigures, EmptyStatsHaveNoWorst)
{
    model::Stats stats;
    EXPECT_TRUE(std::isnan(stats.worst));
    EXPECT_EQ(stats.worst_name, "");
    EXPECT_EQ(stats.count, 0);
}

TEST(PlaybackFigures, WorstKeptInEitherOrder)
{
    model::Stats rising;
    rising.add(0.5, "low");
    rising.add(0.9, "high");
    EXPECT_EQ(rising.worst, 0.9);
    EXPECT_EQ(rising.worst_name, "high");
    EXPECT_EQ(rising.count, 2);

    model::Stats falling;
    falling.add(0.9, "high");
    falling.add(0.5, "low");
    EXPECT_EQ(falling.worst, 0.9);
    EXPECT_EQ(falling.worst_name, "high");
    EXPECT_EQ(falling.count, 2);
}

TEST(PlaybackFigures, EqualValuesKeepTheFirstName)
{
    model::Stats stats;
    stats.add(0.7, "first");
    stats.add(0.7, "second");
    EXPECT_EQ(stats.worst, 0.7);
    EXPECT_EQ(stats.worst_name, "first");
    EXPECT_EQ(stats.count, 2);
}

TEST(PlaybackFigures, NanIsRefused)
{
    model::Stats empty;
    EXPECT_THROW(empty.add(nan, "nan first"), std::invalid_argument);
    EXPECT_TRUE(std::isnan(empty.worst));
    EXPECT_EQ(empty.count, 0);

    model::Stats stats;
    stats.add(0.4, "kept");
    EXPECT_THROW(stats.add(nan, "nan later"), std::invalid_argument);
    EXPECT_EQ(stats.worst, 0.4);
    EXPECT_EQ(stats.worst_name, "kept");
    EXPECT_EQ(stats.count, 1);

    // a NaN width ratio from a missing model width
    EXPECT_THROW(stats.add(model::width_bound_ratio(nan, 100), "no model width"), std::invalid_argument);
}

TEST(PlaybackFigures, MeanOfPoints)
{
    model::Mean mean;
    EXPECT_TRUE(std::isnan(mean.value()));
    mean.add(3, "first");
    mean.add(6, "second");
    EXPECT_EQ(mean.count, 2);
    EXPECT_DOUBLE_EQ(mean.value(), 4.5);
    EXPECT_THROW(mean.add(nan, "no figure"), std::invalid_argument);
    EXPECT_EQ(mean.count, 2);
    EXPECT_DOUBLE_EQ(mean.value(), 4.5);
}

TEST(PlaybackFigures, InfinityIsKeptAsTheWorst)
{
    // a zero ngspice width in Cases 1 and 2 gives an infinite percent, which stays the worst
    model::Stats stats;
    stats.add(3.0, "finite");
    stats.add(model::width_error_percent(50, 0), "zero width");
    EXPECT_TRUE(std::isinf(stats.worst));
    EXPECT_EQ(stats.worst_name, "zero width");
}

TEST(PlaybackFigures, QcritDeltaRatioFollowsTheOneFemtocoulombFloor)
{
    // 2% of 10 fC would be 0.2 fC, so the 1 fC floor rules
    EXPECT_NEAR(model::qcrit_delta_ratio(10.5, 10, 0.02), 0.5, 1e-12);
    EXPECT_GT(model::qcrit_delta_ratio(11.01, 10, 0.02), 1.0);
    EXPECT_LT(model::qcrit_delta_ratio(10.99, 10, 0.02), 1.0);
    EXPECT_GT(model::qcrit_delta_ratio(8.99, 10, 0.02), 1.0);
    EXPECT_LT(model::qcrit_delta_ratio(9.01, 10, 0.02), 1.0);

    // 2% of 100 fC is 2 fC, above the floor
    EXPECT_NEAR(model::qcrit_delta_ratio(101, 100, 0.02), 0.5, 1e-12);
    EXPECT_GT(model::qcrit_delta_ratio(102.01, 100, 0.02), 1.0);
    EXPECT_LT(model::qcrit_delta_ratio(101.99, 100, 0.02), 1.0);
    EXPECT_GT(model::qcrit_delta_ratio(97.99, 100, 0.02), 1.0);
    EXPECT_LT(model::qcrit_delta_ratio(98.01, 100, 0.02), 1.0);
}

TEST(PlaybackFigures, QcritDeltaRatioNeedsAPositiveDelta)
{
    EXPECT_THROW(model::qcrit_delta_ratio(10.5, 10, 0), std::invalid_argument);
    EXPECT_THROW(model::qcrit_delta_ratio(10.5, 10, -0.02), std::invalid_argument);
    EXPECT_THROW(model::qcrit_delta_ratio(10.5, 10, nan), std::invalid_argument);
}

// Every count at its minimum, Case 2 included
StateCounts counts_at_minimum()
{
    StateCounts counts;
    counts.cases = {{"case1", min_case_points}, {"case2", min_case_points}, {"case3", min_case_points},
                    {"case4", min_case_points}};
    counts.lookups = min_lookup_points;
    counts.band = 1;
    counts.case2_exists = true;
    return counts;
}

void expect_one_shortfall(const StateCounts& counts, const std::string& named)
{
    auto shortfalls = count_shortfalls("zs_inv_1 A", counts);
    ASSERT_EQ(shortfalls.size(), 1u) << named;
    EXPECT_NE(shortfalls[0].find("zs_inv_1 A"), std::string::npos) << shortfalls[0];
    EXPECT_NE(shortfalls[0].find(named), std::string::npos) << shortfalls[0];
}

TEST(PlaybackFigures, CountsAtTheirMinimumPass)
{
    EXPECT_EQ(min_case_points, 5);
    EXPECT_EQ(min_lookup_points, 5);
    EXPECT_TRUE(count_shortfalls("zs_inv_1 A", counts_at_minimum()).empty());
}

TEST(PlaybackFigures, StateLeftOutHasNoShortfall)
{
    StateCounts counts;
    counts.refused = 2;
    EXPECT_EQ(count_shortfalls("zs_nand3_8 A&B&!C", counts).size(), 5u);
    counts.served = false;
    EXPECT_TRUE(count_shortfalls("zs_nand3_8 A&B&!C", counts).empty());
}

TEST(PlaybackFigures, EachCountOneShortFails)
{
    for (const std::string kase : {"case1", "case2", "case3", "case4"}) {
        auto counts = counts_at_minimum();
        counts.cases[kase] = min_case_points - 1;
        expect_one_shortfall(counts, kase);
    }

    auto lookups = counts_at_minimum();
    lookups.lookups = min_lookup_points - 1;
    expect_one_shortfall(lookups, "lookups");

    auto band = counts_at_minimum();
    band.band = 0;
    expect_one_shortfall(band, "threshold band");
}

TEST(PlaybackFigures, AbsentCaseCountsAsNone)
{
    auto counts = counts_at_minimum();
    counts.cases.erase("case4");
    expect_one_shortfall(counts, "case4");
}

TEST(PlaybackFigures, CaseTwoIsNotNeededWithoutItsBand)
{
    auto counts = counts_at_minimum();
    counts.case2_exists = false;
    counts.cases.erase("case2");
    EXPECT_TRUE(count_shortfalls("zs_inv_1 A", counts).empty());

    counts.cases["case2"] = 0;
    EXPECT_TRUE(count_shortfalls("zs_inv_1 A", counts).empty());
}

TEST(PlaybackFigures, CaseThreeIsNotNeededWhereItLiesInsideTheBand)
{
    auto counts = counts_at_minimum();
    counts.cases["case3"] = 0;
    EXPECT_EQ(count_shortfalls("zs_inv_8 A", counts).size(), 1u);
    counts.case3_exists = false;
    EXPECT_TRUE(count_shortfalls("zs_inv_8 A", counts).empty());
}

// Each value alone, so a shift of every value by one bin fails
TEST(PlaybackFigures, EdgeValuesFallInTheLowerBin)
{
    const std::vector<double> edges = {0.25, 0.5, 1};
    const double up = std::numeric_limits<double>::infinity();
    const std::vector<std::pair<double, std::size_t>> cases = {
        {0.0, 0},
        {-1.0, 0},
        {0.25, 0},
        {std::nextafter(0.25, up), 1},
        {0.5, 1},
        {std::nextafter(0.5, up), 2},
        {1.0, 2},
        {std::nextafter(1.0, up), 3},
        {40.0, 3},
        {up, 3},
    };
    for (const auto& [value, bin] : cases) {
        std::vector<int> expected(edges.size() + 1, 0);
        expected[bin] = 1;
        EXPECT_EQ(model::bin_counts({value}, edges), expected) << value;
    }
}

TEST(PlaybackFigures, BinCountsOfManyValues)
{
    const std::vector<double> edges = {1, 2, 5, 10};
    std::vector<double> values = {1, 1.5, 2, 2.5, 4, 5, 6, 8, 9, 10, 11, 20, 30, 40, 50};
    EXPECT_EQ(model::bin_counts(values, edges), (std::vector<int>{1, 2, 3, 4, 5}));
    EXPECT_EQ(model::bin_counts({}, edges), (std::vector<int>{0, 0, 0, 0, 0}));
}

TEST(PlaybackFigures, BinEdgesMustRise)
{
    EXPECT_THROW(model::bin_counts({0.3}, {0.5, 0.25, 1}), std::invalid_argument);
    EXPECT_THROW(model::bin_counts({0.3}, {0.25, 0.25, 1}), std::invalid_argument);
    EXPECT_THROW(model::bin_counts({}, {1, 0.5}), std::invalid_argument);
}

TEST(PlaybackFigures, NanBinValueThrows)
{
    EXPECT_THROW(model::bin_counts({0.3, nan}, {0.25, 0.5, 1}), std::invalid_argument);
}

}  // namespace

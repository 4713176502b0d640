#include "model/cases.hpp"
#include "model/grid.hpp"
#include "playback/bench.hpp"
#include "recorded.hpp"
#include "table/table.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <limits>
#include <string>
#include <vector>

using namespace zoset::playback;
using zoset::model::Case;
using zoset::model::in_threshold_band;
using zoset::table::Row;
using zoset::table::Table;
using zoset::table::TableIndex;

namespace {

constexpr double none = std::numeric_limits<double>::quiet_NaN();
constexpr std::size_t outside = static_cast<std::size_t>(-1);

// Past-band charges against the band top Qcrit + 10e
void expect_past_band(double qcrit, double delta, double top)
{
    auto charges = charges_past_band(qcrit, delta, 1);
    ASSERT_FALSE(charges.empty());
    EXPECT_LE(charges.front(), 1.02 * top);
    EXPECT_NEAR(charges.front(), 1.01 * top, 1e-9);
    EXPECT_NEAR(charges.back(), 1.45 * top, 1e-9);
    for (std::size_t i = 0; i < charges.size(); ++i) {
        EXPECT_GT(charges[i], top) << i;
        EXPECT_FALSE(in_threshold_band(charges[i], qcrit, delta, 1, Case::Case3)) << charges[i];
    }
    for (std::size_t i = 1; i < charges.size(); ++i)
        EXPECT_GT(charges[i], charges[i - 1]) << i;
}

// Two below the band, two inside it, the past-band charges, three above them
void expect_paper_order(double qcrit, double delta, double bottom)
{
    auto charges = estimate_charges(qcrit, delta, 1);
    auto past = charges_past_band(qcrit, delta, 1);
    ASSERT_EQ(charges.size(), 4 + past.size() + 3);

    for (std::size_t i : {0, 1}) {
        EXPECT_LT(charges[i], bottom) << charges[i];
        EXPECT_FALSE(in_threshold_band(charges[i], qcrit, delta, 1, Case::Case3)) << charges[i];
    }
    for (std::size_t i : {2, 3})
        EXPECT_TRUE(in_threshold_band(charges[i], qcrit, delta, 1, Case::Case3)) << charges[i];
    for (std::size_t k = 0; k < past.size(); ++k)
        EXPECT_EQ(charges[4 + k], past[k]) << k;
    for (std::size_t i = 4 + past.size(); i < charges.size(); ++i) {
        EXPECT_GT(charges[i], past.back()) << charges[i];
        EXPECT_FALSE(in_threshold_band(charges[i], qcrit, delta, 1, Case::Case3)) << charges[i];
    }
    for (std::size_t i = 1; i < charges.size(); ++i)
        EXPECT_GT(charges[i], charges[i - 1]) << i;
}

// Full grid over two loads, five charges and two of each tau, one state, all Case 3
const std::vector<double> loads = {5, 10};
const std::vector<double> charges = {10, 20, 40, 80, 160};
const std::vector<double> taus = {50, 150};

Table small_table()
{
    Table table;
    table.header.cell = "zs_inv_1";
    table.header.corner = "tt";
    table.header.delta = 0.02;
    table.header.drive = 1;
    table.header.mode_per_state["!A"] = "converged";
    for (double load : loads)
        for (double q : charges)
            for (double a : taus)
                for (double b : taus) {
                    Row row;
                    row.cell = "zs_inv_1";
                    row.state = "!A";
                    row.output_level = 1;
                    row.load_ff = load;
                    row.q_fc = q;
                    row.tau_alpha_ps = a;
                    row.tau_beta_ps = b;
                    row.kase = "case3";
                    row.glitch = true;
                    row.t1_ps = 10 + 0.1 * load;
                    row.pw_ps = 20 + 0.5 * load + 10 * std::log(q) + 0.1 * a + 0.2 * b;
                    row.t2_ps = row.t1_ps + row.pw_ps;
                    row.qcrit_fc = 5 + 0.1 * load;
                    row.mode = "converged";
                    table.rows.push_back(row);
                }
    return table;
}

void mark_threshold(Table& table, double load, double q, double a, double b)
{
    for (auto& row : table.rows)
        if (row.load_ff == load && row.q_fc == q && row.tau_alpha_ps == a && row.tau_beta_ps == b) {
            row.kase = "threshold";
            row.t1_ps = row.t2_ps = row.pw_ps = none;
            return;
        }
    FAIL() << "no row at " << load << " fF, " << q << " fC";
}

// The interval that holds q strictly inside it
std::size_t interval_of(const std::vector<double>& axis, double q)
{
    for (std::size_t i = 0; i + 1 < axis.size(); ++i)
        if (q > axis[i] && q < axis[i + 1])
            return i;
    return outside;
}

TEST(PlaybackDraw, PastBandChargesAtTwoPercent)
{
    // e = 1.54 fC, band top 92.4 fC
    expect_past_band(77, 0.02, 92.4);
}

TEST(PlaybackDraw, PastBandChargesAtTheFloor)
{
    // 2% of 10 fC is below 1 fC, so e = 1 fC and the band top is 20 fC
    expect_past_band(10, 0.02, 20);
}

TEST(PlaybackDraw, PastBandChargesOfDriveKAreTheDriveOneChargesScaled)
{
    // drive 4 at Qcrit 40 fC: 2% is 0.8 fC, so e = 4 fC and the band top 80 fC,
    // four times the drive-1 top at 10 fC
    auto one = charges_past_band(10, 0.02, 1);
    auto four = charges_past_band(40, 0.02, 4);
    ASSERT_EQ(one.size(), four.size());
    for (std::size_t i = 0; i < one.size(); ++i)
        EXPECT_NEAR(four[i], 4 * one[i], 1e-9) << i;
    expect_past_band(10, 0.02, 20);
    EXPECT_NEAR(four.front(), 1.01 * 80, 1e-9);
    auto estimates = estimate_charges(40, 0.02, 4);
    // below the band at (40 - 4) times 0.5 and 0.85, then Qcrit and Qcrit + 3e
    ASSERT_GE(estimates.size(), 4u);
    EXPECT_NEAR(estimates[0], 18, 1e-9);
    EXPECT_NEAR(estimates[1], 30.6, 1e-9);
    EXPECT_NEAR(estimates[2], 40, 1e-9);
    EXPECT_NEAR(estimates[3], 52, 1e-9);
}

TEST(PlaybackDraw, EstimateChargesAtTwoPercent)
{
    auto charges = estimate_charges(77, 0.02, 1);
    std::vector<double> expected = {37.73, 64.141, 77, 81.62};
    for (double factor : {1.01, 1.025, 1.04, 1.06, 1.09, 1.12, 1.2, 1.3, 1.45})
        expected.push_back(92.4 * factor);
    for (double factor : {1.7, 2.5, 4.0})
        expected.push_back(92.4 * factor);
    ASSERT_EQ(charges.size(), expected.size());
    for (std::size_t i = 0; i < charges.size(); ++i)
        EXPECT_NEAR(charges[i], expected[i], 1e-9) << i;

    expect_paper_order(77, 0.02, 75.46);
}

TEST(PlaybackDraw, EstimateChargesAtTheFloor)
{
    // band from 9 to 20 fC
    expect_paper_order(10, 0.02, 9);
}

TEST(PlaybackDraw, OneSidedIntervalsLeaveOutTheBandCorner)
{
    auto top = small_table();
    mark_threshold(top, 10, 160, 150, 150);
    EXPECT_EQ(one_sided_intervals(TableIndex(top), "!A", charges, 7, 100, 100),
              (std::vector<std::size_t>{0, 1, 2}));

    auto bottom = small_table();
    mark_threshold(bottom, 5, 10, 50, 150);
    EXPECT_EQ(one_sided_intervals(TableIndex(bottom), "!A", charges, 7, 100, 100),
              (std::vector<std::size_t>{1, 2, 3}));

    // on the 5 fF node the marked 10 fF corner has no weight
    EXPECT_EQ(one_sided_intervals(TableIndex(top), "!A", charges, 5, 100, 100),
              (std::vector<std::size_t>{0, 1, 2, 3}));
}

TEST(PlaybackDraw, LookupChargesLieInsideOneSidedIntervals)
{
    auto table = small_table();
    mark_threshold(table, 10, 160, 150, 150);
    auto intervals = one_sided_intervals(TableIndex(table), "!A", charges, 7, 100, 100);
    ASSERT_EQ(intervals.size(), 3u);

    for (unsigned seed = 1; seed <= 20; ++seed) {
        Draw draw(seed);
        auto drawn = lookup_charges(charges, intervals, 3, draw);
        ASSERT_EQ(drawn.size(), 3u);
        for (std::size_t j = 0; j < drawn.size(); ++j) {
            EXPECT_EQ(interval_of(charges, drawn[j]), intervals[j]) << drawn[j];
            auto result = zoset::table::lookup(table, "!A", 7, drawn[j], 100, 100);
            EXPECT_TRUE(result.ok) << result.reason;
        }
    }
}

TEST(PlaybackDraw, LookupChargesSpreadOverTheList)
{
    const std::vector<double> axis = {10, 20, 40, 80, 160, 320, 640, 1280};
    const std::vector<std::size_t> intervals = {0, 1, 3, 4, 5, 6};
    for (unsigned seed = 1; seed <= 50; ++seed) {
        Draw draw(seed);
        auto drawn = lookup_charges(axis, intervals, 3, draw);
        ASSERT_EQ(drawn.size(), 3u);
        for (std::size_t j = 0; j < drawn.size(); ++j) {
            std::size_t i = interval_of(axis, drawn[j]);
            EXPECT_TRUE(i == intervals[2 * j] || i == intervals[2 * j + 1]) << seed << ": " << drawn[j];
        }
    }
}

TEST(PlaybackDraw, LookupChargesNoMoreThanAsked)
{
    const std::vector<double> axis = {10, 20, 40, 80, 160, 320, 640, 1280};
    Draw draw(3);
    EXPECT_EQ(lookup_charges(axis, {0, 1, 3, 4, 5, 6}, 2, draw).size(), 2u);
    EXPECT_EQ(lookup_charges(axis, {0, 1, 3, 4, 5, 6}, 1, draw).size(), 1u);
    EXPECT_TRUE(lookup_charges(axis, {0, 1, 3, 4, 5, 6}, 0, draw).empty());
    EXPECT_TRUE(lookup_charges(axis, {}, 4, draw).empty());

    // one charge an interval when more are asked for than there are intervals
    auto drawn = lookup_charges(axis, {2, 4, 6}, 10, draw);
    ASSERT_EQ(drawn.size(), 3u);
    EXPECT_EQ(interval_of(axis, drawn[0]), 2u);
    EXPECT_EQ(interval_of(axis, drawn[1]), 4u);
    EXPECT_EQ(interval_of(axis, drawn[2]), 6u);
}

TEST(PlaybackDraw, LookupChargesRepeatForTheSameSeed)
{
    const std::vector<double> axis = {10, 20, 40, 80, 160, 320, 640, 1280};
    const std::vector<std::size_t> intervals = {0, 1, 3, 4, 5, 6};
    Draw first(11), second(11);
    auto drawn = lookup_charges(axis, intervals, 4, first);
    EXPECT_EQ(drawn, lookup_charges(axis, intervals, 4, second));

    Draw other(12);
    EXPECT_NE(drawn, lookup_charges(axis, intervals, 4, other));
}

// The shapes come from the grid of the run's drive, not from the cell's name
std::vector<Shape> shapes_at_drive(int drive, unsigned seed = 7)
{
    CellRun run;
    run.cell = "zs_inv_1";
    run.kind = "inv";
    run.drive = drive;
    run.data = recorded_inverter();
    run.in_table.assign(run.data.states.size(), false);
    run.modes.assign(run.data.states.size(), zoset::model::Mode::Converged);
    Options options;
    options.delta = 0.03;
    Draw draw(seed);
    int next_id = 0;
    choose_points(run, options, DrawSettings{}, draw, next_id);
    EXPECT_TRUE(run.points.empty());
    return run.shapes;
}

TEST(PlaybackDraw, ShapesLieOnTheGridOfTheRunsDrive)
{
    auto named = shapes_at_drive(1);
    auto described = shapes_at_drive(4);
    auto grid = zoset::model::default_grid(4);
    ASSERT_EQ(described.size(), named.size());
    ASSERT_GE(described.size(), 4u);

    EXPECT_EQ(described[0].source, Source::Table);
    EXPECT_EQ(described[0].load_ff, grid.loads_ff[2]);
    EXPECT_NE(described[0].load_ff, zoset::model::default_grid(1).loads_ff[2]);
    // the grid's corner, 4 fF and 10/10 ps on drive 4, after the drawn grid shape
    EXPECT_EQ(described[1].source, Source::Table);
    EXPECT_EQ(described[2].source, Source::Table);
    EXPECT_EQ(described[2].load_ff, 4.0);
    EXPECT_EQ(described[2].tau_alpha_ps, 10.0);
    EXPECT_EQ(described[2].tau_beta_ps, 10.0);
    EXPECT_NE(described[3].source, Source::Table);
    for (const auto& shape : described) {
        EXPECT_GE(shape.load_ff, grid.loads_ff.front()) << shape.id;
        EXPECT_LE(shape.load_ff, grid.loads_ff.back()) << shape.id;
        if (shape.source == Source::Table) {
            EXPECT_NE(std::find(grid.loads_ff.begin(), grid.loads_ff.end(), shape.load_ff), grid.loads_ff.end())
                << shape.id;
        }
        if (shape.paper_stimulus) {
            EXPECT_EQ(shape.load_ff, 12.0);
        }
    }

    // The same draws at drive 1 give the same shapes with a quarter of the load
    for (std::size_t i = 0; i < described.size(); ++i) {
        EXPECT_EQ(described[i].source, named[i].source) << i;
        EXPECT_NEAR(described[i].load_ff, 4 * named[i].load_ff, 1e-9 * described[i].load_ff) << i;
        EXPECT_EQ(described[i].tau_alpha_ps, named[i].tau_alpha_ps) << i;
        EXPECT_EQ(described[i].tau_beta_ps, named[i].tau_beta_ps) << i;
    }
}

// Where the drawn grid shape is itself the corner (seed 3031, the first of seeds 1 to 3031 that
// draws it), the corner is not added twice; seed 7 draws another grid shape and gets the corner
TEST(PlaybackDraw, GridCornerIsNotPlayedTwice)
{
    auto is_corner = [](const Shape& shape) {
        return shape.source == Source::Table && shape.load_ff == 1.0 && shape.tau_alpha_ps == 10.0 &&
               shape.tau_beta_ps == 10.0;
    };
    auto drawn = shapes_at_drive(1, 3031);
    ASSERT_GE(drawn.size(), 3u);
    EXPECT_TRUE(is_corner(drawn[1]));
    EXPECT_NE(drawn[2].source, Source::Table);
    EXPECT_EQ(std::count_if(drawn.begin(), drawn.end(), is_corner), 1);

    auto added = shapes_at_drive(1, 7);
    ASSERT_GE(added.size(), 3u);
    EXPECT_FALSE(is_corner(added[1]));
    EXPECT_TRUE(is_corner(added[2]));
    EXPECT_EQ(std::count_if(added.begin(), added.end(), is_corner), 1);
    EXPECT_EQ(drawn.size() + 1, added.size());
}

}  // namespace

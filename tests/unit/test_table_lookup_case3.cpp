// Lookup in Case 3 cells under the square-root law of the width
#include "table/cubic.hpp"
#include "table/table.hpp"

#include "same_lookup.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using namespace zoset::table;

namespace {

const std::vector<double> loads = {5, 10, 20};
const std::vector<double> charges = {56, 68, 82, 100};
const std::vector<double> taus = {50, 150, 300};
constexpr double tolerance_ps = 1e-9;

// The law pw^2 = a * (Q - Qcrit) with a and a * Qcrit multilinear in load and
// the taus with cross terms, so k = sqrt(a) and Qcrit differ at every corner
// (Qcrit from 42.5 to 55.3 fC) and the law holds off the grid as well
double slope(double load, double a, double b)
{
    return 400 + 9 * load + 0.8 * a + 0.5 * b + 0.03 * load * a + 0.002 * a * b + 0.011 * load * b;
}

double offset(double load, double a, double b)
{
    return 19500 + 740 * load + 33 * a + 27 * b + 0.21 * load * a + 0.63 * load * b + 0.037 * a * b;
}

double law_width(double load, double q, double a, double b)
{
    return std::sqrt(slope(load, a, b) * q - offset(load, a, b));
}

// Midpoint of the two crossings, multilinear in load, ln Q and the taus
double midpoint(double load, double q, double a, double b)
{
    double u = std::log(q);
    return 90 + 2.1 * load + 31 * u + 0.3 * a + 0.2 * b + 0.004 * load * a + 0.5 * load * u +
           0.013 * u * b;
}

Table root_table()
{
    Table table;
    table.header.cell = "zs_inv_1";
    table.header.corner = "tt";
    table.header.delta = 0.005;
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
                    row.pw_ps = law_width(load, q, a, b);
                    row.t1_ps = midpoint(load, q, a, b) - row.pw_ps / 2;
                    row.t2_ps = midpoint(load, q, a, b) + row.pw_ps / 2;
                    row.qcrit_fc = offset(load, a, b) / slope(load, a, b);
                    row.mode = "converged";
                    table.rows.push_back(row);
                }
    return table;
}

const Row& row_at(const Table& table, double load, double q, double a, double b)
{
    for (const auto& row : table.rows)
        if (row.load_ff == load && row.q_fc == q && row.tau_alpha_ps == a && row.tau_beta_ps == b)
            return row;
    throw std::logic_error("no such row");
}

void expect_law(const Table& table, double load, double q, double a, double b)
{
    SCOPED_TRACE(std::to_string(load) + " fF, " + std::to_string(q) + " fC, " + std::to_string(a) +
                 "/" + std::to_string(b) + " ps");
    auto result = lookup(table, "!A", load, q, a, b);
    ASSERT_TRUE(result.ok) << result.reason;
    EXPECT_TRUE(result.glitch);
    double width = law_width(load, q, a, b);
    EXPECT_NEAR(result.pw_ps, width, tolerance_ps);
    EXPECT_NEAR(result.t1_ps, midpoint(load, q, a, b) - width / 2, tolerance_ps);
    EXPECT_NEAR(result.t2_ps, midpoint(load, q, a, b) + width / 2, tolerance_ps);
}

// The ln Q rule along the charge between two grid charges, on grid loads and taus
double log_charge_blend(const Table& table, double Row::*field, double load, double q, double low,
                        double high, double a, double b)
{
    double s = std::log(q / low) / std::log(high / low);
    return (1 - s) * row_at(table, load, low, a, b).*field + s * row_at(table, load, high, a, b).*field;
}

}  // namespace

TEST(TableLookupCase3, SquareRootLawOffTheGridInCharge)
{
    auto table = root_table();
    for (double q : {60.0, 75.0, 90.0, 99.0})
        expect_law(table, 10, q, 150, 150);
}

TEST(TableLookupCase3, SquareRootLawOffTheGridInChargeAndEachOtherAxis)
{
    auto table = root_table();

    // First interval of the charge
    expect_law(table, 7.5, 60, 150, 150);
    expect_law(table, 10, 60, 100, 150);
    expect_law(table, 10, 60, 150, 100);

    // Last interval of every axis
    expect_law(table, 15, 90, 150, 150);
    expect_law(table, 10, 90, 225, 150);
    expect_law(table, 10, 90, 150, 225);
}

TEST(TableLookupCase3, SquareRootLawOffTheGridInEveryAxis)
{
    auto table = root_table();
    expect_law(table, 7.5, 60, 100, 100);
    expect_law(table, 15, 60, 75, 250);
    expect_law(table, 15, 90, 225, 225);
}

// Qcrit is 55.3 fC at 20 fF and 50/50 ps, so the first charge interval lies
// just above it. The ln Q rule misses the law there by several ps, far more
// than the tolerance above, and by more than the tolerance in the last
// interval as well.
TEST(TableLookupCase3, LogChargeRuleMissesTheLaw)
{
    auto table = root_table();
    struct Point {
        double load, q, a, b, low, high, miss_ps;
    };
    for (const Point& point : {Point{20, 60, 50, 50, 56, 68, 5}, Point{10, 90, 150, 150, 82, 100, 1e-3}}) {
        double law = law_width(point.load, point.q, point.a, point.b);
        double old = log_charge_blend(table, &Row::pw_ps, point.load, point.q, point.low, point.high,
                                      point.a, point.b);
        EXPECT_GT(std::abs(old - law), point.miss_ps) << point.q;

        auto result = lookup(table, "!A", point.load, point.q, point.a, point.b);
        ASSERT_TRUE(result.ok) << result.reason;
        EXPECT_NEAR(result.pw_ps, law, tolerance_ps);
    }
}

// The squared width is blended over every axis. Taking the square root at each
// load first and then blending the widths would miss the law off the load grid.
TEST(TableLookupCase3, SquaredWidthIsBlendedOverEveryAxis)
{
    auto table = root_table();
    double s = (60.0 - 56) / (68 - 56);
    auto root_at = [&](double load) {
        double low = row_at(table, load, 56, 50, 50).pw_ps, high = row_at(table, load, 68, 50, 50).pw_ps;
        return std::sqrt((1 - s) * low * low + s * high * high);
    };
    double per_load = (root_at(10) + root_at(20)) / 2;
    double law = law_width(15, 60, 50, 50);
    EXPECT_GT(std::abs(per_load - law), 1e-3);

    auto result = lookup(table, "!A", 15, 60, 50, 50);
    ASSERT_TRUE(result.ok) << result.reason;
    EXPECT_NEAR(result.pw_ps, law, tolerance_ps);
}

TEST(TableLookupCase3, GridNodeReturnsItsRowExactly)
{
    auto table = root_table();
    for (auto point : {std::array<double, 4>{5, 56, 50, 50}, {20, 100, 300, 300}, {10, 68, 150, 50}}) {
        const Row& row = row_at(table, point[0], point[1], point[2], point[3]);
        auto result = lookup(table, "!A", point[0], point[1], point[2], point[3]);
        ASSERT_TRUE(result.ok) << result.reason;
        EXPECT_EQ(result.pw_ps, row.pw_ps);
        EXPECT_EQ(result.t1_ps, row.t1_ps);
        EXPECT_EQ(result.t2_ps, row.t2_ps);
    }
}

// On the grid's load and taus, a cell that mixes Case 3 with Case 1 or 2 reads
// its one charge column by the monotone cubic in ln Q through the rows at 68, 82
// and 100 fC, since the Case 1 or 2 row ends the square-root law, and its
// crossings keep their ln Q midpoint; the all Case 3 cells beside it keep the
// law. Off the grid such a cell reads each column at the point's ratio of charge
// to Qcrit (TableLookupMixed).
TEST(TableLookupCase3, CellMixingCasesTakesTheCubicAlongItsColumn)
{
    for (const char* other : {"case2", "case1"}) {
        SCOPED_TRACE(other);
        auto table = root_table();
        for (auto& row : table.rows)
            if (row.load_ff == 20 && row.q_fc == 100)
                row.kase = other;

        auto alone = lookup(table, "!A", 20, 90, 150, 150);
        ASSERT_TRUE(alone.ok) << alone.reason;
        std::vector<double> x, y;
        for (double q : {68.0, 82.0, 100.0}) {
            x.push_back(std::log(q));
            y.push_back(row_at(table, 20, q, 150, 150).pw_ps);
        }
        double cubic = zoset::table::monotone_cubic(x, y, 1, std::log(90.0));
        EXPECT_NEAR(alone.pw_ps, cubic, tolerance_ps);
        double middle = (log_charge_blend(table, &Row::t1_ps, 20, 90, 82, 100, 150, 150) +
                         log_charge_blend(table, &Row::t2_ps, 20, 90, 82, 100, 150, 150)) /
                        2;
        EXPECT_NEAR(alone.t1_ps, middle - cubic / 2, tolerance_ps);
        EXPECT_NEAR(alone.t2_ps, middle + cubic / 2, tolerance_ps);
        EXPECT_GT(std::abs(alone.pw_ps - law_width(20, 90, 150, 150)), 1e-3);
        EXPECT_GT(std::abs(alone.pw_ps - log_charge_blend(table, &Row::pw_ps, 20, 90, 82, 100, 150, 150)), 1e-3);

        expect_law(table, 7.5, 90, 150, 150);
        expect_law(table, 15, 75, 150, 150);
    }
}

// Case 3 beside Case 4 spans Qcrit and stays refused
TEST(TableLookupCase3, CellBesideCase4IsRefused)
{
    auto table = root_table();
    for (auto& row : table.rows)
        if (row.q_fc == 56) {
            row.kase = "case4";
            row.glitch = false;
            row.t1_ps = row.t2_ps = std::numeric_limits<double>::quiet_NaN();
            row.pw_ps = 0;
        }
    auto result = lookup(table, "!A", 10, 60, 150, 150);
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.reason.find("spans Qcrit"), std::string::npos) << result.reason;
    expect_law(table, 10, 75, 150, 150);
}

// Lookups through one index against lookups through the table, on the square-root
// table and its mixed and Case 4 variants, at grid nodes, off the grid, outside
// each axis and in the band
TEST(TableLookupCase3, IndexAnswersEqualTheTables)
{
    std::vector<std::pair<std::string, Table>> tables = {{"case3", root_table()}};
    for (const char* other : {"case2", "case1"}) {
        auto mixed = root_table();
        for (auto& row : mixed.rows)
            if (row.load_ff == 20 && row.q_fc == 100)
                row.kase = other;
        tables.emplace_back(std::string("mixed with ") + other, mixed);
    }
    auto beside = root_table();
    for (auto& row : beside.rows)
        if (row.q_fc == 56) {
            row.kase = "case4";
            row.glitch = false;
            row.t1_ps = row.t2_ps = std::numeric_limits<double>::quiet_NaN();
            row.pw_ps = 0;
        }
    tables.emplace_back("beside case4", beside);

    const std::vector<double> point_loads = {5, 7.5, 10, 15, 20, 25};
    const std::vector<double> point_charges = {50, 56, 60, 68, 75, 82, 90, 100, 120};
    const std::vector<std::array<double, 2>> point_taus = {
        {50, 50}, {150, 150}, {100, 150}, {150, 225}, {75, 250}, {300, 300}};
    int answered = 0, answered_off_grid = 0, refused = 0, band = 0;
    for (const auto& [name, table] : tables) {
        const TableIndex index(table);
        for (double load : point_loads)
            for (double q : point_charges)
                for (auto [a, b] : point_taus) {
                    SCOPED_TRACE(name + ", " + std::to_string(load) + " fF, " + std::to_string(q) + " fC, " +
                                 std::to_string(a) + "/" + std::to_string(b) + " ps");
                    auto indexed = lookup(index, "!A", load, q, a, b);
                    zoset::test::expect_same_lookup(indexed, lookup(table, "!A", load, q, a, b));
                    bool on_grid = std::count(loads.begin(), loads.end(), load) &&
                                   std::count(charges.begin(), charges.end(), q) &&
                                   std::count(taus.begin(), taus.end(), a) && std::count(taus.begin(), taus.end(), b);
                    answered += indexed.ok;
                    answered_off_grid += indexed.ok && !on_grid;
                    refused += !indexed.ok;
                    band += indexed.band;
                }
    }
    EXPECT_GT(answered - answered_off_grid, 0);
    EXPECT_GT(answered_off_grid, 0);
    EXPECT_GT(refused, 0);
    EXPECT_GT(band, 0);
}

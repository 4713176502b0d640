// Lookup in grid cells that hold Case 1 or 2, alone or with other cases
#include "table/table.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <set>
#include <string>
#include <utility>
#include <vector>

using namespace zoset::table;

namespace {

const std::vector<double> loads = {5, 10, 20};
const std::vector<double> charges = {30, 45, 68, 100, 150};
const std::vector<double> taus = {50, 150, 300};
constexpr double tolerance_ps = 1e-9;

// Qcrit multilinear in load and the taus with cross terms, from 11.7 to 22.7 fC,
// so it differs at every corner and the grid interpolates it exactly
double critical_charge(double load, double a, double b)
{
    return 10 + 0.2 * load + 0.005 * a + 0.004 * b + 0.0004 * load * a + 0.00002 * a * b + 0.0003 * load * b;
}

// The same kind of Qcrit rising steeply with the load, from 9.5 to 36.7 fC
double steep_critical_charge(double load, double a, double b)
{
    return 1 + 1.6 * load + 0.004 * a + 0.003 * b + 0.0003 * load * a + 0.00001 * a * b + 0.0002 * load * b;
}

using Qcrit = std::function<double(double, double, double)>;

// Width and midpoint that depend on the ratio of charge to Qcrit alone, linear
// in its logarithm, so a column read at the point's ratio gives them exactly
double ratio_width(double ratio)
{
    return 60 + 40 * std::log(ratio);
}

double ratio_midpoint(double ratio)
{
    return 20 + 5 * std::log(ratio);
}

// A table of zs_inv_1 !A with no rows yet
Table empty_table()
{
    Table table;
    table.header.cell = "zs_inv_1";
    table.header.corner = "tt";
    table.header.delta = 0.005;
    table.header.drive = 1;
    table.header.mode_per_state["!A"] = "converged";
    return table;
}

// A row of that state, in the threshold band below 1.5 times Qcrit, in Case 3
// (or the middle case named) below case3_top times Qcrit and in Case 1 above,
// with the width and midpoint given at its ratio of charge to Qcrit
Row ratio_row(double load, double q, double a, double b, double qcrit, double case3_top,
              const std::function<double(double)>& width, const std::function<double(double)>& midpoint,
              const std::string& middle = "case3")
{
    Row row;
    row.cell = "zs_inv_1";
    row.state = "!A";
    row.output_level = 1;
    row.load_ff = load;
    row.q_fc = q;
    row.tau_alpha_ps = a;
    row.tau_beta_ps = b;
    row.qcrit_fc = qcrit;
    row.mode = "converged";
    row.glitch = true;
    double ratio = q / qcrit;
    row.kase = ratio < 1.5 ? "threshold" : ratio < case3_top ? middle : "case1";
    if (row.kase == "threshold") {
        row.t1_ps = row.t2_ps = row.pw_ps = std::nan("");
        return row;
    }
    row.pw_ps = width(ratio);
    row.t1_ps = midpoint(ratio) - row.pw_ps / 2;
    row.t2_ps = midpoint(ratio) + row.pw_ps / 2;
    return row;
}

Table ratio_table(double case3_top = 3.2, const Qcrit& qcrit = critical_charge, const std::string& middle = "case3")
{
    Table table = empty_table();
    for (double load : loads)
        for (double q : charges)
            for (double a : taus)
                for (double b : taus)
                    table.rows.push_back(ratio_row(load, q, a, b, qcrit(load, a, b), case3_top, ratio_width,
                                                   ratio_midpoint, middle));
    return table;
}

// The cases at the corners of the grid cell that holds the point
std::set<std::string> cell_cases(const Table& table, double load, double q, double a, double b)
{
    auto bracket = [](const std::vector<double>& axis, double value) {
        auto upper = std::upper_bound(axis.begin(), axis.end(), value);
        if (upper == axis.end())
            --upper;
        return std::pair{*(upper - 1), *upper};
    };
    auto [l0, l1] = bracket(loads, load);
    auto [q0, q1] = bracket(charges, q);
    auto [a0, a1] = bracket(taus, a);
    auto [b0, b1] = bracket(taus, b);
    std::set<std::string> cases;
    for (const auto& row : table.rows)
        if ((row.load_ff == l0 || row.load_ff == l1) && (row.q_fc == q0 || row.q_fc == q1) &&
            (row.tau_alpha_ps == a0 || row.tau_alpha_ps == a1) && (row.tau_beta_ps == b0 || row.tau_beta_ps == b1))
            cases.insert(row.kase);
    return cases;
}

void expect_ratio_law(const Table& table, double load, double q, double a, double b,
                      const std::set<std::string>& cases = {"case1", "case3"})
{
    SCOPED_TRACE(std::to_string(load) + " fF, " + std::to_string(q) + " fC, " + std::to_string(a) + "/" +
                 std::to_string(b) + " ps");
    ASSERT_EQ(cell_cases(table, load, q, a, b), cases);
    auto result = lookup(table, "!A", load, q, a, b);
    ASSERT_TRUE(result.ok) << result.reason;
    double ratio = q / critical_charge(load, a, b);
    EXPECT_NEAR(result.pw_ps, ratio_width(ratio), tolerance_ps);
    EXPECT_NEAR(result.t1_ps, ratio_midpoint(ratio) - ratio_width(ratio) / 2, tolerance_ps);
    EXPECT_NEAR(result.t2_ps, ratio_midpoint(ratio) + ratio_width(ratio) / 2, tolerance_ps);
}

}  // namespace

// Each (load, tau) corner is read at the point's ratio of charge to Qcrit, so a
// width that depends on that ratio alone comes back exactly, off the grid in
// every axis and in the last interval of each
TEST(TableLookupMixed, WidthFollowsTheRatioOfChargeToQcrit)
{
    auto table = ratio_table();
    expect_ratio_law(table, 7.5, 50, 100, 100);
    expect_ratio_law(table, 15, 50, 100, 100);
    expect_ratio_law(table, 7.5, 50, 225, 100);
    expect_ratio_law(table, 7.5, 50, 100, 225);
    expect_ratio_law(table, 15, 70, 225, 225);
}

// The former rule, linear in ln Q at a fixed load and taus, misses the same law
// by 2 ps where Qcrit rises steeply across the cell
TEST(TableLookupMixed, LogChargeAtFixedCornersMissesTheRatioLaw)
{
    auto table = ratio_table(3.2, steep_critical_charge);
    double load = 15, q = 80, a = 100, b = 100;
    ASSERT_EQ(cell_cases(table, load, q, a, b), (std::set<std::string>{"case1", "case3"}));
    double s = std::log(q / 68) / std::log(100.0 / 68);
    double old = 0;
    for (double l : {10.0, 20.0})
        for (double ta : {50.0, 150.0})
            for (double tb : {50.0, 150.0}) {
                double qcrit = steep_critical_charge(l, ta, tb);
                old += 0.125 * ((1 - s) * ratio_width(68 / qcrit) + s * ratio_width(100 / qcrit));
            }
    double law = ratio_width(q / steep_critical_charge(load, a, b));
    EXPECT_GT(std::abs(old - law), 2.0);
    auto result = lookup(table, "!A", load, q, a, b);
    ASSERT_TRUE(result.ok) << result.reason;
    EXPECT_NEAR(result.pw_ps, law, tolerance_ps);
}

// Two loads with Qcrit 10 and 30 fC at one pulse shape, rows in the band below
// 1.5 times Qcrit, Case 3 below 3 times and Case 1 above. At 18 fF (Qcrit 26 fC)
// and 46 fC the 10 fF column is read at 17.69 fC, between its threshold row at
// 12 fC and its Case 3 row at 20 fC, so it takes the square-root law from its
// own Qcrit. The 20 fF column is read at 53.08 fC between two Case 3 rows, with
// the squared width linear in Q. By hand from the rows.
TEST(TableLookupMixed, ColumnsAboveTheBandAndInCase3TakeTheSquareRootLaw)
{
    Table table = empty_table();
    auto width_at = [](double load, double q) { return 30 + 2 * load + 0.7 * q; };
    for (double load : {10.0, 20.0})
        for (double q : {12.0, 20.0, 30.0, 45.0, 68.0, 100.0}) {
            double qcrit = load == 10 ? 10 : 30;
            auto width = [&](double) { return width_at(load, q); };
            auto midpoint = [&](double) { return 5 + width_at(load, q) / 2; };
            table.rows.push_back(ratio_row(load, q, 100, 100, qcrit, 3, width, midpoint));
        }
    double q = 46;
    double low_column = width_at(10, 20) * std::sqrt((q * 10 / 26 - 10) / (20 - 10.0));
    double s = (q * 30 / 26 - 45) / (68 - 45.0);
    double high_column =
        std::sqrt((1 - s) * width_at(20, 45) * width_at(20, 45) + s * width_at(20, 68) * width_at(20, 68));
    double expected = 0.2 * low_column + 0.8 * high_column;
    EXPECT_NEAR(expected, 97.1696, 1e-4);

    auto result = lookup(table, "!A", 18, q, 100, 100);
    ASSERT_TRUE(result.ok) << result.reason;
    EXPECT_NEAR(result.pw_ps, expected, tolerance_ps);
    EXPECT_NEAR(result.t2_ps - result.t1_ps, expected, tolerance_ps);
}

// A column whose aligned charge leaves the grid gives no width in a cell whose
// corners lie in more than one case, Case 1 with Case 3 or with Case 2, and the
// answer points to the estimate while it keeps the Qcrit
TEST(TableLookupMixed, AlignedChargeOutsideTheGridIsRefused)
{
    for (const char* middle : {"case3", "case2"}) {
        SCOPED_TRACE(middle);
        auto table = ratio_table(6.0, critical_charge, middle);
        double load = 11, a = 225, b = 225, q = 120;
        ASSERT_EQ(cell_cases(table, load, q, a, b), (std::set<std::string>{"case1", middle}));
        auto result = lookup(table, "!A", load, q, a, b);
        EXPECT_FALSE(result.ok);
        EXPECT_TRUE(std::isnan(result.pw_ps));
        EXPECT_NE(result.reason.find("more than one case"), std::string::npos) << result.reason;
        EXPECT_NE(result.reason.find("outside the grid"), std::string::npos) << result.reason;
        EXPECT_NE(result.reason.find("zoset estimate"), std::string::npos) << result.reason;
        EXPECT_NEAR(result.qcrit_fc, critical_charge(load, a, b), 1e-9);
    }
}

// A grid node returns its row exactly in a mixed cell as well
TEST(TableLookupMixed, GridNodeReturnsItsRowExactly)
{
    auto table = ratio_table();
    for (const auto& row : table.rows) {
        if (!(row.load_ff == 10 && row.tau_alpha_ps == 150 && row.tau_beta_ps == 50 && row.kase != "threshold"))
            continue;
        auto result = lookup(table, "!A", row.load_ff, row.q_fc, row.tau_alpha_ps, row.tau_beta_ps);
        ASSERT_TRUE(result.ok) << result.reason;
        EXPECT_NEAR(result.pw_ps, row.pw_ps, tolerance_ps);
        EXPECT_NEAR(result.t1_ps, row.t1_ps, tolerance_ps);
        EXPECT_NEAR(result.t2_ps, row.t2_ps, tolerance_ps);
    }
}

// A cell whose corners are Case 1 and Case 2 holds the knee where the clamp takes
// over, and is read like one that holds Case 3: the ratio law comes back exactly,
// off the grid in every axis and in the last interval of each
TEST(TableLookupMixed, CaseOneAndTwoCellFollowsTheRatioOfChargeToQcrit)
{
    auto table = ratio_table(3.2, critical_charge, "case2");
    const std::set<std::string> cases = {"case1", "case2"};
    expect_ratio_law(table, 7.5, 50, 100, 100, cases);
    expect_ratio_law(table, 15, 50, 100, 100, cases);
    expect_ratio_law(table, 7.5, 50, 225, 100, cases);
    expect_ratio_law(table, 7.5, 50, 100, 225, cases);
    expect_ratio_law(table, 15, 70, 225, 225, cases);
}

// A cell whose corners are all Case 1, at 15 fF, 148 fC and 225/225 ps (Qcrit
// 18.4 fC), is read at the ratio where it can be; here the ratio takes the
// column of 20 fF and 300/300 ps (Qcrit 22.7 fC) to 182.6 fC, past the grid's
// 150 fC, so every column is read at 148 fC instead. With weight 1/8 at each
// corner the width is 60 + 40 ln 148 - 5 (the sum of ln Qcrit over the corners),
// 143.7195 ps, and the midpoint 20 + 5 ln 148 - (5/8) times that sum, 30.4649 ps.
// The ratio law would give 143.3945 ps. By hand from the corners' Qcrit.
TEST(TableLookupMixed, OneCaseCellReadsItsColumnsAtThePointsChargeWhereTheRatioLeavesTheGrid)
{
    auto table = ratio_table(1.5);
    double load = 15, q = 148, a = 225, b = 225;
    ASSERT_EQ(cell_cases(table, load, q, a, b), (std::set<std::string>{"case1"}));
    double logs = 0;
    for (double l : {10.0, 20.0})
        for (double ta : {150.0, 300.0})
            for (double tb : {150.0, 300.0})
                logs += std::log(critical_charge(l, ta, tb));
    double width = 60 + 40 * std::log(q) - 5 * logs;
    double middle = 20 + 5 * std::log(q) - 0.625 * logs;
    EXPECT_NEAR(width, 143.7195, 1e-4);
    EXPECT_NEAR(middle, 30.4649, 1e-4);
    EXPECT_NEAR(ratio_width(q / critical_charge(load, a, b)), 143.3945, 1e-4);

    auto result = lookup(table, "!A", load, q, a, b);
    ASSERT_TRUE(result.ok) << result.reason;
    EXPECT_NEAR(result.pw_ps, width, tolerance_ps);
    EXPECT_NEAR(result.t1_ps, middle - width / 2, tolerance_ps);
    EXPECT_NEAR(result.t2_ps, middle + width / 2, tolerance_ps);

    // One step lower in charge the ratio keeps every column in the grid, and the law holds
    expect_ratio_law(table, load, 120, a, b, {"case1"});
}

// One column across the knee: Case 3 rows at 50 and 68 fC, Case 2 at 100 fC and
// Case 1 at 150 and 220 fC, widths 200, 260, 320, 350 and 365 ps. The secants in
// ln Q are 155.57, 73.99 and 39.12 ps from 68 fC up, so the slopes at 100 and
// 150 fC are their weighted harmonic means, 100.58 and 51.07 ps, and at 120 fC
// (t = ln 1.2 / ln 1.5 = 0.44966) the cubic gives 335.9924 ps, where the straight
// line in ln Q gives 333.4898 ps. The midpoint stays linear in ln Q. By hand from
// the rows.
TEST(TableLookupMixed, ColumnAcrossTheKneeTakesTheMonotoneCubic)
{
    Table table = empty_table();
    const std::vector<std::pair<double, double>> column = {{50, 200}, {68, 260}, {100, 320}, {150, 350}, {220, 365}};
    for (auto [q, w] : column) {
        auto width = [w = w](double) { return w; };
        auto midpoint = [w = w](double) { return 5 + w / 2; };
        Row row = ratio_row(10, q, 100, 100, 30, 3, width, midpoint);
        row.kase = q < 100 ? "case3" : q == 100 ? "case2" : "case1";
        table.rows.push_back(row);
    }
    double t = std::log(1.2) / std::log(1.5);
    EXPECT_NEAR(t, 0.44966, 1e-5);
    double middle = (1 - t) * (5 + 320 / 2.0) + t * (5 + 350 / 2.0);

    auto result = lookup(table, "!A", 10, 120, 100, 100);
    ASSERT_TRUE(result.ok) << result.reason;
    EXPECT_NEAR(result.pw_ps, 335.9924, 1e-4);
    EXPECT_NEAR(result.t1_ps, middle - result.pw_ps / 2, tolerance_ps);
    EXPECT_NEAR(result.t2_ps, middle + result.pw_ps / 2, tolerance_ps);
    EXPECT_FALSE(result.past_rating);

    // The cubic reads the row at 220 fC for its slope at 150 fC, so that row's
    // rating flag reaches the answer; the Case 3 interval below reads only its own rows
    for (auto& row : table.rows)
        row.past_rating = row.q_fc == 220;
    EXPECT_TRUE(lookup(table, "!A", 10, 120, 100, 100).past_rating);
    auto below = lookup(table, "!A", 10, 60, 100, 100);
    ASSERT_TRUE(below.ok) << below.reason;
    EXPECT_FALSE(below.past_rating);
}

// Lookup in grid cells that mix Case 3 with Case 1 or 2
#include "table/table.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <set>
#include <string>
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
    table.header.mode_per_state["!A"] = "converged";
    return table;
}

// A row of that state, in the threshold band below 1.5 times Qcrit, in Case 3
// below case3_top times Qcrit and in Case 1 above, with the width and midpoint
// given at its ratio of charge to Qcrit
Row ratio_row(double load, double q, double a, double b, double qcrit, double case3_top,
              const std::function<double(double)>& width, const std::function<double(double)>& midpoint)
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
    row.kase = ratio < 1.5 ? "threshold" : ratio < case3_top ? "case3" : "case1";
    if (row.kase == "threshold") {
        row.t1_ps = row.t2_ps = row.pw_ps = std::nan("");
        return row;
    }
    row.pw_ps = width(ratio);
    row.t1_ps = midpoint(ratio) - row.pw_ps / 2;
    row.t2_ps = midpoint(ratio) + row.pw_ps / 2;
    return row;
}

Table ratio_table(double case3_top = 3.2, const Qcrit& qcrit = critical_charge)
{
    Table table = empty_table();
    for (double load : loads)
        for (double q : charges)
            for (double a : taus)
                for (double b : taus)
                    table.rows.push_back(ratio_row(load, q, a, b, qcrit(load, a, b), case3_top, ratio_width,
                                                   ratio_midpoint));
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

void expect_ratio_law(const Table& table, double load, double q, double a, double b)
{
    SCOPED_TRACE(std::to_string(load) + " fF, " + std::to_string(q) + " fC, " + std::to_string(a) + "/" +
                 std::to_string(b) + " ps");
    ASSERT_EQ(cell_cases(table, load, q, a, b), (std::set<std::string>{"case1", "case3"}));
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

// A column whose aligned charge leaves the grid gives no width, and the answer
// points to the estimate while it keeps the Qcrit
TEST(TableLookupMixed, AlignedChargeOutsideTheGridIsRefused)
{
    auto table = ratio_table(6.0);
    double load = 11, a = 225, b = 225, q = 120;
    ASSERT_EQ(cell_cases(table, load, q, a, b), (std::set<std::string>{"case1", "case3"}));
    auto result = lookup(table, "!A", load, q, a, b);
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(std::isnan(result.pw_ps));
    EXPECT_NE(result.reason.find("outside the grid"), std::string::npos) << result.reason;
    EXPECT_NE(result.reason.find("zoset estimate"), std::string::npos) << result.reason;
    EXPECT_NEAR(result.qcrit_fc, critical_charge(load, a, b), 1e-9);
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

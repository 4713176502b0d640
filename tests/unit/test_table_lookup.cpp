#include "table/table.hpp"

#include "same_lookup.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

using namespace zoset::table;

namespace {

const std::vector<double> loads = {5, 10, 20};
const std::vector<double> charges = {10, 100, 1000};
const std::vector<double> taus = {50, 150, 300};
constexpr double none = std::numeric_limits<double>::quiet_NaN();

double critical_charge(double load, double a, double b)
{
    return 1 + 0.0531 * load + 0.00217 * a + 0.00433 * b + 0.000113 * load * a +
           0.0000071 * a * b;
}

// The log10 of the ratio of charge to Qcrit; u is log10 of the charge
double log_ratio(double load, double u, double a, double b)
{
    return u - std::log10(critical_charge(load, a, b));
}

// Width and midpoint of the crossings: a part multilinear in load and the taus
// with cross terms, so every corner differs, and a part linear in the log of the
// ratio of charge to Qcrit. A Case 1 or 2 cell reads each (load, tau) column at
// the point's ratio along the charge, which gives both exactly off the grid; a
// Case 3 cell follows the square-root law instead (TableLookupCase3).
double width(double load, double u, double a, double b)
{
    return 20 + 0.73 * load + 31.3 * log_ratio(load, u, a, b) + 0.137 * a + 0.291 * b + 0.0113 * load * a +
           0.00071 * a * b;
}

double midpoint(double load, double u, double a, double b)
{
    return 10 + 0.21 * load + 3.7 * log_ratio(load, u, a, b) + 0.011 * a + 0.031 * b + 0.0013 * load * b;
}

double first_crossing(double load, double u, double a, double b)
{
    return midpoint(load, u, a, b) - width(load, u, a, b) / 2;
}

// A second state's Qcrit, the first's plus a plane that changes sign inside
// the grid, so the least state changes between corners of some grid cells
double other_critical_charge(double load, double a, double b)
{
    return critical_charge(load, a, b) + 0.02 * (12 - load) + 0.001 * (220 - a) - 0.001 * (b - 100);
}

// Every row in one case
Table smooth_table(const std::string& kase = "case1")
{
    Table table;
    table.header.cell = "zs_inv_1";
    table.header.corner = "tt";
    table.header.delta = 0.02;
    table.header.drive = 1;
    table.header.mode_per_state["!A"] = "converged";
    for (double load : loads)
        for (std::size_t i = 0; i < charges.size(); ++i)
            for (double a : taus)
                for (double b : taus) {
                    double u = i + 1.0;
                    Row row;
                    row.cell = "zs_inv_1";
                    row.state = "!A";
                    row.output_level = 1;
                    row.load_ff = load;
                    row.q_fc = charges[i];
                    row.tau_alpha_ps = a;
                    row.tau_beta_ps = b;
                    row.kase = kase;
                    row.glitch = true;
                    row.t1_ps = first_crossing(load, u, a, b);
                    row.pw_ps = width(load, u, a, b);
                    row.t2_ps = row.t1_ps + row.pw_ps;
                    row.qcrit_fc = critical_charge(load, a, b);
                    row.mode = "converged";
                    table.rows.push_back(row);
                }
    return table;
}

Row& row_at(Table& table, double load, double q, double a, double b)
{
    for (auto& row : table.rows)
        if (row.load_ff == load && row.q_fc == q && row.tau_alpha_ps == a && row.tau_beta_ps == b)
            return row;
    throw std::logic_error("no such row");
}

// smooth_table with the state A added, its Qcrit the other one. Swapped, the
// two states exchange their Qcrits.
Table two_state_table(bool swapped)
{
    Table table = smooth_table();
    table.header.mode_per_state["A"] = "node";
    std::vector<Row> added;
    for (Row row : table.rows) {
        row.state = "A";
        row.output_level = 0;
        row.mode = "node";
        row.qcrit_fc = other_critical_charge(row.load_ff, row.tau_alpha_ps, row.tau_beta_ps);
        added.push_back(row);
    }
    table.rows.insert(table.rows.end(), added.begin(), added.end());
    if (swapped)
        for (auto& row : table.rows)
            row.qcrit_fc = row.state == "!A"
                               ? other_critical_charge(row.load_ff, row.tau_alpha_ps, row.tau_beta_ps)
                               : critical_charge(row.load_ff, row.tau_alpha_ps, row.tau_beta_ps);
    return table;
}

void expect_figures(const Lookup& result, double pw, double t1, double qcrit)
{
    ASSERT_TRUE(result.ok) << result.reason;
    EXPECT_TRUE(result.glitch);
    EXPECT_NEAR(result.pw_ps, pw, 1e-9);
    EXPECT_NEAR(result.t1_ps, t1, 1e-9);
    EXPECT_NEAR(result.t2_ps, t1 + pw, 1e-9);
    EXPECT_NEAR(result.qcrit_fc, qcrit, 1e-9);
}

// The lookup against the law of the table's rows at the point
void expect_law(const Table& table, double load, double q, double a, double b)
{
    SCOPED_TRACE(std::to_string(load) + " fF, " + std::to_string(q) + " fC, " + std::to_string(a) + "/" +
                 std::to_string(b) + " ps");
    double u = std::log10(q);
    expect_figures(lookup(table, "!A", load, q, a, b), width(load, u, a, b), first_crossing(load, u, a, b),
                   critical_charge(load, a, b));
}

// A refused width keeps the Qcrit of its load and taus where the grid holds them
void expect_refused(const Lookup& result, const std::string& cause, double qcrit = none, bool hint = true)
{
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.reason.find(cause), std::string::npos) << result.reason;
    EXPECT_EQ(result.reason.find("zoset estimate") != std::string::npos, hint) << result.reason;
    EXPECT_TRUE(std::isnan(result.pw_ps));
    EXPECT_TRUE(std::isnan(result.t1_ps));
    EXPECT_TRUE(std::isnan(result.t2_ps));
    if (std::isnan(qcrit))
        EXPECT_TRUE(std::isnan(result.qcrit_fc));
    else
        EXPECT_NEAR(result.qcrit_fc, qcrit, 1e-9);
}

}  // namespace

// Case 1 and Case 2 cells, each (load, tau) column read at the point's ratio of charge to Qcrit
TEST(TableLookup, OffTheGridInEveryAxisInTheFirstCell)
{
    for (const char* kase : {"case1", "case2"}) {
        SCOPED_TRACE(kase);
        auto table = smooth_table(kase);
        expect_law(table, 7.5, std::sqrt(1000.0), 100, 100);
        EXPECT_NEAR(critical_charge(7.5, 100, 100), 2.204, 1e-9);
    }
}

TEST(TableLookup, OffTheGridInEveryAxisInTheLastInterval)
{
    for (const char* kase : {"case1", "case2"}) {
        SCOPED_TRACE(kase);
        auto table = smooth_table(kase);
        expect_law(table, 15, std::sqrt(1e5), 225, 225);
        EXPECT_NEAR(critical_charge(15, 225, 225), 3.9998125, 1e-9);
    }
}

TEST(TableLookup, OffTheGridInEachAxisAloneInTheLastInterval)
{
    for (const char* kase : {"case1", "case2"}) {
        SCOPED_TRACE(kase);
        auto table = smooth_table(kase);
        expect_law(table, 15, 100, 150, 150);
        expect_law(table, 10, std::sqrt(1e5), 150, 150);
        expect_law(table, 10, 100, 225, 150);
        expect_law(table, 10, 100, 150, 225);
    }
}

TEST(TableLookup, ChargeIsInterpolatedInLogQ)
{
    // 55 fC is the linear midpoint of 10 and 100 fC, not the midpoint in ln Q
    for (const char* kase : {"case1", "case2"}) {
        SCOPED_TRACE(kase);
        auto table = smooth_table(kase);
        auto result = lookup(table, "!A", 10, 55, 150, 150);
        ASSERT_TRUE(result.ok) << result.reason;
        double u = 1 + std::log(5.5) / std::log(10.0);
        EXPECT_NEAR(result.pw_ps, width(10, u, 150, 150), 1e-9);
    }
}

TEST(TableLookup, GridNodeReturnsItsRowExactly)
{
    for (const char* kase : {"case1", "case2", "case3"}) {
        SCOPED_TRACE(kase);
        auto table = smooth_table(kase);
        for (auto point : {std::array<double, 4>{10, 100, 150, 150}, {20, 1000, 300, 300},
                           {5, 10, 50, 50}, {5, 1000, 300, 50}}) {
            const Row& row = row_at(table, point[0], point[1], point[2], point[3]);
            auto result = lookup(table, "!A", point[0], point[1], point[2], point[3]);
            ASSERT_TRUE(result.ok) << result.reason;
            EXPECT_EQ(result.pw_ps, row.pw_ps);
            EXPECT_EQ(result.t1_ps, row.t1_ps);
            EXPECT_EQ(result.t2_ps, row.t2_ps);
            EXPECT_EQ(result.qcrit_fc, row.qcrit_fc);
            EXPECT_EQ(result.glitch, row.glitch);
        }
    }
}

TEST(TableLookup, CellReachingIntoTheBandIsRefused)
{
    auto table = smooth_table();
    for (double a : taus)
        for (double b : taus) {
            Row& row = row_at(table, 20, 100, a, b);
            row.kase = "threshold";
            row.t1_ps = row.t2_ps = row.pw_ps = none;
        }

    expect_refused(lookup(table, "!A", 15, 300, 225, 225), "threshold band", 3.9998125);
    expect_refused(lookup(table, "!A", 15, 30, 100, 100), "threshold band",
                   critical_charge(15, 100, 100));
    expect_refused(lookup(table, "!A", 20, 100, 150, 150), "threshold band",
                   critical_charge(20, 150, 150));

    // Cells beside the band, and a face whose band corners have no weight
    EXPECT_TRUE(lookup(table, "!A", 7.5, 300, 225, 225).ok);
    double u = std::log10(300.0);
    expect_figures(lookup(table, "!A", 10, 300, 225, 100), width(10, u, 225, 100),
                   first_crossing(10, u, 225, 100), critical_charge(10, 225, 100));
}

TEST(TableLookup, CellAcrossQcritIsRefused)
{
    auto table = smooth_table();
    for (auto& row : table.rows)
        if (row.q_fc == 10) {
            row.kase = "case4";
            row.glitch = false;
            row.t1_ps = row.t2_ps = none;
            row.pw_ps = 0;
        }

    expect_refused(lookup(table, "!A", 7.5, 30, 100, 100), "spans Qcrit", 2.204);

    auto below = lookup(table, "!A", 7.5, 10, 100, 100);
    ASSERT_TRUE(below.ok) << below.reason;
    EXPECT_FALSE(below.glitch);
    EXPECT_EQ(below.pw_ps, 0);
    EXPECT_TRUE(std::isnan(below.t1_ps));
    EXPECT_TRUE(std::isnan(below.t2_ps));
    EXPECT_NEAR(below.qcrit_fc, critical_charge(7.5, 100, 100), 1e-9);

    EXPECT_TRUE(lookup(table, "!A", 7.5, 300, 100, 100).ok);
}

TEST(TableLookup, CellWithARefusedPointIsRefused)
{
    auto table = smooth_table();
    Row& row = row_at(table, 20, 1000, 300, 300);
    row.kase = "refused";
    row.glitch = false;
    row.t1_ps = row.t2_ps = row.pw_ps = row.qcrit_fc = none;

    expect_refused(lookup(table, "!A", 15, 300, 225, 225), "refused point", 3.9998125);
    expect_refused(lookup(table, "!A", 20, 1000, 300, 300), "refused point", 5.329);

    // Qcrit of that corner comes from the other charges
    auto result = lookup(table, "!A", 15, 300, 225, 100);
    ASSERT_TRUE(result.ok) << result.reason;
    EXPECT_NEAR(result.qcrit_fc, critical_charge(15, 225, 100), 1e-9);
}

TEST(TableLookup, OutsideEachAxisIsRefused)
{
    auto table = smooth_table();
    const double up = std::numeric_limits<double>::infinity();

    EXPECT_TRUE(lookup(table, "!A", 20, 1000, 300, 300).ok);
    expect_refused(lookup(table, "!A", std::nextafter(20.0, up), 1000, 300, 300),
                   "load");
    expect_refused(lookup(table, "!A", 20, std::nextafter(1000.0, up), 300, 300),
                   "charge", 5.329);
    expect_refused(lookup(table, "!A", 20, 1000, std::nextafter(300.0, up), 300),
                   "tau_alpha");
    expect_refused(lookup(table, "!A", 20, 1000, 300, std::nextafter(300.0, up)),
                   "tau_beta");

    expect_refused(lookup(table, "!A", std::nextafter(5.0, 0.0), 100, 150, 150), "load");
    expect_refused(lookup(table, "!A", 10, std::nextafter(10.0, 0.0), 150, 150), "charge",
                   critical_charge(10, 150, 150));
    expect_refused(lookup(table, "!A", 10, 100, 150, none), "tau_beta is not a number", none, false);
}

TEST(TableLookup, UnknownStateIsRefused)
{
    auto table = smooth_table();
    expect_refused(lookup(table, "A", 10, 100, 150, 150), "zs_inv_1 has no input state 'A' (its states are !A)",
                   none, false);
}

TEST(TableLookup, IncompleteGridIsRefused)
{
    auto table = smooth_table();
    table.rows.erase(table.rows.begin() + 40);
    expect_refused(lookup(table, "!A", 7.5, 30, 100, 100), "not a full grid");
}

TEST(TableLookup, GateQcritOfAOneStateTableIsTheStatesOwn)
{
    auto table = smooth_table();
    auto result = lookup(table, "!A", 15, std::sqrt(1e5), 225, 225);
    ASSERT_TRUE(result.ok) << result.reason;
    EXPECT_EQ(result.gate_qcrit_fc, result.qcrit_fc);
    EXPECT_EQ(result.gate_state, "!A");
    EXPECT_TRUE(result.gate_missing.empty());
}

// Each state is interpolated on its own and the least taken at the point, with
// the states' Qcrits in both orders. Every point but the first lies in a grid
// cell whose least state changes between its corners.
TEST(TableLookup, GateQcritOffTheGridInEachAxis)
{
    struct Case {
        double load, a, b;
        const char* least;   // unswapped
    };
    const std::vector<Case> cases = {
        {7.5, 100, 100, "!A"},   // every axis, first interval
        {15, 150, 150, "A"},    // load, last interval
        {15, 50, 150, "!A"},     // load, last interval
        {10, 225, 150, "A"},    // tau_alpha, last interval
        {10, 150, 225, "A"},    // tau_beta, last interval
        {15, 225, 225, "A"},    // every axis, last interval
        {15, 100, 225, "A"},
    };
    for (bool swapped : {false, true}) {
        auto table = two_state_table(swapped);
        for (const auto& point : cases) {
            SCOPED_TRACE(std::to_string(point.load) + " fF, " + std::to_string(point.a) + "/" +
                         std::to_string(point.b) + " ps" + (swapped ? ", swapped" : ""));
            double first = critical_charge(point.load, point.a, point.b);
            double second = other_critical_charge(point.load, point.a, point.b);
            double own_a0 = swapped ? second : first;
            std::string least = point.least;
            if (swapped)
                least = least == "!A" ? "A" : "!A";

            for (const std::string state : {"!A", "A"}) {
                auto result = lookup(table, state, point.load, std::sqrt(1e5), point.a, point.b);
                ASSERT_TRUE(result.ok) << result.reason;
                EXPECT_NEAR(result.qcrit_fc, state == "!A" ? own_a0 : first + second - own_a0, 1e-9);
                EXPECT_NEAR(result.gate_qcrit_fc, std::min(first, second), 1e-9);
                EXPECT_EQ(result.gate_state, least);
                EXPECT_TRUE(result.gate_missing.empty());
            }
        }
    }
}

// Design review row 7 in a lookup: the least state left out of the table
TEST(TableLookup, GateQcritWithALeftOutStateIsIncomplete)
{
    auto table = two_state_table(false);
    table.rows.erase(std::remove_if(table.rows.begin(), table.rows.end(),
                                    [](const Row& row) { return row.state == "A"; }),
                     table.rows.end());
    table.header.mode_per_state.erase("A");
    for (auto& row : table.rows)
        row.gate_missing = {"A"};

    auto result = lookup(table, "!A", 15, std::sqrt(1e5), 225, 225);
    ASSERT_TRUE(result.ok) << result.reason;
    EXPECT_TRUE(std::isnan(result.gate_qcrit_fc));
    EXPECT_TRUE(result.gate_state.empty());
    EXPECT_NEAR(result.served_min_qcrit_fc, critical_charge(15, 225, 225), 1e-9);
    EXPECT_GT(result.served_min_qcrit_fc, other_critical_charge(15, 225, 225));
    EXPECT_EQ(result.served_min_state, "!A");
    EXPECT_EQ(result.gate_missing, std::vector<std::string>{"A"});

    // The left-out state itself is refused with the note that estimate answers it unproved
    auto left_out = lookup(table, "A", 15, std::sqrt(1e5), 225, 225);
    EXPECT_FALSE(left_out.ok);
    EXPECT_EQ(left_out.reason, "A is left out of the table of zs_inv_1, and `zoset estimate` answers it unproved");
}

// Values that no point can take are refused without naming estimate, which refuses them too
TEST(TableLookup, ImpossibleValuesGetNoHint)
{
    auto table = smooth_table();
    EXPECT_EQ(lookup(table, "!A", -5, 30, 100, 100).reason, "load -5 fF is negative");
    EXPECT_EQ(lookup(table, "!A", 7.5, 0, 100, 100).reason, "charge 0 fC is not positive");
    EXPECT_EQ(lookup(table, "!A", 7.5, 30, -1, 100).reason, "tau_alpha -1 ps is not positive");
    EXPECT_EQ(lookup(table, "!A", 7.5, 30, 100, 0).reason, "tau_beta 0 ps is not positive");
    auto outside = lookup(table, "!A", 1000, 30, 100, 100);
    EXPECT_NE(outside.reason.find("so use `zoset estimate` for this point"), std::string::npos) << outside.reason;
}

// A refused width keeps the gate's Qcrit, and a state whose rows can't give a
// Qcrit leaves the gate's figure out
TEST(TableLookup, GateQcritBesideARefusalAndABrokenState)
{
    auto table = two_state_table(false);
    auto beyond = lookup(table, "!A", 15, 2000, 225, 225);
    EXPECT_FALSE(beyond.ok);
    EXPECT_NEAR(beyond.gate_qcrit_fc, other_critical_charge(15, 225, 225), 1e-9);
    EXPECT_EQ(beyond.gate_state, "A");

    auto outside = lookup(table, "!A", 25, 100, 225, 225);
    EXPECT_FALSE(outside.ok);
    EXPECT_TRUE(std::isnan(outside.gate_qcrit_fc));
    EXPECT_TRUE(outside.gate_state.empty());

    table.rows.pop_back();
    auto broken = lookup(table, "!A", 15, 300, 225, 225);
    ASSERT_TRUE(broken.ok) << broken.reason;
    EXPECT_NEAR(broken.qcrit_fc, critical_charge(15, 225, 225), 1e-9);
    EXPECT_TRUE(std::isnan(broken.gate_qcrit_fc));
    EXPECT_TRUE(broken.gate_state.empty());
}

TEST(TableLookup, BandIsFlaggedAroundTheInterpolatedQcrit)
{
    // Every Qcrit 50 fC and delta 4%, so e = 2 fC and the band spans 48 to 70 fC
    auto table = smooth_table("case3");
    for (auto& row : table.rows)
        row.qcrit_fc = 50;
    table.header.delta = 0.04;
    table.header.drive = 1;

    for (double q : {48.0, 60.0, 70.0})
        EXPECT_TRUE(lookup(table, "!A", 7.5, q, 100, 100).band) << q;
    for (double q : {47.9, 70.1, 500.0})
        EXPECT_FALSE(lookup(table, "!A", 7.5, q, 100, 100).band) << q;

    // A refused point keeps its flag
    auto marked = table;
    for (auto& row : marked.rows)
        if (row.q_fc == 100) {
            row.kase = "threshold";
            row.t1_ps = row.t2_ps = row.pw_ps = none;
        }
    auto refused = lookup(marked, "!A", 7.5, 60, 100, 100);
    EXPECT_FALSE(refused.ok);
    EXPECT_TRUE(refused.band);

    // The band covers no Case 1 or Case 2 point
    for (auto& row : table.rows)
        row.kase = row.q_fc == 10 ? "case2" : "case1";
    EXPECT_FALSE(lookup(table, "!A", 7.5, 60, 100, 100).band);
    for (auto& row : table.rows)
        if (row.q_fc == 10 && row.load_ff == 5)
            row.kase = "case3";
    EXPECT_TRUE(lookup(table, "!A", 7.5, 60, 100, 100).band);
}

// Lookups through one index against lookups through the table, on the tables
// above and their refusing and band variants, at grid nodes, off the grid,
// outside each axis and in the band
TEST(TableLookup, IndexAnswersEqualTheTables)
{
    std::vector<std::pair<std::string, Table>> tables;
    for (const char* kase : {"case1", "case2", "case3"})
        tables.emplace_back(kase, smooth_table(kase));

    auto band = smooth_table("case3");
    for (auto& row : band.rows)
        row.qcrit_fc = 50;
    band.header.delta = 0.04;
    band.header.drive = 1;
    tables.emplace_back("band", band);
    for (auto& row : band.rows)
        if (row.q_fc == 100) {
            row.kase = "threshold";
            row.t1_ps = row.t2_ps = row.pw_ps = none;
        }
    tables.emplace_back("threshold rows", band);

    auto across = smooth_table();
    for (auto& row : across.rows)
        if (row.q_fc == 10) {
            row.kase = "case4";
            row.glitch = false;
            row.t1_ps = row.t2_ps = none;
            row.pw_ps = 0;
        }
    tables.emplace_back("across Qcrit", across);

    auto refused = smooth_table();
    Row& corner = row_at(refused, 20, 1000, 300, 300);
    corner.kase = "refused";
    corner.glitch = false;
    corner.t1_ps = corner.t2_ps = corner.pw_ps = corner.qcrit_fc = none;
    row_at(refused, 20, 1000, 150, 300).past_rating = true;
    tables.emplace_back("refused and past rating", refused);

    tables.emplace_back("two states", two_state_table(false));
    tables.emplace_back("two states swapped", two_state_table(true));
    auto left_out = two_state_table(false);
    left_out.rows.erase(std::remove_if(left_out.rows.begin(), left_out.rows.end(),
                                       [](const Row& row) { return row.state == "A"; }),
                        left_out.rows.end());
    left_out.header.mode_per_state.erase("A");
    for (auto& row : left_out.rows)
        row.gate_missing = {"A"};
    tables.emplace_back("left out", left_out);
    auto broken = two_state_table(false);
    broken.rows.pop_back();
    tables.emplace_back("broken state", broken);

    const std::vector<double> point_loads = {5, 7.5, 10, 15, 20, 25};
    const std::vector<double> point_charges = {10, 30, std::sqrt(1000.0), 60, 100, 300, 1000, 2000};
    const std::vector<std::array<double, 2>> point_taus = {
        {50, 50}, {100, 100}, {150, 225}, {225, 100}, {300, 300}, {150, none}};
    int answered = 0, answered_off_grid = 0, refused_count = 0, band_count = 0, past_count = 0;
    for (const auto& [name, table] : tables) {
        const TableIndex index(table);
        for (const std::string state : {"!A", "A"})
            for (double load : point_loads)
                for (double q : point_charges)
                    for (auto [a, b] : point_taus) {
                        SCOPED_TRACE(name + ", " + state + ", " + std::to_string(load) + " fF, " +
                                     std::to_string(q) + " fC, " + std::to_string(a) + "/" +
                                     std::to_string(b) + " ps");
                        auto indexed = lookup(index, state, load, q, a, b);
                        zoset::test::expect_same_lookup(indexed, lookup(table, state, load, q, a, b));
                        bool on_grid = std::count(loads.begin(), loads.end(), load) &&
                                       std::count(charges.begin(), charges.end(), q) &&
                                       std::count(taus.begin(), taus.end(), a) &&
                                       std::count(taus.begin(), taus.end(), b);
                        answered += indexed.ok;
                        answered_off_grid += indexed.ok && !on_grid;
                        refused_count += !indexed.ok;
                        band_count += indexed.band;
                        past_count += indexed.past_rating;
                    }
    }
    EXPECT_GT(answered - answered_off_grid, 0);
    EXPECT_GT(answered_off_grid, 0);
    EXPECT_GT(refused_count, 0);
    EXPECT_GT(band_count, 0);
    EXPECT_GT(past_count, 0);
}

// The causes that a state's rows give no grid, word for word
TEST(TableLookup, IndexKeepsTheRefusalOfAStateWithoutAGrid)
{
    const std::string hint = ", so use `zoset estimate` for this point";

    auto incomplete = smooth_table();
    incomplete.rows.erase(incomplete.rows.begin() + 40);
    auto twice = smooth_table();
    twice.rows[40] = twice.rows[41];
    const std::vector<std::tuple<std::string, Table, std::string>> cases = {
        {"!A", incomplete, "the table of state !A is not a full grid"},
        {"!A", twice, "the table of state !A holds a grid point twice"},
    };
    for (const auto& [state, table, reason] : cases) {
        SCOPED_TRACE(reason);
        const TableIndex index(table);
        auto indexed = lookup(index, state, 7.5, 30, 100, 100);
        EXPECT_FALSE(indexed.ok);
        EXPECT_EQ(indexed.reason, reason + hint);
        EXPECT_TRUE(std::isnan(indexed.qcrit_fc));
        EXPECT_TRUE(std::isnan(indexed.gate_qcrit_fc));
        zoset::test::expect_same_lookup(indexed, lookup(table, state, 7.5, 30, 100, 100));
    }

    // A state that the table does not know gets no hint, since estimate refuses it too
    auto unknown = lookup(smooth_table(), "A", 7.5, 30, 100, 100);
    EXPECT_FALSE(unknown.ok);
    EXPECT_EQ(unknown.reason, "zs_inv_1 has no input state 'A' (its states are !A)");

    // The other state of a table with a broken state keeps its answer and no gate figure
    auto broken = two_state_table(false);
    broken.rows.pop_back();
    const TableIndex index(broken);
    auto beside = lookup(index, "!A", 15, 300, 225, 225);
    ASSERT_TRUE(beside.ok) << beside.reason;
    EXPECT_TRUE(std::isnan(beside.gate_qcrit_fc));
    EXPECT_EQ(lookup(index, "A", 15, 300, 225, 225).reason,
              "the table of state A is not a full grid" + hint);
}

TEST(TableLookup, IndexGivesEachStatesFirstRow)
{
    auto table = two_state_table(false);
    table.rows.pop_back();
    const TableIndex index(table);
    EXPECT_EQ(&index.table(), &table);
    EXPECT_EQ(index.first_row("!A"), &table.rows.front());
    EXPECT_EQ(index.first_row("A"), &table.rows[loads.size() * charges.size() * taus.size() * taus.size()]);
    EXPECT_EQ(index.first_row("A")->output_level, 0);
    EXPECT_EQ(index.first_row("B"), nullptr);
}

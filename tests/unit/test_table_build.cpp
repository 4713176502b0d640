#include "scratch.hpp"
#include "table/table.hpp"

#include "uniform_curves.hpp"

#include <gtest/gtest.h>

#include <fstream>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <tuple>
#include <utility>

using namespace zoset;
using namespace zoset::table;

namespace {

// Smooth stand-in for the zs_inv_1 stack tables: a restoring device with a
// soft knee, a soft junction clamp 0.6 V past each rail and the opposing
// device turning on at 0.7 V past it. Currents in mA, positive out of the node.
double restoring(double u)
{
    return 0.3 * std::tanh(u / 0.35) * (1 + 0.1 * std::fabs(u));
}

double clamp(double beyond_rail)
{
    double diode = std::max(0.0, beyond_rail - 0.6);
    double device = std::max(0.0, beyond_rail - 0.7);
    return 2.0 * diode + 0.5 * device * device;
}

// The restoring stack of !A (output high) and A (output low) scaled apart,
// so that their Qcrits differ
model::CellData two_state_cell(double strength_a0 = 1, double strength_a1 = 1)
{
    const double vdd = 1.8;
    model::CellData cell;
    cell.cell = "zs_inv_1";
    cell.corner = "tt";
    cell.process = "tt";
    cell.vdd = vdd;
    cell.temp_c = 25;
    cell.netlist_sha256 = std::string(64, '0');
    cell.drive = 1;
    for (int level : {1, 0}) {
        model::StateData state;
        state.state = level ? "!A" : "A";
        state.output_level = level;
        state.cd_ff = 1.2;
        state.vt_opposing = 0.7;
        state.vdsat_model = 0.3;
        for (int k = 0; k <= 58; ++k) {
            double v = -2.0 + 0.1 * k;
            state.v.push_back(v);
            if (level == 0) {
                state.i_pulldown.push_back(strength_a1 * restoring(v));
                state.i_pullup.push_back(clamp(v - vdd));
            } else {
                state.i_pullup.push_back(-strength_a0 * restoring(vdd - v));
                state.i_pulldown.push_back(-clamp(-v));
            }
        }
        zoset::test::set_uniform_curves(state, vdd);
        cell.states.push_back(state);
    }
    return cell;
}

Grid small_grid()
{
    Grid grid;
    grid.loads_ff = {1, 5};
    grid.charges_fc = {10, 100, 1000};
    grid.tau_alpha_ps = {50, 150};
    grid.tau_beta_ps = {50, 150};
    return grid;
}

using Point = std::tuple<double, double, double>;

Point point_of(const Row& row)
{
    return {row.load_ff, row.tau_alpha_ps, row.tau_beta_ps};
}

// Each state's Qcrit at each load and tau pair, from its rows that have one
std::map<std::string, std::map<Point, double>> state_qcrits(const Table& table)
{
    std::map<std::string, std::map<Point, double>> qcrits;
    for (const Row& row : table.rows)
        if (row.kase != "refused")
            qcrits[row.state][point_of(row)] = row.qcrit_fc;
    return qcrits;
}

Build options(double delta)
{
    Build build;
    build.delta = delta;
    build.generator = "unit test";
    return build;
}

}  // namespace

TEST(TableBuild, RefusesADeltaOutsideTheSpecification)
{
    auto cell = two_state_cell();
    EXPECT_THROW(build(cell, model::sample_grid(1), options(0)), TableError);
    EXPECT_THROW(build(cell, model::sample_grid(1), options(0.051)), TableError);
    EXPECT_THROW(build(cell, model::sample_grid(1), options(-0.01)), TableError);
}

TEST(TableBuild, RefusesUnknownOrContradictoryStates)
{
    auto cell = two_state_cell();

    auto unknown = options(0.02);
    unknown.left_out = {"A=2"};
    EXPECT_THROW(build(cell, model::sample_grid(1), unknown), TableError);

    auto every = options(0.02);
    every.left_out = {"!A", "A"};
    EXPECT_THROW(build(cell, model::sample_grid(1), every), TableError);

    auto both = options(0.02);
    both.left_out = {"!A"};
    both.mode_per_state = {{"!A", model::Mode::Node}};
    EXPECT_THROW(build(cell, model::sample_grid(1), both), TableError);

    auto stray = options(0.02);
    stray.mode_per_state = {{"B=1", model::Mode::Node}};
    EXPECT_THROW(build(cell, model::sample_grid(1), stray), TableError);
}

TEST(TableBuild, RefusesABrokenGrid)
{
    auto cell = two_state_cell();
    Grid grid = model::sample_grid(1);
    grid.charges_fc = {100, 47};
    EXPECT_THROW(build(cell, grid, options(0.02)), TableError);
    grid = model::sample_grid(1);
    grid.tau_beta_ps.clear();
    EXPECT_THROW(build(cell, grid, options(0.02)), TableError);
}

TEST(TableBuild, EveryRowFitsItsSideOfTheBand)
{
    auto cell = two_state_cell();
    Grid grid = model::sample_grid(1);
    auto choice = options(0.03);
    choice.mode_per_state = {{"A", model::Mode::Node}};
    Table table = build(cell, grid, choice);

    EXPECT_EQ(table.header.cell, "zs_inv_1");
    EXPECT_EQ(table.header.delta, 0.03);
    EXPECT_EQ(table.header.mode_per_state,
              (std::map<std::string, std::string>{{"!A", "converged"}, {"A", "node"}}));
    ASSERT_EQ(table.rows.size(), 2 * 3 * 49 * 3 * 3u);

    std::map<std::tuple<std::string, double, double, double>, double> qcrit;
    std::map<std::string, int> cases;
    for (const Row& row : table.rows) {
        EXPECT_EQ(row.mode, row.state == "A" ? "node" : "converged");
        EXPECT_EQ(row.output_level, row.state == "!A" ? 1 : 0);
        ++cases[row.kase];
        EXPECT_TRUE(row.gate_missing.empty());
        EXPECT_GT(row.gate_qcrit_fc, 0);
        EXPECT_EQ(row.served_min_qcrit_fc, row.gate_qcrit_fc);
        if (row.kase == "refused") {
            EXPECT_TRUE(std::isnan(row.pw_ps) && std::isnan(row.qcrit_fc));
            continue;
        }

        // One Qcrit per state, load and tau pair
        auto key = std::make_tuple(row.state, row.load_ff, row.tau_alpha_ps, row.tau_beta_ps);
        auto found = qcrit.emplace(key, row.qcrit_fc);
        EXPECT_EQ(found.first->second, row.qcrit_fc);

        double margin = std::max(0.03 * row.qcrit_fc, 1.0);
        bool inside = row.q_fc >= row.qcrit_fc - margin && row.q_fc <= row.qcrit_fc + 10 * margin;
        if (row.kase == "threshold") {
            EXPECT_TRUE(inside) << row.q_fc << " fC against " << row.qcrit_fc;
            EXPECT_TRUE(std::isnan(row.pw_ps));
        } else if (row.kase == "case3" || row.kase == "case4") {
            EXPECT_FALSE(inside) << row.q_fc << " fC against " << row.qcrit_fc;
            EXPECT_EQ(row.glitch, row.q_fc > row.qcrit_fc);
            EXPECT_EQ(row.glitch, row.pw_ps > 0);
        } else {
            EXPECT_TRUE(row.glitch);
            EXPECT_GT(row.pw_ps, 0);
        }
    }
    EXPECT_EQ(qcrit.size(), 2 * 3 * 3 * 3u);
    EXPECT_GT(cases["threshold"], 0);
    EXPECT_GT(cases["case4"], 0);
    EXPECT_GT(cases["case3"], 0);
    EXPECT_GT(cases["case1"], 0);
    EXPECT_GT(cases["refused"], 0);
}

// The band's floor is the drive times 1 fC: the same device tables built as
// drive 4 leave out the rows between the two bands' tops, which drive 1 serves
TEST(TableBuild, BandFloorFollowsTheCellsDrive)
{
    Grid grid = small_grid();
    grid.charges_fc = {10, 12, 15, 18, 22, 27, 33, 39, 47, 56, 68, 82, 100, 1000};
    std::map<int, Table> built;
    for (int drive : {1, 4}) {
        auto cell = two_state_cell();
        cell.drive = drive;
        built[drive] = build(cell, grid, options(0.03));
        EXPECT_EQ(built[drive].header.drive, drive);
    }
    ASSERT_EQ(built[1].rows.size(), built[4].rows.size());
    int served_on_one_only = 0;
    for (std::size_t i = 0; i < built[4].rows.size(); ++i) {
        const Row& one = built[1].rows[i];
        const Row& four = built[4].rows[i];
        if (four.kase == "refused")
            continue;
        double margin = std::max(0.03 * four.qcrit_fc, 4.0);
        bool inside = four.q_fc >= four.qcrit_fc - margin && four.q_fc <= four.qcrit_fc + 10 * margin;
        if (four.kase == "threshold")
            EXPECT_TRUE(inside) << four.q_fc << " fC against " << four.qcrit_fc;
        else if (four.kase == "case3" || four.kase == "case4")
            EXPECT_FALSE(inside) << four.q_fc << " fC against " << four.qcrit_fc;
        if (four.kase == "threshold" && one.kase == "case3") {
            ++served_on_one_only;
            EXPECT_GT(one.pw_ps, 0);
        }
        // nothing that drive 4 serves lies in the drive-1 band
        if (one.kase == "threshold")
            EXPECT_EQ(four.kase, "threshold") << four.q_fc << " fC";
    }
    EXPECT_GT(served_on_one_only, 0);

    auto cell = two_state_cell();
    cell.drive = 0;
    EXPECT_THROW(check_build(cell, grid, options(0.03)), TableError);
}

TEST(TableBuild, LeftOutStateHasNoRows)
{
    auto cell = two_state_cell();
    auto choice = options(0.02);
    choice.left_out = {"!A"};
    Table table = build(cell, model::sample_grid(1), choice);
    EXPECT_EQ(table.header.mode_per_state.count("!A"), 0u);
    EXPECT_TRUE(std::none_of(table.rows.begin(), table.rows.end(),
                             [](const Row& row) { return row.state == "!A"; }));
    EXPECT_FALSE(table.rows.empty());
}

TEST(TableBuild, BuiltRowsLookUpExactlyAtTheirNodes)
{
    auto cell = two_state_cell();
    Table table = build(cell, model::sample_grid(2), options(0.02));
    int checked = 0;
    for (const Row& row : table.rows) {
        if (row.kase != "case3" && row.kase != "case1")
            continue;
        auto result =
            lookup(table, row.state, row.load_ff, row.q_fc, row.tau_alpha_ps, row.tau_beta_ps);
        ASSERT_TRUE(result.ok) << result.reason;
        EXPECT_EQ(result.pw_ps, row.pw_ps);
        EXPECT_EQ(result.qcrit_fc, row.qcrit_fc);
        ++checked;
    }
    EXPECT_GT(checked, 0);
}

// The gate's Qcrit is the least of the states' at each load and tau pair, with
// the states listed in either order and either state the weaker
TEST(TableBuild, GateQcritIsTheLeastOfTheStates)
{
    for (bool a1_weaker : {true, false}) {
        std::map<Point, std::pair<double, std::string>> first_order;
        for (bool reversed : {false, true}) {
            SCOPED_TRACE(std::string(a1_weaker ? "A" : "!A") + " weaker, " +
                         (reversed ? "!A listed last" : "!A listed first"));
            auto cell = a1_weaker ? two_state_cell(1.0, 0.7) : two_state_cell(0.7, 1.0);
            if (reversed)
                std::reverse(cell.states.begin(), cell.states.end());
            Table table = build(cell, small_grid(), options(0.02));
            auto qcrits = state_qcrits(table);
            ASSERT_EQ(qcrits.size(), 2u);

            std::string weaker = a1_weaker ? "A" : "!A";
            std::string stronger = a1_weaker ? "!A" : "A";
            std::map<Point, std::pair<double, std::string>> gates;
            for (const Row& row : table.rows) {
                Point point = point_of(row);
                double least = std::min(qcrits["!A"].at(point), qcrits["A"].at(point));
                EXPECT_EQ(row.gate_qcrit_fc, least);
                EXPECT_EQ(row.gate_state, weaker);
                EXPECT_LT(qcrits[weaker].at(point), qcrits[stronger].at(point));
                EXPECT_TRUE(row.gate_missing.empty());
                gates[point] = {row.gate_qcrit_fc, row.gate_state};
            }
            EXPECT_EQ(gates.size(), 2 * 2 * 2u);
            if (reversed)
                EXPECT_EQ(gates, first_order);
            else
                first_order = gates;
        }
    }
}

// Design review row 7: with the least state left out, every row names it as
// missing, writes no gate figure and gives the least of the states still
// served in its own columns
TEST(TableBuild, LeftOutLeastStateMakesEveryRowIncomplete)
{
    auto cell = two_state_cell(1.0, 0.7);
    auto complete = state_qcrits(build(cell, small_grid(), options(0.02)));
    auto choice = options(0.02);
    choice.left_out = {"A"};
    Table table = build(cell, small_grid(), choice);

    ASSERT_FALSE(table.rows.empty());
    for (const Row& row : table.rows) {
        EXPECT_EQ(row.gate_missing, std::vector<std::string>{"A"});
        EXPECT_TRUE(std::isnan(row.gate_qcrit_fc));
        EXPECT_TRUE(row.gate_state.empty());
        EXPECT_EQ(row.served_min_state, "!A");
        EXPECT_EQ(row.served_min_qcrit_fc, complete["!A"].at(point_of(row)));
        EXPECT_GT(row.served_min_qcrit_fc, complete["A"].at(point_of(row)));
    }

    ScratchFolder folder("zoset_test_build");
    auto path = folder / "zs_inv_1.seu.csv";
    write_csv(path, table);
    std::ifstream file(path);
    std::string line;
    while (std::getline(file, line) && line.rfind("cell,", 0) != 0) {
    }
    EXPECT_EQ(line.substr(line.find(",qcrit_fC,")), ",qcrit_fC,gate_qcrit_fC,gate_state,served_min_qcrit_fC,"
                                                     "served_min_state,gate_missing,mode,past_rating,extrapolated");
    ASSERT_TRUE(std::getline(file, line));
    EXPECT_NE(line.find(",,,"), std::string::npos) << line;
    EXPECT_NE(line.find(",!A,A,converged,"), std::string::npos) << line;
    Table read = read_csv(path);
    ASSERT_EQ(read.rows.size(), table.rows.size());
    EXPECT_EQ(read.rows.front().gate_missing, std::vector<std::string>{"A"});
    EXPECT_TRUE(std::isnan(read.rows.front().gate_qcrit_fc));
}

// Refused rows keep the gate figures of their load and taus
TEST(TableBuild, RefusedRowsKeepTheGateQcrit)
{
    Table table = build(two_state_cell(1.0, 0.7), model::sample_grid(1), options(0.02));
    std::map<Point, double> gates;
    for (const Row& row : table.rows)
        if (row.kase != "refused")
            gates[point_of(row)] = row.gate_qcrit_fc;
    int refused = 0;
    for (const Row& row : table.rows) {
        if (row.kase != "refused")
            continue;
        ++refused;
        EXPECT_TRUE(std::isnan(row.qcrit_fc));
        EXPECT_EQ(row.gate_qcrit_fc, gates.at(point_of(row)));
        EXPECT_EQ(row.gate_state, "A");
    }
    EXPECT_GT(refused, 0);
}

namespace {

// The charges on either side of where the model's peak passes the devices'
// rating, as build() estimates it, bisected to 1e-9 of the charge
std::pair<double, double> rating_crossing(const model::CellData& cell, const std::string& name, double load_ff,
                                          double tau_alpha_ps, double tau_beta_ps)
{
    const model::StateData* state = nullptr;
    for (const auto& candidate : cell.states)
        if (candidate.state == name)
            state = &candidate;
    auto node = model::make_node(*state, cell.vdd, load_ff);
    auto fit = model::fit_stack(node);
    auto peak = [&](double q) {
        return model::estimate(node, fit, {q, tau_alpha_ps, tau_beta_ps}, model::Mode::Converged).vgm;
    };
    double below = 1, above = 1000;
    EXPECT_FALSE(model::past_rating(peak(below), cell.vdd, state->output_level));
    EXPECT_TRUE(model::past_rating(peak(above), cell.vdd, state->output_level));
    while (above - below > 1e-9 * above) {
        double middle = std::sqrt(below * above);
        (model::past_rating(peak(middle), cell.vdd, state->output_level) ? above : below) = middle;
    }
    EXPECT_NEAR(peak(below), model::rating_limit_u(cell.vdd, state->output_level), 1e-6) << name;
    return {below, above};
}

}  // namespace

// Design review row 20: rows at the limit and just past it, with an output held
// low (limit 1.90 V) and held high (limit 1.95 V from VDD)
TEST(TableBuild, PastRatingAtTheLimitAndJustPastIt)
{
    auto cell = two_state_cell();
    Grid grid;
    grid.loads_ff = {5};
    grid.tau_alpha_ps = {150};
    grid.tau_beta_ps = {50};
    auto low = rating_crossing(cell, "A", 5, 150, 50);
    auto high = rating_crossing(cell, "!A", 5, 150, 50);
    grid.charges_fc = {low.first, low.second, high.first, high.second, 1000};
    std::sort(grid.charges_fc.begin(), grid.charges_fc.end());
    ASSERT_LT(low.second, high.first);

    auto table = build(cell, grid, options(0.025));
    ASSERT_EQ(table.rows.size(), 10u);
    int past = 0;
    for (const auto& row : table.rows) {
        double first_past = row.state == "A" ? low.second : high.second;
        EXPECT_EQ(row.past_rating, row.q_fc >= first_past) << row.state << " " << row.q_fc;
        EXPECT_NE(row.kase, "refused");
        past += row.past_rating;
    }
    EXPECT_EQ(past, 4 + 2);

    // The flag survives the file
    ScratchFolder folder{"zoset_table_rating"};
    write_csv(folder / "zs_inv_1.seu.csv", table);
    auto read = read_csv(folder / "zs_inv_1.seu.csv");
    for (std::size_t i = 0; i < table.rows.size(); ++i)
        EXPECT_EQ(read.rows[i].past_rating, table.rows[i].past_rating) << i;
}

// A point between rows is past where any row it is interpolated from is past
TEST(TableBuild, LookupIsPastRatingWhereAnyRowItUsesIs)
{
    auto cell = two_state_cell();
    Grid grid;
    grid.loads_ff = {5};
    grid.tau_alpha_ps = {150};
    grid.tau_beta_ps = {50};
    auto low = rating_crossing(cell, "A", 5, 150, 50);
    grid.charges_fc = {low.first / 1.05, low.first, low.second, low.second * 1.2};
    auto table = build(cell, grid, options(0.01));

    auto at = [&](double q) { return lookup(table, "A", 5, q, 150, 50); };
    for (double q : {low.first / 1.02, low.first}) {
        auto result = at(q);
        ASSERT_TRUE(result.ok) << result.reason;
        EXPECT_FALSE(result.past_rating) << q;
    }
    for (double q : {std::sqrt(low.first * low.second), low.second, low.second * 1.1}) {
        auto result = at(q);
        ASSERT_TRUE(result.ok) << result.reason;
        EXPECT_TRUE(result.past_rating) << q;
    }

    // A refusal carries no flag
    auto refused = at(low.second * 1.3);
    EXPECT_FALSE(refused.ok);
    EXPECT_FALSE(refused.past_rating);
}

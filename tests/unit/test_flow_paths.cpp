// The path check's thresholds, stage and SDF checks, and its deck against a second simulation
#include "common/text.hpp"
#include "flow/path_check.hpp"
#include "scratch.hpp"
#include "spice/header.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

using namespace zoset;
using namespace zoset::flow;
namespace fs = std::filesystem;

namespace {

const std::string root = ZOSET_SOURCE_DIR;

std::string committed_liberty() { return read_text<std::runtime_error>(root + "/lib/zoset_tt_025C_1v80.lib"); }

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' in the text");
    return text.replace(at, from.size(), to);
}

// One inverter whose tables have every corner different, in ns and pF
const std::string hand_liberty = R"(library (hand) {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template (t3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.05, 0.2");
        index_2 ("0.001, 0.004, 0.016");
    }
    cell (zs_inv_1) {
        pin (A) { direction : input; }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (t3) { values ("0.020, 0.040, 0.110", "0.030, 0.052, 0.125", "0.060, 0.085, 0.170"); }
                cell_fall (t3) { values ("0.015, 0.030, 0.085", "0.024, 0.041, 0.098", "0.050, 0.070, 0.140"); }
                rise_transition (t3) { values ("0.030, 0.060, 0.200", "0.040, 0.070, 0.210", "0.080, 0.110, 0.250"); }
                fall_transition (t3) { values ("0.020, 0.045, 0.150", "0.030, 0.055, 0.160", "0.070, 0.090, 0.190"); }
            }
        }
    }
})";

const std::string inverter_json = R"({"modules": {"one": {
  "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
  "cells": {"u1": {"type": "zs_inv_1", "connections": {"A": [2], "Y": [3]}}}}}})";

PathPoint point(const std::string& pin, Edge edge, bool port, double arrival, double delay, double slew,
                std::optional<double> cap = std::nullopt)
{
    PathPoint result;
    result.pin = pin;
    result.port = port;
    result.instance = port ? "" : pin.substr(0, pin.find('/'));
    result.cell = port ? "" : "zs_inv_1";
    result.edge = edge;
    result.arrival_ns = arrival;
    result.delay_ns = delay;
    result.slew_ns = slew;
    result.cap_pf = cap;
    return result;
}

// a rise through u1 to y fall, with OpenSTA's stage delay and output slew as given
TimedPath inverter_path(double delay_ns, double slew_ns, Edge out = Edge::Fall, double input_slew = 0.1,
                        double load = 0.010)
{
    Edge in = out == Edge::Fall ? Edge::Rise : Edge::Fall;
    TimedPath path;
    path.startpoint = "a";
    path.endpoint = "y";
    path.path_type = "max";
    path.points = {point("a", in, true, 0, 0, input_slew, 0.002), point("u1/A", in, false, 0, 0, input_slew),
                   point("u1/Y", out, false, delay_ns, delay_ns, slew_ns, load),
                   point("y", out, true, delay_ns, 0, slew_ns)};
    path.arrival_ns = delay_ns;
    return path;
}

struct Inverter {
    MappedDesign design = read_mapped_json_text(inverter_json, "one", "one.json");
    std::map<std::string, CellLogic> logic = design_logic(design, hand_liberty, root);

    StageTableCheck check(const TimedPath& timed)
    {
        CheckedPath path;
        path.timed = timed;
        path.trace = trace_path(timed, design, logic);
        return check_stage_tables({path}, design, logic, hand_liberty);
    }
};

}  // namespace

TEST(FlowPaths, ReadsTheLibertysThresholds)
{
    Thresholds thresholds = read_thresholds(committed_liberty());
    EXPECT_DOUBLE_EQ(thresholds.input, 0.5);
    EXPECT_DOUBLE_EQ(thresholds.output, 0.5);
    EXPECT_DOUBLE_EQ(thresholds.slew_low, 0.2);
    EXPECT_DOUBLE_EQ(thresholds.slew_high, 0.8);
}

TEST(FlowPaths, ThresholdsTheDeckCannotDrawFail)
{
    std::string text = committed_liberty();
    EXPECT_THROW(read_thresholds(replaced(text, "slew_lower_threshold_pct_fall : 20;", "")), FlowError);
    EXPECT_THROW(read_thresholds(replaced(text, "slew_lower_threshold_pct_fall : 20;",
                                          "slew_lower_threshold_pct_fall : 10;")),
                 FlowError);
    EXPECT_THROW(read_thresholds(replaced(text, "output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 40;")),
                 FlowError);
    EXPECT_THROW(read_thresholds(replaced(text, "slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;")),
                 FlowError);
    EXPECT_THROW(read_thresholds(replaced(text, "slew_derate_from_library : 1;", "slew_derate_from_library : one;")),
                 FlowError);
    EXPECT_THROW(read_thresholds(replaced(text, "slew_upper_threshold_pct_rise : 80;",
                                          "slew_upper_threshold_pct_rise : 100;")),
                 FlowError);
}

// At 0.1 ns and 0.010 pF (the last interval of both axes: a third of the way from 0.05 to 0.2 ns and
// half way from 0.004 to 0.016 pF), cell_rise is 0.0885 ns at 0.05 ns (half way from 0.052 to 0.125)
// and 0.1275 ns at 0.2 ns (from 0.085 to 0.170), so 0.0885 + (0.1275 - 0.0885) / 3 = 0.1015 ns.
// cell_fall gives 0.0695 and 0.105, so 0.0695 + 0.0355 / 3 = 0.0813333 ns. fall_transition gives
// 0.1075 and 0.140, so 0.1075 + 0.0325 / 3 = 0.1183333 ns, and rise_transition 0.1533333 ns.
TEST(FlowPaths, StageDelayMatchesTheHandInterpolation)
{
    Inverter inverter;
    StageTableCheck check = inverter.check(inverter_path(0.0813333, 0.1183333));
    EXPECT_NEAR(check.worst_ps, 0.0, 0.001);
    EXPECT_EQ(check.worst_excess_ps, 0.0);
}

TEST(FlowPaths, SwappedEdgeOrDoubledDelayIsCaught)
{
    Inverter inverter;
    // the rise delay given for a fall, 20.17 ps off
    StageTableCheck check = inverter.check(inverter_path(0.1015, 0.1183333));
    EXPECT_NEAR(check.worst_ps, 20.1667, 0.001);
    EXPECT_GT(check.worst_excess_ps, 20.0);
    EXPECT_NE(check.worst_stage.find("u1"), std::string::npos);
    check = inverter.check(inverter_path(2 * 0.0813333, 0.1183333));
    EXPECT_GT(check.worst_excess_ps, 80.0);
    // the right rise delay with the fall slew, 35 ps below rise_transition
    check = inverter.check(inverter_path(0.1015, 0.1183333, Edge::Rise));
    EXPECT_GT(check.worst_excess_ps, 30.0);
    EXPECT_NE(check.worst_stage.find("slew"), std::string::npos);
}

// The rounding box at that point: cell_fall changes by 0.2367 ps/ps in transition and 5.1111 ps/fF in
// load there, so half a step (0.0005 ps and 0.0005 fF) moves it by 0.00267 ps, and the delay's own half
// step adds 0.0005 ps: 0.00317 ps in all
TEST(FlowPaths, StageCheckAllowsTheRoundingAndNoMore)
{
    Inverter inverter;
    EXPECT_EQ(inverter.check(inverter_path(0.0813333 + 0.0000030, 0.1183333)).worst_excess_ps, 0.0);
    EXPECT_GT(inverter.check(inverter_path(0.0813333 + 0.0000034, 0.1183333)).worst_excess_ps, 0.0);
    EXPECT_EQ(inverter.check(inverter_path(0.0813333 - 0.0000030, 0.1183333)).worst_excess_ps, 0.0);
    EXPECT_GT(inverter.check(inverter_path(0.0813333 - 0.0000034, 0.1183333)).worst_excess_ps, 0.0);
}

TEST(FlowPaths, RoundingFollowsBothSlopes)
{
    // v = 2 t + 3 c on any grid, so half a step either way moves it by 2.5 steps' worth
    liberty::Table table;
    table.transitions_ps = {10, 50, 200};
    table.loads_ff = {1, 4, 16};
    for (double t : table.transitions_ps) {
        table.values_ps.emplace_back();
        for (double c : table.loads_ff)
            table.values_ps.back().push_back(2 * t + 3 * c);
    }
    EXPECT_NEAR(rounding_ps(table, 100, 10), 2.5 * report_step_ns * 1000, 1e-12);
    EXPECT_NEAR(rounding_ps(table, 200, 16), 2.5 * report_step_ns * 1000, 1e-12);
}

TEST(FlowPaths, StageOutsideTheTableFails)
{
    Inverter inverter;
    EXPECT_ANY_THROW(inverter.check(inverter_path(0.08, 0.11, Edge::Fall, 0.3)));
    EXPECT_ANY_THROW(inverter.check(inverter_path(0.08, 0.11, Edge::Fall, 0.1, 0.02)));
}

TEST(FlowPaths, SdfRoundTripWithinItsRounding)
{
    auto report = [](std::vector<double> arrivals) {
        std::vector<TimedPath> paths;
        for (double arrival : arrivals) {
            paths.push_back(inverter_path(arrival, 0.1));
            paths.back().startpoint = "a" + std::to_string(paths.size());
            paths.back().points.front().pin = paths.back().startpoint;
        }
        return paths;
    };
    double tolerance = sdf_tolerance_ps(1);
    EXPECT_NEAR(tolerance, 1.5 * report_step_ns * 1000, 1e-12);
    auto before = report({0.3, 0.2});
    EXPECT_EQ(check_sdf_round_trip(before, report({0.3, 0.2}), tolerance, "same"), 0.0);
    double inside = 0.9 * tolerance / 1000;
    double past = 1.1 * tolerance / 1000;
    EXPECT_NO_THROW(check_sdf_round_trip(before, report({0.3, 0.2 + inside}), tolerance, "second inside"));
    EXPECT_THROW(check_sdf_round_trip(before, report({0.3, 0.2 + past}), tolerance, "second past"), FlowError);
    EXPECT_THROW(check_sdf_round_trip(before, report({0.3 - past, 0.2}), tolerance, "first past"), FlowError);
    EXPECT_THROW(check_sdf_round_trip(report({0.2, 0.3}), report({0.2, 0.3 + past}), tolerance, "other order"),
                 FlowError);
    // a worst path that is not found again must still arrive as before
    auto other = report({0.3 + past});
    other.front().startpoint = "b";
    other.front().points.front().pin = "b";
    EXPECT_THROW(check_sdf_round_trip(before, other, tolerance, "no common path"), FlowError);
    EXPECT_THROW(check_sdf_round_trip(before, {}, tolerance, "empty"), FlowError);
}

TEST(FlowPaths, DeckDrawsTheRampLevelsAndLoads)
{
    Inverter inverter;
    CheckedPath path;
    path.timed = inverter_path(0.0813333, 0.1183333);
    path.trace = trace_path(path.timed, inverter.design, inverter.logic);
    path.vector = {false};
    path.sta_ps = 81.3;
    Constraints sdc = read_sdc_text(
        "create_clock -name vclk -period 2.0\nset_input_delay 0 -clock vclk [all_inputs]\n"
        "set_output_delay 0 -clock vclk [all_outputs]\nset_input_transition 0.05 [all_inputs]\n"
        "set_load 0.005 [all_outputs]\n",
        "deck.sdc");
    ScratchFolder folder("zoset_flow_deck");
    PathOptions options;
    options.root = root;
    options.vdd = 1.8;
    options.header = folder / "header.spice";
    options.netlist = folder / "netlists.spice";
    spice::write_header(options.header, "sky130", "tt", 25, 1.8);
    spice::Deck deck = path_deck(path, inverter.design, inverter.logic, sdc, Thresholds{}, options, "one a to y");
    // 50 ps from 20% to 80% is 83.333 ps from 0 to 1.8 V, after 20 ps
    EXPECT_NE(deck.text.find("Vp_a p_a 0 pwl(0 0 2e-11 0 1.03333333e-10 1.8)"), std::string::npos) << deck.text;
    EXPECT_NE(deck.text.find("Xu1 p_a vgnd vnb vpb vpwr p_y zs_inv_1"), std::string::npos) << deck.text;
    EXPECT_NE(deck.text.find("Cp_y p_y 0 5e-15"), std::string::npos) << deck.text;
    EXPECT_NE(deck.text.find("meas tran t_launch when v(p_a)=0.9 rise=1"), std::string::npos) << deck.text;
    EXPECT_NE(deck.text.find("meas tran t_1 when v(p_y)=0.9 fall=last"), std::string::npos) << deck.text;
}

// The path deck of one inverter against a deck written apart (tests/cases/flow/inverter_delay.sp):
// rise and fall delays of zs_inv_1 differ by several ps here, so a swapped edge shows
TEST(FlowPaths, DeckAgreesWithASecondSimulation)
{
    ScratchFolder folder("zoset_flow_deck");
    fs::path header = folder / "header.spice";
    fs::path netlist = folder / "netlists.spice";
    spice::write_header(header, "sky130", "tt", 25, 1.8);
    spice::write_netlists(netlist, root, {"zs_inv_1"});
    spice::Runner runner(folder.path(), 1, false);

    std::string cell = root + "/cells/spice/zs_inv_1.sp";
    spice::Deck second;
    second.name = "second";
    second.text = spice::fill_template(read_text<std::runtime_error>(root + "/tests/cases/flow/inverter_delay.sp"),
                                       std::map<std::string, std::string>{{"header", header.string()}, {"cell", cell}});
    double expected = runner.run(second).records.at(0).number("delay_ps");

    Inverter inverter;
    Constraints sdc = read_sdc_text(
        "create_clock -name vclk -period 2.0\nset_input_delay 0 -clock vclk [all_inputs]\n"
        "set_output_delay 0 -clock vclk [all_outputs]\nset_input_transition 0.05 [all_inputs]\n"
        "set_load 0.005 [all_outputs]\n",
        "deck.sdc");
    PathOptions options;
    options.root = root;
    options.vdd = 1.8;
    options.header = header;
    options.netlist = netlist;
    double measured[2];
    for (Edge out : {Edge::Fall, Edge::Rise}) {
        CheckedPath path;
        path.timed = inverter_path(0.03, 0.05, out);
        path.trace = trace_path(path.timed, inverter.design, inverter.logic);
        path.vector = {out == Edge::Rise};
        path.sta_ps = 30;
        auto result = runner.run(path_deck(path, inverter.design, inverter.logic, sdc, Thresholds{}, options,
                                           out == Edge::Fall ? "fall" : "rise"));
        auto stages = result.of_kind("stage");
        ASSERT_EQ(stages.size(), 1u);
        measured[out == Edge::Rise] = stages[0]->number("time_ps");
    }
    EXPECT_NEAR(measured[0], expected, 0.2);
    EXPECT_GT(std::abs(measured[1] - expected), 2.0);
}

TEST(FlowPaths, WorstPathIsTheLargestErrorEitherWay)
{
    auto measured = [](double error, bool sensitised = true) {
        CheckedPath path;
        path.error_pct = error;
        if (sensitised) {
            path.vector = {false};
            path.spice_stage_ps = {100};
        }
        return path;
    };
    EXPECT_EQ(worst_path({measured(3), measured(-5)}), 1u);
    EXPECT_EQ(worst_path({measured(-5), measured(3)}), 0u);
    EXPECT_EQ(worst_path({measured(5), measured(-5)}), 0u);
    EXPECT_EQ(worst_path({measured(2), measured(40, false)}), 0u);
    EXPECT_FALSE(worst_path({measured(40, false)}));
    EXPECT_FALSE(worst_path({}));
}

TEST(FlowPaths, WorstStageInBothOrders)
{
    Inverter inverter;
    auto checked = [&](double delay_ns) {
        CheckedPath path;
        path.timed = inverter_path(delay_ns, 0.1183333);
        path.trace = trace_path(path.timed, inverter.design, inverter.logic);
        return path;
    };
    // 1 ps and 20 ps off cell_fall's 81.333 ps
    auto small = checked(0.0823333);
    auto large = checked(0.1013333);
    for (const auto& paths : {std::vector<CheckedPath>{small, large}, std::vector<CheckedPath>{large, small}}) {
        StageTableCheck check = check_stage_tables(paths, inverter.design, inverter.logic, hand_liberty);
        EXPECT_NEAR(check.worst_ps, 20.0, 0.001);
        EXPECT_NEAR(check.worst_excess_ps, 20.0 - 0.00317, 0.0005);
    }
}

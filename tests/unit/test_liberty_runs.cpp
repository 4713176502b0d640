#include "liberty/kit_ranges.hpp"
#include "liberty/nldm_runs.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <filesystem>

using namespace zoset::liberty;
using zoset::spice::parse_log;
using zoset::spice::Result;
namespace fs = std::filesystem;

namespace {

const fs::path source_dir = ZOSET_SOURCE_DIR;

Result result_of(const std::string& log)
{
    Result result;
    result.records = parse_log(log);
    return result;
}

const char* two_points =
    "zs kind=arc point=0 input=rise delay_ps=12.5 slew_ps=9.1 charge_fc=3.9 t_in_ps=58.3 window_ps=270.3 "
    "supply_fj=-1.06 load_fj=-1.62 start_nw=0.0034 out_end_v=3.9e-07\n"
    "zs kind=arc point=0 input=fall delay_ps=16.0 slew_ps=14.2 charge_fc=3.8 t_in_ps=58.3 window_ps=270.3 "
    "supply_fj=7.47 load_fj=1.62 start_nw=0.50 out_end_v=1.8\n"
    "zs kind=arc point=1 input=rise delay_ps=70.1 slew_ps=78.2 charge_fc=3.9 t_in_ps=1300 window_ps=7750 "
    "supply_fj=-0.32 load_fj=-587.04 start_nw=0.0034 out_end_v=3.9e-07\n"
    "zs kind=arc point=1 input=fall delay_ps=114.3 slew_ps=151.4 charge_fc=3.9 t_in_ps=1300 window_ps=7750 "
    "supply_fj=595.2 load_fj=587.29 start_nw=0.50 out_end_v=1.79977\n"
    "zs kind=end\n";

const char* four_states =
    "zs kind=leakage state=0 power_nw=0.00002\n"
    "zs kind=leakage state=1 power_nw=0.0002\n"
    "zs kind=leakage state=2 power_nw=0.00017\n"
    "zs kind=leakage state=3 power_nw=1.0\n"
    "zs kind=end\n";

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    text.replace(text.find(from), from.size(), to);
    return text;
}

ArcDeckInputs inverter_inputs()
{
    ArcDeckInputs inputs;
    inputs.cell = "zs_inv_1";
    inputs.netlist = fs::absolute(source_dir / "cells/spice/zs_inv_1.sp");
    inputs.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    inputs.input = "A";
    inputs.output = "Y";
    inputs.models = zoset::spice::model_line("sky130", "tt");
    inputs.vdd = 1.8;
    inputs.temp_c = 25;
    inputs.load_max_ff = 181.284;
    inputs.points = {{100, 5}};
    return inputs;
}

}  // namespace

TEST(LibertyRuns, ReadsBothEdgesOfEveryPoint)
{
    auto samples = read_arcs(result_of(two_points), 2);
    ASSERT_EQ(samples.size(), 2u);
    EXPECT_DOUBLE_EQ(samples[1].input_fall.delay_ps, 114.3);
    EXPECT_DOUBLE_EQ(samples[0].input_rise.slew_ps, 9.1);
    EXPECT_DOUBLE_EQ(samples[1].input_fall.supply_fj, 595.2);
    EXPECT_DOUBLE_EQ(samples[1].input_fall.load_fj, 587.29);
    EXPECT_DOUBLE_EQ(samples[1].input_fall.output_end_v, 1.79977);
    EXPECT_DOUBLE_EQ(samples[0].input_rise.start_power_nw, 0.0034);
    EXPECT_DOUBLE_EQ(samples[1].input_rise.input_mid_ps, 1300);
    EXPECT_DOUBLE_EQ(samples[1].input_rise.window_ps, 7750);
}

// The input's crossing must lie inside the window, so that both leakage shares are real
TEST(LibertyRuns, InputCrossingAtOrPastTheWindowsEndsFails)
{
    EXPECT_NO_THROW(read_arcs(result_of(replaced(two_points, "t_in_ps=1300 window_ps=7750 supply_fj=-0.32",
                                                 "t_in_ps=7749.9 window_ps=7750 supply_fj=-0.32")),
                              2));
    EXPECT_THROW(read_arcs(result_of(replaced(two_points, "t_in_ps=1300 window_ps=7750 supply_fj=-0.32",
                                              "t_in_ps=7750 window_ps=7750 supply_fj=-0.32")),
                           2),
                 LibertyError);
    EXPECT_THROW(read_arcs(result_of(replaced(two_points, "t_in_ps=58.3 window_ps=270.3 supply_fj=7.47",
                                              "t_in_ps=0 window_ps=270.3 supply_fj=7.47")),
                           2),
                 LibertyError);
}

TEST(LibertyRuns, MissingOrGarbledEnergyFieldFails)
{
    for (const char* field : {" t_in_ps=1300", " window_ps=7750", " supply_fj=595.2", " load_fj=587.29",
                              " start_nw=0.50 out_end_v=1.79977", " out_end_v=1.79977"}) {
        std::string text = two_points;
        std::size_t at = text.rfind(field);
        ASSERT_NE(at, std::string::npos) << field;
        std::string without = text.substr(0, at) + text.substr(at + std::string(field).size());
        if (std::string(field).find("start_nw") != std::string::npos)
            without.insert(at, " out_end_v=1.79977");
        EXPECT_THROW(read_arcs(result_of(without), 2), zoset::spice::RunError) << field;
    }
    EXPECT_THROW(read_arcs(result_of(replaced(two_points, "supply_fj=595.2", "supply_fj=595,2")), 2),
                 zoset::spice::RunError);
    EXPECT_THROW(read_arcs(result_of(replaced(two_points, "supply_fj=595.2", "supply_fj=nan")), 2),
                 zoset::spice::RunError);
}

TEST(LibertyRuns, ReadsTheLeakageOfEveryState)
{
    auto leakage = read_leakage(result_of(four_states), 4);
    ASSERT_EQ(leakage.size(), 4u);
    EXPECT_DOUBLE_EQ(leakage[1], 0.0002);
    EXPECT_DOUBLE_EQ(leakage[3], 1.0);
}

TEST(LibertyRuns, MissingRepeatedOrUnknownLeakageStateFails)
{
    EXPECT_THROW(read_leakage(result_of(four_states), 5), LibertyError);
    EXPECT_THROW(read_leakage(result_of(four_states), 3), LibertyError);
    EXPECT_THROW(read_leakage(result_of(replaced(four_states, "state=2", "state=1")), 4), LibertyError);
    EXPECT_THROW(read_leakage(result_of(replaced(four_states, "state=2", "state=1.5")), 4), LibertyError);
    EXPECT_THROW(read_leakage(result_of(replaced(four_states, "power_nw=1.0", "power_nw=1,0")), 4),
                 zoset::spice::RunError);
}

TEST(LibertyRuns, MissingRepeatedOrGarbledRecordFails)
{
    EXPECT_THROW(read_arcs(result_of(two_points), 3), LibertyError);
    EXPECT_THROW(read_arcs(result_of(replaced(two_points, "point=1 input=rise", "point=0 input=rise")), 2),
                 LibertyError);
    EXPECT_THROW(read_arcs(result_of(replaced(two_points, "point=1 input=fall", "point=2 input=fall")), 2),
                 LibertyError);
    EXPECT_THROW(read_arcs(result_of(replaced(two_points, "delay_ps=70.1", "delay_ps=7o.1")), 2),
                 zoset::spice::RunError);
    EXPECT_THROW(read_arcs(result_of(replaced(two_points, "slew_ps=78.2", "slew_ps=-78.2")), 2), LibertyError);
    EXPECT_THROW(read_arcs(result_of(replaced(two_points, " slew_ps=78.2", "")), 2), zoset::spice::RunError);
}

TEST(LibertyRuns, DeckHoldsEveryPointAndFollowsTheEdges)
{
    ArcDeckInputs inputs = inverter_inputs();
    inputs.points = {{10, 0.5}, {23.0506, 181.284}};
    std::string deck = arc_deck(zoset::spice::read_template(source_dir, "nldm_arcs.sp"), inputs);
    EXPECT_NE(deck.find("compose tins values 0 10e-12 23.0506e-12"), std::string::npos);
    EXPECT_NE(deck.find("compose loads values 0 0.5e-15 181.284e-15"), std::string::npos);
    EXPECT_NE(deck.find("v(Y)=$&mid fall=1"), std::string::npos);
    EXPECT_NE(deck.find("XDUT A VGND VNB VPB VPWR Y zs_inv_1"), std::string::npos);
    EXPECT_EQ(deck.find("Vside_"), std::string::npos);

    inputs.points.clear();
    EXPECT_THROW(arc_deck(zoset::spice::read_template(source_dir, "nldm_arcs.sp"), inputs), LibertyError);
}

TEST(LibertyRuns, DeckIntegratesBothSuppliesAndScalesItsWindow)
{
    std::string deck_template = zoset::spice::read_template(source_dir, "nldm_arcs.sp");
    ArcDeckInputs inputs = inverter_inputs();
    std::string deck = arc_deck(deck_template, inputs);
    EXPECT_NE(deck.find("meas tran q_pwr integ i(Vvpwr) from=0 to=$&tstop"), std::string::npos);
    EXPECT_NE(deck.find("meas tran q_pb integ i(Vvpb) from=0 to=$&tstop"), std::string::npos);
    EXPECT_NE(deck.find("let supply = -1.8*(q_pwr + q_pb)*1e15"), std::string::npos);
    EXPECT_NE(deck.find("+ 2e-10 + 33097.2397*cload"), std::string::npos) << deck;
    EXPECT_NE(deck.find("let tmax = tstop/500"), std::string::npos);

    inputs.window_scale = 2;
    inputs.steps = 1000;
    deck = arc_deck(deck_template, inputs);
    EXPECT_NE(deck.find("+ 4e-10 + 66194.4794*cload"), std::string::npos) << deck;
    EXPECT_NE(deck.find("let tmax = tstop/1000"), std::string::npos);

    inputs.window_scale = 1;
    inputs.steps = 100;
    EXPECT_NO_THROW(arc_deck(deck_template, inputs));
    inputs.steps = 99;
    EXPECT_THROW(arc_deck(deck_template, inputs), LibertyError);
    inputs.steps = 500;
    inputs.window_scale = 0.99;
    EXPECT_THROW(arc_deck(deck_template, inputs), LibertyError);
}

// The window is cut to 0.2 ns for a load that needs several ns, so the
// output never reaches its thresholds and the run must fail. The same deck
// with the kit's largest load passes.
TEST(LibertyRuns, OutputThatNeverSwitchesFailsTheRun)
{
    ArcDeckInputs inputs = inverter_inputs();
    inputs.load_max_ff = 1e9;
    inputs.points = {{100, 1000}};
    zoset::spice::Deck deck;
    deck.name = "zs_inv_1 short window";
    deck.text = arc_deck(zoset::spice::read_template(source_dir, "nldm_arcs.sp"), inputs);
    deck.netlists = {inputs.netlist};
    deck.models = zoset::spice::model_key("sky130", "tt");

    ScratchFolder build("zoset_liberty_runs");
    zoset::spice::Runner runner(build.path(), 1, false);
    try {
        runner.run(deck);
        FAIL() << "a run whose measures fail passed";
    } catch (const zoset::spice::RunError& error) {
        EXPECT_NE(std::string(error.what()).find("t_mid"), std::string::npos) << error.what();
    }

    inputs.load_max_ff = 181.284;
    inputs.points = {{100, 5}};
    deck.text = arc_deck(zoset::spice::read_template(source_dir, "nldm_arcs.sp"), inputs);
    auto samples = read_arcs(runner.run(deck), 1);
    EXPECT_GT(samples[0].input_rise.delay_ps, 10);
    EXPECT_LT(samples[0].input_rise.delay_ps, 100);
}

TEST(LibertyRuns, SideInputsAreDcSourcesAtTheirLevels)
{
    ArcDeckInputs inputs = inverter_inputs();
    inputs.cell = "zs_nand3_1";
    inputs.ports = {"A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"};
    inputs.input = "B";
    inputs.side_levels = {{"A", 1}, {"C", 0}};
    std::string deck = arc_deck(zoset::spice::read_template(source_dir, "nldm_arcs.sp"), inputs);
    EXPECT_NE(deck.find("\nVside_A A 0 DC 1.8\nVside_C C 0 DC 0\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("\nVin B 0 pwl("), std::string::npos);

    inputs.side_levels = {{"A", 2}, {"C", 0}};
    EXPECT_THROW(arc_deck(zoset::spice::read_template(source_dir, "nldm_arcs.sp"), inputs), LibertyError);
}

TEST(LibertyRuns, LeakageDeckSetsEveryInputInEveryState)
{
    LeakageDeckInputs inputs;
    inputs.cell = "zs_nand2_1";
    inputs.netlist = fs::absolute(source_dir / "cells/spice/zs_nand2_1.sp");
    inputs.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
    inputs.inputs = {"A", "B"};
    inputs.states = {{0, 0}, {0, 1}, {1, 0}, {1, 1}};
    inputs.models = zoset::spice::model_line("sky130", "tt");
    inputs.vdd = 1.8;
    inputs.temp_c = 25;
    std::string deck = leakage_deck(zoset::spice::read_template(source_dir, "nldm_leakage.sp"), inputs);
    EXPECT_NE(deck.find("\nVpin_A A 0 DC 0\nVpin_B B 0 DC 0\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("alter Vpin_A dc = 1.8\nalter Vpin_B dc = 0\nop\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("+ 1.8*i(Vpin_A) + 0*i(Vpin_B))*1e9\necho zs kind=leakage state=2 "), std::string::npos)
        << deck;
    EXPECT_EQ(deck.find("state=4"), std::string::npos);

    std::string deck_template = zoset::spice::read_template(source_dir, "nldm_leakage.sp");
    LeakageDeckInputs wrong = inputs;
    wrong.states[3] = {1, 2};
    EXPECT_THROW(leakage_deck(deck_template, wrong), LibertyError);
    wrong = inputs;
    wrong.vdd = 0;
    EXPECT_THROW(leakage_deck(deck_template, wrong), LibertyError);
    wrong = inputs;
    wrong.inputs.clear();
    EXPECT_THROW(leakage_deck(deck_template, wrong), LibertyError);
    inputs.states.push_back({1});
    EXPECT_THROW(leakage_deck(zoset::spice::read_template(source_dir, "nldm_leakage.sp"), inputs), LibertyError);
    inputs.states.clear();
    EXPECT_THROW(leakage_deck(zoset::spice::read_template(source_dir, "nldm_leakage.sp"), inputs), LibertyError);
}

// The leakage of zs_nand2_1 with both inputs high, whose two parallel pull-ups
// are off, is twice that of zs_inv_1 with its input high, both run here
TEST(LibertyRuns, LeakageOfTheTwoParallelPullUpsIsTwiceTheInverters)
{
    auto deck_of = [](const std::string& cell, const std::vector<std::string>& pins,
                      const std::vector<std::vector<int>>& states) {
        LeakageDeckInputs inputs;
        inputs.cell = cell;
        inputs.netlist = fs::absolute(source_dir / "cells/spice" / (cell + ".sp"));
        inputs.ports = pins;
        for (const char* port : {"VGND", "VNB", "VPB", "VPWR", "Y"})
            inputs.ports.push_back(port);
        inputs.inputs = pins;
        inputs.states = states;
        inputs.models = zoset::spice::model_line("sky130", "tt");
        inputs.vdd = 1.8;
        inputs.temp_c = 25;
        zoset::spice::Deck deck;
        deck.name = cell + " leakage";
        deck.text = leakage_deck(zoset::spice::read_template(source_dir, "nldm_leakage.sp"), inputs);
        deck.netlists = {inputs.netlist};
        deck.models = zoset::spice::model_key("sky130", "tt");
        return deck;
    };
    ScratchFolder build("zoset_liberty_runs");
    zoset::spice::Runner runner(build.path(), 2, false);
    auto results = runner.run_all({deck_of("zs_inv_1", {"A"}, {{0}, {1}}),
                                   deck_of("zs_nand2_1", {"A", "B"}, {{0, 0}, {0, 1}, {1, 0}, {1, 1}})});
    auto inverter = read_leakage(results[0], 2);
    auto nand = read_leakage(results[1], 4);
    EXPECT_NEAR(nand[3], 2 * inverter[1], 0.05 * 2 * inverter[1]);
    EXPECT_LT(nand[0], nand[3]);
}

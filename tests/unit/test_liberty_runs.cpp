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
    "zs kind=arc point=0 input=rise delay_ps=12.5 slew_ps=9.1 charge_fc=3.9\n"
    "zs kind=arc point=0 input=fall delay_ps=16.0 slew_ps=14.2 charge_fc=3.8\n"
    "zs kind=arc point=1 input=rise delay_ps=70.1 slew_ps=78.2 charge_fc=3.9\n"
    "zs kind=arc point=1 input=fall delay_ps=114.3 slew_ps=151.4 charge_fc=3.9\n"
    "zs kind=leakage input_level=0 power_nw=0.0002\n"
    "zs kind=leakage input_level=1.8 power_nw=0.5\n"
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
    auto leakage = read_leakage(result_of(two_points), 1.8);
    EXPECT_DOUBLE_EQ(leakage[1].power_nw, 0.5);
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
    EXPECT_THROW(read_leakage(result_of(replaced(two_points, "input_level=1.8", "input_level=1.2")), 1.8),
                 LibertyError);
    EXPECT_THROW(read_leakage(result_of("zs kind=leakage input_level=0 power_nw=1\nzs kind=end\n"), 1.8),
                 LibertyError);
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

    inputs.points.clear();
    EXPECT_THROW(arc_deck(zoset::spice::read_template(source_dir, "nldm_arcs.sp"), inputs), LibertyError);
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

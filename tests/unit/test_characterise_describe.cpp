// Cell descriptions, stacks and the opposing stack's turn-on
#include "cells/description.hpp"
#include "characterise/characterise.hpp"
#include "characterise/detail.hpp"
#include "common/text.hpp"
#include "recorded.hpp"
#include "scratch.hpp"
#include "spice/runner.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cstdlib>
#include <fstream>
#include <map>
#include <string>

using namespace zoset;
using namespace zoset::characterise;
using namespace zoset::cells;
namespace fs = std::filesystem;

namespace {

const fs::path source = ZOSET_SOURCE_DIR;

// A project root with the committed netlists and a description file of its own
class Describe : public ::testing::Test {
protected:
    void SetUp() override
    {
        fs::create_directories(scratch.path() / "cells");
        fs::copy(source / "cells" / "spice", scratch.path() / "cells" / "spice");
    }

    CellKind describe(const std::string& cell, const std::string& entry)
    {
        std::ofstream(file()) << "{\"kinds\": [" << entry << "]}";
        return describe_cell(scratch.path(), cell, file());
    }

    std::string refusal(const std::string& cell, const std::string& entry)
    {
        try {
            describe(cell, entry);
        } catch (const CellError& error) {
            return error.what();
        }
        return "no refusal";
    }

    fs::path file() const { return scratch.path() / "cells.json"; }

    ScratchFolder scratch{"zoset_describe"};
};

std::string nand2(const std::string& pulldown = "XMNA & XMNB", const std::string& pullup = "XMPA | XMPB",
                  const std::string& function = "!(A&B)")
{
    return R"({"kind": "nand2", "function": ")" + function + R"(", "inputs": ["A", "B"], "output": "Y", "pulldown": ")" +
           pulldown + R"(", "pullup": ")" + pullup + R"(", "cells": {"zs_nand2_1": 1, "zs_nand2_4": 4}})";
}

const KindState& state(const CellKind& kind, const std::string& name)
{
    for (const auto& state : kind.states)
        if (state.name == name)
            return state;
    throw std::runtime_error("no state " + name);
}

}  // namespace

TEST_F(Describe, Nand2StatesStacksAndWidthRule)
{
    CellKind kind = describe("zs_nand2_1", nand2());
    EXPECT_EQ(kind.inputs, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(kind.drive, 1);
    ASSERT_EQ(kind.states.size(), 4u);
    EXPECT_EQ(kind.states[0].name, "!A&!B");
    EXPECT_EQ(kind.states[1].name, "!A&B");
    EXPECT_EQ(kind.states[2].name, "A&!B");
    EXPECT_EQ(kind.states[3].name, "A&B");

    // Output low: both series nfets, each 0.65 um, make half an inverter's nfet
    const KindState& low = state(kind, "A&B");
    EXPECT_EQ(low.output_level, 0);
    EXPECT_EQ(low.restoring, "XMNA");
    EXPECT_EQ(low.opposing, "XMPA");
    EXPECT_DOUBLE_EQ(low.width_rule_size, 0.5);

    // Output high: the parallel pfets that are on, added
    EXPECT_DOUBLE_EQ(state(kind, "!A&!B").width_rule_size, 2);
    EXPECT_DOUBLE_EQ(state(kind, "!A&B").width_rule_size, 1);
    EXPECT_EQ(state(kind, "!A&B").restoring, "XMPA");
    EXPECT_EQ(state(kind, "A&!B").restoring, "XMPB");
    EXPECT_EQ(state(kind, "A&!B").opposing, "XMNA");

    // CG of A with B high, of B with A high
    ASSERT_EQ(kind.swings.size(), 2u);
    EXPECT_EQ(kind.swings[0].pin, "A");
    EXPECT_EQ(kind.swings[0].levels, (std::vector<int>{0, 1}));
    EXPECT_EQ(kind.swings[1].pin, "B");
    EXPECT_EQ(kind.swings[1].levels, (std::vector<int>{1, 0}));

    EXPECT_DOUBLE_EQ(state(describe("zs_nand2_4", nand2()), "A&B").width_rule_size, 2);
}

TEST_F(Describe, CommittedDescriptionsOfEveryCell)
{
    for (const char* kind : {"inv", "nand2", "nor2", "nand3"})
        for (int drive : {1, 2, 4, 8}) {
            std::string cell = std::string("zs_") + kind + "_" + std::to_string(drive);
            CellKind described = describe_cell(source, cell);
            EXPECT_EQ(described.drive, drive) << cell;
            EXPECT_EQ(described.states.size(), std::size_t(1) << described.inputs.size()) << cell;
        }
    EXPECT_DOUBLE_EQ(state(describe_cell(source, "zs_nor2_1"), "!A&!B").width_rule_size, 0.5);
    EXPECT_DOUBLE_EQ(state(describe_cell(source, "zs_nor2_1"), "A&B").width_rule_size, 2);
    EXPECT_NEAR(state(describe_cell(source, "zs_nand3_1"), "A&B&C").width_rule_size, 1.0 / 3, 1e-12);
    EXPECT_NEAR(state(describe_cell(source, "zs_nand3_8"), "A&B&C").width_rule_size, 8.0 / 3, 1e-12);
    EXPECT_DOUBLE_EQ(state(describe_cell(source, "zs_inv_2"), "!A").width_rule_size, 2);
}

TEST_F(Describe, StacksThatDisagreeWithTheNetlistAreRefused)
{
    // Parallel nfets where the netlist has them in series
    EXPECT_NE(refusal("zs_nand2_1", nand2("XMNA | XMNB", "XMPA & XMPB", "!(A|B)")).find("disagree with the netlist"),
              std::string::npos);
    EXPECT_NE(refusal("zs_nand2_1", nand2("XMNA & XMNB", "XMPA | XMPB", "!(A|B)")).find("the function !(A|B)"),
              std::string::npos);
    EXPECT_NE(refusal("zs_nand2_1", nand2("XMNA & XMPB", "XMPA | XMNB")).find("XMNB in the pull-up stack is not a pfet"), std::string::npos);
    EXPECT_NE(refusal("zs_nand2_1", nand2("XMNA & XMNB", "XMPA")).find("XMPB of the netlist is in no stack"),
              std::string::npos);
    EXPECT_NE(refusal("zs_nand2_1", nand2("XMNA & XMNB", "XMPA | XMPB | XMNA")).find("named twice"), std::string::npos);
    EXPECT_NE(refusal("zs_nand2_1", nand2("XMNA & XMNC", "XMPA | XMPB")).find("which is not in"), std::string::npos);

    // Supplies out of the kit's order
    fs::path netlist = scratch.path() / "cells" / "spice" / "zs_nand2_1.sp";
    std::string text = zoset::read_text<std::runtime_error>(netlist);
    text.replace(text.find("VPB VPWR Y"), 10, "VPWR VPB Y");
    std::ofstream(netlist) << text;
    EXPECT_NE(refusal("zs_nand2_1", nand2()).find("expected 'A B VGND VNB VPB VPWR Y'"), std::string::npos);
}

TEST_F(Describe, GarbledOrMissingDescriptionsAreRefused)
{
    for (const char* stack : {"XMNA &", "(XMNA & XMNB", "XMNA $ XMNB", "", "XMNA XMNB", "& XMNB"})
        EXPECT_NE(refusal("zs_nand2_1", nand2(stack)).find("garbled stack"), std::string::npos) << stack;
    EXPECT_NE(refusal("zs_nand2_2", nand2()).find("zs_nand2_2 is not described"), std::string::npos);
    EXPECT_NE(refusal("zs_nand2_1", nand2() + "," + nand2()).find("twice"), std::string::npos);

    std::ofstream(file()) << "{\"kinds\": [";
    EXPECT_THROW(describe_cell(scratch.path(), "zs_nand2_1", file()), CellError);
    EXPECT_THROW(describe_cell(scratch.path(), "zs_nand2_1", scratch.path() / "absent.json"), CellError);
    std::ofstream(file()) << "{\"kinds\": [{\"kind\": \"nand2\", \"cells\": {\"zs_nand2_1\": 1}}]}";
    EXPECT_THROW(describe_cell(scratch.path(), "zs_nand2_1", file()), CellError);
    fs::remove(scratch.path() / "cells" / "spice" / "zs_nand2_1.sp");
    EXPECT_THROW(describe("zs_nand2_1", nand2()), CellError);
}

TEST(CharacteriseStacks, SeriesTakesItsLastDeviceAndParallelItsFirstBranch)
{
    Stack a{Stack::Join::device, "A", {}}, b{Stack::Join::device, "B", {}}, c{Stack::Join::device, "C", {}};
    Stack series{Stack::Join::series, "", {a, b}};
    Stack parallel{Stack::Join::parallel, "", {a, b}};
    for (auto [first, second] : {std::pair<double, double>{0.45, 0.62}, {0.62, 0.45}}) {
        std::map<std::string, double> turn_on{{"A", first}, {"B", second}, {"C", 0.3}};
        EXPECT_DOUBLE_EQ(stack_turn_on(series, turn_on), 0.62);
        EXPECT_DOUBLE_EQ(stack_turn_on(parallel, turn_on), 0.45);
        EXPECT_DOUBLE_EQ(stack_turn_on(Stack{Stack::Join::parallel, "", {series, c}}, turn_on), 0.3);
    }

    // A device on at the rail leaves the other device of its series stack to decide
    EXPECT_DOUBLE_EQ(stack_turn_on(series, {{"A", 0}, {"B", 0.59}}), 0.59);
}

TEST(CharacteriseStacks, WidthRuleDividesSeriesAndAddsParallel)
{
    Stack a{Stack::Join::device, "A", {}}, b{Stack::Join::device, "B", {}}, c{Stack::Join::device, "C", {}};
    std::map<std::string, double> sizes{{"A", 1}, {"B", 3}, {"C", 2}};
    Stack series{Stack::Join::series, "", {a, b}};
    EXPECT_DOUBLE_EQ(stack_size(series, sizes), 0.75);
    EXPECT_DOUBLE_EQ(stack_size(Stack{Stack::Join::parallel, "", {series, c}}, sizes), 2.75);
    EXPECT_DOUBLE_EQ(stack_size(Stack{Stack::Join::parallel, "", {a, c}}, sizes, {{"A", false}, {"C", true}}), 2);
    EXPECT_DOUBLE_EQ(stack_size(series, sizes, {{"A", true}, {"B", false}}), 0);
    EXPECT_TRUE(conducts(series, {{"A", true}, {"B", true}}));
    EXPECT_FALSE(conducts(series, {{"A", true}, {"B", false}}));
    EXPECT_TRUE(conducts(Stack{Stack::Join::parallel, "", {a, b}}, {{"A", false}, {"B", true}}));
}

// Output held high, node falling below ground. The device at the output has its
// source at the node; the deeper one has it at the node between, which follows
// the output only to -0.5 V in this made-up sweep and so turns it on later.
TEST(CharacteriseTurnOn, DeviceOverdriveFromTheTerminalThatActsAsSource)
{
    std::vector<double> v, vgs_top, vds_top, vgs_deep, vds_deep, vth;
    for (int k = 0; k <= 20; ++k) {
        double node = -0.1 * k;
        double between = node > -0.5 ? node : -0.5 + 0.5 * (node + 0.5);
        v.push_back(node);
        vgs_top.push_back(0 - between);   // declared source at the node between, drain at the output
        vds_top.push_back(node - between);
        vgs_deep.push_back(0 - 0);        // declared source at ground, drain at the node between
        vds_deep.push_back(between - 0);
        vth.push_back(0.5);
    }

    // At the output: vgs - vds = -node, so it turns on 0.5 V past the rail
    EXPECT_NEAR(detail::device_turn_on(v, vgs_top, vds_top, vth, 0, -1), 0.5, 1e-9);

    // Deeper: its overdrive is -between - |VT|, so with |VT| = 0.6 V the node must reach -0.7 V
    EXPECT_NEAR(detail::device_turn_on(v, vgs_deep, vds_deep, vth, 0, -1), 0.5, 1e-9);
    for (auto& value : vth)
        value = 0.6;
    EXPECT_NEAR(detail::device_turn_on(v, vgs_top, vds_top, vth, 0, -1), 0.6, 1e-9);
    EXPECT_NEAR(detail::device_turn_on(v, vgs_deep, vds_deep, vth, 0, -1), 0.7, 1e-9);

    // On at the rail, and never on inside the table
    std::vector<double> on(v.size(), 1.8);
    EXPECT_DOUBLE_EQ(detail::device_turn_on(v, on, vds_deep, vth, 0, -1), 0);
    std::vector<double> off(v.size(), -1.0), flat(v.size(), 0.0);
    EXPECT_THROW(detail::device_turn_on(v, off, flat, vth, 0, -1), CharacteriseError);
}

// The kit's own NAND2 netlist, as it ships: one subcircuit in a file of many,
// widths with scale suffixes, no diffusion areas and hvt pfets
TEST(CharacteriseKit, Nand2OfTheKitCharacterisesFromItsOwnNetlist)
{
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr);
    CellKind kind = describe_cell(source, "sky130_fd_sc_hd__nand2_1", source / "tests" / "cases" / "kit_cells.json");
    EXPECT_EQ(kind.devices.at("X3").gate, "A");
    EXPECT_DOUBLE_EQ(kind.devices.at("X3").w_um, 0.65);
    EXPECT_DOUBLE_EQ(kind.devices.at("X0").w_um, 1.0);
    EXPECT_EQ(kind.devices.at("X0").model, "sky130_fd_pr__pfet_01v8_hvt");

    ScratchFolder scratch("zoset_kit_nand2");
    std::string command = std::string(ZOSET_BINARY) + " --root " + source.string() + " --build " +
                          scratch.path().string() +
                          " --workers 1 --quiet characterise --corner tt --temps 25C --cells sky130_fd_sc_hd__nand2_1"
                          " --descriptions " + (source / "tests" / "cases" / "kit_cells.json").string() +
                          " > " + (scratch.path() / "out.txt").string() + " 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0) << slurp(scratch.path() / "out.txt");

    model::CellData data = read_cell_data(cell_data_path(scratch.path() / "char", "tt", 25, "sky130_fd_sc_hd__nand2_1"));
    ASSERT_EQ(data.states.size(), 4u);
    EXPECT_EQ(data.states[2].state, "A&!B");
    EXPECT_EQ(data.states[3].output_level, 0);
    EXPECT_DOUBLE_EQ(data.states[3].width_rule_size, 0.5);

    // A&!B holds the output high with X3 (A) on at the output and X2 (B) off below it, so the
    // opposing stack turns on only where X2 does, through the node between
    const auto& deep = data.states[2];
    EXPECT_NEAR(deep.vt_opposing, 0.5896, 0.010);

    // The same turn-on from our own deck on the kit's netlist as shipped, one DC sweep
    std::map<std::string, std::string> values = {{"model_line", spice::model_line("sky130", "tt")},
                                                 {"netlist", kind.netlist.string()},
                                                 {"temp", "25"},
                                                 {"vdd", "1.8"},
                                                 {"stop", "-1.5"},
                                                 {"step", "-0.01"}};
    spice::Deck deck{"kit_nand2_turn_on",
                     spice::fill_template(slurp(source / "tests" / "cases" / "kit_nand2_turn_on.sp"), values),
                     {kind.netlist}, spice::model_key("sky130", "tt")};
    spice::Runner runner(scratch.path() / "turn_on", 1, false);
    auto turn_on = runner.run(deck).of_kind("turn_on");
    ASSERT_EQ(turn_on.size(), 1u);
    EXPECT_NEAR(-turn_on[0]->number("v"), deep.vt_opposing, 0.010);
}

TEST(CharacteriseKit, TurnOnDeckWithoutTheNetlistIsRefused)
{
    std::string text = slurp(source / "tests" / "cases" / "kit_nand2_turn_on.sp");
    std::map<std::string, std::string> values = {{"model_line", "* models"}, {"netlist", "nand2.sp"}, {"temp", "25"},
                                                 {"vdd", "1.8"},           {"stop", "-1.5"},         {"step", "-0.01"}};
    EXPECT_NO_THROW(spice::fill_template(text, values));
    values.erase("netlist");
    EXPECT_THROW(spice::fill_template(text, values), spice::RunError);
}

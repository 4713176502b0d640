// The kit's own cells read through cells/kit/cells.json from the kit's netlists as they ship
#include "cells/description.hpp"
#include "characterise/characterise.hpp"
#include "common/text.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace zoset;
using namespace zoset::cells;
namespace fs = std::filesystem;

namespace {

const fs::path source = ZOSET_SOURCE_DIR;
const fs::path kit_descriptions = source / "cells" / "kit" / "cells.json";

struct KitCell {
    std::string kind;
    int drive;
    std::vector<std::string> inputs;
};

const std::vector<KitCell> kit_cells = {
    {"inv", 1, {"A"}},           {"inv", 2, {"A"}},           {"inv", 4, {"A"}},
    {"inv", 8, {"A"}},           {"nand2", 1, {"A", "B"}},    {"nand2", 2, {"A", "B"}},
    {"nand2", 4, {"A", "B"}},    {"nand2", 8, {"A", "B"}},    {"nor2", 1, {"A", "B"}},
    {"nor2", 2, {"A", "B"}},     {"nor2", 4, {"A", "B"}},     {"nor2", 8, {"A", "B"}},
    {"nand3", 1, {"A", "B", "C"}}, {"nand3", 2, {"A", "B", "C"}}, {"nand3", 4, {"A", "B", "C"}}};

std::string name_of(const KitCell& cell) { return "sky130_fd_sc_hd__" + cell.kind + "_" + std::to_string(cell.drive); }

const KindState& state(const CellKind& kind, const std::string& name)
{
    for (const auto& state : kind.states)
        if (state.name == name)
            return state;
    throw std::runtime_error("no state " + name);
}

// Each part of a stack as the gates of its devices: "A" for one device or a parallel group on one input
std::vector<std::string> series_inputs(const Stack& stack, const CellKind& kind)
{
    auto gate_of = [&](const Stack& part) {
        std::set<std::string> gates;
        if (part.join == Stack::Join::device)
            gates.insert(kind.devices.at(part.device).gate);
        for (const auto& device : part.parts) {
            EXPECT_EQ(device.join, Stack::Join::device);
            gates.insert(kind.devices.at(device.device).gate);
        }
        EXPECT_EQ(gates.size(), 1u);
        return *gates.begin();
    };
    if (stack.join != Stack::Join::series)
        return {gate_of(stack)};
    std::vector<std::string> gates;
    for (const auto& part : stack.parts)
        gates.push_back(gate_of(part));
    return gates;
}

// The kit descriptions with every occurrence of a text replaced, in a folder of their own
class KitDescriptions : public ::testing::Test {
protected:
    std::string refusal(const std::string& cell, const std::string& from, const std::string& to)
    {
        std::string text = read_text<std::runtime_error>(kit_descriptions);
        if (text.find(from) == std::string::npos)
            return "the fixture lacks " + from;
        for (auto at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
            text.replace(at, from.size(), to);
        std::ofstream(file()) << text;
        try {
            describe_cell(scratch.path(), cell, file());
        } catch (const CellError& error) {
            return error.what();
        }
        return "no refusal";
    }

    fs::path file() const { return scratch.path() / "cells.json"; }

    ScratchFolder scratch{"zoset_kit_cells"};
};

}  // namespace

TEST(KitCells, EveryCellReadsBackFromTheKitsOwnNetlist)
{
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr);
    for (const auto& cell : kit_cells) {
        std::string name = name_of(cell);
        CellKind kind = describe_cell(source, name, kit_descriptions);
        EXPECT_EQ(kind.kind, cell.kind) << name;
        EXPECT_EQ(kind.drive, cell.drive) << name;
        EXPECT_EQ(kind.inputs, cell.inputs) << name;
        EXPECT_EQ(kind.output, "Y") << name;
        EXPECT_EQ(kind.netlist.filename(), "sky130_fd_sc_hd.spice") << name;
        EXPECT_EQ(kind.states.size(), std::size_t(1) << cell.inputs.size()) << name;

        // Flavour from the netlist: regular nfets below, hvt pfets above, each finger once per input
        std::map<std::string, int> nfets, pfets;
        for (const auto& [device_name, device] : kind.devices) {
            bool nfet = device.type == 'n';
            EXPECT_EQ(device.model, nfet ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt")
                << name << " " << device_name;
            EXPECT_DOUBLE_EQ(device.w_um, nfet ? 0.65 : 1.0) << name << " " << device_name;
            EXPECT_DOUBLE_EQ(device.l_um, 0.15) << name << " " << device_name;
            ++(nfet ? nfets : pfets)[device.gate];
        }
        for (const auto& input : cell.inputs) {
            EXPECT_EQ(nfets[input], cell.drive) << name << " " << input;
            EXPECT_EQ(pfets[input], cell.drive) << name << " " << input;
        }

        // Stacks: series groups from the output down, each the parallel fingers of one input
        std::vector<std::string> one = {"A"};
        if (cell.kind == "inv") {
            EXPECT_EQ(series_inputs(kind.pulldown, kind), one) << name;
            EXPECT_EQ(series_inputs(kind.pullup, kind), one) << name;
            EXPECT_DOUBLE_EQ(state(kind, "!A").width_rule_size, cell.drive) << name;
            EXPECT_DOUBLE_EQ(state(kind, "A").width_rule_size, cell.drive) << name;
        } else if (cell.kind == "nand2") {
            EXPECT_EQ(series_inputs(kind.pulldown, kind), (std::vector<std::string>{"A", "B"})) << name;
            EXPECT_EQ(kind.pullup.join, Stack::Join::parallel) << name;
            EXPECT_DOUBLE_EQ(state(kind, "A&B").width_rule_size, cell.drive / 2.0) << name;
            EXPECT_DOUBLE_EQ(state(kind, "!A&!B").width_rule_size, 2.0 * cell.drive) << name;
        } else if (cell.kind == "nor2") {
            EXPECT_EQ(kind.pulldown.join, Stack::Join::parallel) << name;
            EXPECT_EQ(series_inputs(kind.pullup, kind), (std::vector<std::string>{"B", "A"})) << name;
            EXPECT_DOUBLE_EQ(state(kind, "!A&!B").width_rule_size, cell.drive / 2.0) << name;
            EXPECT_DOUBLE_EQ(state(kind, "A&B").width_rule_size, 2.0 * cell.drive) << name;
        } else {
            EXPECT_EQ(series_inputs(kind.pulldown, kind), (std::vector<std::string>{"A", "B", "C"})) << name;
            EXPECT_EQ(kind.pullup.join, Stack::Join::parallel) << name;
            EXPECT_NEAR(state(kind, "A&B&C").width_rule_size, cell.drive / 3.0, 1e-12) << name;
        }
    }
}

TEST(KitCells, TheFileDescribesExactlyTheFifteenCells)
{
    auto json = nlohmann::json::parse(read_text<std::runtime_error>(kit_descriptions));
    std::set<std::string> described, expected;
    for (const auto& entry : json.at("kinds"))
        for (const auto& [cell, drive] : entry.at("cells").items())
            EXPECT_TRUE(described.insert(cell).second) << cell;
    for (const auto& cell : kit_cells)
        expected.insert(name_of(cell));
    EXPECT_EQ(described, expected);
}

// The characteriser reads each device through the model that the netlist names
TEST(KitCells, CharacterisationDeckProbesTheHvtPfets)
{
    characterise::Options options;
    options.root = source;
    options.cells = {"sky130_fd_sc_hd__nor2_2"};
    options.descriptions = {kit_descriptions};
    std::string deck = characterise::session_deck(options, 25).text;
    for (const char* device : {"x1", "x2", "x4", "x5"})
        EXPECT_NE(deck.find(std::string("@m.xc0.") + device + ".msky130_fd_pr__pfet_01v8_hvt[vth]"), std::string::npos)
            << device;
    for (const char* device : {"x0", "x3", "x6", "x7"})
        EXPECT_NE(deck.find(std::string("@m.xc0.") + device + ".msky130_fd_pr__nfet_01v8[vth]"), std::string::npos)
            << device;
    EXPECT_EQ(deck.find("msky130_fd_pr__pfet_01v8["), std::string::npos);
}

TEST_F(KitDescriptions, AFingerLeftOutOrInTheWrongGroupIsRefused)
{
    // nand2_2: X0 and X1 take A between the output and the middle node, X2 and X4 take B below it
    const std::string nand2_2 = "sky130_fd_sc_hd__nand2_2";
    EXPECT_NE(refusal(nand2_2, "(X0 | X1) & (X2 | X4)", "X0 & (X2 | X4)").find("X1 of the netlist is in no stack"),
              std::string::npos);
    EXPECT_NE(refusal(nand2_2, "(X0 | X1) & (X2 | X4)", "(X0 | X2) & (X1 | X4)").find("disagree with the netlist"),
              std::string::npos);
    EXPECT_NE(refusal(nand2_2, "(X0 | X1) & (X2 | X4)", "(X0 | X1 | X2 | X4)").find("disagree with the netlist"),
              std::string::npos);
    EXPECT_NE(refusal(nand2_2, "(X0 | X1) & (X2 | X4)", "(X0 | X1) & (X2 | X4 | X9)").find("which is not in"),
              std::string::npos);
    EXPECT_NE(refusal(nand2_2, "\"X3 | X5 | X6 | X7\"", "\"X3 | X5 | X6 | X7 | X4\"").find("named twice"),
              std::string::npos);

    // nor2_1: its pull-up swapped with its pull-down
    EXPECT_NE(refusal("sky130_fd_sc_hd__nor2_1", "\"pulldown\": \"X1 | X2\",\n      \"pullup\": \"X3 & X0\"",
                      "\"pulldown\": \"X3 & X0\",\n      \"pullup\": \"X1 | X2\"")
                  .find("is not an nfet"),
              std::string::npos);
}

TEST_F(KitDescriptions, AWrongFunctionDriveOrNetlistIsRefused)
{
    const std::string nand3_1 = "sky130_fd_sc_hd__nand3_1";
    EXPECT_NE(refusal(nand3_1, "\"!(A&B&C)\"", "\"!(A&B)&!C\"").find("the stacks the other level"), std::string::npos);
    EXPECT_NE(refusal(nand3_1, "\"sky130_fd_sc_hd__nand3_1\": 1", "\"sky130_fd_sc_hd__nand3_1\": 0").find("drive 0"),
              std::string::npos);
    EXPECT_NE(refusal(nand3_1, "sky130_fd_sc_hd.spice", "sky130_fd_sc_hs.spice").find("cannot read"),
              std::string::npos);

    // The kit ships no nand3_8, so a description of one names a subcircuit that its netlist lacks
    EXPECT_NE(refusal("sky130_fd_sc_hd__nand3_8", "\"sky130_fd_sc_hd__nand3_4\": 4", "\"sky130_fd_sc_hd__nand3_8\": 8")
                  .find("has no subcircuit sky130_fd_sc_hd__nand3_8"),
              std::string::npos);
}

TEST_F(KitDescriptions, AMissingDescriptionOrFileIsRefused)
{
    EXPECT_NE(refusal("sky130_fd_sc_hd__nand3_8", "\"kinds\"", "\"kinds\"").find("is not described"),
              std::string::npos);
    EXPECT_NE(refusal("sky130_fd_sc_hd__inv_1", "\"pulldown\": \"X0\",", "").find("pulldown"), std::string::npos);
    EXPECT_NE(refusal("sky130_fd_sc_hd__inv_1", "\"kinds\": [", "\"kinds\": [[").find("garbled cell descriptions"),
              std::string::npos);
    EXPECT_THROW(describe_cell(scratch.path(), "sky130_fd_sc_hd__inv_1", scratch.path() / "absent.json"), CellError);
}

TEST_F(KitDescriptions, TheKitsNetlistNeedsPdkRoot)
{
    std::string kept = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";
    ASSERT_FALSE(kept.empty());
    unsetenv("PDK_ROOT");
    std::string message;
    try {
        describe_cell(scratch.path(), "sky130_fd_sc_hd__inv_1", kit_descriptions);
    } catch (const CellError& error) {
        message = error.what();
    }
    setenv("PDK_ROOT", kept.c_str(), 1);
    EXPECT_NE(message.find("needs PDK_ROOT"), std::string::npos) << message;
}

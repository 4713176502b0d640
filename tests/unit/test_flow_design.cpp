// The mapped netlist, its logic and the vector that sensitises a timed path
#include "common/text.hpp"
#include "flow/design.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace zoset::flow;

namespace {

const std::string root = ZOSET_SOURCE_DIR;

std::string liberty_text() { return zoset::read_text<std::runtime_error>(root + "/lib/zoset_tt_025C_1v80.lib"); }

// y = !(a & !(b | c)), with the NOR's output also on port m
const std::string small_json = R"({"modules": {"small": {
  "ports": {"a": {"direction": "input", "bits": [2]},
            "bc": {"direction": "input", "bits": [3, 4]},
            "y": {"direction": "output", "bits": [6]},
            "m": {"direction": "output", "bits": [5]}},
  "cells": {"u1": {"type": "zs_nor2_1", "connections": {"A": [3], "B": [4], "Y": [5]}},
            "u2": {"type": "zs_nand2_1", "connections": {"A": [2], "B": [5], "Y": [6]}}}}}})";

PathPoint point(const std::string& pin, Edge edge, bool port = false, double delay = 0.01)
{
    PathPoint result;
    result.pin = pin;
    result.port = port;
    result.edge = edge;
    result.delay_ns = delay;
    result.slew_ns = 0.05;
    if (!port) {
        result.instance = pin.substr(0, pin.find('/'));
        if (pin.back() == 'Y')
            result.cap_pf = 0.002;
    }
    return result;
}

TimedPath path(std::vector<PathPoint> points)
{
    TimedPath result;
    result.startpoint = points.front().pin;
    result.endpoint = points.back().pin;
    result.path_type = "max";
    result.points = std::move(points);
    return result;
}

struct Small {
    MappedDesign design = read_mapped_json_text(small_json, "small", "small.json");
    std::map<std::string, CellLogic> logic = design_logic(design, liberty_text(), root);
    std::vector<std::size_t> order = evaluation_order(design, logic);
};

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' in the netlist");
    return text.replace(at, from.size(), to);
}

}  // namespace

TEST(FlowDesign, ReadsPortsInstancesAndBusBits)
{
    Small small;
    EXPECT_EQ(small.design.inputs, (std::vector<std::string>{"a", "bc[0]", "bc[1]"}));
    EXPECT_EQ(small.design.outputs, (std::vector<std::string>{"y", "m"}));
    EXPECT_EQ(small.design.port_net.at("bc[1]"), 4);
    ASSERT_EQ(small.design.instances.size(), 2u);
    EXPECT_EQ(small.design.instances[1].cell, "zs_nand2_1");
    EXPECT_EQ(small.design.net_count, 7);
    // the NOR is placed before the NAND that reads it
    EXPECT_EQ(small.order, (std::vector<std::size_t>{0, 1}));
}

TEST(FlowDesign, ReadsAnOffsetBus)
{
    auto design = read_mapped_json_text(replaced(small_json, R"("bits": [3, 4]})", R"("bits": [3, 4], "offset": 4})"),
                                        "small", "offset.json");
    EXPECT_EQ(design.inputs, (std::vector<std::string>{"a", "bc[4]", "bc[5]"}));
}

TEST(FlowDesign, GarbledOrIncompleteNetlistsFail)
{
    ScratchFolder scratch;
    EXPECT_THROW(read_mapped_json(scratch / "missing.json", "small"), FlowError);
    EXPECT_THROW(read_mapped_json_text("{\"modules\": ", "small", "cut"), FlowError);
    EXPECT_THROW(read_mapped_json_text(small_json, "other", "top"), FlowError);
    EXPECT_THROW(read_mapped_json_text(replaced(small_json, "\"output\", \"bits\": [6]", "\"inout\", \"bits\": [6]"),
                                       "small", "inout"),
                 FlowError);
    EXPECT_THROW(read_mapped_json_text(replaced(small_json, R"("bits": [3, 4]})", R"("bits": [3, 4], "upto": 1})"),
                                       "small", "upto"),
                 FlowError);
    EXPECT_THROW(read_mapped_json_text(replaced(small_json, R"("bits": [2]})", R"("bits": ["1"]})"), "small",
                                       "constant input"),
                 FlowError);
    EXPECT_THROW(read_mapped_json_text(replaced(small_json, R"("B": [4])", R"("B": [4, 5])"), "small", "two bits"),
                 FlowError);
    EXPECT_THROW(read_mapped_json_text(replaced(small_json, R"("B": [4])", R"("B": ["x"])"), "small", "x bit"),
                 FlowError);
}

TEST(FlowDesign, CellLogicFollowsTheLibertyFunction)
{
    Small small;
    const CellLogic& nand = small.logic.at("zs_nand2_1");
    EXPECT_EQ(nand.inputs, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(nand.truth, (std::vector<bool>{true, true, true, false}));
    const CellLogic& nor = small.logic.at("zs_nor2_1");
    EXPECT_EQ(nor.truth, (std::vector<bool>{true, false, false, false}));
    std::string text = liberty_text();
    auto design = read_mapped_json_text(replaced(small_json, "zs_nor2_1", "zs_xor9_1"), "small", "unknown cell");
    EXPECT_ANY_THROW(design_logic(design, text, root));
}

TEST(FlowDesign, BadConnectionsFail)
{
    auto fails = [](const std::string& json, const std::string& what) {
        auto design = read_mapped_json_text(json, "small", what);
        auto logic = design_logic(design, liberty_text(), root);
        EXPECT_THROW(evaluation_order(design, logic), FlowError) << what;
    };
    fails(replaced(small_json, R"("A": [2], "B": [5], "Y": [6])", R"("A": [2], "B": [5], "Y": [5])"), "driven twice");
    fails(replaced(small_json, R"("A": [3], "B": [4], "Y": [5])", R"("A": [3], "Y": [5])"), "open input");
    fails(replaced(small_json, R"("A": [3], "B": [4], "Y": [5])", R"("A": [3], "B": [4], "C": [4], "Y": [5])"),
          "unknown pin");
    fails(replaced(small_json, R"("A": [3], "B": [4], "Y": [5])", R"("A": [3], "B": [6], "Y": [5])"), "loop");
    fails(replaced(small_json, R"("y": {"direction": "output", "bits": [6]})",
                   R"("y": {"direction": "output", "bits": [9]})"),
          "undriven output");
    fails(replaced(small_json, R"("A": [2], "B": [5], "Y": [6])", R"("A": [8], "B": [5], "Y": [6])"),
          "undriven input");
}

TEST(FlowDesign, SimulatesEveryNet)
{
    Small small;
    // a = 1, b = 0, c = 0: the NOR gives 1, the NAND 0
    auto level = simulate(small.design, small.logic, small.order, {true, false, false});
    EXPECT_EQ(level[5], 1);
    EXPECT_EQ(level[6], 0);
    level = simulate(small.design, small.logic, small.order, {true, false, true});
    EXPECT_EQ(level[5], 0);
    EXPECT_EQ(level[6], 1);
    EXPECT_THROW(simulate(small.design, small.logic, small.order, {true, false}), FlowError);
}

TEST(FlowDesign, TracesAPathOntoTheNetlist)
{
    Small small;
    auto timed = path({point("bc[1]", Edge::Fall, true), point("u1/B", Edge::Fall), point("u1/Y", Edge::Rise),
                       point("u2/B", Edge::Rise), point("u2/Y", Edge::Fall), point("y", Edge::Fall, true)});
    Trace trace = trace_path(timed, small.design, small.logic);
    EXPECT_EQ(trace.launch, "bc[1]");
    ASSERT_EQ(trace.stages.size(), 2u);
    EXPECT_EQ(trace.stages[0].instance, 0u);
    EXPECT_EQ(trace.stages[1].input, "B");
    EXPECT_EQ(trace.stages[1].output_edge, Edge::Fall);
    EXPECT_EQ(trace.end, "y");
}

TEST(FlowDesign, PathsThatDisagreeWithTheNetlistFail)
{
    Small small;
    auto good = std::vector<PathPoint>{point("bc[1]", Edge::Fall, true), point("u1/B", Edge::Fall),
                                       point("u1/Y", Edge::Rise), point("u2/B", Edge::Rise),
                                       point("u2/Y", Edge::Fall), point("y", Edge::Fall, true)};
    auto fails = [&](std::vector<PathPoint> points, const std::string& what) {
        EXPECT_THROW(trace_path(path(points), small.design, small.logic), FlowError) << what;
    };
    auto points = good;
    points[1] = point("u1/A", Edge::Fall);
    fails(points, "a pin on another net");
    points = good;
    points[3] = point("u2/B", Edge::Fall);
    fails(points, "an edge that the net does not carry");
    points = good;
    points[2] = point("u2/Y", Edge::Rise);
    fails(points, "pins of two instances");
    points = good;
    points[5] = point("m", Edge::Fall, true);
    fails(points, "an output port on another net");
    points = good;
    points[0] = point("y", Edge::Fall, true);
    fails(points, "an output as the start");
    points = good;
    points[4].cap_pf.reset();
    fails(points, "no load");
    points = good;
    points.pop_back();
    fails(points, "no output port");
}

TEST(FlowDesign, FindsTheFirstSensitisingVector)
{
    Small small;
    // a rise to y fall needs the NOR's output high, so b = c = 0
    auto timed = path({point("a", Edge::Rise, true), point("u2/A", Edge::Rise), point("u2/Y", Edge::Fall),
                       point("y", Edge::Fall, true)});
    auto vector = sensitising_vector(small.design, small.logic, small.order, trace_path(timed, small.design, small.logic));
    ASSERT_TRUE(vector);
    EXPECT_EQ(*vector, (std::vector<bool>{false, false, false}));

    // bc[1] fall through both gates needs a = 1 and bc[0] = 0
    timed = path({point("bc[1]", Edge::Fall, true), point("u1/B", Edge::Fall), point("u1/Y", Edge::Rise),
                  point("u2/B", Edge::Rise), point("u2/Y", Edge::Fall), point("y", Edge::Fall, true)});
    vector = sensitising_vector(small.design, small.logic, small.order, trace_path(timed, small.design, small.logic));
    ASSERT_TRUE(vector);
    EXPECT_EQ(*vector, (std::vector<bool>{true, false, true}));
}

TEST(FlowDesign, AReconvergentPathHasNoVector)
{
    // y = !(a & !a): the side input of the NAND moves with the launch
    const std::string json = R"({"modules": {"rc": {
      "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                "y": {"direction": "output", "bits": [5]}},
      "cells": {"u1": {"type": "zs_inv_1", "connections": {"A": [2], "Y": [4]}},
                "u2": {"type": "zs_nand3_1", "connections": {"A": [2], "B": [4], "C": [3], "Y": [5]}}}}}})";
    auto design = read_mapped_json_text(json, "rc", "rc.json");
    auto logic = design_logic(design, liberty_text(), root);
    auto order = evaluation_order(design, logic);
    auto timed = path({point("a", Edge::Rise, true), point("u2/A", Edge::Rise), point("u2/Y", Edge::Fall),
                       point("y", Edge::Fall, true)});
    EXPECT_FALSE(sensitising_vector(design, logic, order, trace_path(timed, design, logic)));
}

TEST(FlowDesign, TheSearchStopsPastTwentyOtherInputs)
{
    // an inverter from a to y beside n inputs that nothing reads
    auto wide = [](int others) {
        std::string ports = R"("a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]})";
        for (int i = 0; i < others; ++i)
            ports += ", \"s" + std::to_string(i) + "\": {\"direction\": \"input\", \"bits\": [" +
                     std::to_string(4 + i) + "]}";
        return R"({"modules": {"wide": {"ports": {)" + ports +
               R"(}, "cells": {"u1": {"type": "zs_inv_1", "connections": {"A": [2], "Y": [3]}}}}}})";
    };
    auto timed = path({point("a", Edge::Rise, true), point("u1/A", Edge::Rise), point("u1/Y", Edge::Fall),
                       point("y", Edge::Fall, true)});
    for (int others : {20, 21}) {
        auto design = read_mapped_json_text(wide(others), "wide", "wide.json");
        auto logic = design_logic(design, liberty_text(), root);
        auto order = evaluation_order(design, logic);
        auto trace = trace_path(timed, design, logic);
        if (others <= static_cast<int>(max_free_inputs))
            EXPECT_TRUE(sensitising_vector(design, logic, order, trace));
        else
            EXPECT_THROW(sensitising_vector(design, logic, order, trace), FlowError);
    }
}

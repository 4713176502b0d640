#include "scratch.hpp"
#include "spice/runner.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>

using namespace zoset::spice;

TEST(SpiceParse, ReadsRecordsUpToTheEndLine)
{
    auto records = parse_log("Circuit: x\nzs kind=iv v=0.1 i=2.5e-4\nnoise\nzs kind=end\n");
    ASSERT_EQ(records.size(), 1u);
    EXPECT_DOUBLE_EQ(records[0].number("v"), 0.1);
    EXPECT_DOUBLE_EQ(records[0].number("i"), 2.5e-4);
}

TEST(SpiceParse, MissingEndLineFails)
{
    EXPECT_THROW(parse_log("zs kind=iv v=0.1\n"), RunError);
    EXPECT_THROW(parse_log(""), RunError);
}

TEST(SpiceParse, GarbledLineFails)
{
    EXPECT_THROW(parse_log("zs kind=iv v=\nzs kind=end\n"), RunError);
    EXPECT_THROW(parse_log("zs kind=iv 0.1\nzs kind=end\n"), RunError);
    EXPECT_THROW(parse_log("zs v=0.1\nzs kind=end\n"), RunError);
    EXPECT_THROW(parse_log("zs kind=iv v=1 v=2\nzs kind=end\n"), RunError);
}

TEST(SpiceParse, NgspiceErrorFails)
{
    EXPECT_THROW(parse_log("Error: unknown subckt: x1\nzs kind=end\n"), RunError);
    EXPECT_THROW(parse_log("tmax: no such vector.\nzs kind=end\n"), RunError);
    EXPECT_THROW(parse_log("Error: measure  tdel  (TRIG) failed\nzs kind=end\n"), RunError);
    EXPECT_THROW(parse_log("doAnalyses: TRAN:  Timestep too small\nzs kind=end\n"), RunError);
}

TEST(SpiceParse, FieldThatIsNotANumberFails)
{
    auto records = parse_log("zs kind=iv v=nan w=1.2x\nzs kind=end\n");
    EXPECT_THROW(records[0].number("v"), RunError);
    EXPECT_THROW(records[0].number("w"), RunError);
    EXPECT_THROW(records[0].number("missing"), RunError);
}

TEST(SpiceTemplate, FillsEveryPlaceholder)
{
    EXPECT_EQ(fill_template("c1 y 0 {load}f\n.tran {step} 1n", {{"load", "5"}, {"step", "1p"}}),
              "c1 y 0 5f\n.tran 1p 1n");
}

TEST(SpiceTemplate, DoubleBracesStaySpiceExpressions)
{
    EXPECT_EQ(fill_template("c1 y 0 {{cl*2}}\nv1 a 0 {vdd}", {{"vdd", "1.8"}}), "c1 y 0 {cl*2}\nv1 a 0 1.8");
}

TEST(SpiceTemplate, PlaceholderWithoutValueFails)
{
    EXPECT_THROW(fill_template("c1 y 0 {load}f", {}), RunError);
}

TEST(SpiceModels, UnknownKitOrCornerFails)
{
    EXPECT_THROW(model_line("nokit", "tt"), RunError);
    EXPECT_THROW(model_line("sky130", "xx"), RunError);
}

TEST(SpiceModels, CombinedLibraryAtCorner)
{
    if (!std::getenv("PDK_ROOT"))
        FAIL() << "PDK_ROOT is not set";
    std::string section = model_line("sky130", "tt");
    EXPECT_NE(section.find("continuous/parameters_fet_tt.spice\""), std::string::npos);
    EXPECT_EQ(section.find("parameters_fet_ss.spice"), std::string::npos);
    EXPECT_EQ(section.find(".lib"), std::string::npos);
    EXPECT_NE(model_line("sky130", "ss").find("continuous/parameters_fet_ss.spice\""), std::string::npos);
}

TEST(SpiceRunner, SecondRunComesFromTheCacheAndANetlistChangeMissesIt)
{
    namespace fs = std::filesystem;
    ScratchFolder dir("zoset_runner_test");
    fs::path netlist = dir / "part.sp";
    std::ofstream(netlist) << "r1 a 0 1k\n";

    Deck deck;
    deck.name = "divider";
    deck.text = "* divider\n.include part.sp\nv1 a 0 1\n.control\nop\nlet i1 = -i(v1)\necho zs kind=op i=$&i1\n"
                "echo zs kind=end\n.endc\n.end\n";
    deck.text.replace(deck.text.find("part.sp"), 7, netlist.string());
    deck.netlists = {netlist};
    deck.models = "none";

    Runner runner(dir.path(), 1);
    Result first = runner.run(deck);
    ASSERT_EQ(first.records.size(), 1u);
    EXPECT_NEAR(first.records[0].number("i"), 1e-3, 1e-9);
    EXPECT_FALSE(first.from_cache);
    EXPECT_TRUE(runner.run(deck).from_cache);

    std::ofstream(netlist) << "r1 a 0 2k\n";
    Result changed = runner.run(deck);
    EXPECT_FALSE(changed.from_cache);
    EXPECT_NEAR(changed.records[0].number("i"), 0.5e-3, 1e-9);
}

TEST(SpiceRunner, FailedRunWritesNothingToTheCache)
{
    namespace fs = std::filesystem;
    ScratchFolder dir("zoset_runner_fail");
    Deck deck{"broken", "* broken\nx1 a 0 nosuchcell\n.control\nop\necho zs kind=end\n.endc\n.end\n", {}, "none"};
    Runner runner(dir.path(), 2);
    EXPECT_THROW(runner.run_all({deck, deck}), RunError);
    EXPECT_FALSE(fs::exists(dir / "cache") && !fs::is_empty(dir / "cache"));
}

#include "cells/description.hpp"
#include "liberty/nldm_grid.hpp"
#include "liberty/verilog.hpp"
#include "liberty/writer.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <fstream>

using namespace zoset;
using namespace zoset::liberty;
namespace fs = std::filesystem;

namespace {

const fs::path source_dir = ZOSET_SOURCE_DIR;

Table table(double base)
{
    return {{10, 100}, {0.5, 20}, {{base, base + 1}, {base + 2, base + 3}}};
}

// zs_nand2_1 with made-up tables, as zoset liberty writes it
std::string nand2_liberty()
{
    CellView cell;
    cell.name = "zs_nand2_1";
    cell.area_um2 = 2.2;
    cell.inputs = {{"A", 2.0, 2.2, 100}, {"B", 2.1, 2.3, 100}};
    cell.output.name = "Y";
    cell.output.function = "!(A&B)";
    cell.output.max_capacitance_ff = 20;
    cell.output.arcs.push_back({"A", "negative_unate", table(16.5), table(12.2), table(30), table(40), "B", table(5), table(-1)});
    cell.output.arcs.push_back({"B", "negative_unate", table(18.04), table(13.96), table(31), table(41), "A", table(6), table(-2)});
    cell.leakage = {{"!A&!B", 0.01}, {"!A&B", 0.02}, {"A&!B", 0.03}, {"A&B", 1.0}};

    LibraryView library;
    library.name = "zoset_tt_025C_1v80";
    library.operating_conditions = "tt_025C_1v80";
    library.vdd = 1.8;
    library.temp_c = 25;
    library.cells.push_back(cell);
    return liberty_text(library);
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' in the fixture");
    return text.replace(at, from.size(), to);
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST(LibertyVerilog, FunctionsInVerilog)
{
    EXPECT_EQ(verilog_expression("!A"), "~A");
    EXPECT_EQ(verilog_expression("!(A&B&C)"), "~(A & B & C)");
    EXPECT_EQ(verilog_expression("!((A1&A2)|B1)"), "~((A1 & A2) | B1)");
    EXPECT_EQ(verilog_expression("( A ^ B )"), "(A ^ B)");
}

TEST(LibertyVerilog, UntranslatedOperatorOrSpaceAsAndFails)
{
    EXPECT_THROW(verilog_expression("A B"), LibertyError);
    EXPECT_THROW(verilog_expression("(A) !B"), LibertyError);
    EXPECT_THROW(verilog_expression("A*B"), LibertyError);
    EXPECT_THROW(verilog_expression("A+B"), LibertyError);
    EXPECT_THROW(verilog_expression(" "), LibertyError);
}

TEST(LibertyVerilog, ReadsTheFirstEntryOfEachArc)
{
    LibertyCell cell = read_liberty_cell(nand2_liberty(), "zs_nand2_1", "Y");
    EXPECT_EQ(cell.function, "!(A&B)");
    ASSERT_EQ(cell.arcs.size(), 2u);
    EXPECT_DOUBLE_EQ(cell.arcs.at("A").rise_ns, 0.0165);
    EXPECT_DOUBLE_EQ(cell.arcs.at("A").fall_ns, 0.0122);
    EXPECT_DOUBLE_EQ(cell.arcs.at("B").rise_ns, 0.01804);
    EXPECT_DOUBLE_EQ(cell.arcs.at("B").fall_ns, 0.01396);
}

TEST(LibertyVerilog, MissingOrGarbledLibertyPartsFail)
{
    std::string lib = nand2_liberty();
    EXPECT_THROW(read_liberty_cell(lib, "zs_nand2_2", "Y"), LibertyError);
    EXPECT_THROW(read_liberty_cell(lib, "zs_nand2_1", "X"), LibertyError);
    EXPECT_THROW(read_liberty_cell("", "zs_nand2_1", "Y"), LibertyError);
    EXPECT_THROW(read_liberty_cell(replaced(lib, "function : \"!(A&B)\";", ""), "zs_nand2_1", "Y"), LibertyError);
    EXPECT_THROW(read_liberty_cell(replaced(lib, "values (\"0.0165,", "values (\"0.01x65,"), "zs_nand2_1", "Y"),
                 LibertyError);
    EXPECT_THROW(read_liberty_cell(replaced(lib, "related_pin : \"B\";", "related_pin : \"A\";"), "zs_nand2_1", "Y"),
                 LibertyError);
    EXPECT_THROW(read_liberty_cell(replaced(lib, "related_pin : \"B\";", ""), "zs_nand2_1", "Y"), LibertyError);
    EXPECT_THROW(read_liberty_cell(replaced(lib, "cell_fall (", "cell_fell ("), "zs_nand2_1", "Y"), LibertyError);
    std::string cut = lib.substr(0, lib.find("cell_fall ("));
    EXPECT_THROW(read_liberty_cell(cut, "zs_nand2_1", "Y"), LibertyError);
}

TEST(LibertyVerilog, ModuleHoldsTheFunctionAndEveryArc)
{
    auto kind = cells::describe_cell(source_dir, "zs_nand2_1");
    std::string text = verilog_text(kind, read_liberty_cell(nand2_liberty(), "zs_nand2_1", "Y"),
                                    "zoset verilog --liberty x.lib --cells zs_nand2_1");
    EXPECT_EQ(text.substr(0, text.find('\n')), "// Written by zoset verilog --liberty x.lib --cells zs_nand2_1");
    EXPECT_TRUE(holds(text, "module zs_nand2_1 (\n"));
    EXPECT_TRUE(holds(text, "    input  A,\n    input  B,\n    output Y\n);\n"));
    EXPECT_TRUE(holds(text, "assign Y = ~(A & B);"));
    EXPECT_TRUE(holds(text, "        (A => Y) = (0.0165, 0.0122);\n        (B => Y) = (0.0180, 0.0140);\n"));
}

TEST(LibertyVerilog, ArcMissingOrExtraOrAnotherFunctionFails)
{
    auto kind = cells::describe_cell(source_dir, "zs_nand2_1");
    LibertyCell cell = read_liberty_cell(nand2_liberty(), "zs_nand2_1", "Y");

    LibertyCell missing = cell;
    missing.arcs.erase("B");
    EXPECT_THROW(verilog_text(kind, missing, "zoset verilog"), LibertyError);

    LibertyCell extra = cell;
    extra.arcs["C"] = {0.01, 0.01};
    EXPECT_THROW(verilog_text(kind, extra, "zoset verilog"), LibertyError);

    LibertyCell other = cell;
    other.function = "!(A|B)";
    EXPECT_THROW(verilog_text(kind, other, "zoset verilog"), LibertyError);
    other.function = "!(A&B";
    EXPECT_THROW(verilog_text(kind, other, "zoset verilog"), LibertyError);
}

TEST(LibertyVerilog, WritesEveryCellOrNone)
{
    ScratchFolder folder("zoset_liberty_verilog");
    std::ofstream(folder / "x.lib") << nand2_liberty();
    VerilogOptions options;
    options.root = source_dir;
    options.liberty = (folder / "x.lib").string();
    options.out_dir = (folder / "verilog").string();

    options.cells = {"zs_nand2_1", "zs_nand2_2"};
    EXPECT_THROW(write_verilog(options), LibertyError);
    options.cells = {"zs_nand2_1", "zs_nand2_1"};
    EXPECT_THROW(write_verilog(options), LibertyError);
    options.liberty = (folder / "missing.lib").string();
    options.cells = {"zs_nand2_1"};
    EXPECT_THROW(write_verilog(options), LibertyError);
    EXPECT_EQ(entries(folder.path()), std::vector<std::string>{"x.lib"});
    options.liberty = (folder / "x.lib").string();
    options.out_dir = (folder / "x.lib").string();
    EXPECT_THROW(write_verilog(options), LibertyError);
    EXPECT_EQ(entries(folder.path()), std::vector<std::string>{"x.lib"});
    options.out_dir = (folder / "verilog").string();

    options.liberty = (folder / "x.lib").string();
    auto written = write_verilog(options);
    ASSERT_EQ(written.size(), 1u);
    EXPECT_EQ(written[0], folder / "verilog" / "zs_nand2_1.v");
    std::ifstream in(written[0]);
    std::string first;
    std::getline(in, first);
    EXPECT_EQ(first, "// Written by zoset verilog --liberty " + options.liberty + " --out-dir " + options.out_dir +
                         " --cells zs_nand2_1");
}

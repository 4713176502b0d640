#include "common/text.hpp"
#include "liberty/nldm_grid.hpp"
#include "liberty/tables.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>

using namespace zoset;
using namespace zoset::liberty;
namespace fs = std::filesystem;

namespace {

const fs::path source_dir = ZOSET_SOURCE_DIR;

// One cell in ns and pF. The arc from A has its own index, the arc from B takes the template's.
const std::string handmade = R"lib(library ("handmade") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    lu_table_template ("grid3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.2");
        index_2 ("0.001, 0.004, 0.02");
    }
    cell ("hm_nand2") {
        area : 2.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                when : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("grid3") {
                    index_1 ("0.02, 0.1, 0.4");
                    index_2 ("0.002, 0.008, 0.032");
                    values ("0.030, 0.050, 0.110", \
                            "0.040, 0.064, 0.130", \
                            "0.070, 0.100, 0.180");
                }
                rise_transition ("grid3") {
                    index_1 ("0.02, 0.1, 0.4");
                    index_2 ("0.002, 0.008, 0.032");
                    values ("0.020, 0.040, 0.120", \
                            "0.031, 0.052, 0.135", \
                            "0.080, 0.111, 0.190");
                }
                cell_fall ("grid3") {
                    index_1 ("0.02, 0.1, 0.4");
                    index_2 ("0.002, 0.008, 0.032");
                    values ("0.025, 0.045, 0.101", \
                            "0.036, 0.058, 0.121", \
                            "0.062, 0.091, 0.160");
                }
                fall_transition ("grid3") {
                    index_1 ("0.02, 0.1, 0.4");
                    index_2 ("0.002, 0.008, 0.032");
                    values ("0.015, 0.035, 0.091", \
                            "0.024, 0.046, 0.104", \
                            "0.061, 0.085, 0.150");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("grid3") {
                    values ("0.032, 0.055, 0.122", "0.041, 0.066, 0.134", "0.075, 0.104, 0.186");
                }
                rise_transition ("grid3") {
                    values ("0.022, 0.043, 0.125", "0.033, 0.056, 0.139", "0.084, 0.115, 0.194");
                }
                cell_fall ("grid3") {
                    values ("0.027, 0.047, 0.105", "0.038, 0.061, 0.126", "0.066, 0.095, 0.165");
                }
                fall_transition ("grid3") {
                    values ("0.017, 0.037, 0.095", "0.026, 0.049, 0.108", "0.064, 0.089, 0.155");
                }
            }
        }
    }
}
)lib";

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' in the fixture");
    return text.replace(at, from.size(), to);
}

// The first group that opens with head, taken out; table groups hold no braces inside
std::string without_group(const std::string& text, const std::string& head)
{
    auto at = text.find(head);
    auto close = text.find('}', at);
    if (at == std::string::npos || close == std::string::npos)
        throw std::runtime_error("no group '" + head + "' in the fixture");
    return text.substr(0, at) + text.substr(close + 1);
}

void expect_table(const Table& table, const std::vector<double>& transitions_ps, const std::vector<double>& loads_ff,
                  const std::vector<std::vector<double>>& values_ps)
{
    auto near = [](const std::vector<double>& read, const std::vector<double>& expected) {
        if (read.size() != expected.size())
            return false;
        for (std::size_t k = 0; k < read.size(); ++k)
            if (std::abs(read[k] - expected[k]) > 1e-9 * std::max(1.0, std::abs(expected[k])))
                return false;
        return true;
    };
    EXPECT_TRUE(near(table.transitions_ps, transitions_ps));
    EXPECT_TRUE(near(table.loads_ff, loads_ff));
    ASSERT_EQ(table.values_ps.size(), values_ps.size());
    for (std::size_t i = 0; i < values_ps.size(); ++i)
        EXPECT_TRUE(near(table.values_ps[i], values_ps[i])) << "row " << i;
}

// read_arcs must throw LibertyError with every part in its message
void expect_error(const std::string& text, const std::string& cell, const std::string& output,
                  const std::string& related_pin, const std::vector<std::string>& parts)
{
    try {
        read_timing_groups(text, cell, output, related_pin);
        ADD_FAILURE() << "no LibertyError";
    } catch (const LibertyError& error) {
        std::string message = error.what();
        for (const auto& part : parts)
            EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
    }
}

void expect_table_error(const std::string& text, const std::string& related_pin, const std::string& table)
{
    expect_error(text, "hm_nand2", "Y", related_pin, {"hm_nand2", "pin Y", "related pin " + related_pin, table});
}

}  // namespace

TEST(LibertyTables, ReadsTablesInPicosecondsAndFemtofarads)
{
    std::vector<Arc> arcs = read_timing_groups(handmade, "hm_nand2", "Y", "A");
    ASSERT_EQ(arcs.size(), 1u);
    const Arc& arc = arcs.front();
    EXPECT_EQ(arc.related_pin, "A");
    EXPECT_EQ(arc.when, "B");
    EXPECT_EQ(arc.timing_sense, "negative_unate");

    const std::vector<double> transitions = {20, 100, 400};
    const std::vector<double> loads = {2, 8, 32};
    expect_table(arc.cell_rise, transitions, loads, {{30, 50, 110}, {40, 64, 130}, {70, 100, 180}});
    expect_table(arc.rise_transition, transitions, loads, {{20, 40, 120}, {31, 52, 135}, {80, 111, 190}});
    expect_table(arc.cell_fall, transitions, loads, {{25, 45, 101}, {36, 58, 121}, {62, 91, 160}});
    expect_table(arc.fall_transition, transitions, loads, {{15, 35, 91}, {24, 46, 104}, {61, 85, 150}});
}

TEST(LibertyTables, InterpolatesOffTheGridAndInTheLastInterval)
{
    // cell_rise from A in ps, rows at 20, 100, 400 ps and columns at 2, 8, 32 fF:
    //   30  50 110
    //   40  64 130
    //   70 100 180
    const Table table = read_timing_groups(handmade, "hm_nand2", "Y", "A").front().cell_rise;

    // First interval of both axes at 40 ps (u = 20/80 = 0.25) and 6.5 fF (v = 4.5/6 = 0.75):
    // 0.75*0.25*30 + 0.25*0.25*40 + 0.75*0.75*50 + 0.25*0.75*64 = 5.625 + 2.5 + 28.125 + 12 = 48.25.
    // Swapped axes would give 43.25.
    EXPECT_NEAR(interpolate(table, 40, 6.5), 48.25, 1e-9);

    // Last transition interval at 325 ps (u = 225/300 = 0.75), first load interval at 6.5 fF (v = 0.75):
    // 0.25*0.25*40 + 0.75*0.25*70 + 0.25*0.75*64 + 0.75*0.75*100 = 2.5 + 13.125 + 12 + 56.25 = 83.875
    EXPECT_NEAR(interpolate(table, 325, 6.5), 83.875, 1e-9);

    // First transition interval at 40 ps (u = 0.25), last load interval at 14 fF (v = 6/24 = 0.25):
    // 0.75*0.75*50 + 0.25*0.75*64 + 0.75*0.25*110 + 0.25*0.25*130 = 28.125 + 12 + 20.625 + 8.125 = 68.875
    EXPECT_NEAR(interpolate(table, 40, 14), 68.875, 1e-9);

    // Last interval of both axes at 325 ps (u = 0.75) and 14 fF (v = 0.25):
    // 0.25*0.75*64 + 0.75*0.75*100 + 0.25*0.25*130 + 0.75*0.25*180 = 12 + 56.25 + 8.125 + 33.75 = 110.125
    EXPECT_NEAR(interpolate(table, 325, 14), 110.125, 1e-9);
}

TEST(LibertyTables, TakesTheIndexFromTheTemplate)
{
    std::vector<Arc> arcs = read_timing_groups(handmade, "hm_nand2", "Y", "B");
    ASSERT_EQ(arcs.size(), 1u);
    const Arc& arc = arcs.front();
    EXPECT_EQ(arc.when, "A");

    const std::vector<double> transitions = {10, 50, 200};
    const std::vector<double> loads = {1, 4, 20};
    expect_table(arc.cell_rise, transitions, loads, {{32, 55, 122}, {41, 66, 134}, {75, 104, 186}});
    expect_table(arc.rise_transition, transitions, loads, {{22, 43, 125}, {33, 56, 139}, {84, 115, 194}});
    expect_table(arc.cell_fall, transitions, loads, {{27, 47, 105}, {38, 61, 126}, {66, 95, 165}});
    expect_table(arc.fall_transition, transitions, loads, {{17, 37, 95}, {26, 49, 108}, {64, 89, 155}});

    // One index of the table's own, the other from the template
    std::string own_index_2 = replaced(handmade, "cell_rise (\"grid3\") {\n                    values (\"0.032",
                                       "cell_rise (\"grid3\") {\n                    index_2 (\"0.003, 0.006, 0.03\");"
                                       "\n                    values (\"0.032");
    expect_table(read_timing_groups(own_index_2, "hm_nand2", "Y", "B").front().cell_rise, transitions, {3, 6, 30},
                 {{32, 55, 122}, {41, 66, 134}, {75, 104, 186}});
}

TEST(LibertyTables, ReadsEveryTimingGroupOfThePin)
{
    std::vector<Arc> both = read_timing_groups(replaced(handmade, "related_pin : \"B\"", "related_pin : \"A\""), "hm_nand2",
                                      "Y", "A");
    ASSERT_EQ(both.size(), 2u);
    EXPECT_EQ(both[0].when, "B");
    EXPECT_EQ(both[1].when, "A");
    EXPECT_NEAR(both[0].cell_rise.values_ps[0][0], 30, 1e-9);
    EXPECT_NEAR(both[1].cell_rise.values_ps[0][0], 32, 1e-9);

    // A related_pin that lists two pins belongs to each
    std::string listed = replaced(handmade, "related_pin : \"B\"", "related_pin : \"B A\"");
    EXPECT_EQ(read_timing_groups(listed, "hm_nand2", "Y", "A").size(), 2u);
    EXPECT_EQ(read_timing_groups(listed, "hm_nand2", "Y", "B").size(), 1u);
}

TEST(LibertyTables, ReadsOnePicosecondAndOneFemtofarad)
{
    std::string picoseconds = replaced(handmade, "time_unit : \"1ns\";", "time_unit : \"1ps\";");
    expect_table(read_timing_groups(picoseconds, "hm_nand2", "Y", "A").front().cell_rise, {0.02, 0.1, 0.4}, {2, 8, 32},
                 {{0.030, 0.050, 0.110}, {0.040, 0.064, 0.130}, {0.070, 0.100, 0.180}});

    std::string femtofarads = replaced(handmade, "capacitive_load_unit (1, \"pf\");", "capacitive_load_unit (1,ff);");
    expect_table(read_timing_groups(femtofarads, "hm_nand2", "Y", "A").front().cell_rise, {20, 100, 400},
                 {0.002, 0.008, 0.032}, {{30, 50, 110}, {40, 64, 130}, {70, 100, 180}});

    std::string both = replaced(picoseconds, "capacitive_load_unit (1, \"pf\");", "capacitive_load_unit (1, \"ff\");");
    expect_table(read_timing_groups(both, "hm_nand2", "Y", "B").front().cell_fall, {0.01, 0.05, 0.2}, {0.001, 0.004, 0.02},
                 {{0.027, 0.047, 0.105}, {0.038, 0.061, 0.126}, {0.066, 0.095, 0.165}});
}

TEST(LibertyTables, OtherOrMissingUnitsFail)
{
    const std::string time = "time_unit : \"1ns\";";
    const std::string load = "capacitive_load_unit (1, \"pf\");";
    for (const char* unit : {"time_unit : \"10ps\";", "time_unit : \"1us\";", "time_unit : \"100ps\";", ""})
        expect_error(replaced(handmade, time, unit), "hm_nand2", "Y", "A", {"hm_nand2", "pin Y", "time_unit"});
    for (const char* unit : {"capacitive_load_unit (1, \"nf\");", "capacitive_load_unit (10, \"ff\");",
                                    "capacitive_load_unit (1000, \"ff\");", "capacitive_load_unit (1);", ""})
        expect_error(replaced(handmade, load, unit), "hm_nand2", "Y", "A",
                     {"hm_nand2", "pin Y", "capacitive_load_unit"});
    expect_error(replaced(handmade, time, time + "\n    time_unit : \"1ps\";"), "hm_nand2", "Y", "A",
                 {"hm_nand2", "time_unit appears twice"});
}

TEST(LibertyTables, MissingCellFails)
{
    expect_error(handmade, "hm_nor2", "Y", "A", {"hm_nor2", "pin Y", "no such cell"});
    expect_error(handmade, "hm_nand", "Y", "A", {"hm_nand", "no such cell"});
}

TEST(LibertyTables, MissingPinFails)
{
    expect_error(handmade, "hm_nand2", "Z", "A", {"hm_nand2", "pin Z", "no such pin"});
}

TEST(LibertyTables, MissingRelatedPinFails)
{
    expect_error(handmade, "hm_nand2", "Y", "C", {"hm_nand2", "pin Y", "related pin C"});
    // An input pin has no timing group
    expect_error(handmade, "hm_nand2", "A", "B", {"hm_nand2", "pin A", "related pin B"});
    // A timing group without related_pin
    expect_error(replaced(handmade, "related_pin : \"B\";", ""), "hm_nand2", "Y", "A", {"hm_nand2", "related_pin"});
}

TEST(LibertyTables, MissingTableFails)
{
    for (const std::string table : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
        expect_table_error(without_group(handmade, table + " (\"grid3\")"), "A", table);
}

TEST(LibertyTables, MissingIndexFails)
{
    expect_table_error(replaced(handmade, "index_1 (\"0.01, 0.05, 0.2\");", ""), "B", "index_1");
    expect_table_error(replaced(handmade, "index_2 (\"0.001, 0.004, 0.02\");", ""), "B", "index_2");
}

TEST(LibertyTables, MissingTemplateFails)
{
    expect_table_error(replaced(handmade, "lu_table_template (\"grid3\")", "lu_table_template (\"grid4\")"), "A",
                       "cell_rise");
    expect_table_error(replaced(handmade, "cell_rise (\"grid3\")", "cell_rise (scalar)"), "A", "cell_rise");
}

TEST(LibertyTables, GarbledNumberFails)
{
    expect_table_error(replaced(handmade, "0.064", "0.O64"), "A", "cell_rise");
    expect_table_error(replaced(handmade, "0.030, 0.050, 0.110", "0.030, , 0.110"), "A", "cell_rise");
    expect_table_error(replaced(handmade, "0.030, 0.050, 0.110", "0.030, 0.050, 0.110,"), "A", "cell_rise");
    expect_table_error(replaced(handmade, "0.040, 0.064, 0.130", "0.040, nan, 0.130"), "A", "cell_rise");
    expect_table_error(replaced(handmade, "index_1 (\"0.02, 0.1, 0.4\")", "index_1 (\"0.02, 0.1, 0.4ns\")"), "A",
                       "cell_rise");
    expect_table_error(replaced(handmade, "index_2 (\"0.001, 0.004, 0.02\")", "index_2 (\"0.001, 0.004 0.02\")"),
                       "B", "cell_rise");
    expect_table_error(replaced(handmade, "\"0.040, 0.064, 0.130\", \\", "\"0.040, 0.064, 0.130\" \\"), "A",
                       "cell_rise");
}

TEST(LibertyTables, RowOneValueShortFails)
{
    expect_table_error(replaced(handmade, "0.040, 0.064, 0.130", "0.040, 0.064"), "A", "cell_rise");
}

TEST(LibertyTables, RowOneValueLongFails)
{
    expect_table_error(replaced(handmade, "0.040, 0.064, 0.130", "0.040, 0.064, 0.130, 0.150"), "A", "cell_rise");
}

TEST(LibertyTables, RowMissingOrExtraFails)
{
    expect_table_error(replaced(handmade, "\"0.040, 0.064, 0.130\", \\", ""), "A", "cell_rise");
    expect_table_error(replaced(handmade, "\"0.040, 0.064, 0.130\", \\", "\"0.040, 0.064, 0.130\", \"1, 2, 3\", \\"),
                       "A", "cell_rise");
}

TEST(LibertyTables, TemplateVariablesOtherThanTransitionThenLoadFail)
{
    const std::string variables = "variable_1 : \"input_net_transition\";\n"
                                  "        variable_2 : \"total_output_net_capacitance\";";
    std::string swapped = replaced(handmade, variables,
                                   "variable_1 : \"total_output_net_capacitance\";\n"
                                   "        variable_2 : \"input_net_transition\";");
    expect_table_error(swapped, "A", "cell_rise");
    expect_table_error(swapped, "B", "cell_rise");
    expect_table_error(replaced(handmade, "variable_1 : \"input_net_transition\"", "variable_1 : \"input_transition\""),
                       "A", "lu_table_template grid3");
    expect_table_error(replaced(handmade, variables, variables + "\n        variable_3 : \"related_pin_transition\";"),
                       "A", "cell_rise");
    expect_table_error(replaced(handmade, "variable_2 : \"total_output_net_capacitance\";", ""), "A", "cell_rise");
}

TEST(LibertyTables, TableThatFailsTheCheckFails)
{
    expect_table_error(replaced(handmade, "index_1 (\"0.02, 0.1, 0.4\")", "index_1 (\"0.02, 0.4, 0.1\")"), "A",
                       "cell_rise");
    expect_table_error(replaced(handmade, "index_2 (\"0.002, 0.008, 0.032\")", "index_2 (\"0.002, 0.002, 0.032\")"),
                       "A", "cell_rise");
    expect_table_error(replaced(handmade, "index_1 (\"0.01, 0.05, 0.2\")", "index_1 (\"0.01, 0.2, 0.05\")"), "B",
                       "cell_rise");
    // Finite as written, not finite once in ps
    expect_table_error(replaced(handmade, "0.064", "1e308"), "A", "cell_rise");
}

TEST(LibertyTables, CommentsAreNotRead)
{
    std::string commented = replaced(handmade, "    time_unit : \"1ns\";",
                                     "    /* time_unit : \"1ps\"; */\n    time_unit : \"1ns\";");
    commented = replaced(commented, "            timing () {",
                         "            /* timing () { related_pin : \"A\"; when : \"!B\"; } */\n"
                         "            timing () {");
    std::vector<Arc> arcs = read_timing_groups(commented, "hm_nand2", "Y", "A");
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs.front().when, "B");
    EXPECT_NEAR(arcs.front().cell_rise.values_ps[1][1], 64, 1e-9);

    expect_error(replaced(handmade, "delay_model", "/* delay_model"), "hm_nand2", "Y", "A", {"hm_nand2", "comment"});
}

// The committed file is renewed by characterisation runs, so only its structure is checked here
TEST(LibertyTables, CommittedLibertyHasFourTablesOnOneGrid)
{
    std::string text = read_text<std::runtime_error>(source_dir / "lib" / "zoset_tt_025C_1v80.lib");
    std::vector<Arc> arcs = read_timing_groups(text, "zs_nand2_1", "Y", "A");
    ASSERT_FALSE(arcs.empty());
    for (const Arc& arc : arcs) {
        EXPECT_EQ(arc.related_pin, "A");
        const Table* tables[] = {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition};
        for (const Table* table : tables) {
            EXPECT_NO_THROW(check_table(*table));
            ASSERT_GE(table->transitions_ps.size(), 2u);
            ASSERT_GE(table->loads_ff.size(), 2u);
            for (std::size_t k = 1; k < table->transitions_ps.size(); ++k)
                EXPECT_GT(table->transitions_ps[k], table->transitions_ps[k - 1]);
            for (std::size_t k = 1; k < table->loads_ff.size(); ++k)
                EXPECT_GT(table->loads_ff[k], table->loads_ff[k - 1]);
            EXPECT_EQ(table->transitions_ps, arc.cell_rise.transitions_ps);
            EXPECT_EQ(table->loads_ff, arc.cell_rise.loads_ff);
        }
    }
}

namespace {

// The handmade cell with a power template and an internal_power group per arc, in pJ
std::string with_power(const std::string& text)
{
    std::string result = replaced(text, "    cell (\"hm_nand2\") {",
                                  "    power_lut_template (\"energy3\") {\n"
                                  "        variable_1 : \"input_transition_time\";\n"
                                  "        variable_2 : \"total_output_net_capacitance\";\n"
                                  "        index_1 (\"0.01, 0.05, 0.2\");\n"
                                  "        index_2 (\"0.001, 0.004, 0.02\");\n"
                                  "    }\n"
                                  "    cell (\"hm_nand2\") {");
    return replaced(result, "            timing () {\n                related_pin : \"B\";",
                    "            internal_power () {\n"
                    "                related_pin : \"A\";\n"
                    "                when : \"B\";\n"
                    "                rise_power (\"energy3\") {\n"
                    "                    index_1 (\"0.02, 0.1, 0.4\");\n"
                    "                    index_2 (\"0.002, 0.008, 0.032\");\n"
                    "                    values (\"0.0051, 0.0053, 0.0056\", \\\n"
                    "                            \"0.0060, 0.0063, 0.0067\", \\\n"
                    "                            \"0.0092, 0.0090, 0.0089\");\n"
                    "                }\n"
                    "                fall_power (\"energy3\") {\n"
                    "                    index_1 (\"0.02, 0.1, 0.4\");\n"
                    "                    index_2 (\"0.002, 0.008, 0.032\");\n"
                    "                    values (\"-0.0004, -0.0003, -0.0001\", \\\n"
                    "                            \"0.0002, 0.0001, 0.0000\", \\\n"
                    "                            \"0.0031, 0.0024, 0.0011\");\n"
                    "                }\n"
                    "            }\n"
                    "            internal_power () {\n"
                    "                related_pin : \"B\";\n"
                    "                when : \"A\";\n"
                    "                rise_power (\"energy3\") {\n"
                    "                    values (\"0.0052, 0.0054, 0.0057\", \"0.0061, 0.0064, 0.0068\", "
                    "\"0.0093, 0.0091, 0.0090\");\n"
                    "                }\n"
                    "                fall_power (\"energy3\") {\n"
                    "                    values (\"-0.0003, -0.0002, 0\", \"0.0003, 0.0002, 0.0001\", "
                    "\"0.0032, 0.0025, 0.0012\");\n"
                    "                }\n"
                    "            }\n"
                    "            timing () {\n                related_pin : \"B\";");
}

void expect_power_error(const std::string& text, const std::string& related_pin, const std::vector<std::string>& parts)
{
    try {
        read_power_groups(text, "hm_nand2", "Y", related_pin);
        ADD_FAILURE() << "no LibertyError";
    } catch (const LibertyError& error) {
        std::string message = error.what();
        for (const auto& part : parts)
            EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
    }
}

}  // namespace

TEST(LibertyTables, ReadsPowerInFemtojoules)
{
    const std::string text = with_power(handmade);
    std::vector<Arc> groups = read_power_groups(text, "hm_nand2", "Y", "A");
    ASSERT_EQ(groups.size(), 1u);
    EXPECT_EQ(groups[0].when, "B");
    expect_table(groups[0].rise_power, {20, 100, 400}, {2, 8, 32}, {{5.1, 5.3, 5.6}, {6.0, 6.3, 6.7}, {9.2, 9.0, 8.9}});
    expect_table(groups[0].fall_power, {20, 100, 400}, {2, 8, 32},
                 {{-0.4, -0.3, -0.1}, {0.2, 0.1, 0.0}, {3.1, 2.4, 1.1}});

    // From the template's index
    groups = read_power_groups(text, "hm_nand2", "Y", "B");
    ASSERT_EQ(groups.size(), 1u);
    EXPECT_EQ(groups[0].when, "A");
    expect_table(groups[0].rise_power, {10, 50, 200}, {1, 4, 20}, {{5.2, 5.4, 5.7}, {6.1, 6.4, 6.8}, {9.3, 9.1, 9.0}});

    // The timing groups read as before
    EXPECT_EQ(read_timing_groups(text, "hm_nand2", "Y", "A").size(), 1u);
}

TEST(LibertyTables, PowerInFemtofaradsAndMillivolts)
{
    std::string text = replaced(with_power(handmade), "capacitive_load_unit (1, \"pf\");",
                                "capacitive_load_unit (1, \"ff\");");
    EXPECT_NEAR(read_power_groups(text, "hm_nand2", "Y", "A")[0].rise_power.values_ps[1][1], 0.0063, 1e-12);
    text = replaced(with_power(handmade), "voltage_unit : \"1V\";", "voltage_unit : \"1mV\";");
    EXPECT_NEAR(read_power_groups(text, "hm_nand2", "Y", "A")[0].rise_power.values_ps[1][1], 6.3e-6, 1e-15);
}

TEST(LibertyTables, PowerWithoutVoltageUnitOrWithAnotherFails)
{
    expect_power_error(replaced(with_power(handmade), "voltage_unit : \"1V\";", ""), "A",
                       {"hm_nand2", "voltage_unit"});
    expect_power_error(replaced(with_power(handmade), "voltage_unit : \"1V\";", "voltage_unit : \"10mV\";"), "A",
                       {"hm_nand2", "voltage_unit"});
}

TEST(LibertyTables, MissingPowerGroupOrTableFails)
{
    expect_power_error(handmade, "A", {"hm_nand2", "pin Y", "related pin A", "internal_power"});
    expect_power_error(with_power(handmade), "C", {"hm_nand2", "related pin C", "internal_power"});
    for (const std::string table : {"rise_power", "fall_power"})
        expect_power_error(without_group(with_power(handmade), table + " (\"energy3\")"), "A",
                           {"hm_nand2", "when B", table});
    expect_power_error(replaced(with_power(handmade), "related_pin : \"A\";\n                when : \"B\";\n"
                                                      "                rise_power",
                                "when : \"B\";\n                rise_power"),
                       "A", {"hm_nand2", "related_pin"});
}

TEST(LibertyTables, PowerTemplateOtherThanTransitionTimeThenLoadFails)
{
    const std::string text = with_power(handmade);
    expect_power_error(replaced(text, "variable_1 : \"input_transition_time\"", "variable_1 : \"input_net_transition\""),
                       "A", {"power_lut_template energy3", "input_transition_time"});
    expect_power_error(replaced(text, "power_lut_template (\"energy3\")", "lu_table_template (\"energy3\")"), "A",
                       {"no power_lut_template 'energy3'"});
    expect_power_error(replaced(text, "rise_power (\"energy3\") {\n                    index_1 (\"0.02",
                                "rise_power (\"grid3\") {\n                    index_1 (\"0.02"),
                       "A", {"rise_power", "no power_lut_template 'grid3'"});
}

TEST(LibertyTables, GarbledOrShortPowerTableFails)
{
    const std::string text = with_power(handmade);
    expect_power_error(replaced(text, "0.0063", "0.OO63"), "A", {"rise_power", "garbled"});
    expect_power_error(replaced(text, "\"0.0060, 0.0063, 0.0067\"", "\"0.0060, 0.0063\""), "A", {"rise_power"});
    expect_power_error(replaced(text, "\"0.0002, 0.0001, 0.0000\", \\", ""), "A", {"fall_power"});
}
